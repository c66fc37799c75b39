#!/usr/bin/env python3
"""usage: plot_monitor.py SPEC PNG

SPEC is the spec folder of a `signoff sim` run of the monitor bench at the five corners over
temperature, at 1.8 V and the nominal IREF (make monitor-plot)."""
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "blocks"))
from monitor_constants import ConstantsError, figure, nominal_runs  # noqa: E402

CORNERS = ("tt", "ss_high", "ff_low", "sf_low", "fs_high")
POINTS_MIN = 3


def read(spec):
    curves = defaultdict(list)
    for corner, temperature, log in nominal_runs(spec):
        if corner in CORNERS:
            curves[corner].append((temperature, figure(log, "n_index"), figure(log, "p_index")))
    for corner in CORNERS:
        if len(curves[corner]) < POINTS_MIN:
            raise ConstantsError(f"{spec}: {len(curves[corner])} temperatures at {corner}, at least {POINTS_MIN} expected")
    return {corner: sorted(curves[corner]) for corner in CORNERS}


def plot(curves, path):
    figure_, axes = plt.subplots(1, 2, figsize=(8, 3.7), sharey=True)
    for axis, column, title in ((axes[0], 1, "NMOS index"), (axes[1], 2, "PMOS index")):
        for corner in CORNERS:
            points = curves[corner]
            axis.plot([point[0] for point in points], [point[column] for point in points], marker="o", markersize=3, label=corner)
        for level in (-0.5, 0.5):
            axis.axhline(level, color="grey", linewidth=0.8, linestyle="--")
        axis.set_title(title)
        axis.set_xlabel("temperature (C)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("index (-1 slow, +1 fast)")
    handles, labels = axes[0].get_legend_handles_labels()
    figure_.legend(handles, labels, loc="lower center", ncol=len(CORNERS), fontsize=8)
    figure_.tight_layout(rect=(0, 0.08, 1, 1))
    figure_.savefig(path, dpi=100)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        plot(read(argv[1]), argv[2])
    except (ConstantsError, OSError) as error:
        print(f"plot_monitor: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
