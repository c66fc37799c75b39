#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import core_post  # noqa: E402
import linearity_post  # noqa: E402
from fit import FitError  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]

# bench, figure, unit and decimals
FIGURES = [
    ("linearity", "nonlinearity_c", "C", 6),
    ("linearity", "out_min_v", "V", 6),
    ("linearity", "out_max_v", "V", 6),
    ("linearity", "span_v", "V", 6),
    ("core", "nonlinearity_c", "C", 6),
]
MEASURES = {"linearity": linearity_post.measure, "core": core_post.figures}


# a bench's figures at one corner of a signoff sim output folder
def figures(folder, bench, corner):
    run = folder / "spec" / bench / corner
    if not run.is_dir():
        raise FitError(f"{run} is not a folder")
    return MEASURES[bench](run)


def rows(folders, corners):
    table = []
    for corner in corners:
        found = {}
        for bench, (schematic, extracted) in folders.items():
            found[bench] = (figures(schematic, bench, corner), figures(extracted, bench, corner))
        for bench, name, unit, decimals in FIGURES:
            schematic, extracted = (values[name] for values in found[bench])
            table.append([corner, f"{bench} {name}", f"{schematic:.{decimals}f}", f"{extracted:.{decimals}f}",
                          f"{extracted - schematic:+.2e} {unit}"])
    return table


def simple_table(header, body):
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *map(line, body), rule]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="The linearity and core figures on the schematic and on the extracted sensor core.")
    parser.add_argument("--linearity", nargs=2, type=Path, required=True, metavar=("SCHEMATIC", "EXTRACTED"),
                        help="signoff sim output folders of the linearity bench")
    parser.add_argument("--core", nargs=2, type=Path, required=True, metavar=("SCHEMATIC", "EXTRACTED"),
                        help="signoff sim output folders of the core bench")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("output", type=Path, help="reStructuredText table to write")
    arguments = parser.parse_args(argv)

    folders = {"linearity": arguments.linearity, "core": arguments.core}
    try:
        body = rows(folders, arguments.corners.split(","))
    except FitError as error:
        print(f"core_compare.py: error: {error}", file=sys.stderr)
        return 1

    header = ["corner", "figure", "schematic", "extracted", "extracted less schematic"]
    text = simple_table(header, body)
    arguments.output.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
