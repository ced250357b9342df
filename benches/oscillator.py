"""Oscillator deck and tuning runs"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from benches import spice
from measure.edges import EdgeError, differential_crossings, frequency_hz
from measure.netlist import NetlistError, subcircuits
from measure.tuning import Stress, TuningError, TuningTable, devices, largest_stress, stress_pairs
from measure.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent

BANDS = tuple(range(16))
VOLTAGES = (0.35, 0.60, 0.85, 1.10, 1.35)

# transient and measurement window
STOP_S = 38e-9
STEP_S = 8e-12
SETTLE_S = 18e-9
CYCLES = 24

# Stand-in for the divider's clock inputs when the netlist holds no cml_div2
STAND_IN_LOAD_UM = 3.8
# Stand-in for the quadrature latches on the divider's outputs
DIVIDER_LOAD_UM = 3.1

# start-up from a supply ramp, without a kick
RAMP_S = 100e-9
IMBALANCE_V = 1e-3

# the oscillator's ports, in order, as the benches connect them
DUT_NODES = ("outp", "outn", "vtune", "band0", "band1", "band2", "band3", "ibias", "vdd", "0")


@dataclass
class Run:
    band: int
    vtune_v: float
    name: str
    supply_offset_v: float = 0.0
    bias_offset_v: float = 0.0
    stress: bool = False


@dataclass
class Tuning:
    frequency_hz: np.ndarray
    table: TuningTable | None
    power_w: np.ndarray
    swing_v: np.ndarray
    common_mode_v: np.ndarray
    drift: np.ndarray
    division: np.ndarray
    divider: bool
    stress: Stress | None = None


@dataclass
class Layout:
    """The oscillator's devices, as the corner's netlist holds them, and the vector of each net."""
    found: list
    vectors: dict = field(default_factory=dict)

    def probes(self):
        return " ".join(sorted({vector for vector in self.vectors.values() if vector}))

    def traces(self, wave):
        length = len(wave.time)
        return {net: (wave[vector] if vector else np.zeros(length)) for net, vector in self.vectors.items()}


def header_text(where, temp_c=None):
    """The corner's header, with its temperature replaced when temp_c is given."""
    text = where.header.read_text()
    if temp_c is None:
        return text
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise spice.SpiceError(f"{where.header}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temp_c:g}"
    return "\n".join(lines)


def has_divider(where):
    return re.search(r"^\s*\.subckt\s+cml_div2\s", where.netlist.read_text(), re.IGNORECASE | re.MULTILINE) is not None


def layout(where, cell="vco"):
    """The cell's kit devices and, for each of their nets, the vector that the bench deck gives it."""
    text = where.netlist.read_text()
    ports = re.search(rf"^\s*\.subckt\s+{cell}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if ports is None:
        raise spice.SpiceError(f"{where.netlist}: no subcircuit {cell}")
    names = [name.lower() for name in ports.group(1).split() if "=" not in name]
    if len(names) != len(DUT_NODES):
        raise spice.SpiceError(f"{cell} has ports {names}, the bench connects {len(DUT_NODES)}")
    try:
        found = devices(subcircuits(text)[cell])
    except (NetlistError, KeyError, TuningError) as error:
        raise spice.SpiceError(f"{where.netlist}: {error}") from error
    outside = dict(zip(names, DUT_NODES))
    vectors = {}
    for _, _, first, second in stress_pairs(found):
        for net in (first, second):
            node = outside.get(net, f"xdut.{net}")
            vectors[net] = None if node == "0" else f"v({node})"
    return Layout(found, vectors)


def circuit(where, temp_c=None, startup=False, extra=()):
    """Deck lines up to the control block: the oscillator, coil, divider load and sources."""
    divider = has_divider(where)
    ramp = f"pwl(0 0 {RAMP_S:.4g} {{vdd}})"
    lines = [
        "* oscillator tuning",
        header_text(where, temp_c),
        f".include {where.netlist}",
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        ".param bit0=0 bit1=0 bit2=0 bit3=0 vt=0.85 dsupply=0 dbias=0",
        "",
        "* supplies, one for the oscillator and one for its bias",
        f"vsup vdd 0 {ramp if startup else '{vdd+dsupply}'}",
        f"vbias vddb 0 {ramp if startup else '{vdd+dbias}'}",
        f"vlogic vddl 0 {ramp if startup else '{vdd}'}",
        f"vdivider vddd 0 {ramp if startup else '{vdd}'}",
        "",
        "* oscillator and coil",
        "xcoil outp outn 0 coil",
        f"xdut {' '.join(DUT_NODES)} vco",
        "",
        "* bias current, 50 uA at tt from a res_high_po to vdd as the bias block gives it",
        "xribias vddb ibias 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        "",
        "* control voltage through 2.3 kOhm and the loop filter's last capacitor (0.5 pF)",
        "vtsource vts 0 {vt}",
        "xrtune vts vtune 0 sky130_fd_pr__res_high_po w=0.35 l=1.5",
        "xctune vtune 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6",
        "",
        "* band bits through kit buffers",
    ]
    for bit in range(4):
        level = f"pwl(0 0 {RAMP_S:.4g} {{bit{bit}*vdd}})" if startup else f"{{bit{bit}*vdd}}"
        lines.append(f"vbit{bit} bitin{bit} 0 {level}")
        lines.append(f"xbuf{bit} bitin{bit} 0 0 vddl vddl band{bit} sky130_fd_sc_hd__buf_2")
    lines.append("")
    if divider:
        lines += [
            "* divider load, its outputs on a stand-in for the quadrature latches (about 20 fF)",
            "xdivider outp outn divp divn ibdiv vddd 0 cml_div2",
            "xribdiv vddd ibdiv 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
            f"xcdivp divp 0 sky130_fd_pr__cap_mim_m3_1 w={DIVIDER_LOAD_UM} l={DIVIDER_LOAD_UM}",
            f"xcdivn divn 0 sky130_fd_pr__cap_mim_m3_1 w={DIVIDER_LOAD_UM} l={DIVIDER_LOAD_UM}",
        ]
        if not startup:
            lines += [
                "* Kick the divider's latches too; the symmetric pair would rest at its balance point.",
                "ikickdiv divn divp pulse(0 100u 0 50p 50p 250p 1)",
            ]
    else:
        lines += [
            "* stand-in for the divider's clock inputs, about 30 fF a side",
            f"xcloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w={STAND_IN_LOAD_UM} l={STAND_IN_LOAD_UM}",
            f"xcloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w={STAND_IN_LOAD_UM} l={STAND_IN_LOAD_UM}",
        ]
    lines.append("")
    if startup:
        lines += [
            "* Start from rest with the supplies at 0 V and 1 mV across the tank, and no kick.",
            f".ic v(outp)={IMBALANCE_V / 2:g} v(outn)={-IMBALANCE_V / 2:g}",
        ]
    else:
        lines += [
            "* Kick the symmetric pair with 0.3 pC across the tank; it is open from 0.4 ns on.",
            "* An .ic imbalance would move the tank's common mode and leave the varactor bias settling.",
            "ikick outn outp pulse(0 1m 0 50p 50p 250p 1)",
        ]
    lines += list(extra)
    lines += [".options method=trap", ""]
    return lines, divider


def deck(where, runs, temp_c=None, place=None, startup=False, stop_s=STOP_S):
    """Lines of one deck that simulates every Run in turn."""
    lines, divider = circuit(where, temp_c, startup)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    probes = "v(outp) v(outn) i(vsup) i(vbias)" + (" v(divp) v(divn)" if divider else "")
    for run in runs:
        bits = [(run.band >> bit) & 1 for bit in range(4)]
        lines += [f"alterparam bit{bit}={value}" for bit, value in enumerate(bits)]
        lines += [
            f"alterparam vt={run.vtune_v:.4f}",
            f"alterparam dsupply={run.supply_offset_v:.4f}",
            f"alterparam dbias={run.bias_offset_v:.4f}",
            "reset",
            f"tran {STEP_S:.3g} {stop_s:.3g} 0 {STEP_S:.3g}" + (" uic" if startup else ""),
        ]
        extra = place.probes() if (place is not None and run.stress) else ""
        named = probes + "".join(f" {vector}" for vector in extra.split() if vector not in probes.split())
        lines += [f"wrdata {run.name} {named}", "destroy all"]
    lines += [".endc"]
    return lines, divider


def measure_run(path, vdd, divider=False, settle_s=SETTLE_S):
    """Frequency, power, swing, common mode, drift and division ratio of one run's waveform.

    The ratio is the tank's frequency over the divider output's on the same
    window. It is 0 when the output has too few edges or irregular periods
    there, and NaN without a divider.
    """
    needed = ("outp", "outn", "i(vsup)", "i(vbias)") + (("divp", "divn") if divider else ())
    wave = read_wrdata(path, require=needed)
    time_s = wave.time
    edges = differential_crossings(time_s, wave["outp"], wave["outn"], "rising", min_edges=CYCLES + 1)
    frequency = frequency_hz(edges, start_s=settle_s, cycles=CYCLES)

    # measure over the same whole cycles
    first = edges[np.searchsorted(edges, settle_s)]
    last = edges[np.searchsorted(edges, settle_s) + CYCLES]
    inside = (time_s >= first) & (time_s <= last)
    span = last - first

    def mean(values):
        return np.trapezoid(values[inside], time_s[inside]) / span

    current = -(wave["i(vsup)"] + wave["i(vbias)"])
    difference = wave["outp"] - wave["outn"]
    half = CYCLES // 2
    early = frequency_hz(edges, start_s=settle_s, cycles=half)
    late = frequency_hz(edges, start_s=edges[np.searchsorted(edges, settle_s) + half], cycles=half)

    # check the divider's output over the same window
    ratio = np.nan
    if divider:
        try:
            divided = differential_crossings(time_s, wave["divp"], wave["divn"], "rising", min_edges=2)
            ratio = frequency / frequency_hz(divided, start_s=first, stop_s=last)
        except EdgeError:
            ratio = 0.0
    return (
        frequency,
        vdd * mean(current),
        (difference[inside].max() - difference[inside].min()) / 2,
        mean((wave["outp"] + wave["outn"]) / 2),
        (late - early) / frequency,
        ratio,
    )


def run_stress(path, place):
    wave = read_wrdata(path)
    return largest_stress(place.traces(wave), stress_pairs(place.found))


def simulate(where, bands=BANDS, voltages=VOLTAGES, folder=None, temp_c=None, name="vco_tuning", stress_bands=()):
    """Simulate every band at every control voltage at the corner `where` (one ngspice run).

    temp_c replaces the corner's temperature. Runs of the bands in stress_bands
    record every device net, and the Tuning then holds the largest voltage
    across a thin-oxide device in them. Returns a Tuning, whose table is None
    for a single voltage. Raises SpiceError or TuningError when a run or a
    measurement fails.
    """
    folder = Path(folder or where.folder)
    folder.mkdir(parents=True, exist_ok=True)
    place = layout(where) if stress_bands else None
    runs = []
    for band in bands:
        for index, vtune in enumerate(voltages):
            runs.append(Run(band, vtune, f"{name}_b{band:02d}_v{index}.txt", stress=band in stress_bands))
    for run in runs:
        (folder / run.name).unlink(missing_ok=True)

    lines, divider = deck(where, runs, temp_c, place)
    spice.log(f"{name}: {len(runs)} runs of {STOP_S * 1e9:.0f} ns, divider {'cml_div2' if divider else 'stand-in'}")
    spice.run(lines, name, folder)

    shape = (len(bands), len(voltages))
    results = np.zeros((6,) + shape)
    worst = None
    for band_index, band in enumerate(bands):
        for index in range(len(voltages)):
            run = runs[band_index * len(voltages) + index]
            try:
                results[:, band_index, index] = measure_run(folder / run.name, where.vdd, divider)
                if run.stress:
                    found = run_stress(folder / run.name, place)
                    worst = found if worst is None or found.volts > worst.volts else worst
            except (WaveformError, EdgeError) as error:
                raise TuningError(f"band {band} at {voltages[index]} V: {error}") from error
    table = TuningTable(voltages, results[0], bands) if len(voltages) > 1 else None
    return Tuning(results[0], table, results[1], results[2], results[3], results[4], results[5], divider, worst)
