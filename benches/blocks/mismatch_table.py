#!/usr/bin/env python3
"""Per-sample table of the lowest and highest output from a linearity run with mismatch samples."""
import csv
import math
import re
import sys
from collections import defaultdict

SLOPE_V_PER_C = 0.00655
GAIN = 35.9
ROWS = {"output_low_mismatch": "lowest output", "output_high_mismatch": "highest output"}


class TableError(Exception):
    pass


def read(path):
    samples = defaultdict(dict)
    try:
        with open(path, newline="") as table:
            for row in csv.DictReader(table):
                match = re.fullmatch(r"tt sample (\d+)", row.get("where") or "")
                if match and row.get("row") in ROWS:
                    try:
                        samples[int(match.group(1))][row["row"]] = float(row["value"])
                    except (TypeError, ValueError):
                        raise TableError(f"{path}: sample {match.group(1)} has no number for {row['row']}") from None
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    complete = {sample: values for sample, values in samples.items() if len(values) == len(ROWS)}
    if len(complete) < 2 or len(complete) != len(samples):
        raise TableError(f"{path}: {len(complete)} complete samples out of {len(samples)}")
    return complete


def statistics(samples):
    found = {}
    for name in ROWS:
        values = [sample[name] for sample in samples.values()]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        found[name] = (mean, sigma)
    return found


def main(path):
    samples = read(path)
    found = statistics(samples)
    print("| sample | lowest output (V) | highest output (V) |")
    print("|---|---|---|")
    for sample in sorted(samples):
        values = samples[sample]
        print(f"| {sample} | {values['output_low_mismatch']:.4f} | {values['output_high_mismatch']:.4f} |")
    print()
    print("| figure | mean (V) | sigma (mV) | mean - 3 sigma (V) | mean + 3 sigma (V) |")
    print("|---|---|---|---|---|")
    for name, label in ROWS.items():
        mean, sigma = found[name]
        print(f"| {label} | {mean:.4f} | {sigma * 1e3:.1f} | {mean - 3 * sigma:.4f} | {mean + 3 * sigma:.4f} |")
    sigma = found["output_low_mismatch"][1]
    print()
    print(f"samples: {len(samples)}")
    print(f"input-referred offset sigma: {sigma / GAIN * 1e3:.3f} mV, {sigma / SLOPE_V_PER_C:.2f} C")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: mismatch_table.py values.csv")
    try:
        main(sys.argv[1])
    except TableError as error:
        sys.exit(f"mismatch_table: {error}")
