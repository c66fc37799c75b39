import json
import subprocess
import sys
from pathlib import Path

import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "blocks" / "cpu_time.py"
cpu_time = load("cpu_time", SCRIPT)


def process(folder, cpu, start=100.0, command="ngspice"):
    return {"command": command, "folder": folder, "start_s": start, "cpu_s": cpu}


PROCESSES = [
    process("/work/x/build/signoff/pitmon/spec/linearity/tt", 120.0),
    process("/work/x/build/signoff/pitmon/spec/linearity/tt_sample_1", 130.0),
    process("/work/x/build/signoff/pitmon/spec/linearity/tt_sample_1", 20.0),
    process("/work/x/build/signoff/pitmon/faults/opamp_n/build/signoff/pitmon/spec/model/ss_cold", 200.0),
    process("/work/x/build/signoff/pitmon/spec/model/ss_cold", 210.0),
    process("/work/x", 5.0, command="python3"),
    process("/work/x/build/signoff/pitmon/spec/model/tt", 999.0, start=10.0),
]


def test_runs_are_grouped_by_bench_and_fault():
    groups, rest = cpu_time.group(PROCESSES, began=50.0)
    assert groups[("pitmon", "linearity", False)] == (270.0, 2)
    assert groups[("pitmon", "model", False)] == (210.0, 1)
    assert groups[("pitmon", "model", True)] == (200.0, 1)
    assert rest == 5.0


def test_processes_from_before_the_run_are_left_out():
    groups, _ = cpu_time.group(PROCESSES, began=50.0)
    assert all(seconds < 999.0 for seconds, _ in groups.values())


def test_table_orders_by_cpu_time(tmp_path):
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"began_s": 50.0, "processes": PROCESSES}))
    result = subprocess.run([sys.executable, str(SCRIPT), "table", str(record)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1].split() == ["pitmon", "linearity", "2", "4.5"]
    assert lines[-1].split() == ["total", "11.4"]


@pytest.mark.parametrize("text", ["", "{\"processes\": []}", "{\"began_s\": 1, \"processes\": []}", "[1, 2]"])
def test_empty_or_garbled_record_fails(tmp_path, text):
    record = tmp_path / "record.json"
    record.write_text(text)
    result = subprocess.run([sys.executable, str(SCRIPT), "table", str(record)], capture_output=True, text=True)
    assert result.returncode != 0
