import sys
from pathlib import Path

import numpy as np
import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import chain  # noqa: E402

bench = load("trim_bench", "benches/trim.py")

TEMPERATURES = np.arange(-40.0, 126.0)
SLOPE = 6.55e-3


def nominal(temperature):
    return 0.330 + SLOPE * (temperature + 40)


def amplifier_at_trim(offset_c, step_c=1.3):
    """Amplifier outputs at the 16 codes for a part that reads offset_c high at code 8."""
    return nominal(25 + offset_c + step_c * (np.arange(16) - 8))


@pytest.mark.parametrize("offset_c, code", [(0.2, 8), (-2.9, 10), (3.0, 6), (-12.0, 15), (12.0, 0), (0.7, 7)])
def test_code_nearest_the_line(offset_c, code):
    chosen, error = bench.choose_code(amplifier_at_trim(offset_c), 1.0, 0.0)
    assert chosen == code
    assert error == pytest.approx(offset_c + 1.3 * (code - 8), abs=1e-9)


def test_code_search_reads_through_the_filter():
    # a filter that reads 1.3 mV high moves the choice by one code for a part 0.6 C low
    outputs = amplifier_at_trim(-0.6)
    assert bench.choose_code(outputs, 1.0, 0.0)[0] == 8
    assert bench.choose_code(outputs, 1.0, -1.3e-3)[0] == 9
    assert bench.choose_code(outputs, 1.0, +1.3e-3)[0] == 8


def test_filter_transfer_at_the_trim_temperature(tmp_path):
    (tmp_path / "filter_points.dat").write_text(
        "27 0.5 0.5001\n27 1.2 1.2008\n-40 0.5 0.4990\n-40 1.2 1.1990\n125 0.5 0.5010\n125 1.2 1.2010\n")
    gain, offset = bench.settled_transfer(tmp_path, 27.0)
    assert gain == pytest.approx(1.001, rel=1e-9)
    assert offset == pytest.approx(0.5001 - 1.001 * 0.5, abs=1e-12)
    gain_25, _ = bench.settled_transfer(tmp_path, 25.0)
    assert gain_25 != pytest.approx(gain, abs=1e-7)


def test_trimmed_error_takes_the_largest_of_either_sign():
    for low, high in ((0.4, -1.1), (-1.1, 0.4), (1.1, -0.4)):
        out = nominal(TEMPERATURES + 0.1)
        out[0] += low * SLOPE
        out[-1] += high * SLOPE
        confirmed, worst = bench.trimmed_error(TEMPERATURES, out, 0.1)
        assert confirmed == pytest.approx(0.1, abs=1e-9)
        assert worst == pytest.approx(max(abs(0.1 + low), abs(0.1 + high)), abs=1e-9)


def test_reading_that_the_sweep_does_not_confirm_fails():
    out = nominal(TEMPERATURES + 0.1)
    with pytest.raises(chain.BenchError, match="code search"):
        bench.trimmed_error(TEMPERATURES, out, 0.2)


def test_sweep_without_the_trim_point_fails():
    temperatures = TEMPERATURES[TEMPERATURES != 25]
    with pytest.raises(chain.BenchError, match="no point"):
        bench.trimmed_error(temperatures, nominal(temperatures), 0.0)
