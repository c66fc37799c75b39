import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from simulator import SPICEINIT, failures  # noqa: E402

AMPLIFIER = ROOT / "circuits" / "ina.spice"
DECKS = {
    "dc": ROOT / "benches" / "linearity_dc.sp",
    "filter": ROOT / "benches" / "linearity_filter.sp",
    "codes": ROOT / "benches" / "amplifier_codes.sp",
    "core": ROOT / "benches" / "core.sp",
}
PARENTS = {"dc": [AMPLIFIER], "filter": [], "codes": [AMPLIFIER], "core": []}

SAMPLE = re.compile(r"^filter_sample\s+(\S+)\s+(low|high)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
CODE = re.compile(r"^amplifier_code\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
CODES = 16

# poles of the sampled biquad from its capacitor ratios, (1 + k4) z^2 + (k2 k3 - k4 - 2) z + 1
K4 = 0.03532
K2K3 = 0.000613
POLE = np.roots([1 + K4, K2K3 - K4 - 2, 1])[0]
SAMPLES_MIN = 12
FIT_RESIDUAL_V = 20e-6


class BenchError(Exception):
    pass


def deck_text(source, header, netlist, parents, replace=None):
    """The deck as ngspice runs it: models, cells and parent netlists included after the title."""
    lines = Path(source).read_text().replace("$ROOT", str(ROOT)).splitlines()
    if not lines:
        raise BenchError(f"{source} is empty")
    for old, new in (replace or {}).items():
        if old not in lines:
            raise BenchError(f"{Path(source).name}: no line {old!r} to set")
        lines[lines.index(old)] = new
    includes = [f".include {header}", f".include {netlist}", *(f".include {path}" for path in parents)]
    return "\n".join([lines[0], *includes, *lines[1:]]) + "\n"


class Run:
    """One ngspice deck written into the bench folder and run on one thread."""

    def __init__(self, folder, name, source=None, replace=None, parents=None, start_up=SPICEINIT):
        self.folder = Path(folder)
        self.name = name
        text = deck_text(source or DECKS[name], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         PARENTS[name] if parents is None else parents, replace)
        (self.folder / f"{name}.sp").write_text(text)

        # runs share the folder, and a start-up file rewritten while another run reads it
        # loses that run its compatibility mode
        spiceinit = self.folder / ".spiceinit"
        if not spiceinit.is_file() or spiceinit.read_text() != start_up:
            spiceinit.write_text(start_up)
        self.log = open(self.folder / f"{name}.log", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, env=environment,
                                        stdout=self.log, stderr=subprocess.STDOUT)

    def wait(self):
        self.process.wait()
        self.log.close()
        return check(self.folder, self.name, self.process)


def check(folder, name, process):
    return check_log(Path(folder) / f"{name}.log", process.returncode)


def check_log(log, returncode):
    text = Path(log).read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"ngspice exited with {returncode} on {Path(log).with_suffix('.sp').name}")
    found = failures(text)
    if found:
        raise BenchError(f"{Path(log).with_suffix('.sp').name}: " + "; ".join(found[:5]))
    return text


def run_all(runs):
    """Waits for every run, then raises the first failure."""
    texts = {}
    errors = []
    for run in runs:
        try:
            texts[run.name] = run.wait()
        except BenchError as error:
            errors.append(error)
    if errors:
        raise errors[0]
    return texts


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


def write_filter_points(folder, text):
    points = settled_points(text)
    (Path(folder) / "filter_points.dat").write_text("".join(" ".join(point) + "\n" for point in points))


def amplifier_codes(text):
    """Amplifier output and input at each of the 16 codes, as arrays indexed by code."""
    rows = {}
    for code, output, difference in CODE.findall(text):
        try:
            number = int(round(float(code)))
            values = (float(output), float(difference))
        except ValueError:
            raise BenchError(f"amplifier_code line not read: {code} {output} {difference}") from None
        if number in rows:
            raise BenchError(f"code {number} printed twice")
        if not all(np.isfinite(values)):
            raise BenchError(f"code {number}: not a finite number")
        rows[number] = values
    missing = [code for code in range(CODES) if code not in rows]
    if missing:
        raise BenchError(f"no operating point at codes {', '.join(map(str, missing))}")
    table = np.array([rows[code] for code in range(CODES)])
    return table[:, 0], table[:, 1]
