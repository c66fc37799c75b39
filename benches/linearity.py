import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from chain import BenchError, Run, run_all, write_filter_points  # noqa: E402
from fit import FitError  # noqa: E402
from linearity_post import measure  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--filter-deck", help="variant of the filter deck, from the project's root")
    arguments = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    for old in ("linearity_dc.dat", "linearity_input.dat", "filter_points.dat"):
        (folder / old).unlink(missing_ok=True)

    # the two decks are independent, so they run side by side on one thread each
    filter_deck = ROOT / arguments.filter_deck if arguments.filter_deck else None
    texts = run_all([Run(folder, "dc"), Run(folder, "filter", filter_deck)])

    write_filter_points(folder, texts["filter"])
    for name, value in measure(folder).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
