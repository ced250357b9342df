"""Reference spur in lock"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.in_lock import (EDGE_STEP_S, REF_PERIOD_S, REF_START_S, balance_point, detector_lines,  # noqa: E402
                             fb_source, instance, lock_point, run)
from measure.edges import EdgeError, crossings, cycle_means  # noqa: E402
from measure.lock import LockError, phase_errors  # noqa: E402
from measure.spur import SpurError, harmonic_amplitudes, sideband_dbc  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

STEP_S = 12.5e-12

# spur run
WARM_CYCLES = 10
RIPPLE_CYCLES = 8
HARMONICS = 5


def spur_run(where, point, balance, folder):
    """The detector, pump and filter in lock, loaded by the oscillator, with fb placed at the balance point.

    Returns the wave and the clk_ref edges of the whole run.
    """
    folder = Path(folder)
    text = where.netlist.read_text()
    cycles = WARM_CYCLES + RIPPLE_CYCLES + 1
    stop = REF_START_S + cycles * REF_PERIOD_S

    offsets = [balance.offset_s + balance.source_shift_s] * cycles
    vtune_v = point.vtune_v
    band = {f"band{bit}": "tie_hi" if (point.band >> bit) & 1 else "tie_lo" for bit in range(4)}
    data = "spur.txt"
    saved = ["v(clk_ref)", "v(fb)", "v(up)", "v(dn)", "v(vtune)", "v(vcp)", "v(outp)", "v(outn)"]
    lines = [
        f"* reference spur at {where.name}",
        *detector_lines(where, text, fb_source(REF_START_S, offsets, where.vdd),
                        used=("ib_cp", "ib_vco", "ib_div2")),
        "",
        "* filter, and the oscillator with its coil and first divider as the filter's load",
        *instance(text, "lpf", "xlpf", {"vcp": "vcp", "vtune": "vtune", "vss": "0"}),
        "cw_vtune vtune 0 20f",
        *instance(text, "vco", "xvco", {"outp": "outp", "outn": "outn", "vtune": "vtune", "ibias_in": "ib_vco",
                                       "vdd": "vdd", "vss": "0", **band}),
        "xcoil outp outn 0 coil",
        *instance(text, "cml_div2", "xdiv2", {"inp": "outp", "inn": "outn", "outp": "d2p", "outn": "d2n",
                                             "ibias": "ib_div2", "vdd": "vdd", "vss": "0"}),
        "* stand-in for the quadrature latches on the divider's outputs, about 20 fF",
        "xcd2p d2p 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1",
        "xcd2n d2n 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1",
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        "",
        "* start in lock, the detector with up and dn low",
        f".ic v(vcp)={vtune_v:.5f} v(vtune)={vtune_v:.5f} v(xlpf.zero)={vtune_v:.5f}",
        f".ic v(xpfd.upi_b)={where.vdd:.4f} v(xpfd.dni_b)={where.vdd:.4f}",
        "",
        "* Kick the tank and the divider for 250 ps, because a symmetric oscillator and a CML",
        "* latch rest at their balance point in simulation.",
        "ikick outn outp pulse(0 1m 0 50p 50p 250p 1)",
        "ikickdiv d2n d2p pulse(0 100u 0 50p 50p 250p 1)",
        ".options method=trap gmin=1e-10",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {EDGE_STEP_S:.4g} {stop:.6g} 0 {STEP_S:.4g}",
        f"wrdata {data} " + " ".join(saved),
        ".endc",
    ]
    run(lines, "spur", folder)
    wave = read_wrdata(folder / data, require=("clk_ref", "fb", "up", "dn", "vtune", "vcp"))
    ref = crossings(wave.time, wave["clk_ref"], where.vdd / 2, "rising", min_edges=cycles)
    return wave, ref


def pulse_edges(wave, ref, vdd):
    """Mean time (s) of each up and dn edge after the clk_ref edge nearest it, over the ref edges given."""
    times = {}
    for name in ("up", "dn"):
        for edge in ("rising", "falling"):
            found = crossings(wave.time, wave[name], vdd / 2, edge, min_edges=len(ref))
            near = (found > ref[0] - REF_PERIOD_S / 2) & (found < ref[-1] + REF_PERIOD_S / 2)
            pairs = phase_errors(ref, found[near])
            if len(pairs.error_ps) != len(ref):
                raise SpurError(f"{name} has {len(pairs.error_ps)} {edge} edges near {len(ref)} clk_ref edges")
            times[f"{name}_{'rise' if edge == 'rising' else 'fall'}"] = float(np.mean(pairs.error_ps)) * 1e-12
    return times


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    started = time.time()
    try:
        where = spice.corner()

        # find the lock point and the oscillator's gain
        point = lock_point(where, where.folder / "tuning")
        spice.log(f"band {point.band}: 1.6 GHz at {point.vtune_v:.4f} V, Kvco {point.kvco_hz_v / 1e6:.2f} MHz/V")

        # find the balance point
        balance = balance_point(where, point.vtune_v, where.folder)
        spice.log(f"net charge zero at fb minus clk_ref = {balance.offset_s * 1e12:.1f} ps")

        # run in lock and read the ripple
        wave, ref = spur_run(where, point, balance, where.folder)
        window = ref[WARM_CYCLES:WARM_CYCLES + RIPPLE_CYCLES + 1]
        if len(window) != RIPPLE_CYCLES + 1:
            raise SpurError(f"{len(ref)} clk_ref edges, {WARM_CYCLES + RIPPLE_CYCLES + 1} needed")
        reference_hz = RIPPLE_CYCLES / (window[-1] - window[0])
        amplitudes = harmonic_amplitudes(wave.time, wave["vtune"], window, HARMONICS)
        harmonics = reference_hz * np.arange(1, HARMONICS + 1)
        spurs = sideband_dbc(point.kvco_hz_v, amplitudes, harmonics)
        for harmonic, (amplitude, spur) in enumerate(zip(amplitudes, spurs), start=1):
            spice.log(f"harmonic {harmonic}: ripple {amplitude * 1e6:.2f} uV peak, sideband {spur:.1f} dBc")

        # check the phase and the drift over the same cycles
        fb = crossings(wave.time, wave["fb"], where.vdd / 2, "rising", min_edges=len(ref))
        phase = phase_errors(window, fb[(fb > window[0] - 1e-9) & (fb < window[-1] + 1e-9)])
        if len(phase.error_ps) != len(window):
            raise SpurError(f"{len(phase.error_ps)} fb edges paired with {len(window)} clk_ref edges")
        _, means = cycle_means(wave.time, wave["vtune"], window)
        drift = float(np.polyfit(np.arange(len(means)), means, 1)[0])
        edges = pulse_edges(wave, window, where.vdd)
    except (spice.SpiceError, WaveformError, EdgeError, LockError, SpurError, TuningError) as error:
        spice.fail(str(error))

    spice.figure("spur_dbc", float(spurs.max()), "{:.2f}")
    spice.figure("spur_first_dbc", float(spurs[0]), "{:.2f}")
    spice.figure("ripple_uv", float(amplitudes[0]) * 1e6, "{:.3f}")
    spice.figure("kvco_mhz_v", point.kvco_hz_v / 1e6, "{:.2f}")
    spice.figure("band", point.band, "{:d}")
    spice.figure("vtune_v", point.vtune_v, "{:.4f}")
    spice.figure("balance_ps", balance.offset_s * 1e12, "{:.2f}")
    spice.figure("phase_ps", float(np.mean(phase.error_ps)), "{:.2f}")
    spice.figure("vtune_drift_uv", drift * 1e6, "{:.2f}")
    for name, value in edges.items():
        spice.figure(f"{name}_ps", value * 1e12, "{:.1f}")
    spice.figure("runtime_s", time.time() - started, "{:.0f}")


if __name__ == "__main__":
    main()
