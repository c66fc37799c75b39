#!/usr/bin/env python3
"""Input-referred offset of the core and amplifier by block, from one operating point per mismatch seed."""
import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from models import front_end, header

ROOT = Path(__file__).resolve().parents[2]

# design ratios of the difference stage (ina.spice)
R1 = 53.5
R2 = 404.4
R3 = 67.4
A3_GAIN = 1 + R2 / (R1 * R3 / (R1 + R3))
BUFFER_GAIN = R2 / R3

FIGURES = ["out", "ptat", "a1", "a2", "a3", "buffer"]


def deck(sample, temp):
    return f"""* pitmon offset by block
{header("tt", temp, 1.8, seed=sample or None)}
{front_end(ROOT)}
.control
op
let out = v(ina_out)
let ptat = v(e1) - v(e8)
let a1 = v(e1) - v(xina.inn1)
let a2 = v(e8) - v(xina.inn2)
let a3 = v(xina.inp3) - v(xina.inn3)
let buffer = v(xdac.sel) - v(voff)
print out ptat a1 a2 a3 buffer
.endc
.end
"""


def run(sample, out, temp=27):
    name = f"offset_{sample}" if temp == 27 else f"offset_{sample}_{temp}"
    path = out / f"{name}.sp"
    path.write_text(deck(sample, temp))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=out, capture_output=True, text=True)
    (out / f"{name}.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [figure for figure in FIGURES if figure not in values]
    if result.returncode or missing:
        sys.exit(f"sample {sample}: no figure for {' '.join(missing) or 'run'} (see {out}/{name}.log)")
    return values


def sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=32)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/blocks/offset")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    # nominal point and total gain from a 2 C step
    nominal = run(0, out)
    warm = run(0, out, temp=28)
    cool = run(0, out, temp=26)
    gain = (warm["out"] - cool["out"]) / (warm["ptat"] - cool["ptat"])
    print(f"total gain {gain:.2f}, a3 noise gain {A3_GAIN:.2f}, buffer gain {BUFFER_GAIN:.2f}")

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        samples = list(pool.map(lambda k: run(k, out), range(1, args.samples + 1)))

    # input-referred shares in mV
    blocks = {"total": [], "core": [], "a1": [], "a2": [], "a3": [], "buffer": [], "networks": []}
    print("sample  out_v     total_mv  core_mv  a1_mv   a2_mv   a3_mv   buffer_mv  networks_mv")
    for index, values in enumerate(samples, 1):
        delta = {key: values[key] - nominal[key] for key in FIGURES}
        total = delta["out"] / gain
        shares = {
            "core": delta["ptat"],
            "a1": -delta["a1"],
            "a2": delta["a2"],
            "a3": -delta["a3"] * A3_GAIN / gain,
            "buffer": delta["buffer"] * BUFFER_GAIN / gain,
        }
        shares["networks"] = total - sum(shares.values())
        shares["total"] = total
        for key, value in shares.items():
            blocks[key].append(value * 1e3)
        print(f"{index:6d}  {values['out']:.4f}  {total * 1e3:8.3f}  " + "  ".join(
            f"{shares[key] * 1e3:6.3f}" for key in ["core", "a1", "a2", "a3", "buffer", "networks"]))

    print("sigma, mV input-referred:")
    for key, values in blocks.items():
        print(f"  {key:9s} {sigma(values):.3f}")


if __name__ == "__main__":
    main()
