#!/usr/bin/env python3
"""The model's 1 C sweep at each offset code, from the parameters of one model bench run."""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from linearity_post import nominal_reading  # noqa: E402
import model  # noqa: E402

WINDOW_LOW_V = 0.25
WINDOW_HIGH_V = 1.55


def rows(executable, parameters, folder):
    table = []
    for code in model.CODES:
        temperatures, out = model.sweep(executable, parameters, folder, code)
        errors = nominal_reading(out) - temperatures
        at_27 = float(errors[np.flatnonzero(temperatures == 27)[0]])
        inside = WINDOW_LOW_V <= out.min() and out.max() <= WINDOW_HIGH_V
        table.append((code, out[0], out[-1], out[-1] - out[0], at_27, "yes" if inside else "no"))
    return table


def commit():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"model_sweep.py: git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder of one model bench run, holding model.params")
    parser.add_argument("--out", type=Path, required=True, help="folder for the model and its sweeps")
    arguments = parser.parse_args()

    parameters = arguments.run / "model.params"
    if not parameters.is_file():
        raise SystemExit(f"{parameters}: no such file")
    executable = model.compile_model(arguments.out)
    table = rows(executable, parameters, arguments.out)

    print(f"Written by benches/blocks/model_sweep.py from {arguments.run} at commit {commit()}.")
    print()
    print("====  ==========  ===========  ========  ================  ===========")
    print("code  -40 C V     125 C V      span V    reading at 27 C   in window")
    print("====  ==========  ===========  ========  ================  ===========")
    for code, low, high, span, error, inside in table:
        print(f"{code:<4}  {low:<10.4f}  {high:<11.4f}  {span:<8.4f}  {error:<+16.2f}  {inside}")
    print("====  ==========  ===========  ========  ================  ===========")


if __name__ == "__main__":
    try:
        main()
    except model.ModelError as error:
        raise SystemExit(f"model_sweep.py: {error}")
