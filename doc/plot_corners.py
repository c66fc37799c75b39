#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from fit import FitError  # noqa: E402
from linearity_post import HIGH_C, LOW_C, nominal_out, nominal_reading, transfer  # noqa: E402


# one linearity run folder a corner, named after its corner
def read_corners(folders):
    corners = []
    for folder in folders:
        if not folder.is_dir():
            raise FitError(f"{folder} is not a folder")
        temperatures, out = transfer(folder)
        corners.append((folder.name, temperatures, out))
    return corners


def main(argv):
    if len(argv) < 2:
        print("usage: plot_corners.py LINEARITY_RUN_FOLDER... OUTPUT.png", file=sys.stderr)
        return 2
    folders, output = [Path(name) for name in argv[:-1]], Path(argv[-1])

    try:
        corners = read_corners(folders)
    except FitError as error:
        print(f"plot_corners.py: error: {error}", file=sys.stderr)
        return 1

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for name, temperatures, out in corners:
        top.plot(temperatures, out, label=name)
        bottom.plot(temperatures, nominal_reading(out) - temperatures, label=name)
    line = np.array([LOW_C, HIGH_C])
    top.plot(line, nominal_out(line), "k--", linewidth=1, label="nominal line")

    top.set_ylabel("OUT (V)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.axhline(0, color="k", linestyle="--", linewidth=1)
    bottom.set_ylabel("reading less T (C)")
    bottom.set_xlabel("temperature (C)")
    bottom.set_xlim(LOW_C, HIGH_C)
    bottom.grid(True, alpha=0.3)
    figure.suptitle("pitmon transfer at the corners, code 8")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
