"""Settling with a behavioural oscillator and dividers"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import cosim  # noqa: E402
from benches import oscillator  # noqa: E402
from benches import spice  # noqa: E402
from benches.closed_loop import (PHASE_ERROR_S, PROBE_REFERENCE_S, PROBE_STOP_S, REFERENCE_EDGE_S,  # noqa: E402
                                 cpu_minutes, cpu_seconds, logic_lines, logic_lock, phase_edges, plot,
                                 print_figures, reference_timing, release_time)
from benches.preset import RATIO, REF_PERIOD_S, code_bits, start_point  # noqa: E402
from measure.edges import EdgeError, crossings, differential_crossings  # noqa: E402
from measure.lock import LockError, lock_figures, window_mean  # noqa: E402
from measure.netlist import NetlistError, count_files  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

STOP_S = 3.5e-6
STEP_S = 25e-12
WINDOW_V = (0.35, 1.35)
FB_EDGE_S = 100e-12
START_PHASE = 0.55
BLOCKS = ("bias", "ref_buf", "pfd", "cp", "lpf")

# charge step on vtune that gives the oscillator's control capacitance
STEP_V = 0.05
CHARGE_STEP_S = 22e-9
CHARGE_FROM_S = 18e-9
CHARGE_TO_S = 42e-9
CHARGE_STOP_S = 45e-9
CHARGE_STEP_TIME_S = 8e-12


def control_capacitance(where, band, vtune_v, code):
    """The oscillator's capacitance (F) on vtune while it oscillates, from a 50 mV step of vtune.

    The charge that the vtune source delivers is taken between rising edges of the tank, so
    that the ripple at twice the oscillator frequency drops out, and a run without the step
    is subtracted.
    """
    bands = " ".join("tie_hi" if level else "tie_lo" for level in code_bits(band, 4))
    start = " ".join("tie_hi" if level else "tie_lo" for level in code_bits(code))
    lines = [
        f"* oscillator control capacitance at {where.name}",
        *spice.preamble(where),
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        f".param step=0 level={vtune_v:.4f}",
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        f"xbias tie_hi {start} ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd 0 bias",
        *[f"xload{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
          for name in ("ib_cp", "ib_qdiv", "ib_comp")],
        "xcoil outp outn 0 coil",
        f"xosc outp outn vtune {bands} ib_vco vdd 0 vco",
        "xdiv outp outn divp divn ib_div2 vdd 0 cml_div2",
        f"xcdivp divp 0 sky130_fd_pr__cap_mim_m3_1 w={oscillator.DIVIDER_LOAD_UM} l={oscillator.DIVIDER_LOAD_UM}",
        f"xcdivn divn 0 sky130_fd_pr__cap_mim_m3_1 w={oscillator.DIVIDER_LOAD_UM} l={oscillator.DIVIDER_LOAD_UM}",
        f"vtune vtune 0 pwl(0 {{level}} {CHARGE_STEP_S:.4g} {{level}} {CHARGE_STEP_S + 1e-9:.4g} {{level + step}})",
        "ikick outn outp pulse(0 1m 0 50p 50p 250p 1)",
        "ikickdiv divn divp pulse(0 100u 0 50p 50p 250p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for name, step in (("flat", 0.0), ("step", STEP_V)):
        lines += [
            f"alterparam step={step}",
            "reset",
            f"tran {CHARGE_STEP_TIME_S:.3g} {CHARGE_STOP_S:.4g} 0 {CHARGE_STEP_TIME_S:.3g}",
            f"wrdata charge_{name}.txt v(outp) v(outn) i(vtune)",
            "destroy all",
        ]
    lines.append(".endc")
    spice.run(lines, "settle_capacitance", where.folder)

    charges = {}
    for name in ("flat", "step"):
        wave = read_wrdata(where.folder / f"charge_{name}.txt", require=("outp", "outn", "i(vtune)"))
        edges = differential_crossings(wave.time, wave["outp"], wave["outn"], "rising", min_edges=40)
        first = edges[np.searchsorted(edges, CHARGE_FROM_S)]
        last = edges[np.searchsorted(edges, CHARGE_TO_S) - 1]
        inside = (wave.time >= first) & (wave.time <= last)
        times = np.concatenate(([first], wave.time[inside], [last]))
        currents = np.interp(times, wave.time, wave["i(vtune)"])
        charges[name] = -np.trapezoid(currents, times)
    capacitance = (charges["step"] - charges["flat"]) / STEP_V
    if not 0.1e-12 < capacitance < 10e-12:
        raise spice.SpiceError(f"control capacitance of {capacitance * 1e12:.3f} pF is not plausible")
    return capacitance


def oscillator_lines(start, capacitance_f):
    """The fitted oscillator and dividers in the phase domain, fb through a kit buffer.

    Node excess holds the fb phase less fref * time, in fb cycles, so the tolerances act on the
    phase error. Its rate follows the tuning of the band between the simulated voltages.
    """
    points = ", ".join(f"{voltage:.4f}, {(frequency / RATIO - 1 / REF_PERIOD_S) * 1e-9:.6e}"
                       for voltage, frequency in zip(start.voltages_v, start.frequencies_hz))
    fref = 1 / REF_PERIOD_S
    return [
        "* fitted oscillator and dividers, a behavioural stand-in for vco, coil, cml_div2, qdiv and tspc_div8",
        f"bosc 0 excess i = pwl(v(vtune), {points})",
        "cexcess excess 0 1n",
        f"cvaractor vtune 0 {capacitance_f:.4e}",
        f"bfb fbramp 0 v = vdd * min(max(0.5 + sin(2 * pi * ({fref:.6g} * time + v(excess))) / "
        f"(2 * pi * {fref:.6g} * {FB_EDGE_S:.3g}), 0), 1)",
        "xfbbuf fbramp 0 0 vdd vdd fb sky130_fd_sc_hd__buf_2",
        "* fb's route, which tspc_div8 carries in the full loop",
        "cw_fb fb 0 10f",
    ]


def deck(where, start, capacitance_f, vvp, ref_delay_s, go_s, stop_s, data, saved):
    """Reference buffer, detector, pump, filter and logic around the fitted oscillator."""
    code = " ".join("tie_hi" if level else "tie_lo" for level in code_bits(start.code))
    return [
        f"* settling at {where.name}",
        *spice.preamble(where),
        "",
        "* supply and tie cell",
        "vsup vdd 0 {vdd}",
        "xtie 0 0 vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* reference, 50 ohm source with 100 ps edges",
        f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay_s:.9e} {REFERENCE_EDGE_S:.3g} {REFERENCE_EDGE_S:.3g} "
        f"{REF_PERIOD_S / 2 - REFERENCE_EDGE_S:.4g} {REF_PERIOD_S:.4g})",
        "rref refsrc ref_in 50",
        "xref ref_in clk_ref vdd 0 ref_buf",
        "",
        "* bias at the start code, with diodes for the blocks that are not in this deck",
        f"xbias tie_hi {code} ib_cp ib_vco ib_div2 ib_qdiv ib_comp vpreset vdd 0 bias",
        *[f"xload{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58"
          for name in ("ib_vco", "ib_div2", "ib_qdiv", "ib_comp")],
        "",
        "* detector, pump and filter",
        "xpfd clk_ref fb up upb dn dnb lock_err vdd 0 pfd",
        "xcp up upb dn dnb vcp preset vpreset ib_cp vdd 0 cp",
        "xlpf vcp vtune 0 lpf",
        "",
        *oscillator_lines(start, capacitance_f),
        "",
        *logic_lines(vvp, go_s),
        "",
        "* start at the chosen tap, which the preset switch then holds",
        f".ic v(vcp)={start.level_v:.4f} v(vtune)={start.level_v:.4f} v(xlpf.zero)={start.level_v:.4f} "
        f"v(excess)={START_PHASE}",
        "",
        ".options method=trap klu",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {STEP_S / 2:.4g} {stop_s:.6g} 0 {STEP_S:.4g}",
        "rusage trantime traniter tranpoints",
        f"wrdata {data} " + " ".join(saved),
        ".endc",
    ]


def transistors(netlist):
    return sum(count_files([netlist], block) for block in BLOCKS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-us", type=float, default=STOP_S * 1e6, help="length of the settling run")
    options = parser.parse_args()
    stop_s = options.stop_us * 1e-6

    started = time.time()
    try:
        where = spice.corner()
        count = transistors(where.netlist)
        spice.log(f"{count} transistors in {', '.join(BLOCKS)}")

        # fit the oscillator at this corner and choose the start point
        start = start_point(where, ends_v=WINDOW_V)
        kvco = np.gradient(np.array(start.frequencies_hz), np.array(start.voltages_v))
        gain = float(np.interp(start.level_v, start.voltages_v, kvco))
        capacitance = control_capacitance(where, start.band, start.level_v, start.code)
        spice.log(f"band {start.band}, start code {start.code} ({start.level_v:.4f} V), "
                  f"{start.offset_pct:+.3f}% from 1.6 GHz, {gain / 1e6:.1f} MHz/V, "
                  f"{capacitance * 1e12:.3f} pF on vtune")
        vvp = cosim.compile_logic(where.folder)

        # probe fb and the detector with the reference held
        saved = ["v(fb)", "v(clk_ref)", "v(up)", "v(dn)"]
        never = 2 * PROBE_STOP_S
        spice.run(deck(where, start, capacitance, vvp, PROBE_REFERENCE_S, never, PROBE_STOP_S, "probe.txt", saved),
                  "settle_probe", where.folder)
        wave = read_wrdata(where.folder / "probe.txt", require=("fb", "clk_ref", "up", "dn"))
        fb_edges = crossings(wave.time, wave["fb"], where.vdd / 2, "rising", min_edges=2)
        delay, go, sign = reference_timing(wave, fb_edges, where.vdd, up="up")
        spice.log(f"the reference source starts at {delay * 1e9:.3f} ns, go at {go * 1e9:.3f} ns, "
                  f"fb {'lags' if sign > 0 else 'leads'} by {PHASE_ERROR_S * 1e9:.1f} ns at release")

        # settle from the start point
        saved = ["v(clk_ref)", "v(fb)", "v(excess)", "v(vtune)", "v(preset)", "v(logic_locked)", "v(logic_lost)"]
        text = spice.run(deck(where, start, capacitance, vvp, delay, go, stop_s, "settle.txt", saved), "settle",
                         where.folder)
        seconds = cpu_seconds(text)
        if len(seconds) != 1:
            raise spice.SpiceError(f"the settling run reported its CPU time {len(seconds)} times")
        spice.log(f"settling run: {stop_s * 1e6:.2f} us in {seconds[0]:.0f} s of CPU")

        # judge lock from the release
        wave = read_wrdata(where.folder / "settle.txt", require=[name[2:-1] for name in saved])
        release = release_time(wave, where.vdd)
        held, rose = logic_lock(wave, where.vdd)
        half = where.vdd / 2
        ref = crossings(wave.time, wave["clk_ref"], half, "rising", min_edges=30)
        fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=30)
        oscillator = phase_edges(wave.time, wave["excess"])
        figures, errors = lock_figures(ref, fb, oscillator, release, ratio=RATIO)
        vtune_final = window_mean(wave.time, wave["vtune"], ref)
        first_s = errors.ref_s[errors.fb_s > release][0]
        spice.log(f"preset released at {release * 1e9:.3f} ns, first comparison "
                  f"{figures['initial_phase_ps'][0]:.0f} ps, spread at the end {figures['spread_ps'][0]:.2f} ps, "
                  f"logic lock flag {'set' if held else 'not set'}"
                  + (f" at {rose * 1e6:.3f} us" if rose is not None else ""))
        if not figures["locked"][0]:
            # Settling and offset mean nothing for a run that has not locked.
            figures.pop("settle_us", None)
            figures.pop("phase_offset_ps", None)
            spice.log("the loop is not locked at the end of the run, so no settling or offset is printed")
        more = {}
        if held and rose is not None:
            more["logic_lock_us"] = ((rose - first_s) * 1e6, "{:.3f}")

        marks = [(release, "release")] + ([(rose, "logic lock")] if rose is not None else [])
        plot(where.folder / "settle_transient.png", wave.time, wave["vtune"], errors.fb_s, errors.error_ps,
             f"Settling with the fitted oscillator at {where.name}, schematic blocks", ref, marks)
    except (spice.SpiceError, WaveformError, EdgeError, LockError, TuningError, NetlistError, ValueError) as error:
        spice.fail(str(error))

    print_figures(figures, vtune_final, logic_locked=(held, "{:d}"), **more,
                  preset_band=(start.band, "{:d}"), start_code=(start.code, "{:d}"),
                  preset_v=(start.level_v, "{:.4f}"), start_offset_pct=(start.offset_pct, "{:.3f}"),
                  start_offset_abs_pct=(abs(start.offset_pct), "{:.3f}"),
                  kvco_mhz_v=(gain / 1e6, "{:.2f}"), control_pf=(capacitance * 1e12, "{:.3f}"),
                  transistors=(count, "{:d}"), settle_cpu_s=(seconds[0], "{:.0f}"),
                  settle_minutes=(cpu_minutes(), "{:.1f}"), runtime_s=(time.time() - started, "{:.0f}"))


if __name__ == "__main__":
    main()
