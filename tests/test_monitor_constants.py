import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
import monitor_constants  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)


def write_log(folder, **figures):
    folder.mkdir(parents=True)
    lines = ["Doing analysis at TEMP = 27.000000", *(f"{name} = {value:.6e}" for name, value in figures.items())]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def devices(root, tt=(470.0, 615.0), ss=(485.5, 680.0)):
    for corner, (n, p) in (("tt", tt), ("ss_high", ss)):
        write_log(root / "devices" / corner, vgs_n_mv=n, vsg_p_mv=p)
    return root


def lines(root, vn0=0.47, vn_slope=-1.0e-3, vp0=0.61, vp_slope=-2.5e-3, temperatures=TEMPERATURES, bow=0.0):
    for t in temperatures:
        offset = bow * ((t - 27.0) / 82.5) ** 2
        vn = vn0 + vn_slope * (t - 27.0) + offset
        vp = vp0 + vp_slope * (t - 27.0) - offset
        write_log(root / "monitor" / f"tt_iref_scale_1.0_temp_{t:.1f}_vdd_1.8", n_index=0.0, vn_mv=vn * 1e3, vp_mv=vp * 1e3)
    return root


def test_steps_are_ss_less_tt(tmp_path):
    found = monitor_constants.steps(devices(tmp_path))
    assert found["sn"] == pytest.approx(15.5e-3)
    assert found["sp"] == pytest.approx(65.0e-3)


def test_fast_corner_gives_a_negative_step(tmp_path):
    found = monitor_constants.steps(devices(tmp_path, tt=(470.0, 615.0), ss=(455.0, 600.0)))
    assert found["sn"] == pytest.approx(-15.0e-3)
    assert found["sp"] == pytest.approx(-15.0e-3)


def test_straight_lines_are_recovered(tmp_path):
    found = monitor_constants.lines(lines(tmp_path))
    assert found["vn0"] == pytest.approx(0.47)
    assert found["vn_slope"] == pytest.approx(-1.0e-3)
    assert found["vp0"] == pytest.approx(0.61)
    assert found["vp_slope"] == pytest.approx(-2.5e-3)
    assert found["span_c"] == (-40.0, 125.0)


def test_bow_moves_the_level_not_the_slope(tmp_path):
    temperatures = (-40.0, -15.0, 27.0, 69.5, 125.0)
    straight = monitor_constants.lines(lines(tmp_path / "straight", temperatures=temperatures))
    bowed = monitor_constants.lines(lines(tmp_path / "bowed", temperatures=temperatures, bow=2e-3))
    assert bowed["vn0"] > straight["vn0"]
    assert bowed["vp0"] < straight["vp0"]
    assert bowed["vn_slope"] == pytest.approx(straight["vn_slope"], abs=1e-5)


def test_runs_off_the_nominal_supply_are_left_out(tmp_path):
    lines(tmp_path)
    write_log(tmp_path / "monitor" / "tt_iref_scale_1.03_temp_27.0_vdd_1.62", vn_mv=999.0, vp_mv=999.0)
    found = monitor_constants.lines(tmp_path)
    assert found["vn0"] == pytest.approx(0.47)


def test_two_temperatures_are_refused(tmp_path):
    with pytest.raises(monitor_constants.ConstantsError, match="three temperatures"):
        monitor_constants.lines(lines(tmp_path, temperatures=(-40.0, 125.0)))


def test_missing_figure_fails(tmp_path):
    write_log(tmp_path / "devices" / "tt", vgs_n_mv=470.0)
    write_log(tmp_path / "devices" / "ss_high", vgs_n_mv=485.0, vsg_p_mv=680.0)
    with pytest.raises(monitor_constants.ConstantsError, match="no vsg_p_mv"):
        monitor_constants.steps(tmp_path)


def test_missing_run_fails(tmp_path):
    write_log(tmp_path / "devices" / "tt", vgs_n_mv=470.0, vsg_p_mv=615.0)
    with pytest.raises(monitor_constants.ConstantsError, match="ss_high"):
        monitor_constants.steps(tmp_path)


def test_garbled_figure_is_not_read(tmp_path):
    folder = tmp_path / "devices"
    write_log(folder / "ss_high", vgs_n_mv=485.0, vsg_p_mv=680.0)
    (folder / "tt").mkdir()
    (folder / "tt" / "run.log").write_text("vgs_n_mv = 4x70\nvsg_p_mv = 615\n")
    with pytest.raises(monitor_constants.ConstantsError, match="no vgs_n_mv"):
        monitor_constants.steps(tmp_path)


def test_include_lines(tmp_path):
    text = monitor_constants.include(monitor_constants.steps(devices(tmp_path)), monitor_constants.lines(lines(tmp_path)))
    assert ".param sn=15.50m sp=65.00m" in text
    assert ".param vn0=470.00m vn_slope=-1000.0u" in text
    assert ".param vp0=610.00m vp_slope=-2500.0u" in text
    assert "fitted over -40 to 125 c" in text


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(monitor_constants.ConstantsError, match="monitor"):
        monitor_constants.lines(tmp_path)


def test_nominal_runs_give_every_corner(tmp_path):
    lines(tmp_path)
    write_log(tmp_path / "monitor" / "ss_high_iref_scale_1.0_temp_125.0_vdd_1.8", n_index=-1.0, vn_mv=1.0, vp_mv=1.0)
    found = [(corner, temperature) for corner, temperature, log in monitor_constants.nominal_runs(tmp_path)]
    assert ("ss_high", 125.0) in found
    assert sorted(t for corner, t in found if corner == "tt") == [-40.0, 27.0, 125.0]
