"""Block decks of the loop model"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import oscillator, spice
from measure.edges import EdgeError, crossings, differential_crossings
from measure.tuning import TuningError
from measure.waveform import read_wrdata
from model.params import dumps, loop_params

ROOT = Path(__file__).resolve().parent.parent

RATIO = 32
LOCK_HZ = (1.56e9, 1.60e9, 1.64e9)
CENTRE_V = 0.85
REACH_V = (0.35, 0.6, 1.1, 1.35)
KVCO_STEP_V = 0.05

# pump transient
PUMP_ERRORS_S = (-1e-9, -100e-12, -40e-12, 0.0, 40e-12, 100e-12, 1e-9)
PUMP_STEP_S = 4e-12
REF_START_S = 4e-9

# varactor charge runs
VARACTOR_STEP_V = 0.025
VARACTOR_AT_S = 16e-9
VARACTOR_STOP_S = 52e-9
VARACTOR_WINDOW_S = 6e-9

BIAS_LOADS = ("ib_vco", "ib_div2", "ib_qdiv", "ib_comp")
START_CODE = 3


@dataclass
class LockPoint:
    f_hz: float
    band: int
    lock_v: float
    kvco_hz_v: float


@dataclass
class PumpCharge:
    error_s: tuple
    charge_c: tuple
    reset_s: float


# shared deck pieces

def bias_lines(netlist_text):
    """The bias block, wired by its port names, with a diode load on every output but ib_cp."""
    found = re.search(r"^\s*\.subckt\s+bias\s+(.*?)$((?:\n\s*\+.*$)*)", netlist_text, re.IGNORECASE | re.MULTILINE)
    if found is None:
        raise spice.SpiceError("the netlist holds no subcircuit bias")
    ports = (found.group(1) + " " + found.group(2).replace("+", " ")).split()
    nets = []
    for port in ports:
        key = port.lower()
        start = re.fullmatch(r"start_?(\d)", key)
        if key == "en":
            nets.append("tie_hi")
        elif key == "ib_cp":
            nets.append("ibias")
        elif key in BIAS_LOADS or key in ("vpreset", "vdd"):
            nets.append(key)
        elif key == "vss":
            nets.append("0")
        elif start:
            nets.append("tie_hi" if (START_CODE >> int(start.group(1))) & 1 else "tie_lo")
        else:
            raise spice.SpiceError(f"bias port {port} has no net in the model bench")
    lines = ["xbias " + " ".join(nets) + " bias"]
    for load in BIAS_LOADS:
        if load in nets:
            lines.append(f"xl{load} {load} {load} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 "
                         "pd=20.58 ps=20.58")
    return lines


def supply_lines():
    return [
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
    ]


# filter

def filter_values(where):
    """R2, C1, C2, R3 and C3 of the lpf cell from its port admittances at the corner."""
    lines = [
        "* filter element values",
        *spice.preamble(where),
        "xlpf vcp vtune 0 lpf",
        "vcp vcp 0 dc 0 ac 1",
        "vtie vtune 0 dc 0 ac 0",
        ".control",
        "set num_threads=1",
        "* R3 alone carries dc from vcp to vtune",
        "dc vcp 0.1 0.1 0.1",
        "let r3 = 0.1 / i(vtie)",
        "set r3 = \"$&r3\"",
        "* C1 + C2 at 1 kHz with R3 taken out",
        "ac lin 1 1k 1k",
        "let ctotal = imag(-i(vcp) - 1/$r3) / (2*pi*frequency)",
        "set ctotal = \"$&ctotal\"",
        "* R2 and C2 at 300 MHz, where C1 is nearly a short",
        "ac lin 1 300meg 300meg",
        "let omega = 2*pi*frequency",
        "let yhigh = -i(vcp) - 1/$r3",
        "let r2 = 1 / real(yhigh)",
        "let c2 = (imag(yhigh) - 1/(omega*r2*r2*$ctotal)) / omega",
        "set r2 = \"$&r2\"",
        "set c2 = \"$&c2\"",
        "* C3 from vtune with vcp shorted",
        "alter vcp ac = 0",
        "alter vtie ac = 1",
        "ac lin 1 1k 1k",
        "let c3 = imag(-i(vtie)) / (2*pi*frequency)",
        "set c3 = \"$&c3\"",
        "let c1 = $ctotal - $c2",
        "echo r2_ohm = $r2",
        "echo c1_f = $&c1",
        "echo c2_f = $c2",
        "echo r3_ohm = $r3",
        "echo c3_f = $c3",
        ".endc",
    ]
    text = spice.run(lines, "model_filter", where.folder)
    values = {name: spice.value(text, name) for name in ("r2_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
    for name, number in values.items():
        if not number > 0:
            raise spice.SpiceError(f"filter element {name} came out as {number}")
    return values


# oscillator

def lock_points(where, targets=LOCK_HZ):
    """Band that band search picks for each lock frequency, its lock voltage and Kvco there."""
    folder = where.folder / "oscillator"
    centre = oscillator.simulate(where, voltages=(CENTRE_V,), folder=folder, name="model_centre").frequency_hz[:, 0]
    chosen = {f: int(np.argmin(np.abs(centre - f))) for f in targets}
    spice.log("bands at 0.85 V: " + ", ".join(f"{f / 1e9:.2f} GHz in band {b}" for f, b in chosen.items()))
    return [lock_point(where, band, f) for f, band in chosen.items()]


def lock_point(where, band, f_hz):
    """Lock voltage of one band for f_hz, and Kvco there from runs either side of it."""
    folder = where.folder / "oscillator"
    voltages = tuple(sorted(REACH_V + (CENTRE_V,)))
    frequencies = oscillator.simulate(where, bands=(band,), voltages=voltages, folder=folder,
                                      name=f"model_reach{band}").frequency_hz[0]
    if np.any(np.diff(frequencies) <= 0):
        raise TuningError(f"band {band} does not rise with vtune: {frequencies}")
    if not frequencies[0] <= f_hz <= frequencies[-1]:
        raise TuningError(f"{f_hz / 1e9:.2f} GHz lies outside band {band} ({frequencies[0] / 1e9:.4f} to "
                          f"{frequencies[-1] / 1e9:.4f} GHz)")
    estimate = float(np.interp(f_hz, frequencies, voltages))
    near = (estimate - KVCO_STEP_V, estimate + KVCO_STEP_V)
    local = oscillator.simulate(where, bands=(band,), voltages=near, folder=folder,
                                name=f"model_kvco{band}_{int(f_hz / 1e7)}").frequency_hz[0]
    kvco = (local[1] - local[0]) / (near[1] - near[0])
    lock_v = near[0] + (f_hz - local[0]) / kvco
    spice.log(f"{f_hz / 1e9:.2f} GHz: band {band}, lock at {lock_v:.4f} V, Kvco {kvco / 1e6:.2f} MHz/V")
    return LockPoint(f_hz, band, float(lock_v), float(kvco))


def varactor_deck(where, runs):
    """The oscillator as the vco bench runs it, vtune stepped through R3's geometry."""
    lines = [
        "* varactor charge at vtune",
        *spice.preamble(where),
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        ".param bit0=0 bit1=0 bit2=0 bit3=0 vt=0.85 dv=0",
        "vsup vdd 0 {vdd}",
        "vbias vddb 0 {vdd}",
        "xcoil outp outn 0 coil",
        "xdut outp outn vtune band0 band1 band2 band3 ibias vdd 0 vco",
        "xribias vddb ibias 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        "* the filter's R3 geometry feeds vtune, so the varactor sees its loop's source",
        f"vtsource vts 0 pwl(0 {{vt}} {VARACTOR_AT_S:.4g} {{vt}} {VARACTOR_AT_S + 200e-12:.4g} {{vt+dv}})",
        "xrtune vts vtune 0 sky130_fd_pr__res_high_po w=0.69 l=9.5",
    ]
    for bit in range(4):
        lines.append(f"vbit{bit} bitin{bit} 0 {{bit{bit}*vdd}}")
        lines.append(f"xbuf{bit} bitin{bit} 0 0 vdd vdd band{bit} sky130_fd_sc_hd__buf_2")
    lines += [
        "xdivider outp outn divp divn ibdiv vdd 0 cml_div2",
        "xribdiv vdd ibdiv 0 sky130_fd_pr__res_high_po w=0.35 l=20.5",
        f"xcdivp divp 0 sky130_fd_pr__cap_mim_m3_1 w={oscillator.DIVIDER_LOAD_UM} l={oscillator.DIVIDER_LOAD_UM}",
        f"xcdivn divn 0 sky130_fd_pr__cap_mim_m3_1 w={oscillator.DIVIDER_LOAD_UM} l={oscillator.DIVIDER_LOAD_UM}",
        "* Kick the tank and the divider, as the vco bench does, or they rest at balance.",
        "ikickdiv divn divp pulse(0 100u 0 50p 50p 250p 1)",
        "ikick outn outp pulse(0 1m 0 50p 50p 250p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for band, vtune, step, name in runs:
        lines += [f"alterparam bit{bit}={(band >> bit) & 1}" for bit in range(4)]
        lines += [
            f"alterparam vt={vtune:.5f}",
            f"alterparam dv={step:.4f}",
            "reset",
            f"tran {oscillator.STEP_S:.3g} {VARACTOR_STOP_S:.3g} 0 {oscillator.STEP_S:.3g}",
            f"wrdata {name} v(outp) v(outn) i(vtsource)",
            "destroy all",
        ]
    lines.append(".endc")
    return lines


def varactor_capacitance(where, points):
    """Capacitance at vtune (F) of the oscillating core at each lock point, from a step's charge.

    The charge into vtune after a step of plus and minus VARACTOR_STEP_V is
    averaged over whole oscillator cycles at the end of the run, where the
    step has settled, and the two runs' difference cancels the ripple and the
    core's own settling.
    """
    runs = []
    for index, point in enumerate(points):
        for sign in (1, -1):
            runs.append((point.band, point.lock_v, sign * VARACTOR_STEP_V, f"varactor{index}_{'up' if sign > 0 else 'down'}.txt"))
    spice.run(varactor_deck(where, runs), "model_varactor", where.folder)

    def charge(name):
        wave = read_wrdata(where.folder / name, require=("outp", "outn", "i(vtsource)"))
        edges = differential_crossings(wave.time, wave["outp"], wave["outn"], "rising", min_edges=20)
        # Current out of the source into vtune is minus i(vtsource) in ngspice.
        return settled_charge(wave.time, -wave["i(vtsource)"], VARACTOR_AT_S - 1e-9,
                              edges[edges >= VARACTOR_STOP_S - VARACTOR_WINDOW_S])

    values = []
    for index, point in enumerate(points):
        capacitance = (charge(f"varactor{index}_up.txt") - charge(f"varactor{index}_down.txt")) / (2 * VARACTOR_STEP_V)
        if not 0.1e-12 < capacitance < 10e-12:
            raise spice.SpiceError(f"varactor load at {point.f_hz / 1e9:.2f} GHz came out as {capacitance:.3g} F")
        values.append(float(capacitance))
    return values


# pump and detector

def pump_dc(where, voltages):
    """DC up and dn currents at each voltage, and the preset path's resistance."""
    lines = [
        "* pump currents and preset path",
        *spice.preamble(where),
        *supply_lines(),
        *bias_lines(where.netlist.read_text()),
        "* up, dn and preset levels from 50 ohm sources through kit inverters",
        "vupa upa 0 dc {vdd}",
        "vupb upbs 0 dc 0",
        "vdna dna 0 dc {vdd}",
        "vdnb dnbs 0 dc 0",
        "vpra pra 0 dc {vdd}",
        *[f"r{name} {name} {name}i 50" for name in ("upa", "upbs", "dna", "dnbs", "pra")],
        "xiup upai 0 0 vdd vdd up sky130_fd_sc_hd__inv_2",
        "xiupb upbsi 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2",
        "xidn dnai 0 0 vdd vdd dn sky130_fd_sc_hd__inv_2",
        "xidnb dnbsi 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2",
        "xipr prai 0 0 vdd vdd preset sky130_fd_sc_hd__inv_2",
        "xcp up upb dn dnb vcp preset vpreset ibias vdd 0 cp",
        "rsense vcp vhold 10",
        "vhold vhold 0 0.85",
        "iforce 0 vcp dc 0",
        ".control",
        "set num_threads=1",
        "op",
        "let supply = v(vdd)",
        "set supply = \"$&supply\"",
    ]
    for index, voltage in enumerate(voltages):
        lines += [
            f"alter vhold dc = {voltage:.5f}",
            "alter @vupa[dc] = 0", "alter @vupb[dc] = $supply",
            "alter @vdna[dc] = $supply", "alter @vdnb[dc] = 0",
            "op",
            "let current = i(vhold)",
            f"echo i_up_{index} = $&current",
            "alter @vupa[dc] = $supply", "alter @vupb[dc] = 0",
            "alter @vdna[dc] = 0", "alter @vdnb[dc] = $supply",
            "op",
            "let current = i(vhold)",
            f"echo i_dn_{index} = $&current",
        ]
    lines += [
        "* preset high and vcp driven by a small current alone",
        "alter @vdna[dc] = $supply", "alter @vdnb[dc] = 0",
        "alter @vpra[dc] = 0",
        "alter rsense resistance = 1e12",
        "alter iforce dc = 10u",
        "op",
        "let v_high = v(vcp)",
        "set v_high = \"$&v_high\"",
        "alter iforce dc = -10u",
        "op",
        "let preset_ohm = ($v_high - v(vcp)) / 20u",
        "echo preset_ohm = $&preset_ohm",
        ".endc",
    ]
    text = spice.run(lines, "model_pump_dc", where.folder)
    up = [spice.value(text, f"i_up_{index}") for index in range(len(voltages))]
    down = [-spice.value(text, f"i_dn_{index}") for index in range(len(voltages))]
    resistance = spice.value(text, "preset_ohm")
    for number in up + down + [resistance]:
        if not number > 0:
            raise spice.SpiceError(f"pump dc run gave {up} A up, {down} A down and {resistance} ohm of preset")
    return up, down, resistance


def pump_charge(where, lock_v, varactor_f, tag):
    """Charge per cycle into the filter at each phase error, and the detector's reset pulse.

    One transient runs the reference and a fb whose edge moves each cycle
    through PUMP_ERRORS_S after a cycle at zero. The pump works into the lpf
    cell at the lock voltage, with a MIM of the varactor's size on vtune. The
    phase error is taken at the detector's inputs.
    """
    period = 1 / (LOCK_HZ[1] / RATIO)
    errors = (0.0,) + PUMP_ERRORS_S
    stop = REF_START_S + (len(errors) + 0.5) * period
    side = np.sqrt(varactor_f / 2.0e-15)
    points = ["0 {vdd}"]
    for cycle, error in enumerate(errors):
        rise = REF_START_S + cycle * period + error
        points += [f"{rise:.6e} {{vdd}}", f"{rise + 100e-12:.6e} 0",
                   f"{rise + period / 2:.6e} 0", f"{rise + period / 2 + 100e-12:.6e} {{vdd}}"]
    data = f"pump_{tag}.txt"
    lines = [
        f"* pump charge at {lock_v:.3f} V",
        *spice.preamble(where),
        *supply_lines(),
        *bias_lines(where.netlist.read_text()),
        "* ref and fb from 50 ohm sources with 100 ps edges through kit inverters",
        f"vref sref 0 pulse({{vdd}} 0 {REF_START_S:.4g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})",
        "rref sref refin 50",
        "xiref refin 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2",
        "vfb sfb 0 pwl(" + " ".join(points) + ")",
        "rfb sfb fbin 50",
        "xifb fbin 0 0 vdd vdd fb sky130_fd_sc_hd__inv_2",
        "xpfd ref fb up upb dn dnb lock_err vdd 0 pfd",
        "xlog lock_err 0 0 vdd vdd lock_seen sky130_fd_sc_hd__buf_2",
        "xcp up upb dn dnb vcpo tie_lo vpreset ibias vdd 0 cp",
        "vsense vcpo vcp 0",
        "xlpf vcp vtune 0 lpf",
        "* stand-in for the varactor",
        f"xcvar vtune 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}",
        f".ic v(vcp)={lock_v:.4f} v(vtune)={lock_v:.4f} v(xlpf.zero)={lock_v:.4f}",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1p {stop:.6g} 0 {PUMP_STEP_S:.3g}",
        f"wrdata {data} v(ref) v(fb) v(up) v(dn) i(vsense)",
        ".endc",
    ]
    spice.run(lines, f"model_pump_{tag}", where.folder)
    wave = read_wrdata(where.folder / data, require=("ref", "fb", "up", "dn", "i(vsense)"))
    half = where.vdd / 2
    ref = crossings(wave.time, wave["ref"], half, "rising", min_edges=len(errors))
    fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=len(errors))
    if len(fb) != len(errors):
        raise EdgeError(f"pump run: {len(fb)} fb edges for {len(errors)} cycles")
    ref = ref[:len(errors)]

    measured_errors, charges = cycle_charges(wave.time, wave["i(vsense)"], ref[1:], fb[1:], period)

    # reset pulse, the shorter of up and dn in the cycle at zero error
    zero = 1 + PUMP_ERRORS_S.index(0.0)
    window = (wave.time >= ref[zero] - period / 4) & (wave.time <= ref[zero] + period / 4)
    widths = []
    for name in ("up", "dn"):
        rise = crossings(wave.time[window], wave[name][window], half, "rising")
        fall = crossings(wave.time[window], wave[name][window], half, "falling")
        widths.append(float(fall[0] - rise[0]))
    return PumpCharge(measured_errors, charges, min(widths))


# divider

def divider_delay(where):
    """Delay of tspc_div8 from the ck400 rising edge that clocks it to fb's rising edge."""
    data = "divider.txt"
    lines = [
        "* feedback divider delay",
        *spice.preamble(where),
        "vsup vdd 0 {vdd}",
        "vclk src 0 pulse(0 {vdd} 0.5n 100p 100p 1.15n 2.5n)",
        "rsrc src ckin 50",
        "xdrv ckin 0 0 vdd vdd ck400 sky130_fd_sc_hd__inv_2",
        "xdut ck400 fb vdd 0 tspc_div8",
        "* the detector's fb input as the load",
        "xload fb 0 0 vdd vdd fbload sky130_fd_sc_hd__inv_2",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 1p 60n 0 4p",
        f"wrdata {data} v(ck400) v(fb)",
        ".endc",
    ]
    spice.run(lines, "model_divider", where.folder)
    wave = read_wrdata(where.folder / data, require=("ck400", "fb"))
    half = where.vdd / 2
    clock = crossings(wave.time, wave["ck400"], half, "rising", min_edges=16)
    fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=3)
    return clocked_delay(clock, fb[fb > 15e-9])


# measurements on the waveforms

def cycle_charges(time_s, current_a, ref_s, fb_s, period_s):
    """Phase error (fb minus ref) and charge of each cycle, over a period centred on its ref edge."""
    if len(ref_s) != len(fb_s) or len(ref_s) == 0:
        raise EdgeError(f"{len(ref_s)} ref and {len(fb_s)} fb edges do not pair")
    errors, charges = [], []
    for ref, fb in zip(ref_s, fb_s):
        if abs(fb - ref) >= period_s / 2:
            raise EdgeError(f"fb edge {fb * 1e9:.3f} ns lies half a period or more from ref {ref * 1e9:.3f} ns")
        inside = (time_s >= ref - period_s / 2) & (time_s <= ref + period_s / 2)
        if time_s[0] > ref - period_s / 2 or time_s[-1] < ref + period_s / 2:
            raise EdgeError(f"the record does not cover the cycle at {ref * 1e9:.3f} ns")
        errors.append(float(fb - ref))
        charges.append(float(np.trapezoid(current_a[inside], time_s[inside])))
    return tuple(errors), tuple(charges)


def settled_charge(time_s, current_a, from_s, edges_s):
    """Charge delivered since from_s, averaged over the whole oscillator cycles between the edges."""
    if len(edges_s) < 4:
        raise EdgeError(f"{len(edges_s)} oscillator edges at the end of the run, 4 needed")
    start = int(np.searchsorted(time_s, from_s))
    times = time_s[start:]
    steps = np.diff(times) * (current_a[start:-1] + current_a[start + 1:]) / 2
    cumulative = np.concatenate([[0.0], np.cumsum(steps)])
    inside = (times >= edges_s[0]) & (times <= edges_s[-1])
    return float(np.trapezoid(cumulative[inside], times[inside]) / (times[inside][-1] - times[inside][0]))


def clocked_delay(clock_s, fb_s, clock_period_s=2.5e-9):
    """Delay from the latest clock edge to each fb edge, which must be one steady delay."""
    if len(fb_s) < 2:
        raise EdgeError(f"{len(fb_s)} fb edges, 2 needed")
    index = np.searchsorted(clock_s, fb_s) - 1
    if np.any(index < 0):
        raise EdgeError("an fb edge comes before the first clock edge")
    delays = np.asarray(fb_s) - np.asarray(clock_s)[index]
    if np.ptp(delays) > 5e-12 or delays.max() >= clock_period_s:
        raise EdgeError(f"divider delays {delays * 1e12} ps are not one steady delay")
    return float(delays.mean())


# block figures

def measure(where, points=None):
    """Every block figure that the model takes at this corner, one LoopParams a lock point.

    points defaults to the lock points of LOCK_HZ in the bands that band
    search picks; the loop bench passes its own band's point from
    lock_point(). Returns the points, their LoopParams and the preset path's
    resistance, and writes each LoopParams to the run folder as a record.
    """
    values = filter_values(where)
    spice.log("filter: " + ", ".join(f"{k} {v:.4g}" for k, v in values.items()))
    points = lock_points(where) if points is None else points
    varactors = varactor_capacitance(where, points)
    spice.log("varactor load: " + ", ".join(f"{c * 1e12:.3f} pF" for c in varactors))
    up, down, preset_ohm = pump_dc(where, [point.lock_v for point in points])
    spice.log(f"preset path {preset_ohm:.0f} ohm")
    delay = divider_delay(where)
    spice.log(f"divider delay {delay * 1e12:.1f} ps")

    params = []
    for index, point in enumerate(points):
        charge = pump_charge(where, point.lock_v, varactors[index], str(index))
        spice.log(f"{point.f_hz / 1e9:.2f} GHz pump: up {up[index] * 1e6:.1f} uA, dn {down[index] * 1e6:.1f} uA, "
                  f"reset {charge.reset_s * 1e12:.0f} ps, charge " + ", ".join(
                      f"{q * 1e15:.1f} fC at {e * 1e12:.0f} ps" for e, q in zip(charge.error_s, charge.charge_c)))
        params.append(loop_params(dict(
            f_ref_hz=point.f_hz / RATIO, ratio=RATIO, i_up_a=up[index], i_dn_a=down[index],
            reset_s=charge.reset_s, pump_error_s=list(charge.error_s), pump_charge_c=list(charge.charge_c),
            r2_ohm=values["r2_ohm"], c1_f=values["c1_f"], c2_f=values["c2_f"], r3_ohm=values["r3_ohm"],
            c3_f=values["c3_f"], varactor_f=varactors[index], kvco_hz_v=point.kvco_hz_v,
            lock_v=point.lock_v, divider_delay_s=delay), f"{point.f_hz / 1e9:.2f} GHz"))
        record = where.folder / f"model_params_{point.f_hz / 1e7:.0f}.toml"
        record.write_text(f"# Lock point at {point.f_hz / 1e9:.2f} GHz, band {point.band}, corner {where.name}\n"
                          + dumps(params[-1]))
    return points, params, preset_ohm
