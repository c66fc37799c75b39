#!/usr/bin/env python3
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from fit import FitError, clip_sweep, nonlinearity, read_sweep  # noqa: E402

LOW_C = -40.0
HIGH_C = 125.0


def measure(folder):
    path = folder / "core_dc.dat"
    temperatures, difference = read_sweep(path)
    try:
        temperatures, difference = clip_sweep(temperatures, difference, LOW_C, HIGH_C)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None
    return nonlinearity(temperatures, difference)


def main(argv):
    if len(argv) > 1:
        print("usage: core_post.py [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("core_post.py: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        result = measure(Path(folder))
    except FitError as error:
        print(f"core_post.py: error: {error}", file=sys.stderr)
        return 1

    print(f"nonlinearity_c = {result.degrees:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
