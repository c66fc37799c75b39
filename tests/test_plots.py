import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
cases = load("make_cases", "tests/cases/make_cases.py")
plot_filter = load("plot_filter", "doc/plot_filter.py")
plot_noise = load("plot_noise", "doc/plot_noise.py")
plot_nonlinearity = load("plot_nonlinearity", "doc/plot_nonlinearity.py")

PNG = b"\x89PNG\r\n\x1a\n"
CORNERS = ["tt", "ss_cold", "ff_hot"]
PNP = "q.xcore.x4.qsky130_fd_pr__pnp_05v5_w3p40l3p40"
RESISTOR = "r.xina.xrg.x0.rbody"
MOS = "m.xcore.x0.msky130_fd_pr__pfet_01v8_lvt"
SAMPLE_S = 3.90625e-6
STEP_S = 600.5e-6


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def write_rows(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


# linearity run folder with an output shifted by offset_v
def write_linearity(folder, offset_v=0.0):
    write_rows(folder / "linearity_dc.dat", cases.sweep(lambda t: cases.ina_output(t) + offset_v))
    write_rows(folder / "filter_points.dat", cases.filter_rows())
    return folder


def write_core(folder):
    write_rows(folder / "core_dc.dat", cases.sweep(cases.core_difference))
    return folder


def write_step(folder, gain=1.0):
    time = 1.853125e-6 + SAMPLE_S * np.arange(666)
    vin = np.where(time < STEP_S, 0.5, 1.1)
    out = 0.5 + 0.6 * gain * plot_filter.ideal_step(time - STEP_S)
    write_rows(folder / "filter_step.dat", [f" {t:.8e} {o:.8e} {t:.8e} {v:.8e}" for t, o, v in zip(time, out, vin)])
    return folder


# two pnp of 3 and 4 uV/rtHz, a resistor body of 1 uV/rtHz and a mosfet of 2 uV/rtHz, all flat
def write_noise(folder, gain_line="gain = 2.0e+01"):
    frequencies = np.logspace(0, 3, 7)
    flat = np.ones_like(frequencies)
    densities = {
        f"onoise_{PNP}": 3e-6 * flat, f"onoise_{PNP}_1overf": 3e-6 * flat,
        f"onoise_{PNP.replace('x4', 'x7')}": 4e-6 * flat, f"onoise_{PNP.replace('x4', 'x7')}_ic": 4e-6 * flat,
        f"onoise_{RESISTOR}": 1e-6 * flat, f"onoise_{RESISTOR}_thermal": 1e-6 * flat,
        f"onoise.{MOS}": 2e-6 * flat, f"onoise.{MOS}.1overf": 2e-6 * flat,
    }
    names = ["frequency", "frequency", "inoise_spectrum", *densities, "onoise_spectrum"]
    total = np.sqrt(9 + 16 + 1 + 4) * 1e-6 * flat
    rows = [" ".join(names)]
    for index, frequency in enumerate(frequencies):
        values = [frequency, frequency, 1e-6, *(values[index] for values in densities.values()), total[index]]
        rows.append(" ".join(f"{value:.8e}" for value in values))
    write_rows(folder / "noise_spectrum.dat", rows)
    write_rows(folder / "noise_gain.txt", [gain_line])
    return folder


def assert_png(result, path):
    assert result.returncode == 0, result.stderr
    assert path.read_bytes()[:8] == PNG


def assert_fails(result, path):
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not path.exists()


def test_transfer_and_nonlinearity_plots(tmp_path):
    folders = [write_linearity(tmp_path / corner, offset) for corner, offset in zip(CORNERS, [0, 1e-3, -1e-3])]
    for script in ("plot_corners.py", "plot_nonlinearity.py"):
        output = tmp_path / f"{script}.png"
        assert_png(run(script, *folders, output), output)


@pytest.mark.parametrize("script", ["plot_corners.py", "plot_nonlinearity.py"])
def test_missing_linearity_run_fails(tmp_path, script):
    folder = write_linearity(tmp_path / "tt")
    (folder / "filter_points.dat").unlink()
    output = tmp_path / "plot.png"
    assert_fails(run(script, folder, output), output)


def test_deviation_is_the_bow_in_degrees(tmp_path):
    folder = write_linearity(tmp_path / "tt")
    name, temperatures, degrees = plot_nonlinearity.deviations([folder])[0]
    assert name == "tt"
    post = load("linearity_post", "benches/linearity_post.py")
    assert np.abs(degrees).max() == pytest.approx(post.measure(folder)["nonlinearity_c"], rel=1e-9)
    # the amplifier's bow is upward, so the ends lie above the line and the middle below
    assert degrees[0] > 0 and degrees[-1] > 0 and degrees[len(degrees) // 2] < 0


def test_filter_plot(tmp_path):
    folder = write_step(tmp_path / "filter")
    output = tmp_path / "filter.png"
    assert_png(run("plot_filter.py", folder, output), output)


def test_frequency_response_of_the_ideal_step(tmp_path):
    folder = write_step(tmp_path / "filter", gain=0.5)
    time, response, first, levels = plot_filter.step_response(folder / "filter_step.dat")
    assert levels == pytest.approx((0.5, 1.1))
    assert response[-1] == pytest.approx(0.5, rel=1e-3)
    gain = plot_filter.frequency_response(time, response, first, [10.0, 1e3, 1e4])
    assert 20 * np.log10(gain / 0.5) == pytest.approx([0.0, -3.01, -40.0], abs=0.05)


@pytest.mark.parametrize("change", ["missing", "garbled", "no_step"])
def test_bad_filter_run_fails(tmp_path, change):
    folder = write_step(tmp_path / "filter")
    path = folder / "filter_step.dat"
    if change == "missing":
        path.unlink()
    elif change == "garbled":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:100] + [lines[100].replace("e-01", "e-0l")] + lines[101:]) + "\n")
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(line.rsplit(" ", 1)[0] + " 5.0e-01" for line in lines) + "\n")
    output = tmp_path / "filter.png"
    assert_fails(run("plot_filter.py", folder, output), output)


def test_noise_plot(tmp_path):
    folder = write_noise(tmp_path / "noise")
    output = tmp_path / "noise.png"
    assert_png(run("plot_noise.py", folder, output), output)


def test_noise_groups_add_in_power(tmp_path):
    folder = write_noise(tmp_path / "noise")
    densities = plot_noise.output_densities(plot_noise.read_spectrum(folder / "noise_spectrum.dat"))
    assert plot_noise.read_gain(folder / "noise_gain.txt") == 20.0
    assert densities["noise_pnp_uv"] == pytest.approx(5e-6, rel=1e-6)
    assert densities["noise_poly_uv"] == pytest.approx(1e-6, rel=1e-6)
    assert densities["other"] == pytest.approx(2e-6, rel=1e-6)


@pytest.mark.parametrize("change", ["missing_spectrum", "missing_gain", "garbled_gain", "negative_gain"])
def test_bad_noise_run_fails(tmp_path, change):
    folder = write_noise(tmp_path / "noise", {"garbled_gain": "gain = 3.5e+0x",
                                              "negative_gain": "gain = -20"}.get(change, "gain = 20"))
    if change == "missing_spectrum":
        (folder / "noise_spectrum.dat").unlink()
    if change == "missing_gain":
        (folder / "noise_gain.txt").unlink()
    output = tmp_path / "noise.png"
    assert_fails(run("plot_noise.py", folder, output), output)


def write_signoff(folder, bench, offset_v=0.0):
    for corner in CORNERS:
        run_folder = folder / "spec" / bench / corner
        if bench == "linearity":
            write_linearity(run_folder, offset_v)
        else:
            write_core(run_folder)
    return folder


@pytest.mark.parametrize("order", [1, -1])
def test_core_compare_table(tmp_path, order):
    schematic, extracted = [write_signoff(tmp_path / name, "linearity", offset)
                            for name, offset in [("schematic", 0.0), ("extracted", 2e-3)]][::order]
    core = [write_signoff(tmp_path / name, "core") for name in ("core_schematic", "core_extracted")]
    output = tmp_path / "table.rst"
    result = run("core_compare.py", "--linearity", schematic, extracted, "--core", *core, output)
    assert result.returncode == 0, result.stderr
    rows = [line.split() for line in output.read_text().splitlines() if line.startswith(("tt", "ss_cold", "ff_hot"))]
    assert len(rows) == 15
    shift = {row[2]: float(row[5]) for row in rows if row[0] == "tt"}
    assert shift["out_min_v"] == pytest.approx(order * 2e-3 * cases.filter_gain(-40), rel=5e-3)
    assert shift["span_v"] == pytest.approx(order * 2e-3 * (cases.filter_gain(125) - cases.filter_gain(-40)),
                                            rel=0.02)
    assert float(rows[4][5]) == 0


def test_core_compare_missing_corner_fails(tmp_path):
    folders = [write_signoff(tmp_path / name, "linearity") for name in ("schematic", "extracted")]
    core = [write_signoff(tmp_path / name, "core") for name in ("core_schematic", "core_extracted")]
    for path in (core[1] / "spec" / "core" / "ff_hot").iterdir():
        path.unlink()
    output = tmp_path / "table.rst"
    assert_fails(run("core_compare.py", "--linearity", *folders, "--core", *core, output), output)
