"""Closed loop on transistors"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks  # noqa: E402
from benches import cosim  # noqa: E402
from benches import spice  # noqa: E402
from benches.closed_loop import (cpu_minutes, cpu_seconds, deck, logic_lock, measure_run, plot,  # noqa: E402
                                 print_figures, probe, reference_timing, release_time, transistors)
from benches.preset import TARGET_HZ, code_bits, start_point  # noqa: E402
from measure.edges import EdgeError  # noqa: E402
from measure.lock import LockError  # noqa: E402
from measure.netlist import NetlistError  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402
from model.compare import compare  # noqa: E402
from model.linear import ModelError  # noqa: E402
from model.params import ParameterError  # noqa: E402

STOP_S = 3.5e-6
BUDGET_S = 3e-6
PUMP_SWITCHES = {"up": (1, 0, 0, 1), "dn": (0, 1, 1, 0)}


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
