"""Closed loop on transistors"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches import vco  # noqa: E402
from measure.edges import EdgeError, crossings, cycle_means, differential_crossings  # noqa: E402
from measure.lock import LockError, lock_figures, window_mean  # noqa: E402
from measure.netlist import NetlistError, count_files  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

RATIO = 32
REF_PERIOD_S = 20e-9
TARGET_HZ = RATIO / REF_PERIOD_S
STOP_S = 3e-6
STEP_S = 12.5e-12
PHASE_ERROR_S = 1e-9
PROBE_STOP_S = 50e-9
LOAD_F = 200e-15
MID_CODE = 32
LADDER_CODE = 256




def code_ports():
    """Constant logic inputs of pll_top and their levels (1 high) in the loop run."""
    levels = {"en": 1, "comp_clk": 1, "comp_clkb": 0, "mon_en": 0, "start0": 1, "start1": 1, "start2": 0}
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


def deck(where, band, vpreset_v, ref_delay_s, release_s, stop_s, data, saved):
    """The whole loop at the corner, held at the preset band and voltage until release_s."""
    levels = code_ports()
    for bit in range(4):
        levels[f"band{bit}"] = (band >> bit) & 1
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
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay_s:.6e} 100p 100p 9.9n 20n)",
        "rref refsrc ref_in 50",
        "",
        "* preset from the logic through a kit buffer",
        f"vpre prein 0 pwl(0 {{vdd}} {release_s:.9e} {{vdd}} {release_s + 100e-12:.9e} 0)",
        "xbufpre prein 0 0 vdd vdd preset sky130_fd_sc_hd__buf_2",
        "",
        "* constant codes from kit tie cells",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* the IP",
    ]
    port_names = pll_top_ports()
    nets = []
    for name in port_names:
        if name in levels:
            nets.append("tie_hi" if levels[name] else "tie_lo")
        elif name == "vss":
            nets.append("0")
        else:
            nets.append(name)
    lines += ["xpll " + " ".join(nets[:12])]
    for start in range(12, len(nets), 12):
        lines.append("+ " + " ".join(nets[start:start + 12]))
    lines.append("+ pll_top")
    lines += [
        "",
        "* clock tree loads",
        *[f"cload{phase} clk{phase} 0 {LOAD_F:.3e}" for phase in (0, 90, 180, 270)],
        "",
        "* The filter starts at the preset level, which the preset switch then holds.",
        f".ic v(xpll.vcp)={vpreset_v:.4f} v(xpll.vtune)={vpreset_v:.4f} v(xpll.xlpf.zero)={vpreset_v:.4f}",
        "",
        "* Kick the tank and the first divider for 250 ps, as their own benches do, because",
        "* a symmetric oscillator and a CML latch rest at their balance point in simulation.",
        "ikick xpll.outn xpll.outp pulse(0 1m 0 50p 50p 250p 1)",
        "ikickdiv xpll.d2n xpll.d2p pulse(0 100u 0 50p 50p 250p 1)",
        "* KLU factors this deck in half the time of the default solver. At ff the operating",
        "* point diverges through the varactor model's cosh unless gmin is raised to 1e-10 S,",
        "* which leaks 0.1 nA a volt across each junction.",
        ".options method=trap klu gmin=1e-10",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {STEP_S / 2:.4g} {stop_s:.6g} 0 {STEP_S:.4g}",
        "rusage totiter traniter tranpoints",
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


def preset_level(where):
    """The bias block's preset level at this corner."""
    lines = [
        f"* preset level at {where.name}",
        *spice.preamble(where),
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "xbias tie_hi ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd 0 bias",
        *[f"xload{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5" for name in
          ("ib_cp", "ib_vco", "ib_div2", "ib_qdiv", "ib_comp")],
        ".control",
        "set num_threads=1",
        "op",
        "echo vpreset_level = $&v(vpreset)",
        ".endc",
    ]
    return spice.value(spice.run(lines, "loop_preset", where.folder), "vpreset_level")


def preset_band(where, vpreset_v):
    """The band nearest the target at the preset level, from the oscillator's own tuning here."""
    voltages = (0.35, vpreset_v, 1.35)
    tuning = vco.simulate(where, voltages=voltages, folder=where.folder / "tuning", name="loop_tuning")
    return tuning.table.preset(TARGET_HZ, vpreset_v)


def probe(where, band, vpreset_v):
    """fb's rising edges and the detector's state, held at preset with the reference still."""
    data = "probe.txt"
    saved = ["v(fb)", "v(xpll.up)", "v(xpll.dn)"]
    never = 2 * PROBE_STOP_S
    spice.run(deck(where, band, vpreset_v, never, never, PROBE_STOP_S, data, saved), "loop_probe", where.folder)
    wave = read_wrdata(where.folder / data, require=("fb", "xpll.up", "xpll.dn"))
    edges = crossings(wave.time, wave["fb"], where.vdd / 2, "rising", min_edges=2)
    return wave, edges


def reference_timing(wave, fb_edges, vdd):
    """First reference edge and preset release, so that the first comparison after release sees
    fb exactly PHASE_ERROR_S away from ref.

    The detector keeps whichever reading of the phase its state at power-up gives it, so fb
    lags by 1 ns when up is high before the chosen fb edge and leads by 1 ns otherwise.
    """
    usable = np.flatnonzero(fb_edges > 4e-9)
    if len(usable) < 2:
        raise spice.SpiceError("the probe run holds fewer than two fb edges after 4 ns")
    first, second = fb_edges[usable[0]], fb_edges[usable[1]]
    before = np.searchsorted(wave.time, first - 0.3e-9)
    up_high = wave["xpll.up"][before] > vdd / 2
    sign = 1 if up_high else -1
    reference = second - sign * PHASE_ERROR_S - REF_PERIOD_S
    release = first + 5e-9
    return reference, release, sign


def measure_run(where, data, release_s, min_edges=30):
    """Lock figures of a closed-loop record: the wave, ref's edges, the figures, the phase errors
    and the mean control voltage over the last window."""
    wave = read_wrdata(data, require=("clk_ref", "fb", "xpll.outp", "xpll.outn", "xpll.vtune"))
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


def plot(path, times_s, vtune_v, error_times_s, error_ps, title, ref_edges_s=None):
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
    lower.plot(error_times_s * 1e6, error_ps, marker=".", markersize=3, linewidth=0.8)
    lower.axhspan(-10, 10, color="0.85", zorder=0)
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

    started = time.time()
    try:
        where = spice.corner()
        count = transistors(where)
        spice.log(f"loop deck holds {count} transistors")

        vpreset_v = preset_level(where)
        choice = preset_band(where, vpreset_v)
        band = choice.band
        spice.log(f"preset level {vpreset_v:.4f} V, band {band} (1.6 GHz at {choice.vtune_v:.4f} V)")
        wave, fb_edges = probe(where, band, vpreset_v)
        delay, release, sign = reference_timing(wave, fb_edges, where.vdd)
        spice.log(f"fb rises at {fb_edges[0] * 1e9:.3f} ns, reference starts at {delay * 1e9:.3f} ns, "
                  f"preset released at {release * 1e9:.3f} ns, fb {'lags' if sign > 0 else 'leads'}")

        loop_started = time.time()
        saved = ["v(clk_ref)", "v(fb)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vtune)", "v(xpll.vcp)"]
        spice.run(deck(where, band, vpreset_v, delay, release, stop_s, "loop.txt", saved), "loop", where.folder,
                  timeout_s=3 * 3600)
        loop_s = time.time() - loop_started
        spice.log(f"closed loop: {stop_s * 1e6:.2f} us in {loop_s:.0f} s")

        wave, ref, figures, errors, vtune_final = measure_run(where, where.folder / "loop.txt", release)
        spice.log(f"first phase error {figures['initial_phase_ps'][0]:.0f} ps, "
                  f"spread at the end {figures['spread_ps'][0]:.2f} ps, "
                  f"frequency error {figures['frequency_error_ppm'][0]:.2f} ppm")
        if "settle_us" not in figures:
            spice.log("the phase error never settled inside the window")

        plot(where.folder / "lock_transient.png", wave.time, wave["xpll.vtune"], errors.fb_s, errors.error_ps,
             f"Lock from preset at {where.name} ({where.vdd} V, {where.temp:g} C), schematic", ref)
    except (spice.SpiceError, WaveformError, EdgeError, LockError, TuningError, NetlistError) as error:
        spice.fail(str(error))

    print_figures(figures, vtune_final, preset_band=(band, "{:d}"), preset_v=(vpreset_v, "{:.4f}"),
                  transistors=(count, "{:d}"), loop_runtime_s=(loop_s, "{:.0f}"),
                  runtime_s=(time.time() - started, "{:.0f}"))


if __name__ == "__main__":
    main()
