import functools
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from chain import BenchError  # noqa: E402

RUN = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGES = "sky130hd/pitmon_ctrl/base"
# well inside signoff's 30 minutes for a command, for a flow of about one minute
TIMEOUT_S = 1500

PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
CORNER = re.compile(r"^Corner: (\S+)$")
SLACK = re.compile(r"^\s*(\S+) +slack \((MET|VIOLATED)\)$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", re.MULTILINE)
ROUTED = "[INFO DRT-0198] Complete detail routing."

DERATE_SIDES = ("early", "late")
DERATE_TYPES = ("cell_delay", "net_delay")
DERATE_PATHS = ("clock", "data")
DERATE_EDGES = ("rise", "fall")
DERATE_OPTIONS = {f"-{word}" for word in
                  DERATE_SIDES + DERATE_TYPES + DERATE_PATHS + DERATE_EDGES + ("cell_check",)}


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None


def number(path, text):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{Path(path).name}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{Path(path).name}: not a finite number: {text!r}")
    return value


def field(path, block, label, pattern):
    """The one line of a path that holds label, matched whole."""
    lines = [line for line in block.splitlines() if label in line]
    if len(lines) != 1:
        raise BenchError(f"{Path(path).name}: a path with {len(lines)} '{label}' lines")
    found = pattern.match(lines[0])
    if not found:
        raise BenchError(f"{Path(path).name}: line not read: {lines[0].strip()!r}")
    return found


def corner_slacks(path, corner):
    """Worst setup (max) and hold (min) slack in ns in one corner's report_checks output."""
    text = read(path)
    head, *blocks = re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)
    if head.strip():
        raise BenchError(f"{Path(path).name}: line not read: {head.strip().splitlines()[0]!r}")
    if not blocks:
        raise BenchError(f"{Path(path).name}: no timing path")

    worst = {}
    for block in blocks:
        kind = field(path, block, "Path Type:", PATH_TYPE).group(1)
        named = field(path, block, "Corner:", CORNER).group(1)
        if named != corner:
            raise BenchError(f"{Path(path).name}: a path of corner {named}, {corner} expected")
        text, status = field(path, block, "slack (", SLACK).groups()
        slack = number(path, text)
        if slack < 0 if status == "MET" else slack > 0:
            raise BenchError(f"{Path(path).name}: slack {text} is marked {status}")
        worst[kind] = min(slack, worst.get(kind, math.inf))

    for kind, check in (("max", "setup"), ("min", "hold")):
        if kind not in worst:
            raise BenchError(f"{Path(path).name}: no {check} path")
    return worst["max"], worst["min"]


def chosen(options, names):
    """The names that a derate's options pick out of one group, all of them where it names none."""
    return [name for name in names if f"-{name}" in options] or list(names)


def derate_pct(path):
    """The smallest cell and net derate in force, in percent, early and late alike."""
    factors = {}
    text = read(path).replace("\\\n", " ")
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("set_timing_derate")]
    for line in lines:
        words, _, objects = line.partition("[")
        words = words.split()[1:]
        options = [word for word in words if word.startswith("-") and word in DERATE_OPTIONS]
        values = [word for word in words if word not in options]
        sides = [side for side in DERATE_SIDES if f"-{side}" in options]
        if len(values) != 1 or len(sides) != 1:
            raise BenchError(f"{Path(path).name}: line not read: {line!r}")
        factor = number(path, values[0])
        percent = (1 - factor) * 100 if sides[0] == "early" else (factor - 1) * 100

        # a derate of setup and hold times is no delay derate
        if "-cell_check" in options:
            continue
        for kind in chosen(options, DERATE_TYPES):
            for branch in chosen(options, DERATE_PATHS):
                for edge in chosen(options, DERATE_EDGES):
                    factors[(objects.strip(), sides[0], kind, branch, edge)] = percent

    missing = [" ".join(key[1:]) for key in
               (("", side, kind, branch, edge) for side in DERATE_SIDES for kind in DERATE_TYPES
                for branch in DERATE_PATHS for edge in DERATE_EDGES) if key not in factors]
    if missing:
        raise BenchError(f"{Path(path).name}: no derate on {', '.join(missing[:4])}")
    return min(factors.values())


def route_violations(report, log):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    entries = []
    for line in read(report).splitlines():
        if line.startswith("violation type:"):
            entries.append([line])
        elif line.strip() and line[0].isspace() and entries:
            entries[-1].append(line.strip())
        elif line.strip():
            raise BenchError(f"{Path(report).name}: line not read: {line.strip()!r}")
    for entry in entries:
        if not any(line.startswith("bbox") for line in entry[1:]):
            raise BenchError(f"{Path(report).name}: no box for '{entry[0]}'")
    count = len(entries)

    text = read(log)
    if ROUTED not in text:
        raise BenchError(f"{Path(log).name}: detailed routing did not complete")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise BenchError(f"{Path(log).name}: no violation count")
    last = number(log, counts[-1])
    if last != count:
        raise BenchError(f"{Path(report).name} lists {count} violations, {Path(log).name} counts {counts[-1]}")
    return count


def run_flow(folder):
    log_path = folder / "flow.log"
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(["bash", str(RUN), str(folder)], cwd=ROOT, stdout=log,
                                       stderr=subprocess.STDOUT, start_new_session=True)
            try:
                process.wait(timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                # make and openroad run in the script's own session, so all of it is stopped
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                raise BenchError(f"the flow did not finish within {TIMEOUT_S} s") from None
    except OSError as error:
        raise BenchError(f"cannot run {RUN.name}: {error}") from None
    if process.returncode != 0:
        raise BenchError(f"the flow exited with {process.returncode} (see {log_path})")


def corner_figures(report, corner):
    setup, hold = corner_slacks(report, corner)
    return {f"setup_slack_{corner}_ns": setup, f"hold_slack_{corner}_ns": hold}


def readers(folder):
    """One reader for each report, so that a report not read leaves the others' figures."""
    reports = folder / "reports" / STAGES
    sdc = folder / "results" / STAGES / "6_final.sdc"
    log = folder / "logs" / STAGES / "5_2_route.log"
    found = [functools.partial(corner_figures, reports / f"6_finish_{corner}.rpt", corner) for corner in CORNERS]
    found.append(lambda: {"derate_pct": derate_pct(sdc)})
    found.append(lambda: {"route_violations": route_violations(reports / "5_route_drc.rpt", log)})
    return found


def shown(name, value):
    if name == "route_violations":
        return f"{name} = {value:d}"
    if name == "derate_pct":
        return f"{name} = {value:.6g}"
    return f"{name} = {value:.4f}"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    folder.mkdir(parents=True, exist_ok=True)
    run_flow(folder)

    errors = []
    for reader in readers(folder):
        try:
            values = reader()
        except BenchError as error:
            errors.append(error)
            continue
        for name, value in values.items():
            print(shown(name, value))
    return errors


if __name__ == "__main__":
    try:
        failures = main()
    except BenchError as error:
        failures = [error]
    for failure in failures:
        print(f"flow: {failure}", file=sys.stderr)
    sys.exit(1 if failures else 0)
