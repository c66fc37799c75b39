#!/usr/bin/env python3
import math
import re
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
from noise_post import GROUPS, devices  # noqa: E402

GAIN = re.compile(r"^\s*gain\s*=\s*(\S+)\s*$")
LABELS = {"noise_pnp_uv": "substrate pnp", "noise_poly_uv": "poly resistor bodies"}
LOW_HZ = 1.0
HIGH_HZ = 1e3


# wrdata of the spectrum plot with vector names: frequency, then every vector against one scale
def read_spectrum(path):
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise FitError(f"{path}: {max(len(lines) - 1, 0)} frequencies, at least 2 expected")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise FitError(f"{path}:{number}: {len(fields)} columns, {len(names)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not finite")

    columns = dict(zip(names, table.T))
    for name in ("frequency", "onoise_spectrum"):
        if name not in columns:
            raise FitError(f"{path}: no column {name}")
    frequency = columns["frequency"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FitError(f"{path}: the frequencies do not rise from above zero")
    return columns


def read_gain(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    for line in text.splitlines():
        match = GAIN.match(line)
        if match:
            try:
                gain = float(match.group(1))
            except ValueError:
                break
            if not math.isfinite(gain) or gain <= 0:
                raise FitError(f"{path}: gain {gain:g} is not a positive number")
            return gain
    raise FitError(f"{path}: no line 'gain = number'")


# output densities in V/rtHz, with the noise bench's groups summed in power
def output_densities(columns):
    parts = {name[len("onoise_"):]: values for name, values in columns.items()
             if name.startswith("onoise_") and name != "onoise_spectrum"}
    densities = {"total": columns["onoise_spectrum"]}
    for figure, key in GROUPS.items():
        chosen = devices({name: values for name, values in parts.items() if key in name})
        if not chosen:
            raise FitError(f"no device matching {key} in the spectrum")
        densities[figure] = np.sqrt(sum(values ** 2 for values in chosen.values()))

    # the rest by difference, clipped where the groups round above the total
    grouped = sum(densities[figure] ** 2 for figure in GROUPS)
    densities["other"] = np.sqrt(np.clip(densities["total"] ** 2 - grouped, 0, None))
    return densities


def main(argv):
    if len(argv) != 2:
        print("usage: plot_noise.py NOISE_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])

    try:
        columns = read_spectrum(folder / "noise_spectrum.dat")
        gain = read_gain(folder / "noise_gain.txt")
        densities = output_densities(columns)
    except FitError as error:
        print(f"plot_noise.py: error: {error}", file=sys.stderr)
        return 1

    frequency = columns["frequency"]
    figure, axis = plt.subplots(figsize=(6, 4))
    axis.loglog(frequency, densities["total"] / gain * 1e9, "k", label="total")
    for figure_name, label in LABELS.items():
        axis.loglog(frequency, densities[figure_name] / gain * 1e9, label=label)
    axis.loglog(frequency, densities["other"] / gain * 1e9, ":", label="other devices")

    axis.set_xlim(LOW_HZ, HIGH_HZ)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title(f"sensor core and amplifier, referred to E1 - E8 at a gain of {gain:.2f}")
    axis.legend()
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
