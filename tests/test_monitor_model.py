import re
from pathlib import Path

import pytest

from loading import load, without

ROOT = Path(__file__).resolve().parents[1]
LINES = ROOT / "benches" / "monitor" / "lines.inc"

model = load("model", ROOT / "model" / "model.py")

SIDES = {"n": 0, "p": 1}

BENCH = """`timescale 1ns/1ps
module monitor_bench;
  logic pen = 0;
  logic psel = 0;
  real temperature_c = 27.0;
  real n_process = 0.0;
  real p_process = 0.0;
  real pmon;
  string parameters, cases;

  pitmon_monitor monitor (.pen(pen), .psel(psel), .temperature_c(temperature_c),
                          .n_process(n_process), .p_process(p_process), .pmon(pmon));

  // rows of pen, psel, temperature_c, n_process, p_process and the temperature given to the decode
  initial begin : run
    int file, corner;
    real decode_c, index;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "no parameters");
    if (!$value$plusargs("cases=%s", cases)) $fatal(1, "no cases");
    monitor.load(parameters);
    file = $fopen(cases, "r");
    if (file == 0) $fatal(1, "cannot open '%s'", cases);
    while ($fscanf(file, "%b %b %f %f %f %f", pen, psel, temperature_c, n_process, p_process, decode_c) == 6) begin
      #1;
      monitor.decode(pmon, decode_c, psel, index, corner);
      $display("case %.17g %.17g %0d", pmon, index, corner);
    end
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def executable(tmp_path_factory):
    folder = tmp_path_factory.mktemp("monitor")
    bench = folder / "monitor_bench.sv"
    bench.write_text(BENCH)
    executable = folder / "monitor_bench"
    model.run_tool(["iverilog", "-g2012", "-Wall", *model.INCLUDE, "-o", executable, model.MONITOR, bench], folder)
    return executable


@pytest.fixture(scope="module")
def lines():
    return model.read_spice_parameters(LINES)


def typical(constants, side, temperature):
    return constants[f"v{side}0"] + constants[f"v{side}_slope"] * (temperature - 27)


def step(constants, side):
    return constants[f"s{side}"]


# the other side's device sits at other, to show that psel picks the right one
def row(side, temperature, process, other=0.0, decode_c=None, pen=1):
    n_process, p_process = (process, other) if side == "n" else (other, process)
    return (pen, SIDES[side], temperature, n_process, p_process,
            temperature if decode_c is None else decode_c)


def run(executable, folder, parameter_file, rows):
    cases = folder / "cases.txt"
    cases.write_text("".join(" ".join(str(value) for value in case) + "\n" for case in rows))
    log = model.run_tool(["vvp", "-n", executable, f"+parameters={Path(parameter_file).resolve()}",
                          f"+cases={cases}"], folder)
    results = [(float(pmon), float(index), int(corner))
               for _, pmon, index, corner in (row.split() for row in log.splitlines() if row.startswith("case "))]
    assert len(results) == len(rows)
    return results


def run_lines(executable, folder, rows):
    return run(executable, folder, model.write_monitor_parameters(folder / "monitor.par", LINES), rows)


@pytest.mark.parametrize("side", list(SIDES))
def test_typical_part_reads_the_line(executable, tmp_path, lines, side):
    temperatures = (-40, 0, 27, 85, 125)
    results = run_lines(executable, tmp_path, [row(side, t, 0.0, other=1.0) for t in temperatures])
    for temperature, (pmon, index, corner) in zip(temperatures, results):
        assert pmon == pytest.approx(typical(lines, side, temperature), abs=1e-12)
        assert index == pytest.approx(0.0, abs=1e-9)
        assert corner == 0


@pytest.mark.parametrize("side", list(SIDES))
@pytest.mark.parametrize("process, corner", [(-1.0, -1), (1.0, 1)])
def test_corner_part_reads_one_step_off_the_line(executable, tmp_path, lines, side, process, corner):
    temperatures = (-40, 27, 125)
    results = run_lines(executable, tmp_path, [row(side, t, process, other=-process) for t in temperatures])
    for temperature, (pmon, index, decoded) in zip(temperatures, results):
        assert pmon - typical(lines, side, temperature) == pytest.approx(-process * step(lines, side), abs=1e-12)
        assert index == pytest.approx(process, abs=1e-9)
        assert decoded == corner


# powers of two, so the index lands on the threshold without rounding
EXACT = {"sn": 2.0 ** -6, "sp": 2.0 ** -4, "vn0": 0.5, "vn_slope": -2.0 ** -10, "vp0": 0.625, "vp_slope": -2.0 ** -9}
BOUNDARIES = [(-0.5, 0), (0.5, 0), (-0.5 - 2.0 ** -20, -1), (0.5 + 2.0 ** -20, 1)]


@pytest.mark.parametrize("side", list(SIDES))
def test_threshold_is_typical(executable, tmp_path, side):
    path = model.write_parameters(tmp_path / "exact.par", EXACT, model.MONITOR_NAMES)
    results = run(executable, tmp_path, path, [row(side, 35, process) for process, _ in BOUNDARIES])
    for (process, corner), (_, index, decoded) in zip(BOUNDARIES, results):
        assert index == process
        assert decoded == corner


def test_disabled_monitor_gives_zero(executable, tmp_path):
    rows = [row(side, t, process, other=process, pen=0)
            for side in SIDES for t in (-40, 125) for process in (-1.0, 1.0)]
    assert all(pmon == 0.0 for pmon, _, _ in run_lines(executable, tmp_path, rows))


@pytest.mark.parametrize("side", list(SIDES))
def test_temperature_error_moves_the_index(executable, tmp_path, lines, side):
    errors = (1.5, -1.5)
    results = run_lines(executable, tmp_path, [row(side, 60, 0.3, decode_c=60 + error) for error in errors])
    slope = lines[f"v{side}_slope"]
    for error, (_, index, _) in zip(errors, results):
        assert index - 0.3 == pytest.approx(error * slope / step(lines, side), abs=1e-9)
        assert abs(index - 0.3) == pytest.approx(1.5 * abs(slope) / step(lines, side), abs=1e-9)


@pytest.mark.parametrize("pen, psel", [("x", 0), (1, "x")])
def test_unknown_select_warns(executable, tmp_path, pen, psel):
    with pytest.raises(model.ModelError, match="pitmon_monitor: pen is"):
        run_lines(executable, tmp_path, [(pen, psel, 27, 0.0, 0.0, 27)])


def test_spice_suffixes_are_read(tmp_path):
    path = tmp_path / "suffixes.inc"
    path.write_text("* suffixes\n.param a=4f b=5P c=6n d=7u\n.PARAM e = -8m f=2k g=1MEG h=3g i=.5e1m j=9\n")
    assert model.read_spice_parameters(path) == {
        "a": 4e-15, "b": 5e-12, "c": 6e-9, "d": 7e-6, "e": -8e-3,
        "f": 2e3, "g": 1e6, "h": 3e9, "i": 5e-3, "j": 9.0,
    }


LINES_FAULTS = {
    "garbled": (r"\bsn=\S+", "sn=15.3.1m", "not a number: '15.3.1m'"),
    "unknown_suffix": (r"\bsn=\S+", "sn=15.31x", "unknown suffix 'x'"),
    "missing_name": (r"\bsn=\S+ ", "", "missing parameters: sn"),
    "repeated": (r"\bsp=", "sn=1m sp=", "'sn' is given twice"),
}


@pytest.mark.parametrize("fault", list(LINES_FAULTS))
def test_bad_lines_are_refused(tmp_path, fault):
    pattern, replacement, message = LINES_FAULTS[fault]
    text, count = re.subn(pattern, replacement, LINES.read_text())
    assert count == 1
    path = tmp_path / "lines.inc"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.write_monitor_parameters(tmp_path / "monitor.par", path)
    assert not (tmp_path / "monitor.par").exists()


def test_missing_lines_are_refused(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.write_monitor_parameters(tmp_path / "monitor.par", tmp_path / "absent.inc")


PARAMETER_FAULTS = {
    "missing": (lambda text: without(text, "sn"), "missing parameters: sn"),
    "garbled": (lambda text: without(text, "vn0") + "vn0 0.47o\n", "not a number: '0.47o'"),
    "zero_step": (lambda text: without(text, "sp") + "sp 0\n", "sn and sp must be positive"),
}


@pytest.mark.parametrize("fault", list(PARAMETER_FAULTS))
def test_bad_parameter_file_fails(executable, tmp_path, fault):
    edit, message = PARAMETER_FAULTS[fault]
    good = model.write_monitor_parameters(tmp_path / "good.par", LINES).read_text()
    path = tmp_path / "bad.par"
    path.write_text(edit(good))
    with pytest.raises(model.ModelError, match="exited with 1") as failure:
        run(executable, tmp_path, path, [row("n", 27, 0.0)])
    assert message in str(failure.value)


def test_missing_parameter_file_fails(executable, tmp_path):
    with pytest.raises(model.ModelError, match="cannot open parameter file"):
        run(executable, tmp_path, tmp_path / "absent.par", [row("n", 27, 0.0)])
