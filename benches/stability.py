import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from simulator import SPICEINIT, failures  # noqa: E402

SWEEP = "dec 20 1 1g"
LEAK = "10meg"
RAIL = 0.05
PHASES = (1, 2)

# loops by holding subcircuit and op-amp instance
LOOPS = {
    "ina1": ("ina", "xa1"),
    "ina2": ("ina", "xa2"),
    "ina3": ("ina", "xa3"),
    "voff_buffer": ("offset_dac", "xbuf"),
    "filter1": ("filter", "xamp_a"),
    "filter2": ("filter", "xamp_b"),
}

# figures by loop tag and the phases whose worse margin is printed
FIGURES = {
    "pm_ina1_deg": ("ina1", PHASES),
    "pm_ina2_deg": ("ina2", PHASES),
    "pm_ina3_phase1_deg": ("ina3", (1,)),
    "pm_ina3_phase2_deg": ("ina3", (2,)),
    "pm_voff_buffer_deg": ("voff_buffer", PHASES),
    "pm_filter1_phase1_deg": ("filter1", (1,)),
    "pm_filter1_phase2_deg": ("filter1", (2,)),
    "pm_filter2_phase1_deg": ("filter2", (1,)),
    "pm_filter2_phase2_deg": ("filter2", (2,)),
}

# integrating capacitors of the filter
INTEGRATORS = ("xc_int_a", "xc_int_b")

# nodes whose power-up levels start the operating points: the bias, the dac outputs and the
# first stage of every op-amp, whose outputs are the probes' drive nodes
SEEDS = ("VBP", "VBC", "VOCM", "VOFF", "VAG", "INA_OUT", "OUT")
FIRST_STAGES = ("xina.xa1", "xina.xa2", "xina.xa3", "xdac.xbuf", "xfilter.xamp_a", "xfilter.xamp_b")
POWER_UP = "tran 1u 300u uic"


class BenchError(Exception):
    pass


@dataclass
class Subcircuit:
    name: str
    ports: list
    body: list = field(default_factory=list)

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.body, f".ends {self.name}"]) + "\n"


@dataclass
class Probe:
    instance: str
    net: str
    drive: str
    exported: bool


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"subcircuit {words[1]} opens inside {current.name}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise BenchError(".ends outside a subcircuit")
            found[current.name.lower()] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current.name} has no .ends")
    return found


def find(circuits, name):
    try:
        return circuits[name.lower()]
    except KeyError:
        raise BenchError(f"no subcircuit {name}") from None


def copy_subcircuit(circuit, name):
    return Subcircuit(name, list(circuit.ports), list(circuit.body))


def split_instance(line):
    words = line.split()
    plain = [index for index, word in enumerate(words) if "=" not in word]
    master = plain[-1]
    return words[0], words[1:master], words[master], words[master + 1:]


def line_of(circuit, element, kind):
    matches = [index for index, line in enumerate(circuit.body)
               if line.split() and line.split()[0].lower() == element.lower()]
    if len(matches) != 1:
        raise BenchError(f"{circuit.name} holds {len(matches)} {kind} named {element}")
    return matches[0]


def break_loop(circuit, instance, masters, port="OUT"):
    index = line_of(circuit, instance, "instances")
    name, nodes, master, parameters = split_instance(circuit.body[index])
    ports = [each.lower() for each in find(masters, master).ports]
    if port.lower() not in ports:
        raise BenchError(f"{master} has no port {port}")
    position = ports.index(port.lower())
    if len(nodes) != len(ports):
        raise BenchError(f"{name} has {len(nodes)} nodes, {master} has {len(ports)} ports")

    net = nodes[position]
    drive = f"drive_{name.lower()}"
    if drive in (node.lower() for line in circuit.body for node in line.split()):
        raise BenchError(f"{circuit.name} already holds a node {drive}")
    nodes[position] = drive
    circuit.body[index] = " ".join([name, *nodes, master, *parameters])

    exported = net.lower() not in (each.lower() for each in circuit.ports)
    circuit.ports.append(drive)
    if exported:
        circuit.ports.append(net)
    return Probe(name.lower(), net, drive, exported)


def add_leak(circuit, capacitors, value=LEAK):
    for capacitor in capacitors:
        index = line_of(circuit, capacitor, "capacitors")
        _, nodes, _, _ = split_instance(circuit.body[index])
        if len(nodes) != 2:
            raise BenchError(f"{capacitor} is not a two-terminal capacitor")
        circuit.body.insert(index + 1, f"rleak_{capacitor.lower()} {nodes[0]} {nodes[1]} {value}")


def read_columns(text, width, rows):
    # wrdata with wr_singlescale and wr_vecnames: one header line, then numbers
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 1 + rows:
        raise BenchError(f"data holds {max(len(lines) - 1, 0)} rows, fewer than {rows}")
    if len(lines[0]) != width:
        raise BenchError(f"data has {len(lines[0])} columns, not {width}")
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"data is not numeric: {error}") from None
    if values.ndim != 2 or values.shape[1] != width:
        raise BenchError("data rows differ in length")
    if not np.all(np.isfinite(values)):
        raise BenchError("data holds nan or inf")
    return values


def parse_wrdata(text, columns):
    values = read_columns(text, 1 + 2 * columns, 2)
    frequency = values[:, 0]
    signals = [values[:, 1 + 2 * k] + 1j * values[:, 2 + 2 * k] for k in range(columns)]
    return frequency, signals


# Tian, Visvanathan, Hantgan and Kundert, "Striving for small-signal stability",
# IEEE Circuits and Devices Magazine, January 2001. Each run gives the drive node
# voltage and the current from drive to net through the probe source.
def tian(voltage_run, current_run):
    v1, i1 = voltage_run
    v2, i2 = current_run
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < 2:
        raise BenchError("frequency and gain must be equal vectors of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise BenchError("loop gain holds nan or inf")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("frequency must be positive and rising")

    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise BenchError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise BenchError(f"loop gain is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise BenchError(f"loop gain phase is {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, so the feedback is not negative")

    level = np.log10(magnitude)
    logf = np.log10(frequency)
    crossings = np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]
    if len(crossings) == 0:
        raise BenchError(f"loop gain stays above unity up to {frequency[-1]:.3g} Hz")

    # worst of all unity crossings
    results = []
    for k in crossings:
        share = level[k] / (level[k] - level[k + 1])
        crossing = logf[k] + share * (logf[k + 1] - logf[k])
        results.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10 ** crossing))
    return min(results)


def worst(margins):
    if not margins:
        raise BenchError("no margin to choose from")
    return min(margins)


def probed_copies(ina, netlist):
    masters = subcircuits(netlist)
    sources = {"ina": subcircuits(ina), "offset_dac": masters, "filter": masters}
    originals = {}
    copies = {}
    probes = {}
    for tag, (holder, instance) in LOOPS.items():
        if holder not in copies:
            originals[holder] = find(sources[holder], holder)
            copies[holder] = copy_subcircuit(originals[holder], f"{holder}_probed")
        probes[tag] = break_loop(copies[holder], instance, masters)

    # with the switches held the integrators have no dc feedback
    add_leak(copies["filter"], INTEGRATORS)
    return originals, copies, probes


def channel_lines(pitmon, originals, copies, probes):
    lines = []
    nets = {}
    for line in find(subcircuits(pitmon), "pitmon_analog").body:
        words = line.split()
        if not words or words[0][0] not in "xX":
            lines.append(line)
            continue
        name, nodes, master, parameters = split_instance(line)
        holder = master.lower()
        if holder == "clock_gen":
            continue
        if holder not in copies:
            lines.append(line)
            continue
        connection = dict(zip((port.lower() for port in originals[holder].ports), nodes))
        extra = []
        for tag, probe in probes.items():
            if LOOPS[tag][0] != holder:
                continue
            extra.append(f"drive_{tag}")
            if probe.exported:
                extra.append(f"net_{tag}")
                nets[tag] = f"net_{tag}"
            else:
                nets[tag] = connection[probe.net.lower()]
        if len(nodes) + len(extra) != len(copies[holder].ports):
            raise BenchError(f"{name} does not fit the ports of {copies[holder].name}")
        lines.append(" ".join([name, *nodes, *extra, copies[holder].name, *parameters]))
    missing = set(probes) - set(nets)
    if missing:
        raise BenchError(f"the channel does not instantiate the holders of {', '.join(sorted(missing))}")
    return lines, nets


def deck(header, netlist_path, copies, lines, nets):
    # the phases follow vdd through the power-up, phase 1 with PHASE at 1 and phase 2 at 0
    phase_sources = ["vphase PHASE 0 dc 1"]
    for name in ("P1", "P1D", "P2B", "P2DB"):
        phase_sources.append(f"b{name.lower()} {name} 0 v=v(VDD)*v(PHASE)")
    for name in ("P1B", "P1DB", "P2", "P2D"):
        phase_sources.append(f"b{name.lower()} {name} 0 v=v(VDD)*(1 - v(PHASE))")

    seeds = [*SEEDS, *(f"drive_{tag}" for tag in nets)]
    seeds += [f"{stage}.{node}" for stage in FIRST_STAGES for node in ("nd", "o1")]
    names = [f"seed_{index}" for index in range(len(seeds))]
    seed_lines = [".param " + " ".join(f"{name}=0" for name in names)]
    seed_lines += [f".nodeset v({node})={{{name}}}" for node, name in zip(seeds, names)]
    power_up = [POWER_UP]
    power_up += [f"let {name}_v = v({node})[length(v({node})) - 1]" for node, name in zip(seeds, names)]
    power_up += [f"alterparam {name} = $&{name}_v" for name in names]
    power_up += ["destroy all", "reset"]

    probe_lines = []
    for tag, net in nets.items():
        probe_lines.append(f"vprobe_{tag} drive_{tag} {net} dc 0 ac 0")
        probe_lines.append(f"iprobe_{tag} 0 drive_{tag} dc 0 ac 0")

    control = ["set wr_singlescale", "set wr_vecnames",
               "save " + " ".join(f"v(drive_{tag}) i(vprobe_{tag})" for tag in nets),
               "save " + " ".join(f"v({node})" for node in seeds)]
    for phase in PHASES:
        # a power-up in this phase starts its operating points, since newton from the default
        # start cycles in the op-amps' first stages
        level = 1 if phase == 1 else 0
        control += [f"alter vphase dc={level}", *power_up, f"alter vphase dc={level}"]
        # each plot is dropped so that a failed analysis leaves wrdata nothing to write
        control += ["op", f"wrdata op_phase{phase}.dat " + " ".join(f"v(drive_{tag})" for tag in nets), "destroy all"]
        for tag in nets:
            for run, (voltage, current) in (("voltage", (1, 0)), ("current", (0, 1))):
                control += [f"alter vprobe_{tag} acmag={voltage}", f"alter iprobe_{tag} acmag={current}",
                            f"ac {SWEEP}",
                            f"wrdata {tag}_phase{phase}_{run}.dat v(drive_{tag}) i(vprobe_{tag})",
                            "destroy all"]
            control.append(f"alter iprobe_{tag} acmag=0")

    return "\n".join([
        "pitmon loop gain",
        f".include {header}",
        f".include {netlist_path}",
        "",
        *(copy.text() for copy in copies.values()),
        "* channel, with the clock generator left out since sources hold the phases",
        *lines,
        "vss VSS 0 0",
        "",
        "* bench sources, ramped from zero for the power-up runs",
        "vdd VDD 0 dc {vdd} pwl(0 0 20u {vdd})",
        "biref IREF 0 i=2u*min(v(VDD)/{vdd}, 1)*(1 - exp(-max(v(IREF), 0)/25m))",
        "rref IREF 0 50meg",
        "vref vref_source 0 dc 0.9 pwl(0 0 20u 0.9)",
        "rvref vref_source VREF 100",
        "vcode3 code3_source 0 dc {vdd} pwl(0 0 20u {vdd})",
        "rcode3 code3_source CODE3 1k",
        "rcode2 CODE2 0 1k",
        "rcode1 CODE1 0 1k",
        "rcode0 CODE0 0 1k",
        "cadc OUT 0 2p",
        "radc OUT 0 10meg",
        "rpen PEN 0 1k",
        "rpsel PSEL 0 1k",
        "cadc_monitor PMON 0 2p",
        "radc_monitor PMON 0 10meg",
        "",
        "* switches held in one phase",
        *phase_sources,
        "",
        "* tian probes, voltage from drive to net and current into drive",
        *probe_lines,
        "",
        "* start of each operating point, from the power-up run of its phase, and the code buffers",
        "* at their logic levels",
        *seed_lines,
        ".nodeset v(xdac.c0)=0 v(xdac.c0b)={vdd} v(xdac.c1)=0 v(xdac.c1b)={vdd} v(xdac.c2)=0 v(xdac.c2b)={vdd}",
        ".nodeset v(xdac.c3)={vdd} v(xdac.c3b)=0",
        "",
        "* a loop that does not settle in the power-up leaves its seeds off the operating point; there",
        "* gmin stepping stalls on the integrators' 10 meg loops, so source stepping is the fallback",
        ".options gminsteps=0",
        "",
        ".control",
        *control,
        ".endc",
        ".end",
    ]) + "\n"


def simulate(folder, text):
    for old in folder.glob("*phase*.dat"):
        old.unlink()
    (folder / "stability.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "stability.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "stability.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "stability.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}, see {folder / 'stability.log'}")
    found = failures(output)
    if found:
        raise BenchError("ngspice reported: " + "; ".join(found[:5]))


# an op-amp stuck at a rail still shows a loop gain, and its margin would mean nothing
def outputs(folder, tags, vdd):
    found = {}
    for phase in PHASES:
        path = folder / f"op_phase{phase}.dat"
        if not path.exists():
            raise BenchError(f"{path.name} was not written")
        values = read_columns(path.read_text(), 1 + len(tags), 1)
        if len(values) != 1:
            raise BenchError(f"{path.name} holds {len(values)} operating points")
        for tag, voltage in zip(tags, values[0, 1:]):
            if not RAIL < voltage < vdd - RAIL:
                raise BenchError(f"{tag} output sits at {voltage:.3f} V in phase {phase}, at a rail")
            found[tag, phase] = voltage
    return found


def margins(folder, probes, levels):
    found = {}
    for tag in probes:
        for phase in PHASES:
            runs = []
            for run in ("voltage", "current"):
                path = folder / f"{tag}_phase{phase}_{run}.dat"
                if not path.exists():
                    raise BenchError(f"{path.name} was not written")
                frequency, signals = parse_wrdata(path.read_text(), 2)
                runs.append((frequency, signals))
            if not np.array_equal(runs[0][0], runs[1][0]):
                raise BenchError(f"{tag} phase {phase}: the two injections differ in frequency")
            gain = tian(runs[0][1], runs[1][1])
            margin, crossing = phase_margin(runs[0][0], gain)
            print(f"{tag} phase {phase}: output {levels[tag, phase]:.3f} V, "
                  f"unity gain at {crossing / 1e6:.3f} MHz, margin {margin:.2f} deg, "
                  f"loop gain {20 * np.log10(abs(gain[0])):.1f} dB at {runs[0][0][0]:.3g} Hz", file=sys.stderr)
            found[tag, phase] = margin
    return found


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    netlist = Path(netlist_path).read_text()
    ina = (ROOT / "circuits" / "ina.spice").read_text()
    pitmon = (ROOT / "circuits" / "pitmon_analog.spice").read_text()

    originals, copies, probes = probed_copies(ina, netlist)
    lines, nets = channel_lines(pitmon, originals, copies, probes)
    simulate(folder, deck(header, netlist_path, copies, lines, nets))

    found = margins(folder, probes, outputs(folder, list(nets), vdd))
    for figure, (tag, phases) in FIGURES.items():
        print(f"{figure} = {worst([found[tag, phase] for phase in phases]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
