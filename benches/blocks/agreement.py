#!/usr/bin/env python3
"""Channel against linearity and model: each channel run's signed reading error beside the
linearity bench's transfer and the model bench's sweep, each read through the same nominal
line at the same temperature and corner."""
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
from linearity_post import nominal_reading, transfer  # noqa: E402

FIGURE = re.compile(r"^(die_c|reading_c)\s*=\s*(\S+)", re.MULTILINE)


# a command bench logs its figures to command.log, and a deck bench to run.log
def channel_figures(folder):
    logs = [log for log in (folder / "command.log", folder / "run.log") if log.exists()]
    if not logs:
        raise SystemExit(f"{folder}: no command.log or run.log")
    found = dict(FIGURE.findall(logs[0].read_text()))
    if set(found) != {"die_c", "reading_c"}:
        raise SystemExit(f"{logs[0]}: die_c or reading_c missing")
    return float(found["die_c"]), float(found["reading_c"])


# the model bench's sweep, temperature and the model's out in its first two columns
def model_reading(spec, corner, die):
    path = spec / "model" / corner / "model_sweep.dat"
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"{path}: {error}") from None
    if table.shape[1] < 2 or not table[0, 0] <= die <= table[-1, 0]:
        raise SystemExit(f"{path}: no model sweep through {die} C")
    return nominal_reading(float(np.interp(die, table[:, 0], table[:, 1])))


def main(spec):
    rows = {}
    for folder in sorted((spec / "channel").iterdir()):
        corner = folder.name.split("_temp_")[0]
        if "_sample_" in corner:
            continue
        die, channel = channel_figures(folder)
        temperatures, output = transfer(spec / "linearity" / corner)
        if not temperatures[0] <= die <= temperatures[-1]:
            raise SystemExit(f"{folder}: {die} C lies outside the linearity sweep")
        linearity = nominal_reading(float(np.interp(die, temperatures, output)))
        model = model_reading(spec, corner, die)
        # the corner's own run and a run at its temperature are the same point
        rows[(corner, round(die, 3))] = (corner, die, channel - die, linearity - die, model - die)
    if not rows:
        raise SystemExit(f"{spec}/channel: no runs")
    print(f"{'corner':8}  {'temp C':>6}  {'channel error C':>15}  {'linearity error C':>17}  {'difference':>10}"
          f"  {'model error C':>13}  {'model less channel':>18}")
    for corner, die, channel, linearity, model in (rows[key] for key in sorted(rows)):
        print(f"{corner:8}  {die:6.0f}  {channel:+15.3f}  {linearity:+17.3f}  {abs(channel - linearity):10.3f}"
              f"  {model:+13.3f}  {model - channel:+18.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: agreement.py build/signoff/NAME/spec")
    main(Path(sys.argv[1]))
