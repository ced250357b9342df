"""Closed-loop deck and lock figures"""

import re
import resource
from pathlib import Path

import numpy as np

from benches import cosim, spice
from benches.preset import RATIO, REF_PERIOD_S, code_bits
from measure.edges import crossings, cycle_means, differential_crossings
from measure.lock import lock_figures, window_mean
from measure.netlist import count_files
from measure.waveform import read_wrdata
from model.compare import plot_model

ROOT = Path(__file__).resolve().parent.parent

REF_HZ = 50e6
STEP_S = 12.5e-12
PHASE_ERROR_S = 1e-9
PROBE_STOP_S = 60e-9
# fb's period is 20 ns and the oscillator's start moves its first edges by up to one period
# between decks, so 4 to 50 ns always holds two of them
PROBE_REFERENCE_S = 50e-9
REFERENCE_EDGE_S = 100e-12
GO_DELAY_S = 10e-9
LOAD_F = 200e-15
LOGIC_CLOCK_LOAD_F = 25e-15
MID_CODE = 32
LADDER_CODE = 256


def code_ports(band, code):
    """Constant logic inputs of pll_top and their levels (1 high) in the loop run."""
    levels = {"en": 1, "comp_clk": 1, "comp_clkb": 0, "mon_en": 0}
    for bit, level in enumerate(code_bits(code)):
        levels[f"start{bit}"] = level
    for bit, level in enumerate(code_bits(band, 4)):
        levels[f"band{bit}"] = level
    for phase in (0, 90, 180, 270):
        for edge in ("tr", "tf"):
            for bit in range(6):
                levels[f"{edge}{phase}_{bit}"] = (MID_CODE >> bit) & 1
    for bit in range(9):
        levels[f"code{bit}"] = (LADDER_CODE >> bit) & 1
    for side in ("selp", "seln"):
        for bit in range(4):
            levels[f"{side}{bit}"] = 0
    return levels


def logic_nets():
    return {"clk": "clk_logic", "reset_n": "logic_reset_n", "go": "logic_go", "lock_err": "lock_logic",
            "preset": "preset", "locked": "logic_locked", "lost": "logic_lost", "timeout": "logic_timeout"}


def logic_lines(vvp, go_s):
    """The acquisition RTL and its stimuli: reset released at 1 ns, go raised at go_s."""
    return [
        "* logic inputs through kit buffers, clk_ref with the rest of the logic's clock load",
        "xbufclk clk_ref 0 0 vdd vdd clk_logic sky130_fd_sc_hd__buf_2",
        f"clogic clk_ref 0 {LOGIC_CLOCK_LOAD_F:.3e}",
        "xbuflock lock_err 0 0 vdd vdd lock_logic sky130_fd_sc_hd__buf_2",
        "",
        "* Stand in for the sequencer, which releases reset and then starts ACQUIRE. reset_n",
        "* starts high and falls at once, because Icarus sees no edge, and so no reset, in a",
        "* level that holds from time zero.",
        "vreset logic_reset_n 0 pwl(0 {vdd} 10p {vdd} 20p 0 1n 0 1.1n {vdd})",
        f"vgo logic_go 0 pwl(0 0 {go_s:.9e} 0 {go_s + 100e-12:.9e} {{vdd}})",
        "",
        *cosim.acquire_lines(vvp, logic_nets()),
    ]


def deck(where, start, vvp, ref_delay_s, go_s, stop_s, data, saved, budget_s=None):
    """The whole loop at the corner, held at the start point until the logic releases preset."""
    levels = code_ports(start.band, start.code)
    lines = [
        f"* closed loop at {where.name}",
        *spice.preamble(where),
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        f".include {ROOT / 'circuits' / 'pll_top.sp'}",
        "",
        "* supply",
        "vsup vdd 0 {vdd}",
        "",
        "* reference, 50 ohm source with 100 ps edges",
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay_s:.9e} {REFERENCE_EDGE_S:.3g} {REFERENCE_EDGE_S:.3g} "
        f"{REF_PERIOD_S / 2 - REFERENCE_EDGE_S:.4g} {REF_PERIOD_S:.4g})",
        "rref refsrc ref_in 50",
        "",
        *logic_lines(vvp, go_s),
        "",
        "* constant codes from kit tie cells",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* the IP",
    ]
    nets = []
    for name in pll_top_ports():
        if name in levels:
            nets.append("tie_hi" if levels[name] else "tie_lo")
        elif name == "vss":
            nets.append("0")
        else:
            nets.append(name)
    lines += ["xpll " + " ".join(nets[:12])]
    for first in range(12, len(nets), 12):
        lines.append("+ " + " ".join(nets[first:first + 12]))
    lines.append("+ pll_top")
    lines += [
        "",
        "* clock tree loads",
        *[f"cload{phase} clk{phase} 0 {LOAD_F:.3e}" for phase in (0, 90, 180, 270)],
        "",
        "* The filter starts at the start tap, which the preset switch then holds.",
        f".ic v(xpll.vcp)={start.level_v:.4f} v(xpll.vtune)={start.level_v:.4f} "
        f"v(xpll.xlpf.zero)={start.level_v:.4f}",
        "",
        "* Kick the tank and the first divider for 250 ps, as their own benches do, because",
        "* a symmetric oscillator and a CML latch rest at their balance point in simulation.",
        "ikick xpll.outn xpll.outp pulse(0 1m 0 50p 50p 250p 1)",
        "ikickdiv xpll.d2n xpll.d2p pulse(0 100u 0 50p 50p 250p 1)",
        "* KLU factors this deck in half the time of the default solver. At ff the operating",
        "* point diverges through the varactor model's cosh unless gmin is raised to 1e-10 S,",
        "* which leaks 0.1 nA a volt across each junction. ngspice cuts trtol from 7 to 1 once",
        "* the deck holds XSPICE devices, which more than doubled the CPU time of a microsecond",
        "* at ss; xtrtol keeps 7.",
        ".options method=trap klu gmin=1e-10 xtrtol=7",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
    ]
    if budget_s is not None:
        lines += [
            "* Pause at the budget's length to read the CPU time so far, then go on.",
            f"stop when time > {budget_s:.6g}",
            f"tran {STEP_S / 2:.4g} {stop_s:.6g} 0 {STEP_S:.4g}",
            "rusage trantime tranpoints",
            "delete all",
            "resume",
        ]
    else:
        lines.append(f"tran {STEP_S / 2:.4g} {stop_s:.6g} 0 {STEP_S:.4g}")
    lines += [
        "rusage trantime totiter traniter tranpoints",
        f"wrdata {data} " + " ".join(saved),
        ".endc",
    ]
    return lines


def pll_top_ports():
    text = (ROOT / "circuits" / "pll_top.sp").read_text()
    words = []
    inside = False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt pll_top"):
            inside = True
            words += stripped.split()[2:]
        elif inside and stripped.startswith("+"):
            words += stripped[1:].split()
        elif inside:
            break
    if not words:
        raise spice.SpiceError("circuits/pll_top.sp has no .subckt pll_top line")
    return words


def transistors(where):
    return count_files([where.netlist, ROOT / "circuits" / "pll_top.sp", ROOT / "circuits" / "coil.sp"],
                       "pll_top")


def probe(where, start, vvp):
    """fb's rising edges, the detector's state and the reference path's delay, held at preset.

    The reference starts only at PROBE_REFERENCE_S, after the fb edges that place it.
    """
    data = "probe.txt"
    saved = ["v(fb)", "v(clk_ref)", "v(xpll.up)", "v(xpll.dn)"]
    never = 2 * PROBE_STOP_S
    spice.run(deck(where, start, vvp, PROBE_REFERENCE_S, never, PROBE_STOP_S, data, saved), "loop_probe",
              where.folder)
    wave = read_wrdata(where.folder / data, require=("fb", "clk_ref", "xpll.up", "xpll.dn"))
    edges = crossings(wave.time, wave["fb"], where.vdd / 2, "rising", min_edges=2)
    return wave, edges


def reference_timing(wave, fb_edges, vdd, up="xpll.up"):
    """First edge of the reference source and the rise of go, so that the comparison at which
    the logic releases preset sees fb PHASE_ERROR_S away from clk_ref.

    The detector keeps whichever reading of the phase its state at power-up gives it, so fb
    lags by 1 ns when up is high before the chosen fb edge and leads by 1 ns otherwise.
    go rises half a cycle after the first reference edge, so preset falls at the second.
    """
    usable = np.flatnonzero((fb_edges > 4e-9) & (fb_edges < PROBE_REFERENCE_S))
    if len(usable) < 2:
        raise spice.SpiceError("the probe run holds fewer than two fb edges between 4 ns and the reference")
    second = fb_edges[usable[1]]
    before = np.searchsorted(wave.time, fb_edges[usable[0]] - 0.3e-9)
    up_high = wave[up][before] > vdd / 2
    sign = 1 if up_high else -1

    # take the reference buffer's delay from the probe's one reference edge
    edges = crossings(wave.time, wave["clk_ref"], vdd / 2, "rising", min_edges=0)
    if len(edges) != 1:
        raise spice.SpiceError(f"the probe run holds {len(edges)} rising clk_ref edges, one expected")
    delay = edges[0] - (PROBE_REFERENCE_S + REFERENCE_EDGE_S / 2)
    reference = second - sign * PHASE_ERROR_S - REF_PERIOD_S - delay - REFERENCE_EDGE_S / 2
    return reference, reference + GO_DELAY_S, sign


def release_time(wave, vdd):
    """The time at which preset falls through half the supply."""
    falls = crossings(wave.time, wave["preset"], vdd / 2, "falling", min_edges=0)
    if len(falls) != 1:
        raise spice.SpiceError(f"preset falls {len(falls)} times in the run, once expected")
    return float(falls[0])


def logic_lock(wave, vdd):
    """The RTL's lock flag at the end of the run (1 set, 0 not), and when it rose (s, or None)."""
    rises = crossings(wave.time, wave["logic_locked"], vdd / 2, "rising", min_edges=0)
    held = wave["logic_locked"][-1] > vdd / 2 and wave["logic_lost"][-1] < vdd / 2
    return int(held), (float(rises[0]) if len(rises) else None)


def cpu_seconds(log_text):
    """CPU time of the transient at each rusage report, in order."""
    found = re.findall(r"^\s*Transient analysis time\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
    return [float(value) for value in found]


def measure_run(where, data, release_s, min_edges=30):
    """Lock figures of a closed-loop record (a wrdata file or a wave read from one): the wave,
    ref's edges, the figures, the phase errors and the mean control voltage over the last window."""
    needed = ("clk_ref", "fb", "xpll.outp", "xpll.outn", "xpll.vtune")
    wave = read_wrdata(data, require=needed) if isinstance(data, (str, Path)) else data
    half = where.vdd / 2
    ref = crossings(wave.time, wave["clk_ref"], half, "rising", min_edges=min_edges)
    fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=min_edges)
    oscillator = differential_crossings(wave.time, wave["xpll.outp"], wave["xpll.outn"], "rising",
                                        min_edges=1000)
    figures, errors = lock_figures(ref, fb, oscillator, release_s, ratio=RATIO)
    vtune_final = window_mean(wave.time, wave["xpll.vtune"], ref)
    return wave, ref, figures, errors, vtune_final


def print_figures(figures, vtune_final, **more):
    """Print the lock figures, the final control voltage and further (value, format) figures."""
    for name, (number, fmt) in figures.items():
        spice.figure(name, number, fmt)
    spice.figure("vtune_final", vtune_final, "{:.4f}")
    for name, (number, fmt) in more.items():
        spice.figure(name, number, fmt)


def cpu_minutes():
    """CPU minutes of this script and every process that it has run."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def plot(path, times_s, vtune_v, error_times_s, error_ps, title, ref_edges_s=None, marks=(), comparison=None):
    """vtune above and the phase error below, with (time, label) marks as vertical lines and the
    model's phase error when a comparison is given."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5.5), dpi=100, sharex=True)
    upper.plot(times_s * 1e6, vtune_v, linewidth=0.3, color="0.7", label="vtune")
    if ref_edges_s is not None:
        middles, means = cycle_means(times_s, vtune_v, ref_edges_s)
        upper.plot(middles * 1e6, means, linewidth=1.2, label="mean over each reference cycle")
        upper.legend(fontsize=8, loc="upper right")
    upper.set_ylabel("vtune (V)")
    upper.grid(True, alpha=0.3)
    lower.plot(error_times_s * 1e6, error_ps, marker=".", markersize=3, linewidth=0.8, label="transistors")
    lower.axhspan(-10, 10, color="0.85", zorder=0)
    if comparison is not None:
        plot_model(lower, comparison)
    for when, label in marks:
        for axes in (upper, lower):
            axes.axvline(when * 1e6, color="tab:red", linewidth=0.8, linestyle="--")
        lower.annotate(label, (when * 1e6, 0.95), xycoords=("data", "axes fraction"), fontsize=8,
                       color="tab:red", ha="right", va="top", rotation=90)
    lower.set_ylabel("fb minus ref (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)
    upper.set_title(title)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def phase_edges(time_s, excess):
    """Oscillator rising edges (s) of a phase-domain oscillator.

    excess is the fb phase less REF_HZ * time in fb cycles, so the oscillator has turned
    RATIO times that phase, and each whole turn is an edge.
    """
    turns = RATIO * (REF_HZ * time_s + excess)
    return crossings(time_s, np.sin(2 * np.pi * turns), 0.0, "rising", hysteresis_v=0.5, min_edges=1000)
