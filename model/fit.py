#!/usr/bin/env python3
import argparse
import math
import sys
from typing import NamedTuple

import numpy as np


class FitError(ValueError):
    pass


class Line(NamedTuple):
    slope: float
    intercept: float
    residuals: np.ndarray


class Nonlinearity(NamedTuple):
    degrees: float
    slope: float
    worst_temp: float
    worst_residual: float


def check_sweep(temperatures, values):
    temperatures = np.asarray(temperatures, dtype=float)
    values = np.asarray(values, dtype=float)
    if temperatures.ndim != 1 or temperatures.shape != values.shape:
        raise FitError("temperatures and values must be one-dimensional and of equal length")
    if temperatures.size < 3:
        raise FitError(f"{temperatures.size} points, at least 3 are needed")
    if not np.all(np.isfinite(temperatures)):
        raise FitError("a temperature is not finite")
    if not np.all(np.isfinite(values)):
        raise FitError("a value is not finite")

    # a repeated or out-of-order temperature means a broken or concatenated sweep
    steps = np.diff(temperatures)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise FitError(f"temperature {temperatures[index]:g} at point {index + 1} does not rise above the one before")
    return temperatures, values


def fit_line(temperatures, values):
    temperatures, values = check_sweep(temperatures, values)
    centred = temperatures - temperatures.mean()
    deviation = values - values.mean()
    slope = float(np.dot(centred, deviation) / np.dot(centred, centred))
    intercept = float(values.mean() - slope * temperatures.mean())
    residuals = deviation - slope * centred
    return Line(slope, intercept, residuals)


def nonlinearity(temperatures, values, slope=None):
    temperatures, values = check_sweep(temperatures, values)
    line = fit_line(temperatures, values)
    if slope is None:
        slope = line.slope
    slope = float(slope)
    if not math.isfinite(slope):
        raise FitError("the slope is not finite")
    if slope == 0:
        raise FitError("the slope is zero")

    worst = int(np.argmax(np.abs(line.residuals)))
    residual = float(line.residuals[worst])
    return Nonlinearity(abs(residual) / abs(slope), slope, float(temperatures[worst]), residual)


def clip_sweep(temperatures, values, low, high, slack=1e-3):
    temperatures, values = check_sweep(temperatures, values)
    inside = (temperatures >= low - slack) & (temperatures <= high + slack)
    if not np.any(inside):
        raise FitError(f"no point between {low:g} and {high:g} C")
    temperatures, values = temperatures[inside], values[inside]
    if abs(temperatures[0] - low) > slack or abs(temperatures[-1] - high) > slack:
        raise FitError(f"the sweep covers {temperatures[0]:g} to {temperatures[-1]:g} C, "
                       f"not {low:g} to {high:g} C")
    return check_sweep(temperatures, values)


def read_columns(path, count):
    rows = []
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None

    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != count:
            raise FitError(f"{path}:{number}: {len(fields)} columns, {count} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path}:{number}: not a number: {text!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise FitError(f"{path}:{number}: not a finite number: {text!r}")
        rows.append(row)

    if not rows:
        raise FitError(f"{path}: no data")
    return np.array(rows, dtype=float)


def read_sweep(path):
    table = read_columns(path, 2)
    try:
        return check_sweep(table[:, 0], table[:, 1])
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


def read_sweep_between(path, low, high):
    temperatures, values = read_sweep(path)
    try:
        return clip_sweep(temperatures, values, low, high)
    except FitError as error:
        raise FitError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Nonlinearity in degrees of a temperature sweep against its best-fit line.")
    parser.add_argument("file", help="two columns: temperature in C and value")
    parser.add_argument("--slope", type=float,
                        help="value per degree used to convert the residual (default: the fitted slope)")
    arguments = parser.parse_args(argv)

    try:
        temperatures, values = read_sweep(arguments.file)
        result = nonlinearity(temperatures, values, arguments.slope)
    except FitError as error:
        print(f"fit.py: error: {error}", file=sys.stderr)
        return 1

    print(f"nonlinearity_c = {result.degrees:.9g}")
    print(f"slope = {result.slope:.9g}")
    print(f"worst_temp_c = {result.worst_temp:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
