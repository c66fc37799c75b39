import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from chain import BenchError, check_log as check, deck_text  # noqa: E402
from simulator import SPICEINIT  # noqa: E402

LIMITS = ROOT / "signoff" / "pitmon.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings" / "pitmon.toml"
PARENTS = [ROOT / "circuits" / "ina.spice", ROOT / "circuits" / "pitmon.spice"]
DECKS = {"ramp": "benches/channel.sp", "settled": "benches/channel_settled.sp"}
FIGURES = ("out_k", "kick_mv", "settle_us", "die_c", "out_mean", "reading_c", "reading_error_c")
SAMPLES = 20
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def own_temperatures(configurations=(LIMITS, CROSSINGS)):
    temperatures = {}
    for path in configurations:
        corners = tomllib.loads(path.read_text()).get("corner", [])
        if not corners:
            raise BenchError(f"{path}: no [[corner]] tables")
        temperatures.update({corner["name"]: float(corner["temp"]) for corner in corners})
    return temperatures


def setting(environment, name):
    value = environment.get(name)
    if value is None or not value.strip():
        raise BenchError(f"{name} is not set")
    return value.strip()


# only a run at its corner's own temperature shows the start-up; every other one starts settled
def choose_deck(corner, temperature, temperatures, decks=DECKS):
    if corner not in temperatures:
        raise BenchError(f"unknown corner {corner}, not in {LIMITS.name} or the crossings")
    if math.isclose(temperature, temperatures[corner], abs_tol=1e-9):
        return decks["ramp"]
    return decks["settled"]


def write_deck(folder, source, header, netlist):
    deck = folder / Path(source).name
    deck.write_text(deck_text(ROOT / source, header, netlist, PARENTS))
    return deck


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        with open(log, "w") as output:
            process = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                     stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchError(f"ngspice did not start: {error}") from error
    return check(log, process.returncode)


def figures(text):
    values = []
    for name in FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
        if not found:
            raise BenchError(f"{name} missing from the log")
        if name == "out_k" and len(found) != SAMPLES:
            raise BenchError(f"{len(found)} adc samples in the log, not {SAMPLES}")
        values += [(name, value) for value in (found if name == "out_k" else found[-1:])]
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-deck", default=DECKS["ramp"], help="supply-ramp deck, from the project's root")
    parser.add_argument("--settled-deck", default=DECKS["settled"], help="settled-start deck, from the project's root")
    arguments = parser.parse_args()

    environment = os.environ
    corner = setting(environment, "SIGNOFF_CORNER")
    try:
        temperature = float(setting(environment, "SIGNOFF_TEMP"))
    except ValueError as error:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {environment['SIGNOFF_TEMP']}") from error
    folder = Path(setting(environment, "SIGNOFF_DIR"))
    header = setting(environment, "SIGNOFF_HEADER")
    netlist = setting(environment, "SIGNOFF_NETLIST")

    source = choose_deck(corner, temperature, own_temperatures(),
                         {"ramp": arguments.ramp_deck, "settled": arguments.settled_deck})
    print(f"channel: {corner} at {temperature:g} C runs {source}")

    # ten digits, as signoff prints a deck bench's figures
    (folder / ".spiceinit").write_text(SPICEINIT + "set numdgt=10\n")
    text = simulate(folder, write_deck(folder, source, header, netlist))
    for name, value in figures(text):
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
