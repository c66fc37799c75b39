import os
import subprocess
import sys
from pathlib import Path

import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "channel.py"
bench = load("channel_bench", SCRIPT)

LOG = "".join(["Circuit: pitmon channel\n",
               *("out_k               =  1.411108e+00\n" for _ in range(20)),
               "kick_mv = 3.8990899476e+01\n",
               "settle_us = 1.2757538130e+00\n",
               "die_c               =  1.250000e+02\n",
               "out_mean = 1.4111085000e+00\n",
               "reading_c = 1.2505473282e+02\n",
               "reading_error_c = 5.4732824427e-02\n"])
READY = "ready_us = 2.0289e+03\nready_margin_us = 8.9419e+02\nready_window_low = 0.000000e+00\n"
LOAD_LOG = "".join(["Circuit: pitmon channel, code loaded after ready\n",
                    "ready_us = 2.028892e+03\n",
                    "load_us = 2.150302e+03\n",
                    "load_ready_fall_periods = 2.6512e+00\n",
                    "load_ready_periods = 5.146512e+02\n",
                    "before_start_us = 2.056150e+03\n",
                    "code8_out_mean = 1.0111085000e+00\n",
                    "code10_out_mean = 1.0271085000e+00\n",
                    "load_step_mv = 1.6000000e+01\n",
                    "load_settle_mv = 2.1e-03\n"])

# stands in for ngspice: names the deck it was given, then prints the log of that deck
FAKE_NGSPICE = """#!/bin/sh
echo "deck $2"
log="$FAKE_NGSPICE_LOGS/${2%.sp}.txt"
[ -f "$log" ] || log="$FAKE_NGSPICE_LOGS/log.txt"
cat "$log"
exit ${FAKE_NGSPICE_STATUS:-0}
"""


def run(tmp_path, log=LOG, status=0, corner="tt", temperature="125.0", leave_out=None, ramp_log=None,
        load_log=LOAD_LOG):
    binary = tmp_path / "bin"
    binary.mkdir(exist_ok=True)
    fake = binary / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    (tmp_path / "log.txt").write_text(log)
    (tmp_path / "channel.txt").write_text(log + READY if ramp_log is None else ramp_log)
    (tmp_path / "channel_load.txt").write_text(load_log)
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, PATH=f"{binary}{os.pathsep}{os.environ['PATH']}",
                       FAKE_NGSPICE_LOGS=str(tmp_path), FAKE_NGSPICE_STATUS=str(status),
                       SIGNOFF_CORNER=corner, SIGNOFF_TEMP=temperature, SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"))
    if leave_out:
        environment.pop(leave_out)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("corner, temperature, deck", [
    ("tt", 27.0, "ramp"),
    ("tt", -40.0, "settled"),
    ("tt", 125.0, "settled"),
    ("ss_cold", -40.0, "ramp"),
    ("ff_hot", 125.0, "ramp"),
    ("ss_cold", 27.0, "settled"),
])
def test_deck_follows_the_corner_temperature(corner, temperature, deck):
    assert bench.choose_deck(corner, temperature, bench.own_temperatures()) == bench.DECKS[deck]


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="unknown corner"):
        bench.choose_deck("ss_hot", 125.0, bench.own_temperatures())
    result = run(tmp_path, corner="ss_hot")
    assert result.returncode != 0
    assert "unknown corner ss_hot" in result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                                  "SIGNOFF_NETLIST"])
def test_missing_variable_fails(tmp_path, name):
    result = run(tmp_path, leave_out=name)
    assert result.returncode != 0
    assert f"{name} is not set" in result.stderr


def test_temperature_that_is_no_number_fails(tmp_path):
    result = run(tmp_path, temperature="hot")
    assert result.returncode != 0
    assert "SIGNOFF_TEMP" in result.stderr


def test_figures_are_printed(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "out_mean = 1.4111085000e+00" in lines
    assert "reading_error_c = 5.4732824427e-02" in lines
    assert "die_c = 1.250000e+02" in lines
    assert sum(line.startswith("out_k = ") for line in lines) == 20
    log = (tmp_path / "run" / "channel_settled.log").read_text()
    assert log.startswith("deck channel_settled.sp")


def test_deck_has_the_includes_after_its_title(tmp_path):
    assert run(tmp_path, temperature="27").returncode == 0
    deck = (tmp_path / "run" / "channel.sp").read_text().splitlines()
    assert deck[0] == "pitmon channel"
    assert deck[1:7] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'netlist.spice'}",
                         *(f".include {ROOT / 'circuits' / name}" for name in
                           ("ina.spice", "pitmon_analog.spice", "pitmon_ctrl.spice", "pitmon.spice"))]


@pytest.mark.parametrize("line", ["Error: no such vector v(out)", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: gmin stepping failed"])
def test_log_with_an_error_line_fails(tmp_path, line):
    result = run(tmp_path, log=LOG + line + "\n")
    assert result.returncode != 0
    assert line.strip() in result.stderr


def test_exit_status_fails(tmp_path):
    result = run(tmp_path, status=1)
    assert result.returncode != 0
    assert "exited with 1" in result.stderr


def test_missing_figure_fails():
    text = LOG.replace("reading_error_c = 5.4732824427e-02\n", "")
    with pytest.raises(bench.BenchError, match="reading_error_c missing"):
        bench.figures(text)


def test_short_sample_count_fails():
    text = LOG.replace("out_k               =  1.411108e+00\n", "", 1)
    with pytest.raises(bench.BenchError, match="19 adc samples"):
        bench.figures(text)


def test_agreement_reads_the_printed_figures(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    spec = tmp_path / "spec"
    linearity = spec / "linearity" / "tt"
    linearity.mkdir(parents=True)
    (linearity / "linearity_dc.dat").write_text(
        "".join(f"{t} {0.330 + 0.00655 * (t + 40)}\n" for t in range(-40, 126)))
    (linearity / "filter_points.dat").write_text(
        "".join(f"{t} {v} {v}\n" for t in (27, -40, 125) for v in (0.5, 1.2)))
    model = spec / "model" / "tt"
    model.mkdir(parents=True)
    (model / "model_sweep.dat").write_text(
        "".join(f"{t} {0.330 + 0.00655 * (t + 40)}\n" for t in range(-40, 126)))
    folder = spec / "channel" / "tt_temp_125.0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(result.stdout)
    agreement = subprocess.run([sys.executable, str(ROOT / "benches" / "blocks" / "agreement.py"), str(spec)],
                               capture_output=True, text=True)
    assert agreement.returncode == 0, agreement.stderr
    assert agreement.stdout.splitlines()[1].split() == ["tt", "125", "+0.055", "+0.000", "0.055", "+0.000", "-0.055"]


def test_ramp_run_carries_the_logic(tmp_path):
    result = run(tmp_path, temperature="27")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "ready_us = 2.0289e+03" in lines
    assert "ready_margin_us = 8.9419e+02" in lines
    assert "reading_error_c = 5.4732824427e-02" in lines
    assert (tmp_path / "run" / "pitmon_ctrl").is_file()
    assert not (tmp_path / "run" / "channel_load.sp").exists()


def test_settled_run_has_no_logic(tmp_path):
    result = run(tmp_path, temperature="125")
    assert "channel_settled.sp" in result.stdout
    assert result.returncode == 0, result.stderr
    assert not any(line.startswith("ready_") for line in result.stdout.splitlines())
    assert not (tmp_path / "run" / "pitmon_ctrl").exists()


def test_load_deck_runs_beside_the_reading_at_tt_cold(tmp_path):
    result = run(tmp_path, temperature="-40")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "reading_error_c = 5.4732824427e-02" in lines
    assert "load_ready_fall_periods = 2.6512e+00" in lines
    assert "load_ready_periods = 5.146512e+02" in lines
    assert "load_step_mv = 1.6000000e+01" in lines
    assert "load_settle_mv = 2.1e-03" in lines
    assert not any(line.startswith("ready_margin") for line in lines)
    assert (tmp_path / "run" / "channel_load.log").read_text().startswith("deck channel_load.sp")
    assert (tmp_path / "run" / "channel_settled.log").read_text().startswith("deck channel_settled.sp")
    assert (tmp_path / "run" / "pitmon_ctrl").is_file()


@pytest.mark.parametrize("corner, temperature", [("tt", "125"), ("tt", "27"), ("ss_cold", "-40")])
def test_load_deck_runs_only_at_tt_cold(tmp_path, corner, temperature):
    result = run(tmp_path, corner=corner, temperature=temperature)
    assert result.returncode == 0, result.stderr
    assert not any(line.startswith("load_") for line in result.stdout.splitlines())
    assert not (tmp_path / "run" / "channel_load.sp").exists()


def test_ready_after_the_code_8_reading_started_fails(tmp_path):
    late = LOAD_LOG.replace("ready_us = 2.028892e+03", "ready_us = 2.060000e+03")
    result = run(tmp_path, temperature="-40", load_log=late)
    assert result.returncode != 0
    assert "after the code 8 reading had started" in result.stderr


def test_failed_load_deck_fails_the_run(tmp_path):
    result = run(tmp_path, temperature="-40", load_log=LOAD_LOG + "Error: measure ready_again_s failed\n")
    assert result.returncode != 0
    assert "channel_load.sp" in result.stderr


def test_ready_after_the_reading_started_fails(tmp_path):
    late = READY.replace("ready_margin_us = 8.9419e+02", "ready_margin_us = -3.9e+00")
    result = run(tmp_path, corner="ss_cold", temperature="-40", ramp_log=LOG + late)
    assert result.returncode != 0
    assert "after the reading had started" in result.stderr


def test_ready_falling_in_the_reading_fails(tmp_path):
    low = READY.replace("ready_window_low = 0.000000e+00", "ready_window_low = 1.000000e+00")
    result = run(tmp_path, corner="ff_hot", temperature="125", ramp_log=LOG + low)
    assert result.returncode != 0
    assert "ready fell during the reading" in result.stderr


def test_ready_never_rising_fails(tmp_path):
    result = run(tmp_path, corner="ss_cold", temperature="-40", ramp_log=LOG)
    assert result.returncode != 0
    assert "ready_us missing" in result.stderr


def test_missing_load_figure_fails(tmp_path):
    result = run(tmp_path, temperature="-40", load_log=LOAD_LOG.replace("load_settle_mv = 2.1e-03\n", ""))
    assert result.returncode != 0
    assert "load_settle_mv missing" in result.stderr


def test_logic_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a\nendmodule\n")
    monkeypatch.setattr(bench, "LOGIC", broken)
    with pytest.raises(bench.BenchError, match="broken.sv: iverilog exited with"):
        bench.compile_logic(tmp_path)
