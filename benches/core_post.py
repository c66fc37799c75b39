#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import nonlinearity, read_sweep_between  # noqa: E402
import post  # noqa: E402

LOW_C = -40.0
HIGH_C = 125.0


def measure(folder):
    temperatures, difference = read_sweep_between(folder / "core_dc.dat", LOW_C, HIGH_C)
    return nonlinearity(temperatures, difference)


def figures(folder):
    return {"nonlinearity_c": measure(folder).degrees}


if __name__ == "__main__":
    sys.exit(post.main("core_post.py", figures, sys.argv[1:]))
