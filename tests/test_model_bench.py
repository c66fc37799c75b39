import sys
from pathlib import Path

import numpy as np
import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain  # noqa: E402

bench = load("model_bench", "benches/model.py")

TEMPERATURES = np.arange(-40.0, 126.0)

FILTER_LOG = """filter_capacitor xc_int_a 1.15247E-11
filter_capacitor xc_in 2E-13
filter_capacitor xc_feedback 2E-13
filter_capacitor xc_int_b 5.66261E-12
filter_capacitor xc_couple 2E-13
filter_capacitor xc_damp 2E-13
"""


def codes_log(outputs, skip=None, repeat=None):
    lines = []
    for code, output in enumerate(outputs):
        if code != skip:
            lines.append(f"amplifier_code {code} {output:.6f} 0.0544512")
    if repeat is not None:
        lines.append(f"amplifier_code {repeat} 0.7 0.0544512")
    return "\n".join(lines) + "\n"


def test_codes_are_read_by_number_in_either_order():
    outputs = 0.7 + 0.008 * np.arange(16)
    text = codes_log(outputs)
    for lines in (text.splitlines(), text.splitlines()[::-1]):
        read, difference = chain.amplifier_codes("\n".join(lines) + "\n")
        assert np.allclose(read, outputs, atol=1e-6)
        assert np.allclose(difference, 0.0544512)


@pytest.mark.parametrize("kwargs, message", [({"skip": 5}, "codes 5"), ({"repeat": 3}, "twice")])
def test_missing_or_repeated_code_fails(kwargs, message):
    with pytest.raises(chain.BenchError, match=message):
        chain.amplifier_codes(codes_log(0.7 + 0.008 * np.arange(16), **kwargs))


def test_garbled_code_line_fails():
    text = codes_log(0.7 + 0.008 * np.arange(16)).replace("amplifier_code 7 0.756000", "amplifier_code 7 0.7.56")
    with pytest.raises(chain.BenchError, match="not read"):
        chain.amplifier_codes(text)


def test_filter_poles_from_the_capacitors():
    capacitors = bench.filter_capacitors(FILTER_LOG)
    assert capacitors["xc_int_a"] == pytest.approx(11.5247e-12)
    f0, q = bench.filter_poles(capacitors)

    # the designed capacitor ratios give the poles that chain.py fits the settled level with
    pole = np.exp(complex(-np.pi * f0 / q, 2 * np.pi * f0 * np.sqrt(1 - 1 / (4 * q * q))) / bench.CLOCK_HZ)
    assert abs(pole) == pytest.approx(abs(chain.POLE), abs=2e-6)
    assert abs(np.angle(pole)) == pytest.approx(abs(np.angle(chain.POLE)), rel=1e-3)
    assert f0 == pytest.approx(1000.0, abs=0.5)
    assert q == pytest.approx(0.7064, abs=1e-3)


def test_damping_capacitor_sets_q():
    f0, q = bench.filter_poles(bench.filter_capacitors(FILTER_LOG.replace("xc_damp 2E-13", "xc_damp 4E-13")))
    assert q == pytest.approx(0.7064 / 2, rel=0.03)


@pytest.mark.parametrize("change", [("filter_capacitor xc_couple 2E-13\n", ""),
                                    ("xc_damp 2E-13", "xc_damp 2E-1x3"),
                                    ("xc_in 2E-13", "xc_int_b -1E-12")])
def test_missing_or_garbled_capacitor_fails(change):
    with pytest.raises(chain.BenchError, match="capacitor"):
        bench.filter_capacitors(FILTER_LOG.replace(*change))


def test_error_is_read_through_the_transistors_slope():
    chain_out = 0.330 + 6.55e-3 * (TEMPERATURES + 40)
    model_out = chain_out.copy()
    model_out[10] += 2 * 6.55e-3 * 0.1
    model_out[100] -= 6.55e-3 * 0.1
    error, worst, worst_temp, slope = bench.compare(TEMPERATURES, model_out, chain_out)
    assert slope == pytest.approx(6.55e-3, rel=1e-3)
    assert worst == pytest.approx(0.2, rel=1e-2)
    assert worst_temp == -30


def test_worst_error_of_either_sign_in_either_order():
    chain_out = 0.330 + 6.55e-3 * (TEMPERATURES + 40)
    for low, high in ((0.05, -0.15), (-0.15, 0.05), (0.15, -0.05)):
        model_out = chain_out.copy()
        model_out[20] += low * 6.55e-3
        model_out[140] += high * 6.55e-3
        _, worst, worst_temp, _ = bench.compare(TEMPERATURES, model_out, chain_out)
        assert worst == pytest.approx(0.15, rel=2e-2)
        assert worst_temp == (-20 if abs(low) > abs(high) else 100)


def test_short_sweep_fails():
    chain_out = 0.330 + 6.55e-3 * (TEMPERATURES[:-1] + 40)
    with pytest.raises(chain.BenchError, match="1 C steps"):
        bench.compare(TEMPERATURES[:-1], chain_out, chain_out)


def write_sweep(path, temperatures, values):
    path.write_text("".join(f" {t:.6e}  {v:.9e}\n" for t, v in zip(temperatures, values)))


def test_parameters_follow_the_block_runs(tmp_path):
    difference = 0.0495 + 1.82e-4 * TEMPERATURES + 4e-9 * TEMPERATURES ** 2
    write_sweep(tmp_path / "core_dc.dat", TEMPERATURES, difference)
    write_sweep(tmp_path / "linearity_dc.dat", TEMPERATURES, 35.9 * difference - 1.19)
    write_sweep(tmp_path / "linearity_input.dat", TEMPERATURES, difference)
    (tmp_path / "filter_points.dat").write_text(
        "27 0.5 0.5002\n27 1.2 1.1995\n-40 0.5 0.5001\n-40 1.2 1.1999\n125 0.5 0.5003\n125 1.2 1.1990\n")
    texts = {"codes": codes_log(0.7 + 0.008 * np.arange(16)), "filter": FILTER_LOG}
    values = bench.parameters(tmp_path, texts, 1.8)
    assert values["ptat_1"] == pytest.approx(1.82e-4, rel=1e-6)
    assert values["ptat_2"] == pytest.approx(4e-9, rel=1e-4)
    assert values["amplifier_gain"] == pytest.approx(35.9, rel=1e-6)
    assert values["amplifier_offset_v"] == pytest.approx(-1.19, abs=1e-6)
    assert values["code_step_v"] == pytest.approx(0.008, rel=1e-4)
    gain_27 = values["filter_gain_0"] + 27 * values["filter_gain_1"] + 729 * values["filter_gain_2"]
    assert gain_27 == pytest.approx((1.1995 - 0.5002) / 0.7, rel=1e-9)
    assert values["out_max_v"] == pytest.approx(1.65)


def test_amplifier_sweeps_of_unequal_temperatures_fail(tmp_path):
    difference = 0.0495 + 1.82e-4 * TEMPERATURES
    write_sweep(tmp_path / "core_dc.dat", TEMPERATURES, difference)
    write_sweep(tmp_path / "linearity_dc.dat", TEMPERATURES, 35.9 * difference)
    shifted = TEMPERATURES.copy()
    shifted[50] += 0.5
    write_sweep(tmp_path / "linearity_input.dat", shifted, difference)
    (tmp_path / "filter_points.dat").write_text("27 0.5 0.5\n27 1.2 1.2\n-40 0.5 0.5\n-40 1.2 1.2\n125 0.5 0.5\n125 1.2 1.2\n")
    texts = {"codes": codes_log(0.7 + 0.008 * np.arange(16)), "filter": FILTER_LOG}
    with pytest.raises(chain.BenchError, match="different temperatures"):
        bench.parameters(tmp_path, texts, 1.8)
