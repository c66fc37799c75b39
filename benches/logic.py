import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import model  # noqa: E402

# after model, since chain puts benches/ and the model bench's model.py first on the path
sys.path.insert(0, str(ROOT / "benches"))
from chain import BenchError  # noqa: E402

CONTROL = ROOT / "rtl" / "pitmon_ctrl.sv"
FOLDER = ROOT / "benches" / "logic"
PARAMETERS = FOLDER / "channel_tt.params"

RESULT = re.compile(r"^logic\.(\w+)\s*=(.*)$", re.MULTILINE)
COUNT = re.compile(r"\s*(\d+)\s*")
FAILURE_LINE = re.compile(r"^fail: ", re.MULTILINE)
SHOWN_FAILURES = 10


class Testbench(NamedTuple):
    name: str
    sources: tuple
    plusargs: tuple
    results: tuple


TESTBENCHES = (
    Testbench("pitmon_ctrl_tb", (CONTROL, model.CHANNEL, FOLDER / "pitmon_ctrl_tb.sv"),
              (f"+parameters={PARAMETERS}",), ("failures",)),
    Testbench("pitmon_ctrl_reset", (CONTROL, FOLDER / "pitmon_ctrl_reset.sv"), (), ("unknown_outputs", "failures")),
)


def read_results(text, names):
    """The counts that a testbench printed as 'logic.NAME = N', from its whole log."""
    found = model.FAILURE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].splitlines()[0]
        raise BenchError(f"vvp: {line}")

    values = {}
    for name, value in RESULT.findall(text):
        if name not in names:
            raise BenchError(f"unexpected result logic.{name}")
        if name in values:
            raise BenchError(f"logic.{name} printed twice")
        number = COUNT.fullmatch(value)
        if not number:
            raise BenchError(f"logic.{name}: not a count: {value.strip()!r}")
        values[name] = int(number.group(1))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no result logic.{', logic.'.join(missing)}; the testbench did not finish")

    # every failure the testbench counts is also printed on a line of its own
    lines = len(FAILURE_LINE.findall(text))
    if "failures" in values and values["failures"] != lines:
        raise BenchError(f"logic.failures = {values['failures']} differs from the {lines} printed on 'fail:' lines")
    return values


def run(folder, testbench):
    executable = folder / testbench.name
    executable.unlink(missing_ok=True)
    model.run_tool(["iverilog", "-g2012", *model.INCLUDE, "-o", executable, *testbench.sources], folder)
    if not executable.is_file():
        raise BenchError(f"iverilog wrote no {executable}")
    log = model.run_tool(["vvp", "-n", executable, *testbench.plusargs], folder)
    (folder / f"{testbench.name}.log").write_text(log)
    return log


def figures(results):
    """The bench's figures from each testbench's results; a figure is left out if a testbench it needs failed."""
    values = {}
    if all(testbench.name in results for testbench in TESTBENCHES):
        values["failures"] = sum(results[testbench.name]["failures"] for testbench in TESTBENCHES)
    if "pitmon_ctrl_reset" in results:
        values["unknown_outputs"] = results["pitmon_ctrl_reset"]["unknown_outputs"]
    return values


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise BenchError("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    results = {}
    errors = []
    for testbench in TESTBENCHES:
        try:
            log = run(folder, testbench)
            results[testbench.name] = read_results(log, testbench.results)
        except (BenchError, model.ModelError) as error:
            errors.append(f"{testbench.name}: {error}")
            continue
        for line in FAILURE_LINE.split(log)[1:SHOWN_FAILURES + 1]:
            print(f"logic: {testbench.name}: {line.splitlines()[0]}", file=sys.stderr)

    for name, value in figures(results).items():
        print(f"{name} = {value}")
    if errors:
        raise BenchError("; ".join(errors))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
