"""Loop with the transistor oscillator and dividers"""

import argparse
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.closed_loop import (PROBE_REFERENCE_S, PROBE_STOP_S, measure_run, plot, print_figures,  # noqa: E402
                                 reference_timing)
from benches.loop_core import CORE, deck  # noqa: E402
from benches.preset import start_point  # noqa: E402
from measure.edges import EdgeError, crossings  # noqa: E402
from measure.lock import LockError  # noqa: E402
from measure.netlist import NetlistError, count_files  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

STOP_S = 3e-6


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-us", type=float, default=STOP_S * 1e6, help="length of the closed-loop run")
    options = parser.parse_args()
    stop_s = options.stop_us * 1e-6

    started = time.time()
    try:
        where = spice.corner()

        # choose the start point as the loop bench does
        start = start_point(where)
        band, code, vpreset_v = start.band, start.code, start.level_v
        spice.log(f"band {band}, start code {code} ({vpreset_v:.4f} V)")

        # probe fb with the reference held until after the fb edges that place it
        saved = ["v(fb)", "v(clk_ref)", "v(xpll.up)", "v(xpll.dn)"]
        spice.run(deck(where, band, code, vpreset_v, PROBE_REFERENCE_S, 1.0, PROBE_STOP_S, "probe.txt", saved),
                  "swap_probe", where.folder)
        count = count_files([where.netlist, ROOT / "circuits" / "coil.sp", where.folder / "swap_probe.sp"], CORE)
        spice.log(f"{count} transistors in the loop blocks")
        wave = read_wrdata(where.folder / "probe.txt", require=("fb", "clk_ref", "xpll.up", "xpll.dn"))
        fb_edges = crossings(wave.time, wave["fb"], where.vdd / 2, "rising", min_edges=2)
        delay, release, sign = reference_timing(wave, fb_edges, where.vdd)
        spice.log(f"fb rises at {fb_edges[0] * 1e9:.3f} ns, the reference source at {delay * 1e9:.3f} ns, "
                  f"preset released at {release * 1e9:.3f} ns, fb {'lags' if sign > 0 else 'leads'}")

        # run the closed loop
        saved = ["v(clk_ref)", "v(fb)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vtune)", "v(xpll.vcp)"]
        text = spice.run(deck(where, band, code, vpreset_v, delay, release, stop_s, "swap_oscillator.txt", saved),
                         "swap_oscillator", where.folder, timeout_s=3 * 3600)
        seconds = spice.analysis_seconds(text)
        spice.log(f"closed loop: {stop_s * 1e6:.3f} us in {seconds:.0f} s of analysis")

        # measure lock
        wave, ref, figures, errors, vtune_final = measure_run(where, where.folder / "swap_oscillator.txt", release,
                                                             min_edges=22)
        if "settle_us" not in figures:
            spice.log("the phase error never settled inside the window")

        plot(where.folder / "lock_transient.png", wave.time, wave["xpll.vtune"], errors.fb_s, errors.error_ps,
             f"Loop without the monitor at {where.name}, schematic")
    except (spice.SpiceError, WaveformError, EdgeError, LockError, TuningError, NetlistError) as error:
        spice.fail(str(error))

    print_figures(figures, vtune_final, preset_band=(band, "{:d}"), preset_v=(vpreset_v, "{:.4f}"),
                  transistors=(count, "{:d}"), cpu_s=(seconds, "{:.0f}"),
                  cpu_s_per_us=(seconds / (stop_s * 1e6), "{:.0f}"), runtime_s=(time.time() - started, "{:.0f}"))


if __name__ == "__main__":
    main()
