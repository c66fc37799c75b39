#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from fit import fit_line  # noqa: E402
from linearity_post import nominal_out, transfer  # noqa: E402


def main(argv):
    if len(argv) != 2:
        print("usage: plot_transfer.py LINEARITY_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])

    temperatures, out = transfer(folder)
    line = fit_line(temperatures, out)
    nominal = nominal_out(temperatures)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(temperatures, out, label="OUT, extracted core, other blocks schematic")
    top.plot(temperatures, nominal, "--", label="nominal line")
    top.set_ylabel("OUT (V)")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.plot(temperatures, line.residuals / line.slope)
    bottom.set_ylabel("bow (C)")
    bottom.set_xlabel("temperature (C)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("pitmon transfer at tt, 1.8 V, code 8")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
