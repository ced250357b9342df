"""Detector and pump decks in lock"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import oscillator, spice
from measure.edges import crossings
from measure.spur import SpurError, balance_offset, cycle_charges
from measure.tuning import TuningError, TuningTable
from measure.waveform import read_wrdata

RATIO = 32
REF_PERIOD_S = 20e-9
TARGET_HZ = RATIO / REF_PERIOD_S
CENTRE_V = 0.85
GRID_V = (0.45, 0.60, 0.75, 0.90, 1.05, 1.20, 1.35)
BANDS = 16
EDGE_STEP_S = 5e-12

# balance sweep, offsets of the fb source against the reference source
SETTLE_CYCLES = 3
SWEEP_S = (-250e-12, -175e-12, -100e-12, -25e-12, 50e-12, 125e-12)
QUIET_S = 5e-9

REF_START_S = 5e-9


@dataclass
class Balance:
    offset_s: float
    source_shift_s: float
    ref_delay_s: float


@dataclass
class LockPoint:
    band: int
    vtune_v: float
    kvco_hz_v: float
    table: TuningTable


def run(lines, name, folder, timeout_s=3600):
    """spice.run, which also fails when an initial condition names a node that is not there.

    ngspice only warns and goes on from the operating point, which would start the run
    outside lock without a word.
    """
    text = spice.run(lines, name, folder, timeout_s=timeout_s)
    ignored = re.search(r"IC on non-existent node - ([^\s,]+)", text)
    if ignored:
        raise spice.SpiceError(f"{name}: the initial condition on {ignored.group(1)} names no node")
    return text


def band_frequency(where, band, vtune_v, folder):
    """Frequency of one band at one control voltage, from the oscillator bench's deck."""
    tuning = oscillator.simulate(where, bands=(band,), voltages=(vtune_v,), folder=folder, name=f"band{band:02d}")
    return float(tuning.frequency_hz[0, 0])


def preset_band(where, folder):
    """The band nearest the target at the centre of the window, by bisection over the codes.

    Code 0 is the fastest band, so the codes are searched for the last band that is still
    faster than the target, and that band and the next are compared.
    """
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = band_frequency(where, band, CENTRE_V, folder)
            spice.log(f"band {band} at {CENTRE_V} V: {measured[band] / 1e9:.5f} GHz")
        return measured[band]

    # Codes -1 and BANDS stand for endless and zero frequency and are never simulated.
    low, high = -1, BANDS
    for _ in range(BANDS.bit_length() + 1):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if frequency(middle) >= TARGET_HZ:
            low = middle
        else:
            high = middle
    if high - low != 1:
        raise TuningError(f"band search ended between codes {low} and {high}")
    candidates = [band for band in (low, high) if 0 <= band < BANDS]
    return min(candidates, key=lambda band: abs(frequency(band) - TARGET_HZ))


def lock_point(where, folder):
    """Preset band, the control voltage of 1.6 GHz on it and Kvco there, from the oscillator's tuning."""
    folder = Path(folder)
    band = preset_band(where, folder)
    tuning = oscillator.simulate(where, bands=(band,), voltages=GRID_V, folder=folder, name="lock_tuning")
    table = tuning.table
    row = table.table[0]
    if not row[0] <= TARGET_HZ <= row[-1]:
        raise TuningError(f"band {band} spans {row[0] / 1e9:.4f} to {row[-1] / 1e9:.4f} GHz, "
                          f"without {TARGET_HZ / 1e9:.4f} GHz")
    vtune_v = float(np.interp(TARGET_HZ, row, table.voltages))
    return LockPoint(band, vtune_v, table.kvco_hz_v(band, vtune_v), table)


def port_names(text, cell):
    """Ports of a subcircuit, in order, from netlist text."""
    words = []
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if not inside and stripped.lower().startswith(f".subckt {cell.lower()} "):
            inside = True
            words += stripped.split()[2:]
        elif inside and stripped.startswith("+"):
            words += stripped[1:].split()
        elif inside:
            break
    if not words:
        raise spice.SpiceError(f"the netlist has no .subckt {cell}")
    return [word for word in words if "=" not in word]


def instance(text, cell, name, nets):
    """An instance line of CELL whose ports are wired by name from NETS.

    Every port must be in NETS, so that a cell that gains a port stops the bench
    instead of leaving the port floating.
    """
    ports = port_names(text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SpiceError(f"{cell} ports without a net: {', '.join(missing)}")
    words = [name] + [nets[port] for port in ports] + [cell]
    lines = []
    for start in range(0, len(words), 14):
        lines.append(("" if start == 0 else "+ ") + " ".join(words[start:start + 14]))
    return lines


def bias_lines(text, used=("ib_cp",), start_code=3):
    """The bias block enabled, with the outputs that feed no block here on diode loads."""
    nets = {"en": "tie_hi", "vpreset": "vpreset", "vdd": "vdd", "vss": "0"}
    for bit in range(3):
        nets[f"start{bit}"] = "tie_hi" if (start_code >> bit) & 1 else "tie_lo"
    loads = []
    for name in ("ib_cp", "ib_vco", "ib_div2", "ib_qdiv", "ib_comp"):
        nets[name] = name
        if name not in used:
            loads.append(f"xload_{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 "
                         "pd=20.58 ps=20.58")
    return instance(text, "bias", "xbias", nets), loads


def fb_source(ref_delay_s, offsets_s, vdd):
    """PWL of an fb source whose rising edge k follows reference edge k by offsets_s[k].

    The pulse is high for half a period, with 100 ps edges as the reference's.
    """
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(offsets_s):
        rise = ref_delay_s + cycle * REF_PERIOD_S + offset
        fall = rise + REF_PERIOD_S / 2
        points += [(rise, 0.0), (rise + 100e-12, vdd), (fall, vdd), (fall + 100e-12, 0.0)]
    return " ".join(f"{t:.6e} {v:.4f}" for t, v in points)


def detector_lines(where, text, fb_points, used=("ib_cp",)):
    """Reference buffer, detector and pump with their bias, fb from a source through a kit buffer."""
    bias, loads = bias_lines(text, used)
    return [
        *spice.preamble(where),
        "",
        "* supplies, the blocks' own and one for the logic cells",
        "vsup vdd 0 {vdd}",
        "vlogic vddl 0 {vdd}",
        "xtie 0 0 vddl vddl tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* bias, the outputs that feed no block here on diode loads",
        *bias,
        *loads,
        "",
        "* reference, 50 ohm source with 100 ps edges, and the logic's clock load",
        f"vref refsrc 0 pulse(0 {{vdd}} {REF_START_S:.6e} 100p 100p 9.9n 20n)",
        "rref refsrc ref_in 50",
        *instance(text, "ref_buf", "xref", {"ref_in": "ref_in", "clk_ref": "clk_ref", "vdd": "vdd", "vss": "0"}),
        "cw_clk_ref clk_ref 0 15f",
        "xclkinv clk_ref 0 0 vddl vddl comp_clk sky130_fd_sc_hd__inv_2",
        "xclkbuf clk_ref 0 0 vddl vddl comp_clkb sky130_fd_sc_hd__buf_2",
        "",
        "* fb from a source through a kit buffer, with the divider's wire load",
        f"vfb fbsrc 0 pwl({fb_points})",
        "xfbbuf fbsrc 0 0 vddl vddl fb sky130_fd_sc_hd__buf_2",
        "cw_fb fb 0 15f",
        "",
        "* detector, its lock flag read by a kit buffer, and the pump",
        *instance(text, "pfd", "xpfd", {"ref": "clk_ref", "fb": "fb", "up": "up", "upb": "upb", "dn": "dn",
                                       "dnb": "dnb", "lock_err": "lock_err", "vdd": "vdd", "vss": "0"}),
        "xlockbuf lock_err 0 0 vddl vddl lock_seen sky130_fd_sc_hd__buf_2",
        *instance(text, "cp", "xcp", {"up": "up", "upb": "upb", "dn": "dn", "dnb": "dnb", "vcp": "vcp",
                                     "preset": "tie_lo", "vpreset": "vpreset", "ibias": "ib_cp", "vdd": "vdd",
                                     "vss": "0"}),
    ]


def balance_point(where, vtune_v, folder):
    """fb minus clk_ref (s) at which the pump's net charge a cycle is zero with vcp held at vtune_v.

    The Balance also holds the fb source's offset from the reference source less the offset
    that the detector sees, and clk_ref's delay after the reference source's edge.

    One run holds fb at the middle of the sweep for SETTLE_CYCLES and then at each offset
    of SWEEP_S for two cycles, and takes the charge of the second.
    """
    folder = Path(folder)
    text = where.netlist.read_text()
    offsets = [SWEEP_S[len(SWEEP_S) // 2]] * SETTLE_CYCLES
    for offset in SWEEP_S:
        offsets += [offset, offset]
    cycles = len(offsets)
    stop = REF_START_S + cycles * REF_PERIOD_S
    data = "balance.txt"
    saved = ["v(clk_ref)", "v(fb)", "i(vhold)"]
    lines = [
        f"* detector and pump balance at {where.name}",
        *detector_lines(where, text, fb_source(REF_START_S, offsets, where.vdd)),
        "",
        "* pump output held at the lock voltage",
        f"vhold vcp 0 {vtune_v:.5f}",
        ".options method=trap",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {EDGE_STEP_S:.4g} {stop:.6g} 0 {EDGE_STEP_S:.4g}",
        f"wrdata {data} " + " ".join(saved),
        ".endc",
    ]
    run(lines, "balance", folder)
    wave = read_wrdata(folder / data, require=("clk_ref", "fb", "i(vhold)"))
    half = where.vdd / 2
    ref = crossings(wave.time, wave["clk_ref"], half, "rising", min_edges=cycles)
    fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=cycles)
    if len(ref) != cycles or len(fb) != cycles:
        raise SpurError(f"the balance run has {len(ref)} clk_ref and {len(fb)} fb edges, {cycles} expected")
    charges = cycle_charges(wave.time, wave["i(vhold)"], np.append(ref, ref[-1] + REF_PERIOD_S - 1e-9),
                            QUIET_S)
    chosen = np.arange(SETTLE_CYCLES + 1, cycles, 2)
    measured = fb[chosen] - ref[chosen]
    for offset, charge in zip(measured, charges[chosen]):
        spice.log(f"fb minus clk_ref {offset * 1e12:7.1f} ps: net charge {charge * 1e15:8.2f} fC a cycle")
    shift = float(np.mean(np.array(offsets)[chosen] - measured))
    ref_delay = float(np.mean(ref - (REF_START_S + REF_PERIOD_S * np.arange(cycles))))
    return Balance(balance_offset(measured, charges[chosen]), shift, ref_delay)
