"""Closed loop on transistors"""

import argparse
import math
import re
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cosim  # noqa: E402
from benches import model as blocks  # noqa: E402
from benches import spice  # noqa: E402
from benches import vco  # noqa: E402
from measure.edges import EdgeError, crossings, cycle_means, differential_crossings  # noqa: E402
from measure.lock import LockError, lock_figures, window_mean  # noqa: E402
from measure.netlist import NetlistError, count_files  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402
from model.compare import compare, plot_model  # noqa: E402
from model.linear import ModelError  # noqa: E402
from model.params import ParameterError  # noqa: E402

RATIO = 32
REF_PERIOD_S = 20e-9
TARGET_HZ = RATIO / REF_PERIOD_S
STOP_S = 3.5e-6
BUDGET_S = 3e-6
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
TAPS = 8
SEARCH_CODE = 3
COUNT_CYCLES = 1024
PUMP_SWITCHES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}


@dataclass
class StartPoint:
    band: int
    code: int
    levels_v: tuple
    search_hz: float
    count_low: int
    count_high: int
    voltages_v: tuple
    frequencies_hz: tuple

    @property
    def level_v(self):
        return self.levels_v[self.code]

    @property
    def frequency_hz(self):
        return float(np.interp(self.level_v, self.voltages_v, self.frequencies_hz))

    @property
    def offset_pct(self):
        return (self.frequency_hz / TARGET_HZ - 1) * 100


def fb_count(frequency_hz, cycles=COUNT_CYCLES):
    """fb rising edges that a counter sees in `cycles` reference cycles with the oscillator at frequency_hz."""
    if not np.isfinite(frequency_hz) or frequency_hz <= 0:
        raise ValueError(f"no count from an oscillator frequency of {frequency_hz}")
    return int(math.floor(frequency_hz / RATIO * cycles * REF_PERIOD_S))


def start_code(count_low, count_high, target=COUNT_CYCLES, taps=TAPS):
    """The tap that START chooses from the counts at the end taps.

    The logic interpolates linearly between the two count errors and takes the tap whose
    error is smallest, trying the taps from the middle outwards so that a tie keeps the
    one nearer the middle. Raises ValueError when the count does not rise over the taps.
    """
    if count_high <= count_low:
        raise ValueError(f"the count does not rise over the taps ({count_low} at tap 0, {count_high} at tap {taps - 1})")
    error_low, error_high = count_low - target, count_high - target
    last = taps - 1
    order = sorted(range(taps), key=lambda tap: (abs(2 * tap - last), tap))
    return min(order, key=lambda tap: abs(last * error_low + tap * (error_high - error_low)))


def code_bits(code, bits=3):
    return [(code >> bit) & 1 for bit in range(bits)]


def tap_levels(where):
    """The preset level (V) at every start code, from the bias block at this corner."""
    lines = [
        f"* preset taps at {where.name}",
        *spice.preamble(where),
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "vstart0 startin0 0 0",
        "vstart1 startin1 0 0",
        "vstart2 startin2 0 0",
        *[f"xbufstart{bit} startin{bit} 0 0 vdd vdd start{bit} sky130_fd_sc_hd__buf_2" for bit in range(3)],
        "xbias tie_hi start0 start1 start2 ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd 0 bias",
        *[f"xload{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
          for name in ("ib_cp", "ib_vco", "ib_div2", "ib_qdiv", "ib_comp")],
        ".control",
        "set num_threads=1",
    ]
    for code in range(TAPS):
        for bit, level in enumerate(code_bits(code)):
            lines.append(f"alter vstart{bit} dc = {level * where.vdd:g}")
        lines += ["op", "let level = v(vpreset)", f"echo tap{code}_v = $&level"]
    lines.append(".endc")
    text = spice.run(lines, "loop_taps", where.folder)
    return tuple(spice.value(text, f"tap{code}_v") for code in range(TAPS))


def start_point(where, folder=None, ends_v=()):
    """Band and start code as the logic chooses them, from the oscillator's tuning at this corner.

    Band search keeps the band nearest the target at the search tap. The start code comes
    from counts at taps 0 and 7 of that band, as START takes them. The band is tuned at
    every tap and at the voltages in ends_v.
    """
    folder = Path(folder or where.folder)
    levels = tap_levels(where)
    spice.log("preset taps " + ", ".join(f"{level:.4f}" for level in levels) + " V")

    # search the band at the middle tap
    search = vco.simulate(where, voltages=(levels[SEARCH_CODE],), folder=folder / "search", name="search")
    at_tap = search.frequency_hz[:, 0]
    band = int(np.argmin(np.abs(at_tap - TARGET_HZ)))
    spice.log(f"band search keeps band {band}, {at_tap[band] / 1e9:.5f} GHz at tap {SEARCH_CODE}")

    # count the band at the end taps
    voltages = tuple(sorted(set(levels) | set(ends_v)))
    taps = vco.simulate(where, bands=(band,), voltages=voltages, folder=folder / "taps", name="taps")
    frequencies = tuple(float(value) for value in taps.frequency_hz[0])
    low = fb_count(frequencies[voltages.index(levels[0])])
    high = fb_count(frequencies[voltages.index(levels[-1])])
    code = start_code(low, high)
    spice.log(f"counts {low} at tap 0 and {high} at tap {TAPS - 1}, start code {code}")
    return StartPoint(band, code, tuple(levels), float(at_tap[band]), low, high, voltages, frequencies)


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


def pump_currents(where, code, vcp_v):
    """Up and down currents (A) of the pump with its bias block, its output held at vcp_v."""
    lines = [
        f"* pump currents at {vcp_v:.4f} V, {where.name}",
        *spice.preamble(where),
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xbias tie_hi " + " ".join("tie_hi" if level else "tie_lo" for level in code_bits(code))
        + " ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd 0 bias",
        *[f"xload{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
          for name in ("ib_vco", "ib_div2", "ib_qdiv", "ib_comp")],
        "vup upin 0 0",
        "vupb upbin 0 0",
        "vdn dnin 0 0",
        "vdnb dnbin 0 0",
        *[f"xbuf{name} {name}in 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2" for name in ("up", "upb", "dn", "dnb")],
        "xcp up upb dn dnb vcp tie_lo vpreset ib_cp vdd 0 cp",
        f"vhold vcp 0 {vcp_v:.4f}",
        ".control",
        "set num_threads=1",
    ]
    for side, levels in PUMP_SWITCHES.items():
        for name, level in zip(("up", "upb", "dn", "dnb"), levels):
            lines.append(f"alter v{name} dc = {level * where.vdd:g}")
        lines += ["op", "let current = i(vhold)", f"echo pump_{side} = $&current"]
    lines.append(".endc")
    text = spice.run(lines, "pump_currents", where.folder)
    return spice.value(text, "pump_up"), -spice.value(text, "pump_dn")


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


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-us", type=float, default=STOP_S * 1e6, help="length of the closed-loop run")
    options = parser.parse_args()
    stop_s = options.stop_us * 1e-6
    budget_s = BUDGET_S if stop_s > BUDGET_S else None

    started = time.time()
    try:
        where = spice.corner()
        count = transistors(where)
        spice.log(f"loop deck holds {count} transistors")

        # choose the start point as the logic would
        start = start_point(where)
        spice.log(f"start at band {start.band}, code {start.code} ({start.level_v:.4f} V), "
                  f"{start.offset_pct:+.3f}% from 1.6 GHz by the tuning")
        vvp = cosim.compile_logic(where.folder)

        # probe fb and the detector with the reference still
        wave, fb_edges = probe(where, start, vvp)
        delay, go, sign = reference_timing(wave, fb_edges, where.vdd)
        spice.log(f"fb rises at {fb_edges[0] * 1e9:.3f} ns, the reference source at {delay * 1e9:.3f} ns, "
                  f"go at {go * 1e9:.3f} ns, fb {'lags' if sign > 0 else 'leads'}")

        # run the closed loop
        saved = ["v(clk_ref)", "v(fb)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vtune)", "v(xpll.vcp)",
                 "v(preset)", "v(logic_locked)", "v(logic_lost)"]
        text = spice.run(deck(where, start, vvp, delay, go, stop_s, "loop.txt", saved, budget_s), "loop",
                         where.folder, timeout_s=3 * 3600)
        seconds = cpu_seconds(text)
        if len(seconds) != (2 if budget_s else 1):
            raise spice.SpiceError(f"the loop run reported its CPU time {len(seconds)} times")
        spice.log(f"closed loop: {stop_s * 1e6:.2f} us in {seconds[-1]:.0f} s of CPU"
                  + (f", the first {budget_s * 1e6:.1f} us in {seconds[0]:.0f} s" if budget_s else ""))

        # measure lock from the release
        wave = read_wrdata(where.folder / "loop.txt", require=[name[2:-1] for name in saved])
        release = release_time(wave, where.vdd)
        held, rose = logic_lock(wave, where.vdd)
        wave, ref, figures, errors, vtune_final = measure_run(where, wave, release)
        first_s = errors.ref_s[errors.fb_s > release][0]
        spice.log(f"preset released at {release * 1e9:.3f} ns, first comparison at {first_s * 1e9:.3f} ns: "
                  f"{figures['initial_phase_ps'][0]:.0f} ps")
        spice.log(f"spread at the end {figures['spread_ps'][0]:.2f} ps, "
                  f"frequency error {figures['frequency_error_ppm'][0]:.2f} ppm, "
                  f"logic lock flag {'set' if held else 'not set'}"
                  + (f" at {rose * 1e6:.3f} us" if rose is not None else ""))
        if not figures["locked"][0]:
            # Settling and offset mean nothing for a run that has not locked.
            figures.pop("settle_us", None)
            figures.pop("phase_offset_ps", None)
            spice.log("the loop is not locked at the end of the run, so no settling or offset is printed")
        more_lock = {}
        if held and rose is not None:
            more_lock["logic_lock_us"] = ((rose - first_s) * 1e6, "{:.3f}")

        # read the pump at the lock voltage
        up, down = pump_currents(where, start.code, vtune_final)
        spice.log(f"pump at {vtune_final:.4f} V: {up * 1e6:.2f} uA up, {down * 1e6:.2f} uA down")

        # run the model from the same start and compare
        _, params, _ = blocks.measure(where, [blocks.lock_point(where, start.band, TARGET_HZ)])
        after = errors.fb_s > release
        comparison = compare(params[0], errors.ref_s[after], errors.error_ps[after] * 1e-12, start.level_v)
        spice.log(f"model against transistors: largest difference {comparison.error_pct:.1f}% of the first error "
                  f"over {len(comparison.time_s)} reference edges")

        marks = [(release, "release")] + ([(rose, "logic lock")] if rose is not None else [])
        plot(where.folder / "lock_transient.png", wave.time, wave["xpll.vtune"], errors.fb_s, errors.error_ps,
             f"Lock from preset at {where.name} ({where.vdd} V, {where.temp:g} C), schematic and model", ref,
             marks, comparison)
    except (spice.SpiceError, WaveformError, EdgeError, LockError, TuningError, NetlistError, ValueError,
            ModelError, ParameterError) as error:
        spice.fail(str(error))

    budget = {"loop_runtime_s": (seconds[0], "{:.0f}")} if budget_s else {}
    print_figures(figures, vtune_final, logic_locked=(held, "{:d}"), **more_lock,
                  preset_band=(start.band, "{:d}"), start_code=(start.code, "{:d}"),
                  preset_v=(start.level_v, "{:.4f}"), start_offset_pct=(start.offset_pct, "{:.3f}"),
                  count_tap0=(start.count_low, "{:d}"), count_tap7=(start.count_high, "{:d}"),
                  pump_up_lock_ua=(up * 1e6, "{:.2f}"), pump_dn_lock_ua=(down * 1e6, "{:.2f}"),
                  pump_mismatch_lock_pct=(200 * abs(up - down) / (up + down), "{:.3f}"),
                  model_error_pct=(comparison.error_pct, "{:.1f}"), transistors=(count, "{:d}"), **budget, loop_cpu_s=(seconds[-1], "{:.0f}"),
                  loop_minutes=(cpu_minutes(), "{:.1f}"), runtime_s=(time.time() - started, "{:.0f}"))


if __name__ == "__main__":
    main()
