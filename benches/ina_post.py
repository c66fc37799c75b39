#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import FitError, fit_line, read_sweep  # noqa: E402
import post  # noqa: E402

LOW_V = 0.0422
HIGH_V = 0.0724
SLACK_V = 1e-5


def measure(folder):
    path = folder / "ina_dc.dat"
    difference, output = read_sweep(path)
    if difference[0] > LOW_V + SLACK_V or difference[-1] < HIGH_V - SLACK_V:
        raise FitError(f"{path}: the sweep covers {difference[0] * 1e3:g} to {difference[-1] * 1e3:g} mV, "
                       f"not {LOW_V * 1e3:g} to {HIGH_V * 1e3:g} mV")
    span = float(output.max() - output.min())
    if span <= 0:
        raise FitError(f"{path}: the output does not move")
    line = fit_line(difference, output)
    if line.slope <= 0:
        raise FitError(f"{path}: the output falls as the input difference rises")
    return 100.0 * float(np.abs(line.residuals).max()) / span


def figures(folder):
    return {"nonlinearity_pct": measure(folder)}


if __name__ == "__main__":
    sys.exit(post.main("ina_post.py", figures, sys.argv[1:]))
