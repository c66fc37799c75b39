import math
from pathlib import Path

import numpy as np
import pytest

from loading import load

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "stability"


stability = load("stability", ROOT / "benches" / "stability.py")
BenchError = stability.BenchError

FREQUENCY = np.logspace(0, 9, 181)


def two_pole(frequency, dc_gain, first_pole, second_pole):
    s = 1j * frequency
    return dc_gain / ((1 + s / first_pole) * (1 + s / second_pole))


# phase margin

def test_two_pole_45_degrees():
    # second pole on the crossover at 1 mhz: 180 - atan(1000) - 45
    gain = two_pole(FREQUENCY, math.sqrt(2 * (1 + 1e6)), 1e3, 1e6)
    margin, crossing = stability.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(45.0573, abs=0.05)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_two_pole_63_degrees():
    # second pole at twice the crossover: 180 - atan(1000) - atan(0.5)
    gain = two_pole(FREQUENCY, math.sqrt(1.25 * (1 + 1e6)), 1e3, 2e6)
    margin, crossing = stability.phase_margin(FREQUENCY, gain)
    assert margin == pytest.approx(63.4922, abs=0.05)
    assert crossing == pytest.approx(1e6, rel=0.01)


def test_swapped_sign_is_refused():
    gain = two_pole(FREQUENCY, math.sqrt(2 * (1 + 1e6)), 1e3, 1e6)
    with pytest.raises(BenchError, match="not negative"):
        stability.phase_margin(FREQUENCY, -gain)


def test_gain_below_unity_is_refused():
    gain = two_pole(FREQUENCY, 0.5, 1e3, 1e6)
    with pytest.raises(BenchError, match="below unity"):
        stability.phase_margin(FREQUENCY, gain)


def test_sweep_short_of_crossover_is_refused():
    frequency = np.logspace(0, 5, 101)
    gain = two_pole(frequency, math.sqrt(2 * (1 + 1e6)), 1e3, 1e6)
    with pytest.raises(BenchError, match="stays above unity"):
        stability.phase_margin(frequency, gain)


@pytest.mark.parametrize("phases, margin, crossing", [
    ([-40, -60, -120, -140], 50, math.sqrt(1e5)),
    ([-60, -140, -100, -60], 60, math.sqrt(1e3)),
])
def test_worst_of_three_crossings(phases, margin, crossing):
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    gain = np.array([10, 0.1, 10, 0.1]) * np.exp(1j * np.radians(phases))
    found, where = stability.phase_margin(frequency, gain)
    assert found == pytest.approx(margin)
    assert where == pytest.approx(crossing)


@pytest.mark.parametrize("margins", [[62.0, 48.5], [48.5, 62.0]])
def test_worst_phase(margins):
    assert stability.worst(margins) == 48.5


def test_worst_of_nothing_is_refused():
    with pytest.raises(BenchError):
        stability.worst([])


@pytest.mark.parametrize("frequency, gain", [
    ([1.0], [10.0]),
    ([1.0, 10.0], [10.0]),
    ([10.0, 1.0], [10.0, 0.1]),
    ([0.0, 1.0], [10.0, 0.1]),
    ([1.0, 10.0], [10.0, np.nan]),
    ([1.0, 10.0], [10.0, 0.0]),
])
def test_bad_vectors_are_refused(frequency, gain):
    with pytest.raises(BenchError):
        stability.phase_margin(np.array(frequency), np.array(gain, dtype=complex))


# tian probe

# single-pole amplifier with output resistance, feedback tap and a loaded net
def probe_readings(frequency, voltage, current):
    amplifier = 1e4 / (1 + 1j * frequency / 1e2)
    feedback = 0.25
    output_resistance = 2e3
    load = 1 / (1 / 8e3 + 1j * 2 * math.pi * frequency * 2e-12)
    drive, net, through = [], [], []
    for a, z in zip(amplifier, load):
        # unknowns: drive voltage, net voltage, current from drive to net through the probe
        matrix = np.array([
            [1, -1, 0],
            [-1 / output_resistance, -a * feedback / output_resistance, -1],
            [0, -1 / z, 1],
        ], dtype=complex)
        solution = np.linalg.solve(matrix, np.array([voltage, -current, 0], dtype=complex))
        drive.append(solution[0])
        through.append(solution[2])
    expected = amplifier * feedback * load / (output_resistance + load)
    return np.array(drive), np.array(through), expected


def test_tian_returns_loaded_loop_gain():
    frequency = np.logspace(0, 8, 33)
    v1, i1, expected = probe_readings(frequency, 1, 0)
    v2, i2, _ = probe_readings(frequency, 0, 1)
    gain = stability.tian((v1, i1), (v2, i2))
    assert np.allclose(gain, expected, rtol=1e-6)
    assert abs(gain[0]) == pytest.approx(1e4 * 0.25 * 0.8, rel=1e-4)


def test_tian_injections_in_wrong_order_differ():
    frequency = np.logspace(0, 8, 33)
    v1, i1, expected = probe_readings(frequency, 1, 0)
    v2, i2, _ = probe_readings(frequency, 0, 1)
    assert not np.allclose(stability.tian((v2, i2), (v1, i1)), expected, rtol=1e-2)


# wrdata files

def test_wrdata_is_read():
    text = (" frequency v(a) v(a) i(v1) i(v1)\n"
            " 1.0e+00 1.0e+00 -2.0e-01 3.0e-03 4.0e-03\n"
            " 1.0e+01 5.0e-01 -1.0e-01 6.0e-03 7.0e-03\n")
    frequency, (voltage, current) = stability.parse_wrdata(text, 2)
    assert list(frequency) == [1.0, 10.0]
    assert voltage[1] == 0.5 - 0.1j
    assert current[0] == 3e-3 + 4e-3j


@pytest.mark.parametrize("text", [
    "",
    " frequency v(a) v(a) i(v1) i(v1)\n",
    " frequency v(a) v(a) i(v1) i(v1)\n 1 1 0 0 0\n",
    " frequency v(a) v(a)\n 1 1 0\n 10 1 0\n",
    " frequency v(a) v(a) i(v1) i(v1)\n 1 1 0 0 0\n 10 1 0 0\n",
    " frequency v(a) v(a) i(v1) i(v1)\n 1 1 0 0 0\n 10 1 x 0 0\n",
    " frequency v(a) v(a) i(v1) i(v1)\n 1 1 0 0 0\n 10 nan 0 0 0\n",
])
def test_garbled_wrdata_is_refused(text):
    with pytest.raises(BenchError):
        stability.parse_wrdata(text, 2)


# probe insertion

@pytest.fixture
def circuits():
    return stability.subcircuits((CASES / "stage.spice").read_text())


def test_internal_output_is_broken(circuits):
    original = stability.find(circuits, "stage")
    copy = stability.copy_subcircuit(original, "stage_probed")
    probe = stability.break_loop(copy, "xfirst", circuits)
    assert (probe.net, probe.drive, probe.exported) == ("NODE1", "drive_xfirst", True)
    assert copy.name == "stage_probed"
    assert copy.ports == ["VDD", "VSS", "IN", "OUT", "drive_xfirst", "NODE1"]
    assert copy.body[0] == "xfirst VDD VSS IN MID drive_xfirst amp"
    assert copy.body[1:] == original.body[1:]
    assert original.ports == ["VDD", "VSS", "IN", "OUT"]
    assert original.body[0] == "xfirst VDD VSS IN MID NODE1 amp"


def test_follower_keeps_its_inverting_input(circuits):
    original = stability.find(circuits, "stage")
    copy = stability.copy_subcircuit(original, "stage_probed")
    probe = stability.break_loop(copy, "xfollow", circuits)
    assert (probe.net, probe.exported) == ("OUT", False)
    assert copy.ports == ["VDD", "VSS", "IN", "OUT", "drive_xfollow"]
    changed = [k for k, (a, b) in enumerate(zip(original.body, copy.body)) if a != b]
    assert changed == [3]
    assert copy.body[3] == "xfollow VDD VSS NODE1 OUT drive_xfollow amp"


def test_missing_instance_is_refused(circuits):
    copy = stability.copy_subcircuit(stability.find(circuits, "stage"), "stage_probed")
    with pytest.raises(BenchError, match="0 instances named xthird"):
        stability.break_loop(copy, "xthird", circuits)


def test_missing_port_is_refused(circuits):
    copy = stability.copy_subcircuit(stability.find(circuits, "stage"), "stage_probed")
    with pytest.raises(BenchError, match="no port VOUT"):
        stability.break_loop(copy, "xfirst", circuits, port="VOUT")


def test_missing_subcircuit_is_refused(circuits):
    with pytest.raises(BenchError, match="no subcircuit filter"):
        stability.find(circuits, "filter")


def test_leak_across_capacitor(circuits):
    original = stability.find(circuits, "stage")
    copy = stability.copy_subcircuit(original, "stage_probed")
    stability.add_leak(copy, ["xcint"])
    assert copy.body[5] == "rleak_xcint NODE1 MID 10meg"
    assert copy.body[:5] + copy.body[6:] == original.body


def test_leak_on_missing_capacitor_is_refused(circuits):
    copy = stability.copy_subcircuit(stability.find(circuits, "stage"), "stage_probed")
    with pytest.raises(BenchError):
        stability.add_leak(copy, ["xcmissing"])


def test_unterminated_subcircuit_is_refused():
    with pytest.raises(BenchError, match="no .ends"):
        stability.subcircuits(".subckt lone A B\nr1 A B 1k\n")
