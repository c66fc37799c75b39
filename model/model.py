import math
import operator
import re
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "model" / "pitmon_channel.sv"
SWEEP = ROOT / "model" / "pitmon_sweep.sv"
MONITOR = ROOT / "model" / "pitmon_monitor.sv"
# both models include their parameter-file reader from here
INCLUDE = ("-I", str(ROOT / "model"))
EXECUTABLE = "pitmon_model"

NAMES = (
    "ptat_0", "ptat_1", "ptat_2",
    "amplifier_gain", "amplifier_offset_v", "code_step_v",
    "filter_gain_0", "filter_gain_1", "filter_gain_2",
    "filter_offset_0", "filter_offset_1", "filter_offset_2",
    "filter_f0_hz", "filter_q", "clock_hz",
    "out_min_v", "out_max_v",
)
MONITOR_NAMES = ("sn", "sp", "vn0", "vn_slope", "vp0", "vp_slope")
TEMPERATURES = np.arange(-40.0, 126.0)
CODES = range(16)
TRIM_FIELDS = ("code", "error_25c", "abs_error_c")
TIMEOUT_S = 300

# spice suffixes as powers of ten
SUFFIXES = {"": 0, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9}
SPICE_NUMBER = re.compile(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+))(?:e([-+]?[0-9]+))?([a-z]*)", re.IGNORECASE)
PARAM = re.compile(r"\.param\s+(.*)", re.IGNORECASE)
ASSIGNMENT = re.compile(r"([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*", re.IGNORECASE)

# vvp exits with 0 after its own run-time errors, so its log is read as well
FAILURE = re.compile(r"^(VVP ERROR|ERROR|FATAL|SORRY|WARNING)\b|: warning:", re.MULTILINE | re.IGNORECASE)


class ModelError(Exception):
    pass


class Trim(NamedTuple):
    code: int
    error_25c: float
    abs_error_c: float
    temperatures: np.ndarray
    out: np.ndarray


def run_tool(command, folder):
    try:
        result = subprocess.run([str(part) for part in command], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except OSError as error:
        raise ModelError(f"cannot run {command[0]}: {error}") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} did not finish within {TIMEOUT_S} s") from None

    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise ModelError(f"{command[0]} exited with {result.returncode}: {log.strip()}")
    found = FAILURE.search(log)
    if found:
        line = log[log.rfind("\n", 0, found.start()) + 1:].splitlines()[0]
        raise ModelError(f"{command[0]}: {line}")
    return log


def compile_model(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    executable = folder / EXECUTABLE
    run_tool(["iverilog", "-g2012", *INCLUDE, "-o", executable, CHANNEL, SWEEP], folder)
    if not executable.is_file():
        raise ModelError(f"iverilog wrote no {executable}")
    return executable


def write_parameters(path, parameters, names=NAMES):
    missing = [name for name in names if name not in parameters]
    if missing:
        raise ModelError(f"missing parameters: {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(names))
    if unknown:
        raise ModelError(f"unknown parameters: {', '.join(unknown)}")

    lines = []
    for name in names:
        try:
            value = float(parameters[name])
        except (TypeError, ValueError):
            raise ModelError(f"{name}: not a number: {parameters[name]!r}") from None
        if not math.isfinite(value):
            raise ModelError(f"{name}: not a finite number: {value!r}")
        lines.append(f"{name} {value:.17g}\n")

    path = Path(path)
    path.write_text("".join(lines))
    return path


def data_lines(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if fields:
            yield number, fields


def number(path, line, text):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{path}:{line}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"{path}:{line}: not a finite number: {text!r}")
    return value


def spice_number(path, line, text):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise ModelError(f"{path}:{line}: not a number: {text!r}")
    significand, exponent, suffix = match.groups()
    if suffix.lower() not in SUFFIXES:
        raise ModelError(f"{path}:{line}: unknown suffix {suffix!r} in {text!r}")

    # the suffix joins the exponent, to round only once
    value = float(f"{significand}e{int(exponent or 0) + SUFFIXES[suffix.lower()]}")
    if not math.isfinite(value):
        raise ModelError(f"{path}:{line}: not a finite number: {text!r}")
    return value


def read_spice_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None

    values = {}
    for line, row in enumerate(text.splitlines(), start=1):
        match = PARAM.fullmatch(row.strip())
        if not match:
            continue
        rest = match.group(1)
        position = 0
        while position < len(rest):
            assignment = ASSIGNMENT.match(rest, position)
            if not assignment:
                raise ModelError(f"{path}:{line}: not a name=value pair: {rest[position:]!r}")
            name = assignment.group(1).lower()
            if name in values:
                raise ModelError(f"{path}:{line}: parameter '{name}' is given twice")
            values[name] = spice_number(path, line, assignment.group(2))
            position = assignment.end()
    return values


def write_monitor_parameters(path, lines):
    constants = read_spice_parameters(lines)
    missing = [name for name in MONITOR_NAMES if name not in constants]
    if missing:
        raise ModelError(f"{lines}: missing parameters: {', '.join(missing)}")
    return write_parameters(path, {name: constants[name] for name in MONITOR_NAMES}, MONITOR_NAMES)


def parse_sweep(path, lines):
    rows = []
    for line, fields in lines:
        if len(fields) != 2:
            raise ModelError(f"{path}:{line}: {len(fields)} columns, 2 expected")
        rows.append([number(path, line, field) for field in fields])
    if len(rows) != TEMPERATURES.size:
        raise ModelError(f"{path}: {len(rows)} temperatures, {TEMPERATURES.size} expected")

    table = np.array(rows)
    if not np.array_equal(table[:, 0], TEMPERATURES):
        raise ModelError(f"{path}: the temperatures are not -40 to 125 C in 1 C steps")
    return table[:, 0], table[:, 1]


def read_sweep(path):
    return parse_sweep(path, data_lines(path))


def read_trim(path):
    lines = data_lines(path)
    values = {}
    for name in TRIM_FIELDS:
        line, fields = next(lines, (None, None))
        if fields is None:
            raise ModelError(f"{path}: no '{name}' line")
        if len(fields) != 2 or fields[0] != name:
            raise ModelError(f"{path}:{line}: '{name} value' expected, found {' '.join(fields)!r}")
        values[name] = number(path, line, fields[1])

    code = values["code"]
    if code != int(code) or int(code) not in CODES:
        raise ModelError(f"{path}: code {code:g} is not a code from 0 to 15")
    temperatures, out = parse_sweep(path, lines)
    return Trim(int(code), values["error_25c"], values["abs_error_c"], temperatures, out)


def simulate(executable, parameter_file, folder, *plusargs):
    Path(folder).mkdir(parents=True, exist_ok=True)
    return run_tool(["vvp", "-n", Path(executable).resolve(),
                     f"+parameters={Path(parameter_file).resolve()}", *plusargs], folder)


def sweep(executable, parameter_file, folder, code=8):
    try:
        code = operator.index(code)
    except TypeError:
        raise ModelError(f"code {code!r} is not an integer") from None
    if code not in CODES:
        raise ModelError(f"code {code} is not a code from 0 to 15")
    output = Path(folder).resolve() / f"sweep_code{code}.dat"
    output.unlink(missing_ok=True)
    simulate(executable, parameter_file, folder, f"+sweep={output}", f"+code={code}")
    return read_sweep(output)


def trim(executable, parameter_file, folder):
    output = Path(folder).resolve() / "trim.dat"
    output.unlink(missing_ok=True)
    simulate(executable, parameter_file, folder, f"+trim={output}")
    return read_trim(output)
