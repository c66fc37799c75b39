import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from chain import BenchError, Run, run_all  # noqa: E402
from simulator import SPICEINIT  # noqa: E402

# the channel model's folder goes first only now, since benches/ holds a model.py of its own
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402

LIMITS = ROOT / "signoff" / "pitmon.limits.toml"
CROSSINGS = ROOT / "signoff" / "crossings" / "pitmon.toml"
PARENTS = [ROOT / "circuits" / name for name in ("ina.spice", "pitmon_analog.spice", "pitmon_ctrl.spice", "pitmon.spice")]
DECKS = {"ramp": "benches/channel.sp", "settled": "benches/channel_settled.sp", "load": "benches/channel_load.sp"}
LOGIC = ROOT / "rtl" / "pitmon_ctrl.sv"
LOGIC_EXECUTABLE = "pitmon_ctrl"
# ten digits, as signoff prints a deck bench's figures
START_UP = SPICEINIT + "set numdgt=10\n"
FIGURES = ("out_k", "kick_mv", "settle_us", "die_c", "out_mean", "reading_c", "reading_error_c")
READY_FIGURES = ("ready_us", "ready_margin_us", "ready_window_low")
LOAD_POINT = ("tt", -40.0)
LOAD_FIGURES = ("ready_us", "load_us", "load_ready_fall_periods", "load_ready_periods", "before_start_us",
                "code8_out_mean", "code10_out_mean", "load_step_mv", "load_settle_mv")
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


def compile_logic(folder):
    try:
        model.run_tool(["iverilog", "-g2012", "-o", LOGIC_EXECUTABLE, LOGIC], folder)
    except model.ModelError as error:
        raise BenchError(f"{LOGIC.name}: {error}") from None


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


# the code-load run is the longest, so it shares the run that sign-off starts first
def runs_load(corner, temperature):
    return corner == LOAD_POINT[0] and math.isclose(temperature, LOAD_POINT[1], abs_tol=1e-9)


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
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        setting(environment, name)

    source = choose_deck(corner, temperature, own_temperatures(),
                         {"ramp": arguments.ramp_deck, "settled": arguments.settled_deck})
    sources = [source] + ([arguments.load_deck] if runs_load(corner, temperature) else [])
    print(f"channel: {corner} at {temperature:g} C runs {' and '.join(sources)}")

    # the supply-ramp decks carry the logic, and the decks of one run go side by side
    if source != arguments.settled_deck or len(sources) > 1:
        compile_logic(folder)
    texts = list(run_all([Run(folder, Path(deck).stem, ROOT / deck, parents=PARENTS, start_up=START_UP)
                          for deck in sources]).values())

    found = figures(texts[0])
    if source != arguments.settled_deck:
        found += ready_figures(texts[0])
    if len(texts) > 1:
        found += load_figures(texts[1])
    for name, value in found:
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"channel: {error}", file=sys.stderr)
        sys.exit(1)
