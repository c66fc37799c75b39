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
PARENTS = [ROOT / "circuits" / name for name in ("ina.spice", "pitmon_analog.spice", "pitmon_ctrl.spice", "pitmon.spice")]
DECKS = {"ramp": "benches/channel.sp", "settled": "benches/channel_settled.sp", "load": "benches/channel_load.sp"}
LOGIC = ROOT / "rtl" / "pitmon_ctrl.sv"
LOGIC_EXECUTABLE = "pitmon_ctrl"
FIGURES = ("out_k", "kick_mv", "settle_us", "die_c", "out_mean", "reading_c", "reading_error_c")
READY_FIGURES = ("ready_us", "ready_margin_us", "ready_window_low")
LOAD_FIGURES = ("ready_us", "load_us", "load_ready_fall_periods", "load_ready_periods", "before_start_us",
                "code8_out_mean", "code10_out_mean", "load_step_mv", "load_settle_mv")
TIMEOUT_S = 120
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


def compile_logic(folder):
    command = ["iverilog", "-g2012", "-o", LOGIC_EXECUTABLE, str(LOGIC)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except OSError as error:
        raise BenchError(f"iverilog did not start: {error}") from error
    except subprocess.TimeoutExpired:
        raise BenchError(f"iverilog did not finish within {TIMEOUT_S} s") from None
    output = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or output:
        raise BenchError(f"iverilog on {LOGIC.name} exited with {result.returncode}: {output}")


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


def last_value(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if not found:
        raise BenchError(f"{name} missing from the log")
    return found[-1]


def figures(text):
    values = []
    for name in FIGURES:
        if name == "out_k":
            found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
            if len(found) != SAMPLES:
                raise BenchError(f"{len(found)} adc samples in the log, not {SAMPLES}")
            values += [(name, value) for value in found]
        else:
            values.append((name, last_value(text, name)))
    return values


# a dead co-simulation holds ready low, so the reading counts only with ready high throughout
def ready_figures(text):
    values = [(name, last_value(text, name)) for name in READY_FIGURES]
    found = dict(values)
    if not float(found["ready_margin_us"]) > 0:
        raise BenchError(f"ready rose at {found['ready_us']} us, after the reading had started")
    if float(found["ready_window_low"]) != 0:
        raise BenchError("ready fell during the reading")
    return values


def load_figures(text):
    values = [(name, last_value(text, name)) for name in LOAD_FIGURES]
    found = dict(values)
    if not float(found["ready_us"]) < float(found["before_start_us"]):
        raise BenchError(f"ready rose at {found['ready_us']} us, after the code 8 reading had started")
    return values


def handshake(environment):
    value = environment.get("SIGNOFF_HANDSHAKE", "0").strip()
    if value not in ("0", "1"):
        raise BenchError(f"SIGNOFF_HANDSHAKE is {value!r}, not 0 or 1")
    return value == "1"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ramp-deck", default=DECKS["ramp"], help="supply-ramp deck, from the project's root")
    parser.add_argument("--settled-deck", default=DECKS["settled"], help="settled-start deck, from the project's root")
    parser.add_argument("--load-deck", default=DECKS["load"], help="code-load deck, from the project's root")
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

    if handshake(environment):
        source = arguments.load_deck
    else:
        source = choose_deck(corner, temperature, own_temperatures(),
                             {"ramp": arguments.ramp_deck, "settled": arguments.settled_deck})
    print(f"channel: {corner} at {temperature:g} C runs {source}")

    # ten digits, as signoff prints a deck bench's figures
    (folder / ".spiceinit").write_text(SPICEINIT + "set numdgt=10\n")
    if source == arguments.settled_deck:
        for name, value in figures(simulate(folder, write_deck(folder, source, header, netlist))):
            print(f"{name} = {value}")
        return

    # the supply-ramp runs carry the control logic
    compile_logic(folder)
    text = simulate(folder, write_deck(folder, source, header, netlist))
    found = load_figures(text) if source == arguments.load_deck else figures(text) + ready_figures(text)
    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
