import re
import shutil
import time
from pathlib import Path

import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

bench = load("flow_bench", "benches/flow.py")

SLOW = {"setup": 3122.8867, "hold": 0.4684}
FAST = {"setup": 3124.2529, "hold": 0.1132}


def edited(tmp_path, name, old, new, count=1):
    text = (CASES / name).read_text()
    assert text.count(old) >= count, f"{old!r} is not in {name}"
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


def paths(name):
    text = (CASES / name).read_text()
    return re.split(r"^(?=Startpoint: )", text, flags=re.MULTILINE)[1:]


# the flow's folders, as flow/run.sh leaves them
def flow_folder(tmp_path, corners=("slow", "fast")):
    folder = tmp_path / "flow"
    reports = folder / "reports" / bench.STAGES
    results = folder / "results" / bench.STAGES
    logs = folder / "logs" / bench.STAGES
    for place in (reports, results, logs):
        place.mkdir(parents=True)
    for corner in corners:
        shutil.copy(CASES / f"{corner}.rpt", reports / f"6_finish_{corner}.rpt")
    shutil.copy(CASES / "final.sdc", results / "6_final.sdc")
    shutil.copy(CASES / "drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "route_clean.txt", logs / "5_2_route.log")
    return folder


# timing

@pytest.mark.parametrize("corner, known", [("slow", SLOW), ("fast", FAST)])
def test_corner_report_gives_the_worst_setup_and_hold(corner, known):
    setup, hold = bench.corner_slacks(CASES / f"{corner}.rpt", corner)
    assert setup == pytest.approx(known["setup"], abs=1e-4)
    assert hold == pytest.approx(known["hold"], abs=1e-4)


@pytest.mark.parametrize("order", [lambda blocks: blocks, lambda blocks: blocks[::-1],
                                   lambda blocks: blocks[1::2] + blocks[0::2]])
def test_worst_path_wins_in_any_order(tmp_path, order):
    blocks = paths("slow.rpt")
    slacks = [float(re.search(r"(\S+) +slack \(", block).group(1)) for block in blocks]
    assert len(set(slacks)) == len(slacks) == 4
    report = tmp_path / "slow.rpt"
    report.write_text("".join(order(blocks)))
    assert bench.corner_slacks(report, "slow") == pytest.approx((SLOW["setup"], SLOW["hold"]), abs=1e-4)


def test_violated_slack_keeps_its_sign(tmp_path):
    report = edited(tmp_path, "fast.rpt", "0.1132   slack (MET)", "-0.0213   slack (VIOLATED)")
    setup, hold = bench.corner_slacks(report, "fast")
    assert hold == pytest.approx(-0.0213, abs=1e-4)
    assert setup == pytest.approx(FAST["setup"], abs=1e-4)


@pytest.mark.parametrize("old, new, message", [
    ("0.4684   slack (MET)", "0.46.84   slack (MET)", "not a number"),
    ("0.4684   slack (MET)", "-0.4684   slack (MET)", "marked MET"),
    ("0.4684   slack (MET)", "slack (MET)", "not read"),
    ("Corner: slow", "Corner:", "not read"),
    ("Path Type: min", "Path Type: minimum", "not read"),
    ("Corner: slow", "Corner: fast", "corner fast"),
    ("Startpoint: ", "No paths found.\nStartpoint: ", "not read"),
])
def test_garbled_corner_report_fails(tmp_path, old, new, message):
    report = edited(tmp_path, "slow.rpt", old, new)
    with pytest.raises(bench.BenchError, match=message):
        bench.corner_slacks(report, "slow")


def test_report_without_hold_paths_fails(tmp_path):
    report = tmp_path / "slow.rpt"
    report.write_text("".join(block for block in paths("slow.rpt") if "Path Type: max" in block))
    with pytest.raises(bench.BenchError, match="no hold path"):
        bench.corner_slacks(report, "slow")


def test_empty_or_missing_report_fails(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(bench.BenchError, match="no timing path"):
        bench.corner_slacks(tmp_path / "empty.rpt", "slow")
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.corner_slacks(tmp_path / "absent.rpt", "slow")


def test_fast_report_is_no_slow_one():
    with pytest.raises(bench.BenchError, match="corner fast, slow expected"):
        bench.corner_slacks(CASES / "fast.rpt", "slow")


# derate

def test_final_sdc_gives_the_derate():
    assert bench.derate_pct(CASES / "final.sdc") == pytest.approx(5.0, abs=1e-9)


def test_smallest_derate_wins(tmp_path):
    sdc = edited(tmp_path, "final.sdc", "set_timing_derate -late 1.0500\n",
                 "set_timing_derate -late 1.0500\nset_timing_derate -cell_delay -late 1.0300\\\n"
                 "    [get_cells {ready$_DFF_PN0_}]\nset_timing_derate -early 0.9200\n")
    assert bench.derate_pct(sdc) == pytest.approx(3.0, abs=1e-9)


def test_check_derate_is_no_delay_derate(tmp_path):
    sdc = edited(tmp_path, "final.sdc", "set_timing_derate -late 1.0500\n",
                 "set_timing_derate -late 1.0500\nset_timing_derate -cell_check -late 1.0100\n")
    assert bench.derate_pct(sdc) == pytest.approx(5.0, abs=1e-9)


LATE = "set_timing_derate -late 1.0500\n"


@pytest.mark.parametrize("old, new, message", [
    (LATE, "", "no derate on late"),
    (LATE, "set_timing_derate -cell_delay -late 1.0500\n", "no derate on late net_delay"),
    (LATE, "set_timing_derate -data -late 1.0500\n", "no derate on late cell_delay clock"),
    ("-early 0.9500", "-early 0.95x0", "not a number"),
    ("-early 0.9500", "-early", "not read"),
    ("-early 0.9500", "-early -late 0.9500", "not read"),
])
def test_missing_or_garbled_derate_fails(tmp_path, old, new, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.derate_pct(edited(tmp_path, "final.sdc", old, new))


def test_missing_sdc_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.derate_pct(tmp_path / "6_final.sdc")


# routing

def test_clean_route_counts_none():
    assert bench.route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.txt") == 0


def test_unfinished_route_counts_each_violation():
    assert bench.route_violations(CASES / "drc_violations.rpt", CASES / "route_violations.txt") == 6


@pytest.mark.parametrize("report, log, message", [
    ("drc_clean.rpt", "route_violations.txt", "lists 0 violations"),
    ("drc_violations.rpt", "route_clean.txt", "lists 6 violations"),
])
def test_report_and_log_must_agree(report, log, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.route_violations(CASES / report, CASES / log)


@pytest.mark.parametrize("name, old, new, message", [
    ("drc_violations.rpt", "violation type: Short", "violation: Short", "not read"),
    ("drc_violations.rpt", "\tbbox = (34.4300, 35.8000) - (34.8000, 35.9400)", "\tarea", "no box"),
    ("route_clean.txt", "[INFO DRT-0198] Complete detail routing.\n", "", "did not complete"),
    ("route_clean.txt", "Number of violations = 0.", "Number of violations = O.", "not a number"),
])
def test_garbled_route_output_fails(tmp_path, name, old, new, message):
    edited(tmp_path, name, old, new)
    report = tmp_path / name if name.endswith(".rpt") else CASES / "drc_clean.rpt"
    log = tmp_path / name if name.endswith(".txt") else CASES / "route_violations.txt"
    with pytest.raises(bench.BenchError, match=message):
        bench.route_violations(report, log)


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="cannot read"):
        bench.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.txt")


# whole bench, with the flow's run left out

def test_bench_prints_every_figure(tmp_path, monkeypatch, capsys):
    flow_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run_flow", lambda folder: None)
    assert bench.main() == []
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"setup_slack_slow_ns": "3122.8867", "hold_slack_slow_ns": "0.4684",
                       "setup_slack_fast_ns": "3124.2529", "hold_slack_fast_ns": "0.1132",
                       "derate_pct": "5", "route_violations": "0"}


def test_missing_corner_prints_none_of_its_figures(tmp_path, monkeypatch, capsys):
    flow_folder(tmp_path, corners=("slow",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench, "run_flow", lambda folder: None)
    errors = bench.main()
    assert len(errors) == 1 and "6_finish_fast.rpt" in str(errors[0])
    printed = capsys.readouterr().out
    assert "setup_slack_slow_ns" in printed and "_fast_" not in printed


@pytest.mark.parametrize("script, timeout, message", [
    ("exit 3\n", 60, "exited with 3"),
    ("sleep 30\n", 1, "did not finish"),
])
def test_failed_or_stuck_flow_fails(tmp_path, monkeypatch, script, timeout, message):
    run = tmp_path / "run.sh"
    run.write_text(script)
    monkeypatch.setattr(bench, "RUN", run)
    monkeypatch.setattr(bench, "TIMEOUT_S", timeout)
    start = time.monotonic()
    with pytest.raises(bench.BenchError, match=message):
        bench.run_flow(tmp_path)
    assert time.monotonic() - start < 20
