#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from fit import FitError, read_columns  # noqa: E402

F0_HZ = 1000.0
Q = 0.707
STEP_MIN_V = 0.01
SETTLED_V = 1e-3
SAMPLES_MIN = 20
FREQUENCIES_HZ = np.logspace(1, 4, 121)


# wrdata of v(out) v(in) after linearize: time, OUT, time, IN at every ADC sample
def read_step(path):
    table = read_columns(path, 4)
    time, out, in_time, vin = table.T
    if table.shape[0] < SAMPLES_MIN:
        raise FitError(f"{path}: {table.shape[0]} samples, at least {SAMPLES_MIN} expected")
    if not np.allclose(time, in_time, rtol=0, atol=1e-12):
        raise FitError(f"{path}: OUT and IN are not on one time scale")
    if np.any(np.diff(time) <= 0):
        raise FitError(f"{path}: the time does not rise")

    low, high = vin[0], vin[-1]
    if high - low < STEP_MIN_V:
        raise FitError(f"{path}: IN does not step up by {STEP_MIN_V * 1e3:g} mV or more")
    first = int(np.argmax(vin > (low + high) / 2))
    if first < 1 or np.ptp(vin[:first]) > SETTLED_V or np.ptp(vin[first:]) > SETTLED_V:
        raise FitError(f"{path}: IN is not one clean step")
    return time, out, vin, first


# response per volt of input step, with time zero midway between the samples around the step
def step_response(path):
    time, out, vin, first = read_step(path)
    low, high = vin[:first].mean(), vin[first:].mean()
    start = (time[first - 1] + time[first]) / 2
    return time - start, (out - out[first - 1]) / (high - low), first, (low, high)


# transform of the sampled step's increments, the way the deck takes its 1 khz gain
def frequency_response(time, response, first, frequencies):
    rising = np.diff(response[first - 1:])
    times = time[first:]
    phases = np.exp(-2j * np.pi * np.outer(frequencies, times))
    return np.abs(phases @ rising)


def ideal_step(time):
    zeta = 1 / (2 * Q)
    omega = 2 * np.pi * F0_HZ
    damped = omega * np.sqrt(1 - zeta ** 2)
    after = np.clip(time, 0, None)
    response = 1 - np.exp(-zeta * omega * after) * (np.cos(damped * after)
                                                     + zeta / np.sqrt(1 - zeta ** 2) * np.sin(damped * after))
    return np.where(time < 0, 0.0, response)


def ideal_gain(frequencies):
    ratio = np.asarray(frequencies) / F0_HZ
    return 1 / np.sqrt((1 - ratio ** 2) ** 2 + (ratio / Q) ** 2)


def main(argv):
    if len(argv) != 2:
        print("usage: plot_filter.py FILTER_RUN_FOLDER OUTPUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), Path(argv[1])

    try:
        time, response, first, levels = step_response(folder / "filter_step.dat")
    except FitError as error:
        print(f"plot_filter.py: error: {error}", file=sys.stderr)
        return 1
    gain = frequency_response(time, response, first, FREQUENCIES_HZ)
    at_1khz = frequency_response(time, response, first, [1e3])[0]
    print(f"gain at 1 kHz from the step: {20 * np.log10(at_1khz):.3f} dB")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6))
    shown = (time > -0.2e-3) & (time < 2e-3)
    fine = np.linspace(-0.2e-3, 2e-3, 1000)
    top.plot(time[shown] * 1e3, response[shown], linewidth=2.5, label="OUT, sampled")
    top.plot(fine * 1e3, ideal_step(fine), "k--", linewidth=1, label=f"ideal, {F0_HZ:g} Hz, Q {Q:g}")
    top.set_xlabel("time after the input step (ms)")
    top.set_ylabel("OUT step / IN step")
    top.legend(loc="lower right")
    top.grid(True, alpha=0.3)

    bottom.semilogx(FREQUENCIES_HZ, 20 * np.log10(gain), linewidth=2.5, label="from the sampled step")
    bottom.semilogx(FREQUENCIES_HZ, 20 * np.log10(ideal_gain(FREQUENCIES_HZ)), "k--", linewidth=1,
                    label=f"ideal, {F0_HZ:g} Hz, Q {Q:g}")
    bottom.set_xlim(FREQUENCIES_HZ[0], FREQUENCIES_HZ[-1])
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylabel("gain (dB)")
    bottom.legend(loc="lower left")
    bottom.grid(True, which="both", alpha=0.3)

    figure.suptitle("output filter, IN from {:.2f} to {:.2f} V".format(*levels))
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
