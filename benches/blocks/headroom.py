#!/usr/bin/env python3
"""Saturation margin (vds less vdsat) of every op-amp and core device in the channel's front end."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from models import front_end, header

ROOT = Path(__file__).resolve().parents[2]
MARGIN = 0.050

CORNERS = {
    "tt": ("tt", 27, 1.8, "typical"),
    "ss_cold": ("ss", -40, 1.62, "high"),
    "ff_hot": ("ff", 125, 1.98, "low"),
    "ss_cold_low_passives": ("ss", -40, 1.62, "low"),
    "ff_hot_low_vdd_high_passives": ("ff", 125, 1.62, "high"),
    "ff_hot_low_vdd_low_passives": ("ff", 125, 1.62, "low"),
    "ss_hot_low_vdd_high_passives": ("ss", 125, 1.62, "high"),
}

# instance paths of the blocks whose devices must be saturated
BLOCKS = {
    "xcore": "sensor_core",
    "xina.xa1": "opamp_n",
    "xina.xa2": "opamp_n",
    "xina.xa3": "opamp_p",
    "xdac.xbuf": "opamp_p",
}


# the lower half of each stacked input device runs in triode by design, as part of one long device
STACKED = {("opamp_n", "xm1s"), ("opamp_n", "xm2s")}


def devices(cell):
    found = []
    for line in (ROOT / "circuits" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xm") and len(words) > 5 and "fet" in words[5]:
            if (cell, words[0].lower()) in STACKED:
                continue
            found.append((words[0].lower(), words[5].lower()))
    return found


def deck(corner):
    process, temp, vdd, passives = CORNERS[corner]
    probes = []
    for path, cell in BLOCKS.items():
        for name, model in devices(cell):
            device = f"@m.{path}.{name}.m{model}"
            probes.append(f"print {device}[vds] {device}[vdsat]")
    probes = "\n".join(probes)
    return f"""* pitmon front-end headroom
{header(process, temp, vdd, passives)}
{front_end(ROOT)}
cw_ina INA_OUT 0 60f
.control
op
print v(ina_out) v(e1) v(e8) v(xina.va) v(xina.vb) v(voff) v(vocm)
{probes}
.endc
.end
"""


def run(corner, out):
    path = out / f"headroom_{corner}.sp"
    path.write_text(deck(corner))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=out, capture_output=True, text=True)
    (out / f"headroom_{corner}.log").write_text(result.stdout + result.stderr)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\S+) = ([-+0-9.eE]+)$", line.strip())
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    if result.returncode or re.search(r"[Ee]rror|failed", result.stdout + result.stderr):
        sys.exit(f"{corner}: the run failed (see {out}/headroom_{corner}.log)")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/blocks/headroom")
    parser.add_argument("--all", action="store_true", help="list every device, not only the tightest")
    args = parser.parse_args()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: run(corner, out), CORNERS)))

    flagged = 0
    for corner, values in results.items():
        levels = " ".join(f"{node}={values[f'v({node})']:.3f}" for node in ["e1", "e8", "xina.va", "xina.vb", "voff", "ina_out"])
        print(f"== {corner}: {levels}")
        rows = []
        for path, cell in BLOCKS.items():
            for name, model in devices(cell):
                device = f"@m.{path}.{name}.m{model}"
                try:
                    vds = abs(values[f"{device}[vds]"])
                    vdsat = abs(values[f"{device}[vdsat]"])
                except KeyError:
                    sys.exit(f"{corner}: no operating point for {path}.{name}")
                rows.append((vds - vdsat, f"{path}.{name}", vds, vdsat))
        rows.sort()
        low = [row for row in rows if row[0] < MARGIN]
        flagged += len(low)
        shown = rows if args.all else rows[:max(len(low), 5)]
        print(f"{'device':22s} {'vds':>7s} {'vdsat':>7s} {'margin':>7s}")
        for margin, name, vds, vdsat in shown:
            mark = "  below 50 mV" if margin < MARGIN else ""
            print(f"{name:22s} {vds:7.3f} {vdsat:7.3f} {margin:7.3f}{mark}")
    print(f"{flagged} device operating points within {MARGIN * 1e3:.0f} mV of vdsat")
    return 1 if flagged else 0


if __name__ == "__main__":
    sys.exit(main())
