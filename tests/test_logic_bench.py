import os
import subprocess
import sys
from pathlib import Path

import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]

bench = load("logic_bench", "benches/logic.py")
ERRORS = (bench.BenchError, bench.model.ModelError)

TESTBENCH_LOG = """logic: seed 4021
fail: ready 1, expected 0 (edge 1510, 511 after the load 3 (code 9), 5898.438 us)
fail: offset_code 0000, expected 1000 (edge 4, in reset, 15.625 us)
logic: 300 loads, 79 of an unchanged code, 131 during a count, 7 with LOAD high at READY
logic: 13 resets, 173 READY rises read, OUT at most 0.0068 mV from its settled level
logic.failures = 2
benches/logic/pitmon_ctrl_tb.sv:351: $finish called at 549380859375 (1ps)
"""

RESET_LOG = """unknown: offset_code 1x00, ready 0, power-up, clk, load and code at x
unknown: offset_code 1000, ready x, in reset, load and code at x, rising edge 1
unknown: offset_code xx00, ready 0, rst_n released, load low, code at x
fail: offset_code 0000, ready 0, expected 1000 and 0, edge 1 after the release, load low, code at x
logic: 61 instants sampled, 5 output bits each
logic.unknown_outputs = 4
logic.failures = 1
benches/logic/pitmon_ctrl_reset.sv:141: $finish called at 2291100344 (1ps)
"""

TESTBENCH, RESET = bench.TESTBENCHES


def test_known_logs_give_their_figures():
    results = {TESTBENCH.name: bench.read_results(TESTBENCH_LOG, TESTBENCH.results),
               RESET.name: bench.read_results(RESET_LOG, RESET.results)}
    assert results[TESTBENCH.name] == {"failures": 2}
    assert results[RESET.name] == {"unknown_outputs": 4, "failures": 1}
    assert bench.figures(results) == {"failures": 3, "unknown_outputs": 4}


def test_a_figure_needs_every_testbench_it_counts():
    results = {RESET.name: bench.read_results(RESET_LOG, RESET.results)}
    assert bench.figures(results) == {"unknown_outputs": 4}
    assert bench.figures({TESTBENCH.name: {"failures": 0}}) == {}


@pytest.mark.parametrize("line", ["logic.failures = 2\n", "logic.unknown_outputs = 4\n"])
def test_missing_result_line_fails(line):
    text = TESTBENCH_LOG if "failures" in line else RESET_LOG
    names = TESTBENCH.results if "failures" in line else RESET.results
    with pytest.raises(bench.BenchError, match="did not finish"):
        bench.read_results(text.replace(line, ""), names)


@pytest.mark.parametrize("value", ["2.0", "two", "-2", "", "2 2", "0x2"])
def test_garbled_count_fails(value):
    with pytest.raises(bench.BenchError, match="not a count"):
        bench.read_results(TESTBENCH_LOG.replace("logic.failures = 2", f"logic.failures = {value}"),
                           TESTBENCH.results)


def test_repeated_or_unknown_result_fails():
    with pytest.raises(bench.BenchError, match="twice"):
        bench.read_results(TESTBENCH_LOG + "logic.failures = 2\n", TESTBENCH.results)
    with pytest.raises(bench.BenchError, match="unexpected"):
        bench.read_results(TESTBENCH_LOG + "logic.unknown_outputs = 0\n", TESTBENCH.results)


def test_count_that_differs_from_the_failure_lines_fails():
    text = TESTBENCH_LOG.replace("fail: offset_code 0000", "offset_code 0000")
    with pytest.raises(bench.BenchError, match="differs from the 1 printed"):
        bench.read_results(text, TESTBENCH.results)


@pytest.mark.parametrize("line", [
    "ERROR: benches/logic/pitmon_ctrl_tb.sv:120: index out of range\n",
    "VVP ERROR: unresolved vpi name lookup\n",
    "FATAL: model/pitmon_channel.sv:176: benches/logic/channel_tt.params: missing parameters: clock_hz\n",
    "WARNING: model/pitmon_channel.sv:80: pitmon_channel: code is xxxx, the filter holds its state\n",
])
def test_vvp_error_or_warning_line_fails(line):
    with pytest.raises(bench.BenchError, match="vvp: " + line.split()[0]):
        bench.read_results(line + TESTBENCH_LOG, TESTBENCH.results)


def write_testbench(folder, body):
    source = folder / "broken_tb.sv"
    source.write_text(f"module broken_tb;\n{body}\nendmodule\n")
    return bench.Testbench("broken_tb", (source,), (), ("failures",))


def test_compile_error_fails(tmp_path):
    testbench = write_testbench(tmp_path, "  initial $display(\"logic.failures = %0d\", 0)\n")
    with pytest.raises(ERRORS, match="iverilog"):
        bench.run(tmp_path, testbench)


def test_testbench_that_stops_early_fails(tmp_path):
    testbench = write_testbench(tmp_path, "  initial $fatal(1, \"broken_tb: stopped\");")
    with pytest.raises(ERRORS):
        bench.read_results(bench.run(tmp_path, testbench), testbench.results)


def run_command(folder, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_missing_simulator_prints_no_figure(tmp_path):
    result = run_command(tmp_path, path=str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "iverilog" in result.stderr


def test_control_logic_passes_both_testbenches(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    assert "logic.failures = 0" in (tmp_path / "pitmon_ctrl_tb.log").read_text()
