import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from loading import load, without

ROOT = Path(__file__).resolve().parents[1]

model = load("model", ROOT / "model" / "model.py")

T = model.TEMPERATURES
NOMINAL_LOW_V = 0.330
NOMINAL_SLOPE_V_PER_C = 6.55e-3
PTAT_0 = 0.0495
PTAT_1 = 182.4e-6
CODE_STEP_V = 8.5e-3


def nominal_out(temperature):
    return NOMINAL_LOW_V + NOMINAL_SLOPE_V_PER_C * (temperature + 40)


# a straight PTAT and a unity filter, so OUT at code 8 is 0.330 V + slope (T + 40 C) + shift
def straight(slope=NOMINAL_SLOPE_V_PER_C, shift=0.0, **changes):
    gain = slope / PTAT_1
    parameters = {
        "ptat_0": PTAT_0, "ptat_1": PTAT_1, "ptat_2": 0.0,
        "amplifier_gain": gain,
        "amplifier_offset_v": NOMINAL_LOW_V + 40 * slope + shift - gain * PTAT_0,
        "code_step_v": CODE_STEP_V,
        "filter_gain_0": 1.0, "filter_gain_1": 0.0, "filter_gain_2": 0.0,
        "filter_offset_0": 0.0, "filter_offset_1": 0.0, "filter_offset_2": 0.0,
        "filter_f0_hz": 1000.0, "filter_q": 0.707, "clock_hz": 256000.0,
        "out_min_v": 0.0, "out_max_v": 1.8,
    }
    parameters.update(changes)
    return parameters


def line(parameters, temperature, code=8):
    p = parameters
    delta = p["ptat_0"] + p["ptat_1"] * temperature + p["ptat_2"] * temperature ** 2
    ina = p["amplifier_gain"] * delta + p["amplifier_offset_v"] + p["code_step_v"] * (code - 8)
    gain = p["filter_gain_0"] + p["filter_gain_1"] * temperature + p["filter_gain_2"] * temperature ** 2
    offset = p["filter_offset_0"] + p["filter_offset_1"] * temperature + p["filter_offset_2"] * temperature ** 2
    return offset + gain * ina


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


def run_sweep(executable, folder, parameters, code=8):
    path = model.write_parameters(folder / "channel.par", parameters)
    return model.sweep(executable, path, folder, code)


@pytest.mark.parametrize("code", [8, 3])
def test_straight_channel_gives_its_line(executable, tmp_path, code):
    parameters = straight()
    temperatures, out = run_sweep(executable, tmp_path, parameters, code)
    assert np.array_equal(temperatures, T)
    expected = nominal_out(T) + CODE_STEP_V * (code - 8)
    assert np.allclose(line(parameters, T, code), expected, rtol=0, atol=1e-12)
    assert np.max(np.abs(out - expected)) < 1e-6


def test_filter_quadratics(executable, tmp_path):
    parameters = straight(ptat_2=4e-9, filter_gain_0=0.98, filter_gain_1=2e-5, filter_gain_2=3e-8,
                          filter_offset_0=0.012, filter_offset_1=-1e-5, filter_offset_2=2e-8)
    _, out = run_sweep(executable, tmp_path, parameters)
    assert np.max(np.abs(out - line(parameters, T))) < 1e-6

    # each term moves OUT by far more than the tolerance, so a swapped order or sign shows
    swapped = dict(parameters, filter_gain_1=3e-8, filter_gain_2=2e-5)
    assert np.max(np.abs(line(swapped, T) - line(parameters, T))) > 0.1
    flipped = dict(parameters, filter_offset_1=1e-5)
    assert np.max(np.abs(line(flipped, T) - line(parameters, T))) > 2e-3


def test_clipping_at_both_limits(executable, tmp_path):
    parameters = straight(out_min_v=0.5, out_max_v=1.2)
    _, out = run_sweep(executable, tmp_path, parameters)
    expected = np.clip(nominal_out(T), 0.5, 1.2)
    assert np.count_nonzero(out == 0.5) == np.count_nonzero(nominal_out(T) < 0.5) > 0
    assert np.count_nonzero(out == 1.2) == np.count_nonzero(nominal_out(T) > 1.2) > 0
    assert np.max(np.abs(out - expected)) < 1e-6


STEP_BENCH = """`timescale 1ns/1ps
module step_bench;
  logic clk = 0;
  logic [3:0] code = 4'd8;
  real temperature_c = 0.0;
  real out;
  string parameters;

  pitmon_channel channel (.clk(clk), .code(code), .temperature_c(temperature_c), .out(out));

  task automatic clock(input int periods, input bit show);
    repeat (periods) begin
      #1 clk = 1;
      #1 clk = 0;
      if (show) $display("sample %.17g", out);
    end
  endtask

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no parameters");
    channel.load(parameters);
    clock(20000, 0);
    temperature_c = 50.0;
    clock(400, 1);
    clock(20000, 0);
    $display("settled %.17g", out);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("f0, q", [(1000.0, 0.707), (2000.0, 2.0), (1000.0, 0.4)])
def test_step_decays_with_the_poles(tmp_path, f0, q):
    bench = tmp_path / "step_bench.sv"
    bench.write_text(STEP_BENCH)
    executable = tmp_path / "step_bench"
    model.run_tool(["iverilog", "-g2012", *model.INCLUDE, "-o", executable, model.CHANNEL, bench], tmp_path)
    parameters = straight(filter_f0_hz=f0, filter_q=q)
    path = model.write_parameters(tmp_path / "step.par", parameters)
    log = model.run_tool(["vvp", "-n", executable, f"+parameters={path}"], tmp_path)

    samples = np.array([float(row.split()[1]) for row in log.splitlines() if row.startswith("sample ")])
    settled = [float(row.split()[1]) for row in log.splitlines() if row.startswith("settled ")]
    assert samples.size == 400 and len(settled) == 1
    final = settled[0]
    assert final == pytest.approx(nominal_out(50.0), abs=1e-9)

    # the deviation from the settled level obeys e[n] = a1 e[n-1] - a2 e[n-2]
    deviation = samples - final
    basis = np.column_stack([deviation[1:-1], -deviation[:-2]])
    (pole_sum, pole_product), *_ = np.linalg.lstsq(basis, deviation[2:], rcond=None)

    clock_hz = parameters["clock_hz"]
    w0 = 2 * math.pi * f0
    sigma = w0 / (2 * q)
    decay = math.sqrt(pole_product)
    assert decay == pytest.approx(math.exp(-sigma / clock_hz), rel=1e-6)
    assert -math.log(decay) == pytest.approx(sigma / clock_hz, rel=0.01)

    if q > 0.5:
        ringing = math.acos(pole_sum / (2 * decay))
        assert ringing == pytest.approx(w0 * math.sqrt(1 - 1 / (4 * q * q)) / clock_hz, rel=0.01)
    else:
        spread = w0 * math.sqrt(1 / (4 * q * q) - 1)
        expected = math.exp((-sigma + spread) / clock_hz) + math.exp((-sigma - spread) / clock_hz)
        assert pole_sum == pytest.approx(expected, rel=1e-6)


# ideal code (may lie outside 0 to 15), residual at 25 C at that code, slope of OUT
TRIM_CASES = {
    "below": (5, 1.0e-3, 6.60e-3),
    "above": (11, -1.5e-3, 6.50e-3),
    "bottom": (-2, 0.5e-3, 6.55e-3),
    "top": (17, -0.5e-3, 6.58e-3),
}


@pytest.mark.parametrize("name", list(TRIM_CASES))
def test_trim_picks_the_nearest_code(executable, tmp_path, name):
    ideal, residual, slope = TRIM_CASES[name]
    shift = residual + (NOMINAL_SLOPE_V_PER_C - slope) * 65 - CODE_STEP_V * (ideal - 8)
    parameters = straight(slope, shift)
    path = model.write_parameters(tmp_path / "trim.par", parameters)
    result = model.trim(executable, path, tmp_path)

    code = min(max(ideal, 0), 15)
    assert result.code == code

    # OUT less the nominal line, at 25 C and at the ends of the range
    at_25 = residual + CODE_STEP_V * (code - ideal)
    ends = [(slope - NOMINAL_SLOPE_V_PER_C) * (t - 25) + at_25 for t in (-40, 125)]
    assert result.error_25c == pytest.approx(at_25 / NOMINAL_SLOPE_V_PER_C, abs=1e-6)
    assert result.abs_error_c == pytest.approx(max(abs(v) for v in ends) / NOMINAL_SLOPE_V_PER_C, abs=1e-6)
    assert np.max(np.abs(result.out - line(parameters, T, code))) < 1e-6


# a zero ptat_2 passes every range check, so only the name check can catch its absence
FILE_FAULTS = {
    "missing": (lambda text: without(text, "ptat_2"), "missing parameters: ptat_2"),
    "garbled": (lambda text: without(text, "filter_q") + "filter_q 0.7o7\n", "not a number: '0.7o7'"),
    "infinite": (lambda text: without(text, "filter_q") + "filter_q 1e999\n", "not a finite number"),
    "no_value": (lambda text: without(text, "filter_q") + "filter_q # 0.707\n", "'filter_q' has no value"),
    "unknown": (lambda text: text + "filter_gain_3 0\n", "unknown parameter 'filter_gain_3'"),
    "repeated": (lambda text: text + "ptat_1 1e-4\n", "'ptat_1' is given twice"),
}


@pytest.mark.parametrize("fault", list(FILE_FAULTS))
def test_bad_parameter_file_fails(executable, tmp_path, fault):
    edit, message = FILE_FAULTS[fault]
    good = model.write_parameters(tmp_path / "good.par", straight()).read_text()
    path = tmp_path / "bad.par"
    path.write_text(edit(good))
    with pytest.raises(model.ModelError, match="exited with 1") as failure:
        model.sweep(executable, path, tmp_path)
    assert message in str(failure.value)


def test_comments_and_blank_lines_are_read(executable, tmp_path):
    text = model.write_parameters(tmp_path / "plain.par", straight()).read_text()
    path = tmp_path / "commented.par"
    path.write_text("# channel\n\n" + text.replace("\n", "  # value\n", 3))
    _, out = model.sweep(executable, path, tmp_path)
    assert np.max(np.abs(out - nominal_out(T))) < 1e-6


def test_missing_parameter_file_fails(executable, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open parameter file"):
        model.sweep(executable, tmp_path / "absent.par", tmp_path)


def test_run_without_sweep_or_trim_fails(executable, tmp_path):
    path = model.write_parameters(tmp_path / "channel.par", straight())
    with pytest.raises(model.ModelError, match="exited with 1"):
        model.simulate(executable, path, tmp_path)


@pytest.mark.parametrize("code", ["16", "a"])
def test_bad_code_fails(executable, tmp_path, code):
    path = model.write_parameters(tmp_path / "channel.par", straight())
    with pytest.raises(model.ModelError, match="exited with 1"):
        model.simulate(executable, path, tmp_path, f"+sweep={tmp_path / 'sweep.dat'}", f"+code={code}")


@pytest.mark.parametrize("change", [{"filter_q": math.nan}, {"clock_hz": math.inf}, {"ptat_0": None}])
def test_parameter_writer_refuses_bad_values(tmp_path, change):
    with pytest.raises(model.ModelError):
        model.write_parameters(tmp_path / "channel.par", dict(straight(), **change))
    assert not (tmp_path / "channel.par").exists()


def test_parameter_writer_refuses_missing_and_unknown_names(tmp_path):
    parameters = straight()
    del parameters["out_max_v"]
    with pytest.raises(model.ModelError, match="out_max_v"):
        model.write_parameters(tmp_path / "channel.par", parameters)
    with pytest.raises(model.ModelError, match="filter_gain_3"):
        model.write_parameters(tmp_path / "channel.par", dict(straight(), filter_gain_3=0.0))


def sweep_text(temperatures=T, values=None):
    values = nominal_out(np.asarray(temperatures)) if values is None else values
    return "# temperature_c out_v\n" + "".join(f"{t:g} {float(v)!r}\n" for t, v in zip(temperatures, values))


SWEEP_FAULTS = {
    "garbled": sweep_text().replace("\n25 ", "\n25 0.9x\n", 1),
    "three_columns": sweep_text().replace("\n25 ", "\n25 1 ", 1),
    "short": sweep_text(T[:-1]),
    "skipped": sweep_text(np.delete(T, 60)),
    "nan": sweep_text(values=np.where(T == 0, np.nan, nominal_out(T))),
    "empty": "",
}


@pytest.mark.parametrize("fault", list(SWEEP_FAULTS))
def test_bad_sweep_output_is_refused(tmp_path, fault):
    path = tmp_path / "sweep.dat"
    path.write_text(SWEEP_FAULTS[fault])
    with pytest.raises(model.ModelError):
        model.read_sweep(path)


TRIM_HEAD = "code 5\nerror_25c 0.1\nabs_error_c 0.3\n"
TRIM_FAULTS = {
    "no_code": TRIM_HEAD.replace("code 5\n", "") + sweep_text(),
    "fractional_code": TRIM_HEAD.replace("code 5", "code 5.5") + sweep_text(),
    "code_16": TRIM_HEAD.replace("code 5", "code 16") + sweep_text(),
    "garbled_error": TRIM_HEAD.replace("0.3", "0.3.1") + sweep_text(),
    "no_sweep": TRIM_HEAD,
    "missing_file": None,
}


def test_trim_output_is_read(tmp_path):
    path = tmp_path / "trim.dat"
    path.write_text(TRIM_HEAD + sweep_text())
    result = model.read_trim(path)
    assert (result.code, result.error_25c, result.abs_error_c) == (5, 0.1, 0.3)
    assert np.array_equal(result.out, nominal_out(T))


@pytest.mark.parametrize("fault", list(TRIM_FAULTS))
def test_bad_trim_output_is_refused(tmp_path, fault):
    path = tmp_path / "trim.dat"
    if TRIM_FAULTS[fault] is not None:
        path.write_text(TRIM_FAULTS[fault])
    with pytest.raises(model.ModelError):
        model.read_trim(path)


def test_model_compiles_without_warnings(tmp_path):
    result = subprocess.run(["iverilog", "-g2012", "-Wall", *model.INCLUDE, "-o", str(tmp_path / "pitmon_model"),
                             str(model.CHANNEL), str(model.SWEEP)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout + result.stderr == ""
