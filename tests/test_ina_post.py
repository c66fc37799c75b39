import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "ina_post.py"

GAIN = 35.9
LOW_V = 0.0422
HIGH_V = 0.0724


def write_sweep(folder, bow=0.0, gain=GAIN, low=LOW_V, high=HIGH_V, text=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ina_dc.dat"
    if text is not None:
        path.write_text(text)
        return folder
    difference = np.linspace(low, high, 152)
    centre = 0.5 * (low + high)
    output = 0.33 + gain * (difference - low) + bow * (difference - centre) ** 2
    np.savetxt(path, np.column_stack([difference, output]))
    return folder


def run_post(folder=None, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figure(stdout):
    name, value = stdout.strip().split("=")
    assert name.strip() == "nonlinearity_pct"
    return float(value)


def parabola_percent(bow):
    # a parabola's largest residual from its own best-fit line is 2/3 of its sag, at the two ends
    half = 0.5 * (HIGH_V - LOW_V)
    sag = bow * half ** 2
    span = GAIN * (HIGH_V - LOW_V)
    return 100.0 * (2.0 / 3.0) * sag / span


def test_straight_line_gives_zero(tmp_path):
    result = run_post(write_sweep(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) < 1e-6


@pytest.mark.parametrize("bow", [20.0, -20.0])
def test_parabola_matches_closed_form_in_both_signs(tmp_path, bow):
    result = run_post(write_sweep(tmp_path, bow=bow))
    assert result.returncode == 0, result.stderr
    expected = abs(parabola_percent(bow))
    assert figure(result.stdout) == pytest.approx(expected, rel=0.02)


def test_doubling_the_bow_doubles_the_figure(tmp_path):
    single = figure(run_post(write_sweep(tmp_path / "single", bow=20.0)).stdout)
    double = figure(run_post(write_sweep(tmp_path / "double", bow=40.0)).stdout)
    assert double == pytest.approx(2 * single, rel=0.02)


def test_folder_by_argument(tmp_path):
    result = run_post(None, write_sweep(tmp_path, bow=20.0))
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(parabola_percent(20.0), rel=0.02)


@pytest.mark.parametrize("text", ["", "0.05 0.4\n0.06 x\n0.07 0.9\n", "0.05\n0.06\n0.07\n",
                                  "0.05 0.4\n0.06 nan\n0.07 0.9\n"])
def test_garbled_input_fails(tmp_path, text):
    result = run_post(write_sweep(tmp_path, text=text))
    assert result.returncode == 1
    assert "error" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_short_sweep_fails(tmp_path):
    result = run_post(write_sweep(tmp_path, high=0.060))
    assert result.returncode == 1
    assert "covers" in result.stderr


def test_falling_output_fails(tmp_path):
    result = run_post(write_sweep(tmp_path, gain=-GAIN))
    assert result.returncode == 1


def test_no_folder_fails():
    result = run_post()
    assert result.returncode == 2
