import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from fit import FitError  # noqa: E402
from linearity_post import measure  # noqa: E402
from simulator import SPICEINIT, failures  # noqa: E402

DECKS = {
    "dc": ("linearity_dc.sp", [ROOT / "circuits" / "ina.spice"]),
    "filter": ("linearity_filter.sp", []),
}
POINT = re.compile(r"^filter_point\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)


class BenchError(Exception):
    pass


def run_deck(folder, header, netlist, name):
    source, parents = DECKS[name]
    lines = (ROOT / "benches" / source).read_text().splitlines()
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


def main():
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

    points = POINT.findall(logs["filter"])
    (folder / "filter_points.dat").write_text("".join(" ".join(point) + "\n" for point in points))
    for name, value in measure(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
