import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from chain import CODES, BenchError, Run, amplifier_codes, run_all, write_filter_points  # noqa: E402
from fit import FitError, fit_line, read_sweep_between  # noqa: E402
from linearity_post import HIGH_C, LOW_C, filter_transfer, transfer  # noqa: E402
import model  # noqa: E402

CLOCK_HZ = 256e3
DEFAULT_CODE = 8

# opamp_p keeps its gain from 0.15 V to 0.15 V below the supply (opamps page, output swing)
SWING_LOW_V = 0.15
SWING_HEADROOM_V = 0.15

CAPACITOR = re.compile(r"^filter_capacitor\s+(\w+)\s+(\S+)\s*$", re.MULTILINE)
CAPACITORS = ("xc_int_a", "xc_feedback", "xc_int_b", "xc_couple", "xc_damp")


def filter_capacitors(text):
    """The filter's capacitors as the filter deck printed them, by instance name."""
    values = {}
    for name, value in CAPACITOR.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise BenchError(f"filter capacitor {name}: not a number: {value!r}") from None
        if not values[name] > 0:
            raise BenchError(f"filter capacitor {name}: {value} is not a capacitance")
    missing = [name for name in CAPACITORS if name not in values]
    if missing:
        raise BenchError(f"the filter deck printed no capacitor {', '.join(missing)}")
    return values


# the poles of (1 + k4) z^2 + (k2 k3 - k4 - 2) z + 1, mapped back to s for f0 and q
def filter_poles(capacitors):
    k2 = capacitors["xc_feedback"] / capacitors["xc_int_a"]
    k3 = capacitors["xc_couple"] / capacitors["xc_int_b"]
    k4 = capacitors["xc_damp"] / capacitors["xc_int_b"]
    poles = np.log(np.roots([1 + k4, k2 * k3 - k4 - 2, 1]).astype(complex)) * CLOCK_HZ
    omega = np.sqrt(abs(poles[0] * poles[1]))
    return omega / (2 * np.pi), omega / -(poles[0] + poles[1]).real


def parameters(folder, texts, vdd):
    temperatures, difference = read_sweep_between(folder / "core_dc.dat", LOW_C, HIGH_C)
    ptat = np.polyfit(temperatures, difference, 2)

    amplifier_temperatures, amplifier = read_sweep_between(folder / "linearity_dc.dat", LOW_C, HIGH_C)
    input_temperatures, amplifier_input = read_sweep_between(folder / "linearity_input.dat", LOW_C, HIGH_C)
    if not np.array_equal(amplifier_temperatures, input_temperatures):
        raise BenchError("the amplifier's output and input sweeps have different temperatures")
    gain, offset = np.polyfit(amplifier_input, amplifier, 1)

    outputs, _ = amplifier_codes(texts["codes"])
    code_step = np.polyfit(np.arange(CODES), outputs, 1)[0]

    points, gains, offsets = filter_transfer(folder / "filter_points.dat")
    filter_gain = np.polyfit(points, gains, 2)
    filter_offset = np.polyfit(points, offsets, 2)
    f0, q = filter_poles(filter_capacitors(texts["filter"]))

    return {
        "ptat_0": ptat[2], "ptat_1": ptat[1], "ptat_2": ptat[0],
        "amplifier_gain": gain, "amplifier_offset_v": offset, "code_step_v": code_step,
        "filter_gain_0": filter_gain[2], "filter_gain_1": filter_gain[1], "filter_gain_2": filter_gain[0],
        "filter_offset_0": filter_offset[2], "filter_offset_1": filter_offset[1],
        "filter_offset_2": filter_offset[0],
        "filter_f0_hz": f0, "filter_q": q, "clock_hz": CLOCK_HZ,
        "out_min_v": SWING_LOW_V, "out_max_v": vdd - SWING_HEADROOM_V,
    }


def compare(temperatures, model_out, chain_out):
    """Largest model error in degrees, through the transistors' own best-fit slope."""
    if not np.array_equal(temperatures, np.arange(LOW_C, HIGH_C + 1)):
        raise BenchError("the transistors' sweep is not -40 to 125 C in 1 C steps")
    slope = fit_line(temperatures, chain_out).slope
    error = (model_out - chain_out) / slope
    worst = int(np.argmax(np.abs(error)))
    return error, float(abs(error[worst])), float(temperatures[worst]), slope


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for old in ("core_dc.dat", "linearity_dc.dat", "linearity_input.dat", "filter_points.dat",
                "model.params", "model_sweep.dat"):
        (folder / old).unlink(missing_ok=True)

    # block runs, side by side on one thread each
    texts = run_all([
        Run(folder, "core"),
        Run(folder, "dc"),
        Run(folder, "filter"),
        Run(folder, "codes", replace={"set temperature = 25": f"set temperature = {temperature:g}"}),
    ])
    write_filter_points(folder, texts["filter"])

    values = parameters(folder, texts, vdd)
    parameter_file = model.write_parameters(folder / "model.params", values)
    executable = model.compile_model(folder)
    model_temperatures, model_out = model.sweep(executable, parameter_file, folder, DEFAULT_CODE)
    trimmed = model.trim(executable, parameter_file, folder)

    # the transistors' whole chain: the amplifier's dc sweep through the filter's settled transfer
    temperatures, chain_out = transfer(folder)
    if not np.array_equal(temperatures, model_temperatures):
        raise BenchError("the model's and the transistors' sweeps have different temperatures")
    error, worst, worst_temp, slope = compare(temperatures, model_out, chain_out)
    np.savetxt(folder / "model_sweep.dat", np.column_stack([temperatures, model_out, chain_out, error]),
               fmt="%.9g", header="temperature_c model_out_v transistors_out_v error_c")

    figures = {
        "max_error_c": worst,
        "worst_temp_c": worst_temp,
        "slope_mv_per_c": slope * 1e3,
        "ptat_uv_per_c": (values["ptat_1"] + 2 * values["ptat_2"] * 27) * 1e6,
        "amplifier_gain": values["amplifier_gain"],
        "code_step_mv": values["code_step_v"] * 1e3,
        "filter_gain_27c": values["filter_gain_0"] + 27 * values["filter_gain_1"] + 729 * values["filter_gain_2"],
        "filter_f0_hz": values["filter_f0_hz"],
        "filter_q": values["filter_q"],
        "trim_code": trimmed.code,
        "trim_abs_error_c": trimmed.abs_error_c,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FitError, model.ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
