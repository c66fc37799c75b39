#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "doc"))
from fit import FitError, fit_line  # noqa: E402
from linearity_post import HIGH_C, LOW_C  # noqa: E402
from plot_corners import read_corners  # noqa: E402

# the nonlinearity row of the specification
LIMIT_C = 0.75


# deviation from each corner's own best-fit line, in degrees of that line
def deviations(folders):
    corners = []
    for name, temperatures, out in read_corners(folders):
        line = fit_line(temperatures, out)
        corners.append((name, temperatures, line.residuals / line.slope))
    return corners


def main(argv):
    if len(argv) < 2:
        print("usage: plot_nonlinearity.py LINEARITY_RUN_FOLDER... OUTPUT.png", file=sys.stderr)
        return 2
    folders, output = [Path(name) for name in argv[:-1]], Path(argv[-1])

    try:
        corners = deviations(folders)
    except FitError as error:
        print(f"plot_nonlinearity.py: error: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(6, 4))
    for name, temperatures, degrees in corners:
        axis.plot(temperatures, degrees, label=name)
    for sign in (1, -1):
        axis.axhline(sign * LIMIT_C, color="r", linestyle="--", linewidth=1,
                     label=f"limit, {LIMIT_C:g} C" if sign > 0 else None)
    axis.axhline(0, color="k", linewidth=0.5)

    axis.set_xlim(LOW_C, HIGH_C)
    axis.set_ylim(-1.0, 1.0)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("deviation from best-fit line (C)")
    axis.set_title("pitmon nonlinearity at the corners, code 8")
    axis.legend(loc="lower center", ncol=4)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
