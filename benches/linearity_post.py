#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import FitError, nonlinearity, read_columns, read_sweep_between  # noqa: E402
import post  # noqa: E402

LOW_C = -40.0
HIGH_C = 125.0
FILTER_TEMPERATURES = 3
LEVEL_SPREAD_V = 1e-3

# the nominal line at code 8, OUT = 0.330 V + 6.55 mV/C x (T + 40 C), through which a reading is taken
NOMINAL_LOW_V = 0.330
NOMINAL_SLOPE_V_PER_C = 6.55e-3


def nominal_out(temperature_c):
    return NOMINAL_LOW_V + NOMINAL_SLOPE_V_PER_C * (temperature_c - LOW_C)


def nominal_reading(out_v):
    return LOW_C + (out_v - NOMINAL_LOW_V) / NOMINAL_SLOPE_V_PER_C


def filter_transfer(path):
    table = read_columns(path, 3)
    temperatures = np.unique(np.round(table[:, 0], 6))
    if temperatures.size != FILTER_TEMPERATURES:
        raise FitError(f"{path}: {temperatures.size} temperatures, {FILTER_TEMPERATURES} expected")

    gains = []
    offsets = []
    for temperature in temperatures:
        rows = table[np.round(table[:, 0], 6) == temperature]
        vin, vout = rows[:, 1], rows[:, 2]
        if vin.size < 2 or np.ptp(vin) < LEVEL_SPREAD_V:
            raise FitError(f"{path}: fewer than two input levels at {temperature:g} C")
        gain, offset = np.polyfit(vin, vout, 1)
        gains.append(gain)
        offsets.append(offset)
    return temperatures, np.array(gains), np.array(offsets)


# gain and offset of the filter's settled transfer at the given temperatures; three points,
# so the quadratic passes through each of them
def settled_transfer(folder, temperatures):
    filter_path = folder / "filter_points.dat"
    points, gains, offsets = filter_transfer(filter_path)
    if points[0] > LOW_C or points[-1] < HIGH_C:
        raise FitError(f"{filter_path}: filter points span {points[0]:g} to {points[-1]:g} C, "
                       f"not {LOW_C:g} to {HIGH_C:g} C")
    gain = np.polyval(np.polyfit(points, gains, 2), temperatures)
    offset = np.polyval(np.polyfit(points, offsets, 2), temperatures)
    return gain, offset


# the chain's output over the sweep: the amplifier's dc sweep through the filter's settled transfer
def transfer(folder):
    temperatures, amplifier = read_sweep_between(folder / "linearity_dc.dat", LOW_C, HIGH_C)
    gain, offset = settled_transfer(folder, temperatures)
    return temperatures, offset + gain * amplifier


def measure(folder):
    temperatures, output = transfer(folder)
    return {
        "out_min_v": float(output.min()),
        "out_max_v": float(output.max()),
        "span_v": float(output[-1] - output[0]),
        "nonlinearity_c": nonlinearity(temperatures, output).degrees,
    }


if __name__ == "__main__":
    sys.exit(post.main("linearity_post.py", measure, sys.argv[1:]))
