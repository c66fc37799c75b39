import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from chain import BenchError, Run, amplifier_codes, run_all, write_filter_points  # noqa: E402
from fit import FitError  # noqa: E402
from linearity_post import nominal_reading, settled_transfer, transfer  # noqa: E402

TRIM_C = 25.0

# the confirming sweep point and the search's operating point differ only by solver tolerances
CONFIRM_C = 0.02


def choose_code(outputs, gain, offset):
    """Code whose reading at the trim temperature lies nearest the die temperature, and its error."""
    errors = nominal_reading(offset + gain * np.asarray(outputs)) - TRIM_C
    code = int(np.argmin(np.abs(errors)))
    return code, float(errors[code])


def trimmed_error(temperatures, out, code_error):
    errors = nominal_reading(out) - temperatures
    at_trim = np.flatnonzero(np.isclose(temperatures, TRIM_C))
    if at_trim.size != 1:
        raise BenchError(f"the sweep has no point at {TRIM_C:g} C")
    confirmed = float(errors[at_trim[0]])
    if abs(confirmed - code_error) > CONFIRM_C:
        raise BenchError(f"the sweep reads {confirmed:+.3f} C at {TRIM_C:g} C where the code search "
                         f"read {code_error:+.3f} C")
    return confirmed, float(np.max(np.abs(errors)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for old in ("linearity_dc.dat", "linearity_input.dat", "filter_points.dat"):
        (folder / old).unlink(missing_ok=True)

    # the sample's own filter and its amplifier at every code, at the trim temperature
    texts = run_all([
        Run(folder, "filter"),
        Run(folder, "codes", replace={"set temperature = 25": f"set temperature = {TRIM_C:g}"}),
    ])
    write_filter_points(folder, texts["filter"])
    outputs, _ = amplifier_codes(texts["codes"])
    gain, offset = settled_transfer(folder, TRIM_C)
    untrimmed = float(nominal_reading(offset + gain * outputs[8]) - TRIM_C)
    code, code_error = choose_code(outputs, gain, offset)

    # the sweep at the chosen code, which also confirms the reading at the trim temperature
    run_all([Run(folder, "dc", replace={".param code=8": f".param code={code}"})])
    temperatures, out = transfer(folder)
    confirmed, worst = trimmed_error(temperatures, out, code_error)

    print(f"code = {code}")
    print(f"untrimmed_error_c = {untrimmed:.6g}")
    print(f"trim_point_error_c = {confirmed:.6g}")
    print(f"abs_error_c = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
