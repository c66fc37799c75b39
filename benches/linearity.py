import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from fit import FitError  # noqa: E402
from linearity_post import measure  # noqa: E402
from simulator import SPICEINIT, failures  # noqa: E402

DECKS = {
    "dc": ("benches/linearity_dc.sp", [ROOT / "circuits" / "ina.spice"]),
    "filter": ("benches/linearity_filter.sp", []),
}
SAMPLE = re.compile(r"^filter_sample\s+(\S+)\s+(low|high)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)

# poles of the sampled biquad from its capacitor ratios, (1 + k4) z^2 + (k2 k3 - k4 - 2) z + 1
K4 = 0.03532
K2K3 = 0.000613
POLE = np.roots([1 + K4, K2K3 - K4 - 2, 1])[0]
SAMPLES_MIN = 12
FIT_RESIDUAL_V = 20e-6


class BenchError(Exception):
    pass


def run_deck(folder, header, netlist, name):
    source, parents = DECKS[name]
    lines = (ROOT / source).read_text().replace("$ROOT", str(ROOT)).splitlines()
    includes = [f".include {header}", f".include {netlist}", *(f".include {path}" for path in parents)]
    (folder / f"{name}.sp").write_text("\n".join([lines[0], *includes, *lines[1:]]) + "\n")
    log = open(folder / f"{name}.log", "w")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            stdout=log, stderr=subprocess.STDOUT), log


def check(folder, name, process):
    text = (folder / f"{name}.log").read_text(errors="replace")
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} on {name}.sp")
    found = failures(text)
    if found:
        raise BenchError(f"{name}.sp: " + "; ".join(found[:5]))
    return text


# The filter starts from a predicted state that leaves out the op-amps' finite gain, and the
# rest decays with the biquad's own poles (about 0.23 ms), so the settled level is fitted to
# the samples rather than read from the last ones.
def settled_points(text):
    groups = {}
    for temperature, level, period, vin, error in SAMPLE.findall(text):
        groups.setdefault((temperature, level), []).append((float(period), float(vin), float(vin) + float(error)))
    points = []
    for (temperature, level), rows in groups.items():
        period, vin, vout = np.array(rows).T
        if period.size < SAMPLES_MIN:
            raise BenchError(f"{period.size} filter samples at {temperature} C, {level} input")
        decay = np.abs(POLE) ** period
        angle = np.angle(POLE) * period
        basis = np.column_stack([np.ones_like(period), decay * np.cos(angle), decay * np.sin(angle)])
        solution, *_ = np.linalg.lstsq(basis, vout, rcond=None)
        residual = np.sqrt(np.mean((basis @ solution - vout) ** 2))
        if residual > FIT_RESIDUAL_V:
            raise BenchError(f"filter samples at {temperature} C, {level} input, leave the biquad's "
                             f"decay by {residual * 1e6:.1f} uV rms")
        points.append((temperature, f"{vin.mean():.9g}", f"{solution[0]:.9g}"))
    return points


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--filter-deck", help="variant of the filter deck, from the project's root")
    arguments = parser.parse_args()
    if arguments.filter_deck:
        DECKS["filter"] = (arguments.filter_deck, [])

    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    for old in ("linearity_dc.dat", "filter_points.dat"):
        (folder / old).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # the two decks are independent, so they run side by side on one thread each
    runs = {name: run_deck(folder, header, netlist, name) for name in DECKS}
    logs = {}
    for name, (process, log) in runs.items():
        process.wait()
        log.close()
        logs[name] = check(folder, name, process)

    points = settled_points(logs["filter"])
    (folder / "filter_points.dat").write_text("".join(" ".join(point) + "\n" for point in points))
    for name, value in measure(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
