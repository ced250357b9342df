"""Loop model fed by the corner's block benches"""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.blocks import measure  # noqa: E402
from measure.edges import EdgeError  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402
from model.linear import Loop, ModelError, worst_figures  # noqa: E402
from model.params import ParameterError  # noqa: E402
from model.response import lock_from_preset  # noqa: E402

# selected starting point
TAP_STEP = 0.003
TAPS = 8
START_OFFSET = 0.0025
HOLD_CYCLES = 256
START_PHASES = 8
LOCK_CYCLES = 600


def lock_time(params, preset_ohm):
    """Worst lock from the selected starting point over the lock points, signs and phases.

    The chosen tap leaves START_OFFSET of frequency error, and C1 starts at
    the tap counted last, seven taps further out on the same side, which is
    the worse of the two orders in which the taps can be counted.
    """
    cases = []
    for p in params:
        step_v = TAP_STEP * p.f_out_hz / p.kvco_hz_v
        for sign in (1, -1):
            previous = p.lock_v + sign * START_OFFSET * p.f_out_hz / p.kvco_hz_v + sign * (TAPS - 1) * step_v
            cases += lock_from_preset(p, sign * START_OFFSET, previous, preset_ohm, HOLD_CYCLES, START_PHASES,
                                      LOCK_CYCLES)
    return worst_lock(cases, LOCK_CYCLES * params[0].period_s)


def worst_lock(cases, run_s):
    """Longest settling time of the cases and most slips; a case that never settled counts as run_s."""
    if not cases:
        raise ModelError("no lock case to judge")
    times = []
    for case in cases:
        if case.settle_s is None:
            spice.log(f"offset {case.offset:+.4f}, first edge {case.first_edge_s * 1e9:.2f} ns: "
                      f"not settled in {run_s * 1e6:.1f} us")
        times.append(run_s if case.settle_s is None else case.settle_s)
    return max(times), max(case.slips for case in cases)


def main():
    started = time.time()
    try:
        where = spice.corner()
        points, params, preset_ohm = measure(where)
        loops = [Loop(p) for p in params]
        for point, p, loop in zip(points, params, loops):
            tag = f"{point.f_hz / 1e7:.0f}"
            continuous, sampled = loop.figures(), loop.figures(sampled=True)
            spice.figure(f"band_{tag}", point.band, "{:d}")
            spice.figure(f"lock_v_{tag}", point.lock_v, "{:.4f}")
            spice.figure(f"kvco_{tag}_mhz_v", point.kvco_hz_v / 1e6, "{:.2f}")
            spice.figure(f"pump_gain_{tag}_ua", loop.pump_gain_a * 1e6, "{:.1f}")
            spice.figure(f"static_error_{tag}_ps", p.static_error_s() * 1e12, "{:.2f}")
            spice.figure(f"varactor_{tag}_pf", p.varactor_f * 1e12, "{:.3f}")
            spice.figure(f"crossover_{tag}_mhz", continuous.crossover_hz / 1e6, "{:.3f}")
            spice.figure(f"bw_{tag}_mhz", continuous.bandwidth_hz / 1e6, "{:.3f}")
            spice.figure(f"pm_{tag}_deg", continuous.phase_margin_deg, "{:.2f}")
            spice.figure(f"bw_sampled_{tag}_mhz", sampled.bandwidth_hz / 1e6, "{:.3f}")
            spice.figure(f"pm_sampled_{tag}_deg", sampled.phase_margin_deg, "{:.2f}")

        # rows over both forms of the loop
        low_c, high_c, margin_c, _ = worst_figures(loops)
        low_s, high_s, margin_s, _ = worst_figures(loops, sampled=True)
        lock_s, slips = lock_time(params, preset_ohm)
    except (spice.SpiceError, TuningError, WaveformError, EdgeError, ParameterError, ModelError) as error:
        spice.fail(str(error))

    p = params[1]
    spice.figure("r2_kohm", p.r2_ohm / 1e3, "{:.3f}")
    spice.figure("c1_pf", p.c1_f * 1e12, "{:.2f}")
    spice.figure("c2_pf", p.c2_f * 1e12, "{:.3f}")
    spice.figure("r3_kohm", p.r3_ohm / 1e3, "{:.3f}")
    spice.figure("c3_pf", p.c3_f * 1e12, "{:.3f}")
    spice.figure("reset_ps", p.reset_s * 1e12, "{:.1f}")
    spice.figure("divider_delay_ps", p.divider_delay_s * 1e12, "{:.1f}")
    spice.figure("preset_kohm", preset_ohm / 1e3, "{:.3f}")
    spice.figure("bw_min_mhz", min(low_c, low_s) / 1e6, "{:.3f}")
    spice.figure("bw_max_mhz", max(high_c, high_s) / 1e6, "{:.3f}")
    spice.figure("pm_deg", min(margin_c, margin_s), "{:.2f}")
    spice.figure("lock_us", lock_s * 1e6, "{:.3f}")
    spice.figure("lock_slips", slips, "{:d}")
    spice.figure("runtime_s", time.time() - started, "{:.0f}")


if __name__ == "__main__":
    main()
