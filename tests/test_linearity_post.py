import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "linearity_post.py"


cases = load("make_cases", CASES / "make_cases.py")
post = load("linearity_post", POST)

NAMES = ["out_min_v", "out_max_v", "span_v", "nonlinearity_c"]


def expected_figures():
    temperatures = np.arange(-40.0, 126.0)
    output = np.array([cases.filter_output(t, cases.ina_output(t)) for t in temperatures])
    slope, intercept = np.polyfit(temperatures, output, 1)
    residuals = output - (slope * temperatures + intercept)
    return {
        "out_min_v": output.min(),
        "out_max_v": output.max(),
        "span_v": output[-1] - output[0],
        "nonlinearity_c": np.abs(residuals).max() / slope,
    }


def run_post(*arguments, folder=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split("=")
        values[name.strip()] = float(value)
    return values


def test_expected_figures_are_plausible():
    # hand values from the amplifier's line and bow, the filter's gain near 0.98 and its offset about VAG
    expected = expected_figures()
    bow = cases.INA_BOW_V_PER_C2
    low = cases.filter_output(-40, 0.330 + bow * 67 ** 2)
    high = cases.filter_output(125, 0.330 + 165 * 6.55e-3 + bow * 98 ** 2)
    assert expected["out_min_v"] == pytest.approx(low, rel=1e-12)
    assert expected["out_max_v"] == pytest.approx(high, rel=1e-12)
    assert expected["span_v"] == pytest.approx(high - low, rel=1e-12)
    assert 0.98 * 165 * 6.55e-3 < expected["span_v"] < 1.0 * 165 * 6.55e-3

    # the gain's own slope and bow on the amplifier's output add to the bow
    effective_bow = (0.98 * bow + cases.FILTER_GAIN_PER_C * 6.55e-3 + cases.FILTER_GAIN_PER_C2 * 0.87
                     + cases.FILTER_OFFSET_PER_C2)
    estimate = 4510 * effective_bow / (expected["span_v"] / 165)
    assert expected["nonlinearity_c"] == pytest.approx(estimate, rel=0.05)


@pytest.mark.parametrize("name", ["good", "wide"])
def test_figures_match_the_synthetic_transfer(name):
    figures = post.measure(CASES / "linearity" / name)
    expected = expected_figures()
    assert list(figures) == NAMES
    for key in NAMES:
        assert figures[key] == pytest.approx(expected[key], rel=1e-9), key


def test_filter_transfer_recovers_gain_and_offset():
    temperatures, gains, offsets = post.filter_transfer(CASES / "linearity" / "good" / "filter_points.dat")
    assert list(temperatures) == [-40, 27, 125]
    assert gains == pytest.approx([cases.filter_gain(t) for t in temperatures], rel=1e-12)
    assert offsets == pytest.approx([cases.filter_offset(t) for t in temperatures], rel=1e-9)
    assert gains[0] < gains[1] < gains[2]


def test_command_line_by_argument_and_by_environment():
    folder = CASES / "linearity" / "good"
    expected = expected_figures()
    for result in (run_post(folder), run_post(folder=folder)):
        assert result.returncode == 0, result.stderr
        values = printed(result.stdout)
        assert list(values) == NAMES
        for key in NAMES:
            assert values[key] == pytest.approx(expected[key], rel=1e-5), key


@pytest.mark.parametrize("name", [
    "missing_dc", "missing_filter", "garbled_dc", "nan_dc", "garbled_filter", "nan_filter",
    "short_range", "one_level", "equal_levels", "two_temperatures", "narrow_filter", "no_such_folder",
])
def test_bad_input_fails(name):
    result = run_post(CASES / "linearity" / name)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert "=" not in result.stdout


def test_no_folder_fails():
    result = run_post()
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
