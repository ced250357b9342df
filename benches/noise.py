"""Jitter estimate"""

import argparse
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import oscillator  # noqa: E402
from benches import spice  # noqa: E402
from benches.blocks import clocked_delay, filter_values  # noqa: E402
from benches.preset import SEARCH_CODE, tap_levels  # noqa: E402
from measure import noise as measure  # noqa: E402
from measure.edges import EdgeError, crossings, cycle_means, differential_crossings  # noqa: E402
from measure.netlist import NetlistError, subcircuits  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402
from model import noise as model  # noqa: E402
from model.linear import Loop, ModelError  # noqa: E402
from model.params import ParameterError, loop_params  # noqa: E402

RATIO = 32
REF_HZ = 50e6
TARGET_HZ = RATIO * REF_HZ
OUTPUT_HZ = TARGET_HZ / 4
BAND_HZ = (10e3, 25e6)
OFFSETS_HZ = np.logspace(np.log10(BAND_HZ[0]), np.log10(BAND_HZ[1]), 137)
SWEEP = "dec 10 1k 20g"
LOAD_F = 200e-15
MID_CODE = 32

# oscillator kicks
KICK_STEP_S = 3e-12
KICK_START_S = 15e-9
KICK_SPACING = 5
TANK_KICKS = 32
TAIL_KICKS = 16
KICK_CURRENT_A = 4e-3
KICK_CHARGE_C = KICK_CURRENT_A * 4e-12
VTUNE_KICK_C = 13e-15
VTUNE_CYCLES = 40
DEVICE_PHASES = 32
CHECK_CURRENT_A = 50e-6
CHECK_STOP_S = 45e-9
CHECK_WINDOW_S = (25e-9, 44e-9)
CHECK_TOLERANCE = 0.2
# A shift this small from the check's current means a tail sensitivity near zero, where the
# relative error of the check says nothing.
CHECK_FLOOR_HZ = 10e3

# lock point search
SEARCH_RUNS = 4
LOCK_TOLERANCE_HZ = 0.2e6
KVCO_SPAN_V = 0.05


class BenchError(RuntimeError):
    pass


# cells and their elements

@dataclass
class Element:
    name: str
    letter: str
    nodes: list
    rest: list


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        stripped = raw.split(";")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def cell_ports(text):
    ports = {}
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def parse_element(words, local=lambda node: node):
    """An element line as an Element with its nodes mapped by `local`, or None for sources."""
    letter = words[0][0].lower()
    if letter == "x":
        positional = [index for index, word in enumerate(words) if "=" not in word]
        model_index = positional[-1]
        return Element(words[0], "x", [local(node) for node in words[1:model_index]], words[model_index:])
    if letter in "rc":
        return Element(words[0], letter, [local(node) for node in words[1:3]], words[3:])
    return None


class Netlist:
    """The cells of one deck, flattened one level so that every element's nodes are deck nodes."""

    def __init__(self, bodies, ports):
        self.bodies = bodies
        self.ports = ports
        self.instances = {}
        self.loose = []

    @classmethod
    def read(cls, where):
        text = where.netlist.read_text()
        return cls(subcircuits(text), cell_ports(text))

    def fresh(self):
        """An empty deck over the same cells."""
        return Netlist(self.bodies, self.ports)

    def instance(self, name, cell, nets):
        if cell not in self.bodies:
            raise BenchError(f"the netlist holds no cell {cell}")
        if len(nets) != len(self.ports[cell]):
            raise BenchError(f"{name}: {len(nets)} nets for the {len(self.ports[cell])} ports of {cell}")
        self.instances[name] = (cell, list(nets))
        return f"{name} {' '.join(nets)} {cell}"

    def element(self, line):
        self.loose.append(parse_element(line.split()))
        return line

    def elements(self):
        found = [element for element in self.loose if element is not None]
        for name, (cell, nets) in self.instances.items():
            mapping = dict(zip(self.ports[cell], nets))

            def local(node, mapping=mapping, name=name):
                return mapping.get(node, f"{name}.{node}")

            for words in self.bodies[cell]:
                element = parse_element(words, local)
                if element is not None:
                    element.name = f"{name}.{element.name}"
                    found.append(element)
        return found

    def touching(self, nodes):
        wanted = set(nodes)
        return [element for element in self.elements() if wanted & set(element.nodes)]

    def cell_elements(self, cell):
        return [parse_element(words) for words in self.bodies[cell] if parse_element(words) is not None]


def node_value(wave, node, at_s):
    if node == "0":
        return 0.0
    return float(np.interp(at_s, wave.time, wave[node]))


def save_names(nodes):
    return [f"v({node})" for node in sorted(set(nodes) - {"0"})]


# element-alone noise at given node voltages

@dataclass
class Probe:
    key: str
    positive: str
    negative: str | None
    at_s: float
    elements: list = field(default_factory=list)


def copies_deck(where, title, probes, voltage):
    """Every element of each probe alone, its nodes held at the probe's voltages.

    The holding sources at the probed node carry the element's current into it,
    and a chain of noiseless current-controlled sources sums them per probe
    (positive side minus negative side for a pair).
    """
    lines = [f"* {title}", f".include {where.header}", ""]
    sensed = []
    for number, probe in enumerate(probes):
        terms = []
        for copy, element in enumerate(probe.elements):
            nets = {}
            for node in element.nodes:
                if node in nets:
                    continue
                net = f"k{number}_{copy}_{len(nets)}"
                nets[node] = net
                sign = 1 if node == probe.positive else -1 if node == probe.negative else 0
                level = voltage(node, probe.at_s)
                step = sign * (1.0 if probe.negative is None else 0.5)
                lines.append(f"v{net} {net} 0 dc {level:.6f} ac {step:g}")
                if sign:
                    terms.append((f"v{net}", sign))
            copy_name = f"{element.letter}{number}_{copy}"
            lines.append(" ".join([copy_name] + [nets[node] for node in element.nodes] + element.rest))
        if not terms:
            raise BenchError(f"probe {probe.key}: no element touches its node")
        previous = "0"
        for index, (source, sign) in enumerate(terms):
            node = f"o{number}" if index == len(terms) - 1 else f"s{number}_{index}"
            lines.append(f"h{number}_{index} {node} {previous} {source} {sign}")
            previous = node
        sensed.append(f"o{number}")
    lines += [
        "vdummy dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k",
        *control_lines(),
        "op",
        *[f"echo current_{index} = $&v({name})" for index, name in enumerate(sensed)],
        "ac lin 1 100meg 100meg",
        *[line for index, name in enumerate(sensed) for line in (
            f"let real_{index} = -real(v({name}))",
            f"let imag_{index} = -imag(v({name}))",
            f"echo conductance_{index} = $&real_{index}",
            f"echo susceptance_{index} = $&imag_{index}",
        )],
        "destroy all",
    ]
    for index, name in enumerate(sensed):
        lines += noise_lines(name, f"copy_{index}.txt")
    lines.append(".endc")
    return lines


@dataclass
class ProbeResult:
    current_a: float
    conductance_s: float
    capacitance_f: float
    frequency: np.ndarray
    density: np.ndarray


def run_copies(where, name, probes, voltage):
    folder = where.folder / name
    text = spice.run(copies_deck(where, name, probes, voltage), name, folder)
    results = []
    for index, probe in enumerate(probes):
        spectra = measure.read_spectra(folder / f"copy_{index}.txt", require=("onoise_spectrum",))
        results.append(ProbeResult(
            spice.value(text, f"current_{index}"),
            spice.value(text, f"conductance_{index}"),
            spice.value(text, f"susceptance_{index}") / (2 * np.pi * 100e6),
            spectra.frequency, spectra["onoise_spectrum"] ** 2))
    return results


# decks

def control_lines():
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]


def noise_lines(output, data, sweep=SWEEP, source="vdummy"):
    """One .noise run of v(output), its density written to data."""
    return [f"noise v({output}) {source} {sweep}", "setplot noise1", f"wrdata {data} onoise_spectrum", "destroy all"]


def header_lines(where, title):
    return [f"* {title}", f".include {where.header}", f".include {where.netlist}",
            f".include {ROOT / 'circuits' / 'coil.sp'}", ""]


def bias_lines(netlist):
    return [
        "* bias block, enabled by a tie cell, preset at tap 3",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        netlist.instance("xbias", "bias", ["tie_hi", "tie_hi", "tie_hi", "tie_lo", "ib_cp", "ib_vco", "ib_div2",
                                            "ib_qdiv", "ib_comp", "vpreset", "vdd", "0"]),
        "* the comparator's input diode stands in for its block",
        "xlcomp ib_comp ib_comp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    ]


def band_nets(band):
    return ["tie_hi" if (band >> bit) & 1 else "tie_lo" for bit in range(4)]


def oscillator_nets(band, ibias="ib_vco"):
    return ["outp", "outn", "vtune", *band_nets(band), ibias, "vdd", "0"]


def oscillator_lines(netlist, band, vlock_v, ibias="ib_vco"):
    return [
        "* oscillator at the lock point, vtune through the loop filter from a held vcp",
        "xcoil outp outn 0 coil",
        netlist.instance("xdut", "vco", oscillator_nets(band, ibias)),
        netlist.instance("xlpf", "lpf", ["vcp", "vtune", "0"]),
        f"vcp vcp 0 dc {vlock_v:.5f}",
        "* Start the symmetric core with 0.3 pC across the tank, as the oscillator bench does.",
        "ikick outn outp pulse(0 1m 0 50p 50p 250p 1)",
    ]


def kick_source(name, node, times, amplitude):
    points = " ".join(f"{t - 1e-12:.6e} 0 {t:.6e} {{kick*{amplitude:g}}} {t + 3e-12:.6e} {{kick*{amplitude:g}}} "
                      f"{t + 4e-12:.6e} 0" for t in times)
    return f"{name} 0 {node} pwl(0 0 {points})"


def loaded_oscillator_lines(netlist, band, vlock_v):
    """The oscillator as in the oscillator bench, with its own supplies, bias resistor and divider load."""
    return [
        "vsup vdd 0 {vdd}",
        "vbias vddb 0 {vdd}",
        "vlogic vddl 0 {vdd}",
        "vdivider vddd 0 {vdd}",
        "xtie 0 0 vddl vddl tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "* bias current, 50 uA at tt from a res_high_po to vdd, as in the oscillator bench",
        "xribias vddb ib_vco 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        *oscillator_lines(netlist, band, vlock_v),
        "* divider load with stand-ins for the quadrature latches, as in the oscillator bench",
        netlist.instance("xdivider", "cml_div2", ["outp", "outn", "divp", "divn", "ibdiv", "vddd", "0"]),
        "xribdiv vddd ibdiv 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        "xcdivp divp 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1",
        "xcdivn divn 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1",
        "ikickdiv divn divp pulse(0 100u 0 50p 50p 250p 1)",
    ]


def isf_deck(where, netlist, band, vlock_v, tail, saved, schedule, stop_s):
    netlist = netlist.fresh()
    lines = header_lines(where, "oscillator impulse sensitivity")
    lines += [
        ".param kick=1",
        *loaded_oscillator_lines(netlist, band, vlock_v),
        "* charge kicks, 16 fC each on the tank and the tail, 13 fC on vtune",
        kick_source("iktank", "outp", schedule["tank"], KICK_CURRENT_A),
        kick_source("iktail", f"xdut.{tail}", schedule["tail"], KICK_CURRENT_A),
        kick_source("ikvtune", "vtune", schedule["vtune"], VTUNE_KICK_C / 4e-12),
        "* steady current into the tail, to check the sensitivity's mean against a frequency shift",
        ".param steady=0",
        f"isteady 0 xdut.{tail} dc {{steady}}",
        ".options method=trap",
        *control_lines(),
        "option numdgt=12",
        f"tran {KICK_STEP_S:.3g} {stop_s:.6e} 0 {KICK_STEP_S:.3g}",
        "wrdata kicked.txt v(outp) v(outn) v(vtune)",
        "destroy all",
        "alterparam kick=0",
        "reset",
        f"tran {KICK_STEP_S:.3g} {stop_s:.6e} 0 {KICK_STEP_S:.3g}",
        "wrdata reference.txt " + " ".join(save_names(saved)),
        "destroy all",
        f"alterparam steady={CHECK_CURRENT_A:g}",
        "reset",
        f"tran {KICK_STEP_S:.3g} {CHECK_STOP_S:.4e} 0 {KICK_STEP_S:.3g}",
        "wrdata steady.txt v(outp) v(outn)",
        ".endc",
    ]
    return lines


# lock point

@dataclass
class LockPoint:
    band: int
    vtune_v: float
    kvco_hz_v: float
    runs: int


def frequency_at(where, band, vtune_v, count):
    tuning = oscillator.simulate(where, bands=(band,), voltages=(vtune_v,), folder=where.folder / "search",
                                 name=f"search{count:02d}")
    return float(tuning.frequency_hz[0, 0])


def lock_point(where, vpreset_v):
    """The band that a search at the preset level picks for 1.6 GHz, and the vtune that gives 1.6 GHz."""
    runs = {}

    def measure_at(band, vtune_v):
        key = (band, round(vtune_v, 5))
        if key not in runs:
            runs[key] = frequency_at(where, band, vtune_v, len(runs))
            spice.log(f"band {band} at {vtune_v:.4f} V: {runs[key] / 1e9:.5f} GHz")
        return runs[key]

    # find the band as the logic does, a SAR and then the nearer neighbour
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if measure_at(trial, vpreset_v) >= TARGET_HZ:
            code = trial
    candidates = [code] + ([code + 1] if code < 15 else [])
    band = min(candidates, key=lambda item: abs(measure_at(item, vpreset_v) - TARGET_HZ))

    # find vtune for the target by secant steps
    points = [(vpreset_v, measure_at(band, vpreset_v))]
    guess_hz_v = 40e6
    voltage = vpreset_v + (TARGET_HZ - points[0][1]) / guess_hz_v
    for _ in range(SEARCH_RUNS):
        if not 0.2 <= voltage <= 1.6:
            raise BenchError(f"band {band} needs vtune {voltage:.3f} V for 1.6 GHz, outside 0.2 to 1.6 V")
        points.append((voltage, measure_at(band, voltage)))
        if abs(points[-1][1] - TARGET_HZ) < LOCK_TOLERANCE_HZ:
            break
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise BenchError("two tuning runs gave the same frequency")
        voltage = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
    else:
        raise BenchError(f"vtune for 1.6 GHz not found in {SEARCH_RUNS} runs on band {band}")
    vlock = points[-1][0]

    # take Kvco over a span around the lock point
    low = measure_at(band, vlock - KVCO_SPAN_V)
    high = measure_at(band, vlock + KVCO_SPAN_V)
    return LockPoint(band, vlock, (high - low) / (2 * KVCO_SPAN_V), len(runs))


# oscillator

@dataclass
class Oscillator:
    frequency_hz: float
    tank: np.ndarray
    tail: np.ndarray
    amplitude_tau_s: float
    residual_s: float
    vtune_tau_s: float
    vtune_capacitance_f: float
    reference: object
    edges: np.ndarray
    charge_c: float
    check_error: float


def kick_schedule():
    period = 1 / TARGET_HZ
    tank = KICK_START_S + np.arange(TANK_KICKS) * (KICK_SPACING + 1 / TANK_KICKS) * period
    start = tank[-1] + KICK_SPACING * period
    tail = start + np.arange(TAIL_KICKS) * (KICK_SPACING + 1 / TAIL_KICKS) * period
    vtune = np.array([tail[-1] + KICK_SPACING * period])
    stop = vtune[0] + VTUNE_CYCLES * period
    return {"tank": tank, "tail": tail, "vtune": vtune}, stop


def oscillator_node(netlist, band, node):
    """The name in the oscillator decks of a node of the instance xdut."""
    return dict(zip(netlist.ports["vco"], oscillator_nets(band))).get(node, f"xdut.{node}")


def oscillator_isf(where, netlist, lock, structure):
    """Impulse sensitivity of the tank and the tail node, from charge kicks in one transient."""
    schedule, stop = kick_schedule()
    folder = where.folder / "isf"
    tail = structure.tail_node
    saved = [oscillator_node(netlist, lock.band, node)
             for node in ("outp", "outn", "vtune", "vdd", tail, structure.bias_input, structure.tail_gate,
                          *structure.levels, *[plate for plates in structure.levels.values() for plate in plates])]
    spice.log(f"kicks: {TANK_KICKS} on the tank, {TAIL_KICKS} on the tail and one on vtune, "
              f"{stop * 1e9:.0f} ns twice")
    spice.run(isf_deck(where, netlist, lock.band, lock.vtune_v, tail, saved, schedule, stop), "isf", folder)
    kicked = read_wrdata(folder / "kicked.txt", require=("outp", "outn", "vtune"))
    reference = read_wrdata(folder / "reference.txt", require=[name for name in saved if name != "0"])
    edges_kicked = differential_crossings(kicked.time, kicked["outp"], kicked["outn"], "rising", min_edges=100)
    edges = differential_crossings(reference.time, reference["outp"], reference["outn"], "rising",
                                   min_edges=100)
    count = min(len(edges), len(edges_kicked))
    edges_kicked, edges = edges_kicked[:count], edges[:count]
    period = float(np.median(np.diff(edges[edges > KICK_START_S])))

    # fit the lasting shift of every kick before the one on vtune
    charge_times = np.concatenate([schedule["tank"], schedule["tail"]]) + 1.5e-12
    before = edges < schedule["vtune"][0]
    fit = measure.kick_response(edges[before], edges_kicked[before], charge_times,
                                np.arange(1.0, 8.01, 0.25) * period)
    sensitivity = -2 * np.pi / period * fit.shift_s / KICK_CHARGE_C
    phases = measure.cycle_phase(edges, charge_times)
    tank = measure.fourier_fit(phases[:TANK_KICKS], sensitivity[:TANK_KICKS], 10)
    tail = measure.fourier_fit(phases[TANK_KICKS:], sensitivity[TANK_KICKS:], 6)

    # fit vtune's decay, averaged over each cycle, after the kick on it
    start = schedule["vtune"][0] + 1.5e-12
    cycles = edges[edges > start][:VTUNE_CYCLES - 2]
    grid = np.arange(cycles[0], cycles[-1], 1e-12)
    deviation = np.interp(grid, kicked.time, kicked["vtune"]) - np.interp(grid, reference.time, reference["vtune"])
    middles, means = cycle_means(grid, deviation, cycles)
    step, tau, _ = measure.decay_fit(middles, means, start, np.linspace(1e-9, 30e-9, 291))
    if step <= 0:
        raise BenchError(f"vtune moved by {step * 1e3:.3f} mV after a positive charge")
    spice.log(f"vtune: {step * 1e3:.2f} mV step, {VTUNE_KICK_C / step * 1e12:.3f} pF from the charge, "
              f"decays in {tau * 1e9:.2f} ns")

    # take the tank's charge swing from the step that each kick leaves on outp
    def rise(wave, at):
        difference = wave["outp"] - wave["outn"]
        return np.interp(at + 5e-12, wave.time, difference) - np.interp(at - 2e-12, wave.time, difference)

    steps = rise(kicked, schedule["tank"]) - rise(reference, schedule["tank"])
    capacitance = KICK_CHARGE_C / 2 / float(np.mean(steps))
    window = (reference.time > KICK_START_S - 5e-9) & (reference.time < KICK_START_S)
    amplitude = float(np.ptp(reference["outp"][window] - reference["outn"][window])) / 2
    spice.log(f"tank: {capacitance * 1e12:.2f} pF differential, {amplitude:.3f} V differential amplitude")

    # compare the tail's mean sensitivity with the shift that a steady current gives
    steady = read_wrdata(folder / "steady.txt", require=("outp", "outn"))
    shifted_edges = differential_crossings(steady.time, steady["outp"], steady["outn"], "rising", min_edges=20)
    measured = (frequency_hz_in(shifted_edges, CHECK_WINDOW_S) - frequency_hz_in(edges, CHECK_WINDOW_S))
    predicted = tail[0].real * CHECK_CURRENT_A / (2 * np.pi)
    error = measured / predicted - 1
    spice.log(f"steady {CHECK_CURRENT_A * 1e6:.0f} uA into the tail: {measured / 1e3:+.1f} kHz, "
              f"{predicted / 1e3:+.1f} kHz from the sensitivity's mean")
    if abs(measured - predicted) > CHECK_TOLERANCE * abs(predicted) + CHECK_FLOOR_HZ:
        raise BenchError(f"the tail's mean sensitivity predicts {predicted / 1e3:+.1f} kHz for a steady "
                         f"{CHECK_CURRENT_A * 1e6:.0f} uA, but the oscillator moved {measured / 1e3:+.1f} kHz")
    return Oscillator(1 / period, tank, tail, fit.tau_s, fit.residual_s, tau, VTUNE_KICK_C / step, reference,
                      edges, capacitance * amplitude, error)


def frequency_hz_in(edges, window):
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(inside) < 10:
        raise BenchError(f"{len(inside)} edges in {window[0] * 1e9:.0f} to {window[1] * 1e9:.0f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def oscillator_structure(netlist):
    """The oscillator's core devices with its tail source, and where its bias noise enters."""
    structure = measure.oscillator_bias(measure.cell_devices(netlist.bodies["vco"]), netlist.ports["vco"])
    elements = {element.name.lower(): element for element in netlist.cell_elements("vco")}
    core = [elements[name] for name in structure.core + [structure.tail_source]]
    spice.log(f"oscillator: tail {structure.tail_node} from {structure.tail_source}, its gate "
              f"{structure.tail_gate} fed from {structure.bias_input} through "
              f"{', '.join(structure.filter_resistors) or 'no filter'}"
              + (f" with the switches {', '.join(structure.switches)}" if structure.switches else "")
              + "; varactor levels " + ", ".join(f"{level} ({', '.join(gates)})"
                                                  for level, gates in structure.levels.items()))
    return core, structure


def device_phases(where, netlist, lock, core, osc):
    """Drain noise of each core device at its node levels, at phases over one cycle."""
    wave = osc.reference
    first = np.searchsorted(osc.edges, KICK_START_S) - 9
    cycles = osc.edges[first:first + 9]
    phases = np.arange(DEVICE_PHASES) / DEVICE_PHASES

    def voltage(node, phase):
        name = oscillator_node(netlist, lock.band, node)
        if name == "0":
            return 0.0
        times = cycles[:-1] + phase * np.diff(cycles)
        return float(np.mean(np.interp(times, wave.time, wave[name])))

    probes = [Probe(f"{element.name} at {phase:.3f}", element.nodes[0], None, phase, [element])
              for element in core for phase in phases]
    return phases, run_copies(where, "devices", probes, voltage)


def tank_deck(where, netlist, lock, core, tail, common_v):
    """The oscillator with its core devices taken out, the tank nodes held at their mean level."""
    netlist = netlist.fresh()
    removed = {element.name for element in core}
    ports = netlist.ports["vco"]
    body = [" ".join(words) for words in netlist.bodies["vco"] if words[0] not in removed]
    lines = header_lines(where, "tank noise")
    lines += [
        f".subckt vco_tank {' '.join(ports)}",
        *body,
        f"rkeep {tail} vss 1g",
        ".ends vco_tank",
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xribias vdd ib_vco 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        "xcoil outp outn 0 coil",
        f"xtank {' '.join(oscillator_nets(lock.band))} vco_tank",
        netlist.instance("xlpf", "lpf", ["vcp", "vtune", "0"]),
        f"vcp vcp 0 dc {lock.vtune_v:.5f}",
        netlist.instance("xdivider", "cml_div2", ["outp", "outn", "divp", "divn", "ibdiv", "vdd", "0"]),
        "xribdiv vdd ibdiv 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        "xcdivp divp 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1",
        "xcdivn divn 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1",
        "* hold both tank nodes at the mean level and sum and difference their currents",
        f"vholdp outp 0 dc {common_v:.5f}",
        f"vholdn outn 0 dc {common_v:.5f}",
        "hsum1 sum1 0 vholdp 1",
        "hsum2 sum sum1 vholdn 1",
        "hdiff1 diff1 0 vholdp 1",
        "hdiff2 diff diff1 vholdn -1",
        "vdummy dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k",
        *control_lines(),
        *noise_lines("sum", "tank_sum.txt"),
        *noise_lines("diff", "tank_difference.txt"),
        ".endc",
    ]
    return lines


TAIL_COPIES = "abcdef"
TAIL_SHARES = ("bias", "input diode", "tail filter", "level stack", "gate resistors")
# Read the filter's transfer near its corner, because above a few MHz the junction of a switch
# across it leaves a capacitive floor of about 0.5%.
FILTER_CHECK_HZ = 10e3
# A tail gate filter whose corner lies this high is shorted by one of its switches.
FILTER_CORNER_LIMIT_HZ = 100e3
# Holding a level stiffens it, which raises its gate resistors' noise on the gates by a few
# percent near 25 MHz, so a copy may hold this much more than the one before it.
NEST_TOLERANCE = 0.05


def held_nodes(structure, ports):
    """The nodes that each tail copy holds with an ideal source, beyond its bias input."""
    gate = [] if structure.tail_gate in ports else [structure.tail_gate]
    levels = list(structure.levels)
    gates = [plate for plates in structure.levels.values() for plate in plates]
    return {"a": [], "b": [], "c": [], "d": gate, "e": gate + levels, "f": gate + levels + gates}


def tail_deck(where, netlist, lock, common_v, tail_v, structure, start, weights):
    """Frequency noise from the tail current and the varactor gates, in six copies of the oscillator.

    Every copy holds the tank nodes and the tail node at their mean levels and
    adds its tail current and its varactor gates into one frequency (MHz)
    through their sensitivities. Copy a takes the bias block's output, copy b
    a noiseless copy of that current and copy c its voltage from an ideal
    source. Copy d holds the tail gate as well, e the varactor levels and f the
    varactor gates, so that neighbouring copies differ by the bias block, the
    input diode, the tail gate filter, the level stack and the gate resistors.
    start gives a first level for each held node, which the deck then replaces
    by copy a's operating point.
    """
    netlist = netlist.fresh()
    tail = structure.tail_node
    held = held_nodes(structure, netlist.ports["vco"])
    lines = header_lines(where, "tail and varactor bias noise")
    lines += [
        "vsup vdd 0 {vdd}",
        *bias_lines(netlist),
        "* Current into a held tail node counts as current injected into the tail, which the ISF's",
        "* mean turns into frequency.",
    ]
    for suffix in TAIL_COPIES:
        feed = {"a": "ibfed", "b": "ibquiet"}.get(suffix, "ibheld")
        lines += [
            netlist.instance(f"xosc{suffix}", "vco", [f"p{suffix}", f"n{suffix}", "vtune", *band_nets(lock.band),
                                                     feed, "vdd", "0"]),
            f"vholdp{suffix} p{suffix} 0 dc {common_v:.5f}",
            f"vholdn{suffix} n{suffix} 0 dc {common_v:.5f}",
            f"vholdt{suffix} xosc{suffix}.{tail} 0 dc {tail_v:.5f}",
            f"hsense{suffix} sense{suffix} 0 vholdt{suffix} 1",
            *[f"vheld{suffix}_{index} xosc{suffix}.{node} 0 dc {start[node]:.5f}"
              for index, node in enumerate(held[suffix])],
            f"hfreq{suffix} f{suffix}_0 0 vholdt{suffix} {weights['tail'] / 1e6:.6e}",
            *[f"efreq{suffix}_{index} f{suffix}_{index} f{suffix}_{index - 1} xosc{suffix}.{plate} 0 "
              f"{weights[plate] / 1e6:.6e}" for index, plate in enumerate(weights["gates"], 1)],
        ]
    output = len(weights["gates"])
    lines += [
        "vmeasure ib_vco ibfed dc 0",
        "iquiet vdd ibquiet dc 50u",
        "vgate ibheld 0 dc 0.8 ac 1",
        "* loads for the other bias outputs",
        "xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xldiv ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlqdiv ib_qdiv ib_qdiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vtune vtune 0 dc {lock.vtune_v:.5f}",
        "vdummy dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k",
        *control_lines(),
        "op",
        "let feed = i(vmeasure)",
        "let gate = v(ibfed)",
        "alter iquiet dc = $&feed",
        "alter vgate dc = $&gate",
    ]
    nodes = sorted({node for names in held.values() for node in names})
    for index, node in enumerate(nodes):
        lines.append(f"let held_{index} = v(xosca.{node})")
        lines += [f"alter vheld{suffix}_{held[suffix].index(node)} dc = $&held_{index}"
                  for suffix in TAIL_COPIES if node in held[suffix]]
    lines += [
        "op",
        *[f"echo tail_current_{suffix} = $&v(sense{suffix})" for suffix in TAIL_COPIES],
        "destroy all",
        "* transfer from the held bias input to the tail gate, with the filter at its lock state",
        f"ac lin 1 {FILTER_CHECK_HZ:g} {FILTER_CHECK_HZ:g}",
        f"let filter_gain = mag(v(xoscc.{structure.tail_gate}))",
        "echo filter_gain = $&filter_gain",
        "destroy all",
    ]
    for suffix in TAIL_COPIES:
        lines += noise_lines(f"f{suffix}_{output}", f"tail_{suffix}.txt")
    lines.append(".endc")
    return lines


# varactor levels

LEVEL_STEP_V = 0.025
LEVEL_STEP_S = 5e-12
LEVEL_WINDOW_S = (18e-9, 38e-9)
LEVEL_STOP_S = 39e-9
# Both levels together move the varactors as vtune does with the opposite sign, so their sum
# is checked against Kvco within this share.
LEVEL_TOLERANCE = 0.25


def level_deck(where, netlist, band, vlock_v, base):
    """The oscillator of the kicked deck with its varactor levels held, each stepped in a run of its own."""
    netlist = netlist.fresh()
    lines = header_lines(where, "frequency against the varactor levels")
    lines += [
        *loaded_oscillator_lines(netlist, band, vlock_v),
        "* levels held at their mean in the kicked deck's reference run",
        ".param " + " ".join(f"step{index}=0" for index in range(len(base))),
        *[f"vlevel{index} xdut.{level} 0 dc {{{value:.6f}+step{index}}}"
          for index, (level, value) in enumerate(base.items())],
        ".options method=trap",
        *control_lines(),
        "option numdgt=12",
    ]
    for run in range(-1, len(base)):
        if run >= 0:
            lines += [*(["alterparam step{}=0".format(run - 1)] if run > 0 else []),
                      f"alterparam step{run}={LEVEL_STEP_V:g}", "reset"]
        name = "base" if run < 0 else f"step{run}"
        lines += [f"tran {LEVEL_STEP_S:.3g} {LEVEL_STOP_S:.4e} 0 {LEVEL_STEP_S:.3g}",
                  f"wrdata level_{name}.txt v(outp) v(outn)", "destroy all"]
    lines.append(".endc")
    return lines


def level_sensitivity(where, netlist, lock, osc, structure, kvco_hz_v):
    """Frequency per volt on each varactor level (Hz/V), from runs with the levels held and stepped."""
    wave = osc.reference
    window = (wave.time > KICK_START_S - 5e-9) & (wave.time < KICK_START_S)
    base = {level: float(np.mean(wave[f"xdut.{level}"][window])) for level in structure.levels}
    folder = where.folder / "levels"
    spice.log(f"levels: {', '.join(f'{level} {value:.4f} V' for level, value in base.items())}, "
              f"each {LEVEL_STEP_V * 1e3:.0f} mV up, {len(base) + 1} runs of {LEVEL_STOP_S * 1e9:.0f} ns")
    spice.run(level_deck(where, netlist, lock.band, lock.vtune_v, base), "levels", folder)

    def frequency(name):
        run = read_wrdata(folder / f"level_{name}.txt", require=("outp", "outn"))
        edges = differential_crossings(run.time, run["outp"], run["outn"], "rising", min_edges=20)
        return frequency_hz_in(edges, LEVEL_WINDOW_S)

    held = frequency("base")
    sensitivity = {level: measure.slope(held, frequency(f"step{index}"), LEVEL_STEP_V)
                   for index, level in enumerate(base)}
    total = sum(sensitivity.values())
    spice.log(f"levels: {held / 1e9:.5f} GHz held, "
              + ", ".join(f"{level} {value / 1e6:+.2f} MHz/V" for level, value in sensitivity.items())
              + f", together {total / 1e6:+.2f} MHz/V against Kvco {kvco_hz_v / 1e6:.2f} MHz/V")
    if abs(total + kvco_hz_v) > LEVEL_TOLERANCE * abs(kvco_hz_v):
        raise BenchError(f"the levels together give {total / 1e6:+.2f} MHz/V, but vtune gives "
                         f"{kvco_hz_v / 1e6:+.2f} MHz/V, which they should mirror")
    return sensitivity


def oscillator_noise(where, netlist, lock, osc, core, structure, levels):
    """Density of d(phase)/dt (rad^2/s^2/Hz) at the offsets from every oscillator source.

    Returns the densities by source and the tail gate filter's corner (Hz, or
    None without a filter).
    """
    tail = structure.tail_node
    phases, results = device_phases(where, netlist, lock, core, osc)
    isf = {"outp": measure.fourier_value(osc.tank, phases),
           "outn": measure.fourier_value(measure.shifted(osc.tank, 0.5), phases),
           tail: measure.fourier_value(osc.tail, phases), "vdd": np.zeros_like(phases),
           "vss": np.zeros_like(phases)}
    frequency = results[0].frequency
    rate = {}
    for number, element in enumerate(core):
        rows = results[number * len(phases):(number + 1) * len(phases)]
        densities = np.array([row.density for row in rows])
        drain, source = element.nodes[0], element.nodes[2]
        rate[element.name] = measure.cyclostationary_rate(isf[drain] - isf[source], frequency, densities,
                                                          OFFSETS_HZ)

    # take the mean levels over the cycles before the kicks
    wave = osc.reference
    window = (wave.time > KICK_START_S - 5e-9) & (wave.time < KICK_START_S)
    common = float(np.mean((wave["outp"][window] + wave["outn"][window]) / 2))
    tail_v = float(np.mean(wave[f"xdut.{tail}"][window]))

    # add the tank's losses as a stationary source on both tank nodes
    folder = where.folder / "tank"
    spice.run(tank_deck(where, netlist, lock, core, tail, common), "tank", folder)
    total = measure.read_spectra(folder / "tank_sum.txt", require=("onoise_spectrum",))
    difference = measure.read_spectra(folder / "tank_difference.txt", require=("onoise_spectrum",))

    def tank_density(n, f):
        table = total if n % 2 == 0 else difference
        at = f if n == 0 else np.full(np.shape(f), n * osc.frequency_hz)
        return measure.log_interpolate(table.frequency, table["onoise_spectrum"] ** 2, at)

    rate["tank"] = measure.stationary_rate(osc.tank, OFFSETS_HZ, tank_density)

    # feed the tail's mean sensitivity and the varactor gates from each bias source
    gate_weights = measure.gate_weights(structure.levels, levels)
    weights = {"tail": osc.tail[0].real / (2 * np.pi), "gates": list(gate_weights), **gate_weights}
    held = {node for names in held_nodes(structure, netlist.ports["vco"]).values() for node in names}
    start = {node: float(np.mean(wave[f"xdut.{node}"][window])) for node in held}
    folder = where.folder / "tail"
    text = spice.run(tail_deck(where, netlist, lock, common, tail_v, structure, start, weights), "tail", folder)
    currents = [spice.value(text, f"tail_current_{suffix}") for suffix in TAIL_COPIES]
    if max(abs(current - currents[0]) for current in currents) > 1e-3 * abs(currents[0]):
        raise BenchError("the tail copies give different tail currents: "
                         + ", ".join(f"{current:.4e} A" for current in currents))
    corner = None
    if structure.filter_resistors:
        gain = spice.value(text, "filter_gain")
        corner = measure.first_order_corner(FILTER_CHECK_HZ, gain) if gain < 0.999 else np.inf
        spice.log(f"tail gate filter: {gain:.4f} at {FILTER_CHECK_HZ / 1e3:g} kHz, corner {corner / 1e3:.2f} kHz "
                  f"at the lock point")
        if corner > FILTER_CORNER_LIMIT_HZ:
            raise BenchError(f"the tail gate filter's corner is {corner / 1e3:.1f} kHz at the lock point, so a "
                             f"switch across it ({', '.join(structure.switches)}) conducts")
    spectra = [measure.read_spectra(folder / f"tail_{suffix}.txt", require=("onoise_spectrum",))
               for suffix in TAIL_COPIES]
    densities = [(table["onoise_spectrum"] * 1e6) ** 2 for table in spectra]
    shares = measure.nested_shares(spectra[0].frequency, densities, OFFSETS_HZ, NEST_TOLERANCE)
    for name, share in zip(TAIL_SHARES, shares):
        rate[name] = measure.phase_rate(share)
    return rate, corner


# loop filter

def filter_noise_deck(where, netlist, varactor_f):
    netlist = netlist.fresh()
    lines = header_lines(where, "loop filter noise")
    lines += [
        netlist.instance("xlpf", "lpf", ["vcp", "vtune", "0"]),
        f"cvaractor vtune 0 {varactor_f:.5e}",
        "* the pump's output as a current source, with a dc path for the operating point",
        "ipump 0 vcp dc 0 ac 1",
        "rdc vcp 0 1e15",
        *control_lines(),
        *noise_lines("vtune", "filter_noise.txt", "dec 20 1k 100meg", "ipump"),
        "ac dec 20 1k 100meg",
        "let resistance = real(v(vtune))",
        "let reactance = imag(v(vtune))",
        "wrdata filter_impedance.txt resistance reactance",
        ".endc",
    ]
    return lines


def filter_noise(where, netlist, varactor_f):
    """vtune's open-loop noise density from R2 and R3, and the deck's own transimpedance."""
    folder = where.folder / "filter"
    spice.run(filter_noise_deck(where, netlist, varactor_f), "filter_noise", folder)
    spectra = measure.read_spectra(folder / "filter_noise.txt", require=("onoise_spectrum",))
    table = measure.read_spectra(folder / "filter_impedance.txt", ("resistance", "reactance"), signed=True)
    impedance = table["resistance"] + 1j * table["reactance"]
    return spectra, table.frequency, impedance


# pump

PUMP_WHITE_HZ = 1e9
PUMP_STATES = {"on": (1, 1), "off": (0, 0), "up": (1, 0), "down": (0, 1)}


def pump_deck(where, netlist, vlock_v):
    netlist = netlist.fresh()
    lines = header_lines(where, "pump noise at its states")
    lines += [
        ".param upl=0 dnl=0",
        "vsup vdd 0 {vdd}",
        *bias_lines(netlist),
        "xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "xldiv ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlqdiv ib_qdiv ib_qdiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "* detector levels through kit buffers",
        "vup upin 0 {upl*vdd}",
        "vupb upbin 0 {(1-upl)*vdd}",
        "vdn dnin 0 {dnl*vdd}",
        "vdnb dnbin 0 {(1-dnl)*vdd}",
        "xbup upin 0 0 vdd vdd up sky130_fd_sc_hd__buf_2",
        "xbupb upbin 0 0 vdd vdd upb sky130_fd_sc_hd__buf_2",
        "xbdn dnin 0 0 vdd vdd dn sky130_fd_sc_hd__buf_2",
        "xbdnb dnbin 0 0 vdd vdd dnb sky130_fd_sc_hd__buf_2",
        "* pump a from the bias block, pump b from a noiseless copy of its current",
        netlist.instance("xpumpa", "cp", ["up", "upb", "dn", "dnb", "vcpa", "tie_lo", "vpreset", "ibfed", "vdd", "0"]),
        netlist.instance("xpumpb", "cp", ["up", "upb", "dn", "dnb", "vcpb", "tie_lo", "vpreset", "ibquiet", "vdd",
                                          "0"]),
        "vmeasure ib_cp ibfed dc 0",
        "iquiet vdd ibquiet dc 50u",
        f"vholda vcpa 0 dc {vlock_v:.5f}",
        f"vholdb vcpb 0 dc {vlock_v:.5f}",
        "hsensea sensea 0 vholda 1",
        "hsenseb senseb 0 vholdb 1",
        "vdummy dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k",
        *control_lines(),
    ]
    for state, (up, down) in PUMP_STATES.items():
        lines += [
            f"alterparam upl={up}",
            f"alterparam dnl={down}",
            "reset",
            "op",
            "let feed = i(vmeasure)",
            "alter iquiet dc = $&feed",
            "op",
            f"echo pump_{state}_a = $&v(sensea)",
            f"echo pump_{state}_b = $&v(senseb)",
            "destroy all",
        ]
        if state in ("on", "off"):
            for side in "ab":
                lines += noise_lines(f"sense{side}", f"pump_{state}_{side}.txt")
    lines.append(".endc")
    return lines


@dataclass
class Pump:
    up_a: float
    down_a: float
    frequency: np.ndarray
    on: np.ndarray
    off: np.ndarray
    on_quiet: np.ndarray
    off_quiet: np.ndarray


def pump_noise(where, netlist, vlock_v):
    folder = where.folder / "pump"
    text = spice.run(pump_deck(where, netlist, vlock_v), "pump", folder)
    for state in PUMP_STATES:
        fed, quiet = spice.value(text, f"pump_{state}_a"), spice.value(text, f"pump_{state}_b")
        if abs(fed - quiet) > 1e-3 * max(abs(fed), 1e-6):
            raise BenchError(f"pump {state}: the noiseless feed gives {quiet:.4e} A against {fed:.4e} A")
    up = spice.value(text, "pump_up_a")
    down = -spice.value(text, "pump_down_a")
    if up <= 0 or down <= 0:
        raise BenchError(f"pump currents have the wrong sign: up {up:.3e} A, down {down:.3e} A")
    tables = {}
    for state in ("on", "off"):
        for side in "ab":
            tables[state, side] = measure.read_spectra(folder / f"pump_{state}_{side}.txt",
                                                       require=("onoise_spectrum",))
    frequency = tables["on", "a"].frequency
    return Pump(up, down, frequency,
                *[tables[key]["onoise_spectrum"] ** 2 for key in
                  (("on", "a"), ("off", "a"), ("on", "b"), ("off", "b"))])


# switching chains

COUPLING_LEAD_S = 50e-12


@dataclass
class ChainNode:
    positive: str
    negative: str | None = None
    group: str = ""
    coupled: bool = False


@dataclass
class Chain:
    name: str
    nodes: list
    direction: int
    edge_hz: float


def chain_jitter(where, netlist, name, wave, chains, end_s, window_s, span_s):
    """Edge jitter of each chain node from the noise of the elements on it at its crossing.

    Returns, for each (chain, group), the white variance (s^2 an edge), the
    slow time density (s^2/Hz at OFFSETS_HZ) and the chain's edge rate.
    """
    temperature = where.temp + 273.15
    probes, where_found = [], []
    for chain in chains:
        traces = [wave[node.positive] - (wave[node.negative] if node.negative else 0) for node in chain.nodes]
        leads = [COUPLING_LEAD_S if node.coupled else 0.0 for node in chain.nodes]
        found = measure.chain_crossings(wave.time, traces, end_s, chain.direction, window_s, span_s, leads)
        for node, crossing in zip(chain.nodes, found):
            if crossing is None:
                spice.log(f"{chain.name}: {node.positive} does not switch before the edge, left out")
                continue
            elements = netlist.touching([node.positive] + ([node.negative] if node.negative else []))
            probes.append(Probe(node.positive, node.positive, node.negative, crossing.time_s, elements))
            where_found.append((chain, node, crossing))

    def voltage(node, at_s):
        return node_value(wave, node, at_s)

    results = run_copies(where, name, probes, voltage)
    totals = {}
    for (chain, node, crossing), result in zip(where_found, results):
        white, excess = measure.split_white(result.frequency, result.density)
        sides = 2 if node.negative else 1
        if node.coupled:
            capacitance = result.capacitance_f
        else:
            if np.sign(result.current_a) != np.sign(crossing.slew_v_s):
                raise BenchError(f"{chain.name} {node.positive}: current {result.current_a:.3e} A against slew "
                                 f"{crossing.slew_v_s:.3e} V/s; the held levels are not those of the edge")
            capacitance = result.current_a / crossing.slew_v_s
        variance = measure.node_jitter(white, result.conductance_s, capacitance, crossing.slew_v_s,
                                       crossing.swing_v, temperature, sides)
        gain = measure.slow_gain(result.conductance_s, capacitance, crossing.slew_v_s, crossing.swing_v)
        slow = gain ** 2 * measure.log_interpolate(result.frequency, excess, OFFSETS_HZ)
        key = (chain.name, node.group)
        previous = totals.get(key, (0.0, np.zeros(len(OFFSETS_HZ)), chain.edge_hz))
        totals[key] = (previous[0] + variance, previous[1] + slow, chain.edge_hz)
        label = node.positive + (f"/{node.negative}" if node.negative else "")
        spice.log(f"{chain.name} {label}: {crossing.slew_v_s / 1e9:+.2f} V/ns, {result.current_a * 1e6:+.1f} uA, "
                  f"{capacitance * 1e15:.1f} fF, {result.conductance_s * 1e3:.3f} mS, {np.sqrt(variance) * 1e15:.1f} fs")
    return totals


def transient_control(data, saved, step_s, stop_s):
    return [
        ".options method=trap",
        *control_lines(),
        "option numdgt=12",
        f"tran {step_s / 2:.3g} {stop_s:.4e} 0 {step_s:.3g}",
        f"wrdata {data} " + " ".join(saved),
        ".endc",
    ]


def saved_nodes(netlist, chains, extra=()):
    nodes = set(extra)
    for chain in chains:
        for node in chain.nodes:
            names = [node.positive] + ([node.negative] if node.negative else [])
            nodes.update(names)
            for element in netlist.touching(names):
                nodes.update(element.nodes)
    return save_names(nodes)


DETECTOR_CHAINS = [
    Chain("reference", [ChainNode("ref_in", group="reference"), ChainNode("xref.n1", group="reference"),
                        ChainNode("xref.n2", group="reference"), ChainNode("xref.n3", group="reference"),
                        ChainNode("clk_ref", group="reference")], 1, REF_HZ),
    Chain("up_set", [ChainNode("xpfd.upi_b", group="detector"), ChainNode("xpfd.upp", group="detector"),
                     ChainNode("up", group="detector"), ChainNode("xcp.gpo", group="detector")], -1, REF_HZ),
    Chain("up_reset", [ChainNode("xpfd.xu", group="detector"), ChainNode("xpfd.upi_b", group="detector"),
                       ChainNode("xpfd.upp", group="detector"), ChainNode("up", group="detector"),
                       ChainNode("xcp.gpo", group="detector")], 1, REF_HZ),
    Chain("down_set", [ChainNode("xpfd.dni_b", group="detector"), ChainNode("xpfd.dnn", group="detector"),
                       ChainNode("dnb", group="detector"), ChainNode("xcp.gno", group="detector")], 1, REF_HZ),
    Chain("down_reset", [ChainNode("xpfd.xd", group="detector"), ChainNode("xpfd.dni_b", group="detector"),
                         ChainNode("xpfd.dnn", group="detector"), ChainNode("dnb", group="detector"),
                         ChainNode("xcp.gno", group="detector")], -1, REF_HZ),
]
DETECTOR_STOP_S = 44e-9
FB_LEAD_S = 35e-12


def detector_deck(where, netlist, vlock_v):
    netlist = netlist.fresh()
    lines = header_lines(where, "reference path, detector and pump drivers in lock")
    lines += [
        "vsup vdd 0 {vdd}",
        *bias_lines(netlist),
        "xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "xldiv ib_div2 ib_div2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xlqdiv ib_qdiv ib_qdiv 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "* reference, 50 ohm source with 100 ps edges",
        "vref refsrc 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)",
        netlist.element("rref refsrc ref_in 50"),
        netlist.instance("xref", "ref_buf", ["ref_in", "clk_ref", "vdd", "0"]),
        "* fb from a kit buffer, timed to reach the detector with the reference as in lock",
        f"vfb fbsrc 0 pulse(0 {{vdd}} {2e-9 + FB_LEAD_S:.4e} 100p 100p 9.9n 20n)",
        "xfbbuf fbsrc 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "* wire loads between the blocks",
        netlist.element("cw_clk_ref clk_ref 0 15f"),
        netlist.element("cw_fb fb 0 15f"),
        netlist.instance("xpfd", "pfd", ["clk_ref", "fb", "up", "upb", "dn", "dnb", "lock_err", "vdd", "0"]),
        netlist.instance("xcp", "cp", ["up", "upb", "dn", "dnb", "vcp", "tie_lo", "vpreset", "ib_cp", "vdd", "0"]),
        "* vcp held at the lock level, as the filter's C1 holds it over a few cycles",
        f"vhold vcp 0 dc {vlock_v:.5f}",
    ]
    saved = saved_nodes(netlist, DETECTOR_CHAINS, ["clk_ref", "fb", "up", "dn"])
    return lines + transient_control("detector.txt", saved, 5e-12, DETECTOR_STOP_S), netlist


DIVIDER_CHAINS = [
    Chain("divider", [
        ChainNode("xdiv2.ckp", "xdiv2.ckn", "dividers", coupled=True), ChainNode("d2p", "d2n", "dividers"),
        ChainNode("xq.ckp", "xq.ckn", "dividers", coupled=True), ChainNode("xq.ip", "xq.im", "dividers"),
        ChainNode("xq.cip", "xq.cim", "dividers", coupled=True), ChainNode("xq.co0", group="dividers"),
        ChainNode("xq.w0", group="output"), ChainNode("xq.x0", group="output"), ChainNode("xq.a0", group="output"),
        ChainNode("xq.bb0", group="output"), ChainNode("xq.p10", group="output"),
        ChainNode("xq.p20", group="output"), ChainNode("clk0", group="output")], 1, OUTPUT_HZ),
]
BIAS_LINES = ("ib_div2", "ib_qdiv", "xq.vbt")
BIAS_STEP_A = 2e-6
BIAS_STEPS_S = (22e-9, 30e-9, 38e-9)
DIVIDER_STOP_S = 46e-9


def qdiv_nets(netlist):
    nets = []
    for port in netlist.ports["qdiv"]:
        found = re.fullmatch(r"t[rf](0|90|180|270)_(\d)", port)
        if found:
            nets.append("tie_hi" if (MID_CODE >> int(found.group(2))) & 1 else "tie_lo")
        elif port in ("inp", "inn"):
            nets.append({"inp": "d2p", "inn": "d2n"}[port])
        elif port == "ibias":
            nets.append("ib_qdiv")
        elif port == "vss":
            nets.append("0")
        else:
            nets.append(port)
    return nets


def divider_deck(where, netlist, band, vlock_v):
    netlist = netlist.fresh()
    lines = header_lines(where, "dividers and output buffers driven by the oscillator")
    lines += [
        "vsup vdd 0 {vdd}",
        *bias_lines(netlist),
        *oscillator_lines(netlist, band, vlock_v, ibias="ib_vco"),
        netlist.instance("xdiv2", "cml_div2", ["outp", "outn", "d2p", "d2n", "ib_div2", "vdd", "0"]),
        "* Kick the divider too, because its symmetric latches would rest at their balance point.",
        "ikickdiv d2n d2p pulse(0 100u 0 50p 50p 250p 1)",
        netlist.instance("xq", "qdiv", qdiv_nets(netlist)),
        netlist.instance("xfb", "tspc_div8", ["ck400", "fb", "vdd", "0"]),
        "* wire loads between the blocks, and the clock tree",
        netlist.element("cw_d2p d2p 0 15f"),
        netlist.element("cw_d2n d2n 0 15f"),
        netlist.element("cw_ck400 ck400 0 10f"),
        netlist.element("cw_fb fb 0 15f"),
        *[netlist.element(f"cload{phase} clk{phase} 0 {LOAD_F:.3e}") for phase in (0, 90, 180, 270)],
        "xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "* steps of current into the bias lines, one after another once the chain's edge is taken",
        *[f"istep{index} 0 {node} pwl(0 0 {start:.4e} 0 {start + 1e-10:.4e} {BIAS_STEP_A:g})"
          for index, (node, start) in enumerate(zip(BIAS_LINES, BIAS_STEPS_S))],
    ]
    saved = saved_nodes(netlist, DIVIDER_CHAINS, ["clk0", "ck400", "outp", "outn", *BIAS_LINES])
    return lines + transient_control("divider.txt", saved, 3e-12, DIVIDER_STOP_S), netlist


def bias_line_deck(where, netlist, levels):
    """The dividers' bias lines held at their levels in oscillation, for their short-circuit noise."""
    netlist = netlist.fresh()
    lines = header_lines(where, "divider bias lines")
    lines += [
        "vsup vdd 0 {vdd}",
        *bias_lines(netlist),
        "xlcp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
        "xlvco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58",
        "* the dividers at rest, their inputs at the tank's level",
        "vtank tank 0 dc 1.0",
        netlist.instance("xdiv2", "cml_div2", ["tank", "tank", "d2p", "d2n", "ib_div2", "vdd", "0"]),
        netlist.instance("xq", "qdiv", qdiv_nets(netlist)),
    ]
    for index, node in enumerate(BIAS_LINES):
        lines += [f"vline{index} {node} 0 dc {levels[node]:.5f}", f"hline{index} line{index} 0 vline{index} 1"]
    lines += [
        "vdummy dummy 0 dc 0 ac 1",
        "rdummy dummy 0 1k",
        *control_lines(),
    ]
    for index in range(len(BIAS_LINES)):
        lines += noise_lines(f"line{index}", f"line_{index}.txt")
    lines.append(".endc")
    return lines


@dataclass
class BiasLine:
    node: str
    shared_s_a: float
    output_s_a: float
    density: np.ndarray


def delays(wave, name, tank, half):
    """Delay of each rising edge of a clock after the tank's rising edge before it.

    The delays are unwrapped around their median, so an edge that lands just
    across a tank edge keeps its delay instead of gaining a whole tank period.
    """
    edges = crossings(wave.time, wave[name], half, "rising", min_edges=8)
    edges = edges[edges > tank[0]]
    period = float(np.median(np.diff(tank)))
    raw = edges - tank[np.searchsorted(tank, edges) - 1]
    middle = float(np.median(raw))
    return edges, middle + (raw - middle + period / 2) % period - period / 2


def bias_line_noise(where, netlist, wave, folder):
    """Delay per ampere on each bias line, from the steps, and each line's noise current.

    Each step's delay is read against the tank's own edges, so the run needs
    no twin without the steps.
    """
    half = where.vdd / 2
    tank = differential_crossings(wave.time, wave["outp"], wave["outn"], "rising", min_edges=20)
    sensitivity = {}
    bounds = [BIAS_STEPS_S[0] - 8e-9, *BIAS_STEPS_S, DIVIDER_STOP_S]
    for name in ("clk0", "ck400"):
        edges, delay = delays(wave, name, tank, half)
        settled = []
        for index in range(len(bounds) - 1):
            inside = np.flatnonzero((edges > bounds[index]) & (edges <= bounds[index + 1]))
            if len(inside) < 3:
                raise BenchError(f"fewer than three {name} edges between {bounds[index] * 1e9:.1f} and "
                                 f"{bounds[index + 1] * 1e9:.1f} ns")
            # Average two successive edges, because the feedback divider's first stage loads
            # ck400 differently on alternate edges.
            last = delay[inside[-2:]].mean()
            before = delay[inside[-3:-1]].mean()
            if abs(last - before) > 0.1 * abs(last - (settled[-1] if settled else last)) + 20e-15:
                spice.log(f"{name} delay still moves before {bounds[index + 1] * 1e9:.0f} ns: "
                          f"{before * 1e12:.3f} then {last * 1e12:.3f} ps")
            settled.append(last)
        sensitivity[name] = np.diff(settled) / BIAS_STEP_A
    window = (wave.time > BIAS_STEPS_S[0] - 5e-9) & (wave.time < BIAS_STEPS_S[0])
    levels = {node: float(np.mean(wave[node][window])) for node in BIAS_LINES}
    spice.run(bias_line_deck(where, netlist, levels), "bias_lines", folder)
    lines = []
    for index, node in enumerate(BIAS_LINES):
        table = measure.read_spectra(folder / f"line_{index}.txt", require=("onoise_spectrum",))
        density = measure.log_interpolate(table.frequency, table["onoise_spectrum"] ** 2, OFFSETS_HZ)
        shared, total = sensitivity["ck400"][index], sensitivity["clk0"][index]
        spice.log(f"bias line {node}: clk0 {total * 1e6:+.3f} ps/uA, ck400 {shared * 1e6:+.3f} ps/uA")
        lines.append(BiasLine(node, shared, total - shared, density))
    return lines


FEEDBACK_CHAINS = [
    Chain("feedback", [ChainNode(f"xfb.{name}", group="feedback") for name in
                       ("b1", "q1b", "ck2", "b2", "q2b", "ck3", "b3", "q3b", "fbb")]
          + [ChainNode("fb", group="feedback")], 1, REF_HZ),
]
FEEDBACK_STOP_S = 45e-9


def feedback_deck(where, netlist):
    netlist = netlist.fresh()
    lines = header_lines(where, "feedback divider")
    lines += [
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "* ck400 from a kit buffer in place of the converter's tap",
        "vck cksrc 0 pulse(0 {vdd} 0.3n 100p 100p 1.15n 2.5n)",
        "xckbuf cksrc 0 0 vdd vdd ck400 sky130_fd_sc_hd__buf_2",
        netlist.element("cw_ck400 ck400 0 10f"),
        netlist.instance("xfb", "tspc_div8", ["ck400", "fb", "vdd", "0"]),
        netlist.element("cw_fb fb 0 15f"),
        "* the detector's fb input as the load",
        netlist.instance("xpfd", "pfd", ["tie_lo", "fb", "up", "upb", "dn", "dnb", "lock_err", "vdd", "0"]),
    ]
    saved = saved_nodes(netlist, FEEDBACK_CHAINS, ["ck400", "fb"])
    return lines + transient_control("feedback.txt", saved, 5e-12, FEEDBACK_STOP_S), netlist


def pulse_width(time_s, value_v, level_v, after_s):
    rising = crossings(time_s, value_v, level_v, "rising")
    falling = crossings(time_s, value_v, level_v, "falling")
    start = rising[rising > after_s]
    if not len(start):
        raise BenchError("no pulse after the last reference edge")
    end = falling[falling > start[0]]
    if not len(end):
        raise BenchError("a pulse does not end before the run stops")
    return float(end[0] - start[0])


def detector_noise(where, netlist, vlock_v):
    folder = where.folder / "detector"
    lines, netlist = detector_deck(where, netlist, vlock_v)
    spice.run(lines, "detector", folder)
    wave = read_wrdata(folder / "detector.txt")
    half = where.vdd / 2
    ref = crossings(wave.time, wave["clk_ref"], half, "rising", min_edges=2)
    fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=2)
    last = ref[-1]
    up = pulse_width(wave.time, wave["up"], half, last - 1e-9)
    down = pulse_width(wave.time, wave["dn"], half, last - 1e-9)
    offset = float(fb[np.argmin(np.abs(fb - last))] - last)
    spice.log(f"detector: up {up * 1e12:.0f} ps, dn {down * 1e12:.0f} ps, fb {offset * 1e12:+.0f} ps from ref")
    totals = chain_jitter(where, netlist, "detector_copies", wave, DETECTOR_CHAINS, last + 1.5e-9, 300e-12,
                          10e-9)
    return totals, (up + down) / 2, offset


def divider_noise(where, netlist, lock):
    folder = where.folder / "divider"
    lines, netlist = divider_deck(where, netlist, lock.band, lock.vtune_v)
    spice.run(lines, "divider", folder)
    wave = read_wrdata(folder / "divider.txt")
    edges = crossings(wave.time, wave["clk0"], where.vdd / 2, "rising", min_edges=4)
    edges = edges[edges < BIAS_STEPS_S[0]]
    period = float(np.median(np.diff(edges[-4:])))
    spice.log(f"divider: clk0 at {1 / period / 1e6:.2f} MHz")
    totals = chain_jitter(where, netlist, "divider_copies", wave, DIVIDER_CHAINS, edges[-1] + 10e-12, 300e-12,
                          2 * period)
    return totals, bias_line_noise(where, netlist, wave, folder)


def feedback_noise(where, netlist):
    """Edge jitter of the feedback divider, and its delay from the clocking ck400 edge to fb."""
    folder = where.folder / "feedback"
    lines, netlist = feedback_deck(where, netlist)
    spice.run(lines, "feedback", folder)
    wave = read_wrdata(folder / "feedback.txt", require=("ck400", "fb"))
    half = where.vdd / 2
    edges = crossings(wave.time, wave["fb"], half, "rising", min_edges=2)
    delay = clocked_delay(crossings(wave.time, wave["ck400"], half, "rising", min_edges=8), edges)
    totals = chain_jitter(where, netlist, "feedback_copies", wave, FEEDBACK_CHAINS, edges[-1] + 10e-12, 500e-12,
                          10e-9)
    return totals, delay


# the estimate

SOURCES = ("oscillator", "pump", "detector", "filter", "reference", "bias", "feedback", "dividers", "output")


def chain_density(totals, group, loop, transfer):
    density = np.zeros(len(OFFSETS_HZ))
    for (_, name), (variance, slow, edge_hz) in totals.items():
        if name == group:
            density = density + model.white_edges(variance, edge_hz, OFFSETS_HZ) + slow
    return transfer(loop, OFFSETS_HZ, density)


def all_pass(loop, f_hz, density):
    return density


def plot(path, densities, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    total = sum(densities.values())
    for name, density in densities.items():
        axes.semilogx(OFFSETS_HZ, model.single_sideband_dbc(density, OUTPUT_HZ), linewidth=1, label=name)
    axes.semilogx(OFFSETS_HZ, model.single_sideband_dbc(total, OUTPUT_HZ), color="black", linewidth=2,
                  label="total")
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) at the 400 MHz outputs (dBc/Hz)")
    axes.set_ylim(bottom=max(axes.get_ylim()[0], -200))
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def source_parts(loop, rates, pump, duty, filter_spectra, detector, feedback, dividers, bias_lines_found):
    """Output time density (s^2/Hz at OFFSETS_HZ) of every source, each in its parts."""
    omega = 2 * np.pi * OFFSETS_HZ

    def gated(on, off):
        return (measure.gated_density(pump.frequency, on, duty, PUMP_WHITE_HZ)
                + measure.gated_density(pump.frequency, off, 1 - duty, PUMP_WHITE_HZ))

    def through_pump(density):
        return model.output_time(loop, "pump", OFFSETS_HZ,
                                 measure.log_interpolate(pump.frequency, density, OFFSETS_HZ))

    def through_oscillator(rate):
        return model.output_time(loop, "vco", OFFSETS_HZ, rate / omega ** 2)

    pump_bias = gated(np.clip(pump.on - pump.on_quiet, 0, None), np.clip(pump.off - pump.off_quiet, 0, None))
    filter_density = measure.log_interpolate(filter_spectra.frequency, filter_spectra["onoise_spectrum"] ** 2,
                                             OFFSETS_HZ)
    high_pass = loop.vco_to_output(OFFSETS_HZ)
    lines_density = sum(np.abs(line.shared_s_a * high_pass + line.output_s_a) ** 2 * line.density
                        for line in bias_lines_found)
    return {
        "oscillator": {name: through_oscillator(rate) for name, rate in rates.items() if name != "bias"},
        "pump": {"pump": through_pump(gated(pump.on_quiet, pump.off_quiet))},
        "detector": {"detector": chain_density(detector, "detector", loop, model.detector_time)},
        "filter": {"filter": model.output_time(loop, "vtune", OFFSETS_HZ, filter_density)},
        "reference": {"reference": chain_density(detector, "reference", loop, model.detector_time)},
        "bias": {"through the tail": through_oscillator(rates["bias"]), "through the pump": through_pump(pump_bias)},
        "feedback": {"feedback": chain_density(feedback, "feedback", loop, model.detector_time)},
        "dividers": {"dividers": chain_density(dividers, "dividers", loop, model.divider_time),
                     "bias lines": lines_density},
        "output": {"output": chain_density(dividers, "output", loop, all_pass)},
    }


def band_jitter(density):
    return float(np.sqrt(model.integrate(OFFSETS_HZ, density, *BAND_HZ)))


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    started = time.time()
    try:
        where = spice.corner()
        netlist = Netlist.read(where)

        # find the lock point
        vpreset = tap_levels(where)[SEARCH_CODE]
        lock = lock_point(where, vpreset)
        spice.log(f"lock point: band {lock.band} at {lock.vtune_v:.4f} V, Kvco {lock.kvco_hz_v / 1e6:.2f} MHz/V "
                  f"({lock.runs} tuning runs)")

        # measure the oscillator's sensitivity and its sources
        core, structure = oscillator_structure(netlist)
        osc = oscillator_isf(where, netlist, lock, structure)
        spice.log(f"kicks: {osc.frequency_hz / 1e9:.5f} GHz, amplitude recovery {osc.amplitude_tau_s * 1e12:.0f} ps, "
                  f"fit residual {osc.residual_s * 1e15:.2f} fs, vtune settles in {osc.vtune_tau_s * 1e9:.2f} ns")
        levels = level_sensitivity(where, netlist, lock, osc, structure, lock.kvco_hz_v)
        rates, corner = oscillator_noise(where, netlist, lock, osc, core, structure, levels)

        # measure the filter with the varactor's load
        values = filter_values(where)
        varactor = osc.vtune_tau_s / values["r3_ohm"] - values["c3_f"]
        if varactor <= 0:
            raise BenchError(f"vtune settles in {osc.vtune_tau_s * 1e9:.2f} ns, less than R3 and C3 alone give")
        if abs(osc.vtune_tau_s / values["r3_ohm"] / osc.vtune_capacitance_f - 1) > CHECK_TOLERANCE:
            raise BenchError(f"vtune's decay gives {osc.vtune_tau_s / values['r3_ohm'] * 1e12:.3f} pF with R3, "
                             f"its step {osc.vtune_capacitance_f * 1e12:.3f} pF")
        filter_spectra, filter_f, filter_z = filter_noise(where, netlist, varactor)

        # measure the pump and the switching chains
        pump = pump_noise(where, netlist, lock.vtune_v)
        detector, width, offset = detector_noise(where, netlist, lock.vtune_v)
        dividers, bias_lines_found = divider_noise(where, netlist, lock)
        feedback, delay = feedback_noise(where, netlist)

        # build the loop from the corner's figures
        errors, charges = model.dc_pump(pump.up_a, pump.down_a)
        params = loop_params(dict(
            f_ref_hz=REF_HZ, ratio=RATIO, i_up_a=pump.up_a, i_dn_a=pump.down_a, reset_s=width,
            pump_error_s=list(errors), pump_charge_c=list(charges), **values, varactor_f=varactor,
            kvco_hz_v=lock.kvco_hz_v, lock_v=lock.vtune_v, divider_delay_s=delay), f"lock point in band {lock.band}")
        loop = Loop(params)
        mismatch = np.max(np.abs(loop.impedance(filter_f) - filter_z) / np.abs(filter_z))
        if mismatch > 0.02:
            raise BenchError(f"the loop's filter differs from the simulated filter by {mismatch * 100:.1f}%")
        bandwidth = loop.figures().bandwidth_hz
        spice.log(f"loop: {loop.pump_gain_a * 1e6:.1f} uA, R2 {params.r2_ohm / 1e3:.2f} kohm, "
                  f"C1 {params.c1_f * 1e12:.2f} pF, C2 {params.c2_f * 1e12:.3f} pF, R3 {params.r3_ohm / 1e3:.2f} kohm, "
                  f"C3 {params.c3_f * 1e12:.3f} pF and {varactor * 1e12:.3f} pF of varactor, "
                  f"divider delay {delay * 1e12:.1f} ps, {bandwidth / 1e6:.3f} MHz")

        # refer every source to the outputs and integrate
        parts = source_parts(loop, rates, pump, width * REF_HZ, filter_spectra, detector, feedback, dividers,
                             bias_lines_found)
        densities = {name: sum(items.values()) for name, items in parts.items()}
        jitter = {name: band_jitter(density) for name, density in densities.items()}
        total = np.sqrt(sum(value ** 2 for value in jitter.values()))
        for name, items in parts.items():
            if len(items) > 1:
                spice.log(f"{name}: " + ", ".join(f"{part} {band_jitter(density) * 1e15:.1f} fs"
                                                   for part, density in items.items()))
        part_jitter = {f"{name}_{re.sub(r'[^a-z0-9]+', '_', part.lower())}": band_jitter(density)
                       for name, items in parts.items() if len(items) > 1 for part, density in items.items()}

        # summarise the free-running oscillator
        omega = 2 * np.pi * OFFSETS_HZ
        free_running = sum(rate for name, rate in rates.items() if name != "bias") / omega ** 2
        vco_1m = float(10 * np.log10(measure.log_interpolate(OFFSETS_HZ, free_running, [1e6])[0] / 2))
        grid = np.arange(256) / 256
        differential = (measure.fourier_value(osc.tank, grid)
                        - measure.fourier_value(measure.shifted(osc.tank, 0.5), grid))
        gamma_rms = float(np.sqrt(np.mean(differential ** 2))) * osc.charge_c
        plot(where.folder / "phase_noise.png", densities,
             f"Phase noise by source at {where.name}, estimate (schematic, .noise and ISF through the loop)")
    except (spice.SpiceError, WaveformError, EdgeError, TuningError, NetlistError, measure.NoiseError,
            ModelError, ParameterError, BenchError) as error:
        spice.fail(str(error))

    spice.figure("jitter_ps", total * 1e12, "{:.4f}")
    for name in SOURCES:
        spice.figure(f"jitter_{name}_ps", jitter[name] * 1e12, "{:.4f}")
    for name, value in part_jitter.items():
        spice.figure(f"jitter_{name}_ps", value * 1e12, "{:.4f}")
    for level, value in levels.items():
        spice.figure(f"kvco_{level}_mhz_v", value / 1e6, "{:.2f}")
    if corner is not None:
        spice.figure("tail_filter_khz", corner / 1e3, "{:.2f}")
    spice.figure("lock_band", lock.band, "{:d}")
    spice.figure("lock_vtune_v", lock.vtune_v, "{:.4f}")
    spice.figure("kvco_mhz_v", lock.kvco_hz_v / 1e6, "{:.2f}")
    spice.figure("icp_ua", loop.pump_gain_a * 1e6, "{:.1f}")
    spice.figure("varactor_pf", varactor * 1e12, "{:.3f}")
    spice.figure("loop_bandwidth_mhz", bandwidth / 1e6, "{:.3f}")
    spice.figure("pump_on_ps", width * 1e12, "{:.1f}")
    spice.figure("fb_offset_ps", offset * 1e12, "{:.1f}")
    spice.figure("isf_frequency_ghz", osc.frequency_hz / 1e9, "{:.5f}")
    spice.figure("isf_residual_fs", osc.residual_s * 1e15, "{:.3f}")
    spice.figure("tail_check_pct", osc.check_error * 100, "{:.1f}")
    spice.figure("gamma_rms", gamma_rms, "{:.4f}")
    spice.figure("vco_l1m_dbc", vco_1m, "{:.1f}")
    spice.figure("runtime_s", time.time() - started, "{:.0f}")


if __name__ == "__main__":
    main()
