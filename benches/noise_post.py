#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from fit import FitError  # noqa: E402
import post  # noqa: E402

LINE = re.compile(r"^\s*onoise_total_(\S+)\s*=\s*(\S+)\s*$")

# kit model names survive extraction, where instance names are renumbered
GROUPS = {"noise_pnp_uv": "pnp_05v5", "noise_poly_uv": "rbody"}


def read_parts(path):
    if not path.exists():
        raise FitError(f"{path} was not written")
    parts = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FitError(f"{path}: unreadable value in '{line.strip()}'") from None
        if value < 0:
            raise FitError(f"{path}: negative noise in '{line.strip()}'")
        parts[match.group(1).lower()] = value
    if not parts:
        raise FitError(f"{path} lists no noise contributions")
    return parts


def devices(parts):
    # a device's total is the name that its own sources extend with a suffix
    return {name: value for name, value in parts.items()
            if any(other.startswith(name + "_") for other in parts)}


def measure(folder):
    path = folder / "noise_parts.txt"
    totals = devices(read_parts(path))
    figures = {}
    for figure, key in GROUPS.items():
        chosen = [value for name, value in totals.items() if key in name]
        if not chosen:
            raise FitError(f"{path}: no device matching {key}")
        total = sum(value ** 2 for value in chosen) ** 0.5
        if total <= 0:
            raise FitError(f"{path}: the devices matching {key} make no noise")
        figures[figure] = total * 1e6
    return figures


if __name__ == "__main__":
    sys.exit(post.main("noise_post.py", measure, sys.argv[1:]))
