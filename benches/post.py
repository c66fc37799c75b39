import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from fit import FitError  # noqa: E402


def main(script, figures, argv):
    if len(argv) > 1:
        print(f"usage: {script} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{script}: error: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        values = figures(Path(folder))
    except FitError as error:
        print(f"{script}: error: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        if not math.isfinite(value):
            print(f"{script}: error: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0
