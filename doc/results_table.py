#!/usr/bin/env python3
"""The datasheet's results table, from the values.csv of one signoff run of each configuration."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
from core_compare import simple_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SOURCES = {
    "linearity": "transistors",
    "ina": "transistors",
    "noise": "transistors, estimate",
    "ripple": "transistors",
    "stability": "transistors",
    "power": "transistors",
    "channel": "transistors and logic",
    "model": "model against transistors",
    "trim": "transistors",
    "logic": "logic in Icarus",
    "flow": "routed logic",
    "core": "extracted core alone",
    "coupling": "transistors",
    "monitor": "transistors",
    "monitor_follower": "transistors",
    "monitor_switching": "transistors",
}


class TableError(Exception):
    pass


def rows(configuration):
    """Every [[spec]] row of a configuration and of the files that it includes, in order."""
    found = []
    text = tomllib.loads(Path(configuration).read_text())
    for include in ([text["include"]] if isinstance(text.get("include"), str) else text.get("include", [])):
        found += rows(ROOT / include)
    for row in text.get("spec", []):
        if "figure" not in row or "name" not in row:
            raise TableError(f"{configuration}: a row without a name or figure")
        found.append(row)
    return found


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        raise TableError(f"row {row['name']} has no limit")
    return text + " (stretch)" if row.get("stretch") else text


def read_values(path):
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a signoff values file")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: row {line['row']} at {line['where']}: not a number: "
                                     f"{line['value']!r}") from None
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error.strerror}") from None
    return values


def worst(row, values):
    return max(values) if "max" in row else min(values)


def cells(row, entries):
    """Per corner: the corner's figure, the worst sample, or each point of an at list."""
    by_corner = {corner: [] for corner in CORNERS}
    for where, value in entries:
        words = where.split()
        if words[0] not in by_corner:
            raise TableError(f"row {row['name']}: unknown corner in {where!r}")
        by_corner[words[0]].append((qualifier(words[1:]), value))
    text = {}
    for corner, found in by_corner.items():
        if not found:
            text[corner] = ""
            continue
        samples = [value for where, value in found if where.startswith("sample ")]
        points = [(where, value) for where, value in found if not where.startswith("sample ")]
        if samples:
            text[corner] = f"{worst(row, samples):.4g}, worst of {len(samples)} samples"
        else:
            text[corner] = ", ".join(f"{value:.4g} ({where})" if where else f"{value:.4g}" for where, value in points)
    return text


# the code-load rows run at tt with a switch of their own, not at another point
def qualifier(words):
    return " ".join(word for word in words if word != "handshake=1")


# sign-off runs a row with mismatch samples and no corner list at the typical corner only
def corners(row):
    if "corners" in row:
        return row["corners"]
    return ["tt"] if "samples" in row else CORNERS


def table(configurations, value_files):
    columns = [("row", "limit", "source", *CORNERS)]
    for configuration, value_file in zip(configurations, value_files):
        values = read_values(value_file)
        for row in rows(configuration):
            bench = row["figure"].split(".")[0]
            if bench not in SOURCES:
                raise TableError(f"row {row['name']}: no source for bench {bench}")
            text = cells(row, values.get(row["name"], []))
            for corner in corners(row):
                if corner in text and not text[corner]:
                    text[corner] = "not run"
            columns.append((row["name"], limit(row), SOURCES[bench], *(text[corner] for corner in CORNERS)))
    return simple_table(columns[0], columns[1:])


# distance inside the limit, negative outside it
def margin(row, value):
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found)


def worst_table(configuration, value_file):
    """One line a row: its figure nearest the limit over every corner, point and sample."""
    columns = [("row", "limit", "source", "worst", "where", "points")]
    values = read_values(value_file)
    for row in rows(configuration):
        bench = row["figure"].split(".")[0]
        if bench not in SOURCES:
            raise TableError(f"row {row['name']}: no source for bench {bench}")
        entries = values.get(row["name"], [])
        if not entries:
            columns.append((row["name"], limit(row), SOURCES[bench], "not run", "", "0"))
            continue
        where, value = min(entries, key=lambda entry: margin(row, entry[1]))
        columns.append((row["name"], limit(row), SOURCES[bench], f"{value:.4g}", where, str(len(entries))))
    return simple_table(columns[0], columns[1:])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIGURATION", "VALUES_CSV"),
                        help="a configuration and the values.csv of its signoff run")
    parser.add_argument("--commit", required=True, help="the commit that the run was made at")
    parser.add_argument("--worst", action="store_true",
                        help="one configuration, each row by its figure nearest the limit, for many corners")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)
    try:
        if arguments.worst:
            if len(arguments.run) != 1:
                raise TableError("--worst takes one configuration")
            text = worst_table(*arguments.run[0])
        else:
            text = table([pair[0] for pair in arguments.run], [pair[1] for pair in arguments.run])
    except TableError as error:
        print(f"results_table.py: error: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(f".. written by doc/results_table.py from the signoff run of .ci/run at commit "
                                f"{arguments.commit}\n\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
