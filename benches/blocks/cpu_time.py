#!/usr/bin/env python3
"""CPU time of a sign-off run by bench: a sampler of /proc and the table made from its record."""
import argparse
import json
import os
import re
import sys
import time
from collections import defaultdict
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
PERIOD_S = 0.5

# a run folder of signoff: .../build/signoff/CONFIG/spec/BENCH/RUN, the same under a fault's copy
RUN = re.compile(r"/build/signoff/(?P<config>[^/]+)/(?:.*/)?spec/(?P<bench>[^/]+)/(?P<run>[^/]+)")
FAULT = re.compile(r"/faults?/")


def uptime():
    return float(Path("/proc/uptime").read_text().split()[0])


def snapshot(seen):
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            stat = Path(f"/proc/{pid}/stat").read_text()
            command = stat[stat.index("(") + 1:stat.rindex(")")]
            fields = stat[stat.rindex(")") + 2:].split()
            cpu = (int(fields[11]) + int(fields[12])) / TICKS
            start = int(fields[19]) / TICKS
            key = f"{pid}:{fields[19]}"
            if key not in seen:
                seen[key] = {"command": command, "folder": os.readlink(f"/proc/{pid}/cwd"), "start_s": start,
                             "cpu_s": cpu}
            seen[key]["cpu_s"] = max(seen[key]["cpu_s"], cpu)
        except (OSError, ValueError, IndexError):
            continue


# Each process is read every half second until the stop file appears, so a process loses at
# most its last half second.
def sample(record, stop):
    seen = {}
    began = uptime()
    while not stop.exists():
        snapshot(seen)
        record.write_text(json.dumps({"began_s": began, "processes": list(seen.values())}))
        time.sleep(PERIOD_S)


def group(processes, began):
    """CPU seconds and run count by (configuration, bench, fault or not), and the rest."""
    totals = defaultdict(float)
    runs = defaultdict(set)
    rest = 0.0
    for process in processes:
        if process["start_s"] < began:
            continue
        match = RUN.search(process["folder"])
        if match:
            key = (match["config"], match["bench"], bool(FAULT.search(process["folder"])))
            totals[key] += process["cpu_s"]
            runs[key].add(match["run"])
        else:
            rest += process["cpu_s"]
    return {key: (totals[key], len(runs[key])) for key in totals}, rest


def table(record):
    try:
        data = json.loads(Path(record).read_text())
        processes, began = data["processes"], float(data["began_s"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"cpu_time.py: {record}: {error}")
    groups, rest = group(processes, began)
    if not groups:
        raise SystemExit(f"cpu_time.py: {record}: no process ran in a sign-off run folder")
    print(f"{'configuration':16}  {'bench':12}  {'runs':>4}  {'CPU min':>8}")
    for (config, bench, fault), (seconds, count) in sorted(groups.items(), key=lambda item: -item[1][0]):
        name = f"{bench} (faults)" if fault else bench
        print(f"{config:16}  {name:12}  {count:4d}  {seconds / 60:8.1f}")
    total = sum(seconds for seconds, _ in groups.values()) + rest
    print(f"{'other processes':16}  {'':12}  {'':4}  {rest / 60:8.1f}")
    print(f"{'total':16}  {'':12}  {'':4}  {total / 60:8.1f}")


def main():
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("sample", help="record until STOP exists")
    sampler.add_argument("record", type=Path)
    sampler.add_argument("stop", type=Path)
    report = commands.add_parser("table", help="CPU time by bench from a record")
    report.add_argument("record", type=Path)
    arguments = parser.parse_args()
    if arguments.command == "sample":
        sample(arguments.record, arguments.stop)
    else:
        table(arguments.record)


if __name__ == "__main__":
    sys.exit(main())
