"""Swap bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.closed_loop import REF_HZ, phase_edges  # noqa: E402
from benches.preset import RATIO  # noqa: E402
from measure.edges import EdgeError  # noqa: E402
from measure.lock import LockError, lock_figures, window_mean  # noqa: E402

STEP_S = 5e-12


def test_phase_edges_of_a_fast_oscillator():
    # a constant excess rate of 100 ppm of fb gives 32 x 50 MHz x 1.0001
    time_s = np.arange(0, 700e-9, STEP_S)
    excess = 1e-4 * REF_HZ * time_s
    edges = phase_edges(time_s, excess + 0.01)
    period = np.diff(edges).mean()
    assert period == pytest.approx(1 / (RATIO * REF_HZ * 1.0001), rel=1e-6)
    assert edges[0] == pytest.approx((1 - RATIO * 0.01) / (RATIO * REF_HZ * 1.0001), abs=1e-13)


def test_phase_edges_follow_the_sign_of_the_excess():
    time_s = np.arange(0, 700e-9, STEP_S)
    slow = phase_edges(time_s, -1e-3 * REF_HZ * time_s)
    fast = phase_edges(time_s, 1e-3 * REF_HZ * time_s)
    assert np.diff(slow).mean() > np.diff(fast).mean()
    assert 1 / np.diff(fast).mean() == pytest.approx(RATIO * REF_HZ * 1.001, rel=1e-6)


def test_phase_edges_reject_a_garbled_phase():
    time_s = np.arange(0, 700e-9, STEP_S)
    excess = np.zeros_like(time_s)
    excess[100] = np.nan
    with pytest.raises(EdgeError):
        phase_edges(time_s, excess)
    with pytest.raises(EdgeError):
        phase_edges(time_s[:100], excess[:100])


def test_analysis_seconds_takes_the_last_run():
    text = "Transient analysis time = 5.5\nTransient timepoints = 10\nTransient analysis time = 400.25\n"
    assert spice.analysis_seconds(text) == pytest.approx(400.25)
    with pytest.raises(spice.SpiceError):
        spice.analysis_seconds("Total analysis time (seconds) = 3\n")


def settling_edges(lead_ps, tail_ps, cycles=60):
    """Reference and fb edges whose error decays from lead_ps to tail_ps by half each cycle."""
    ref = 10e-9 + np.arange(cycles) / REF_HZ
    error_ps = tail_ps + (lead_ps - tail_ps) * 0.5 ** np.arange(cycles)
    fb = ref + error_ps * 1e-12
    oscillator = ref[0] - 1e-9 + np.arange(RATIO * (cycles + 1)) / (RATIO * REF_HZ)
    return ref, fb, oscillator, error_ps


@pytest.mark.parametrize("lead_ps, tail_ps", [(-1000.0, -40.0), (1000.0, 25.0)])
def test_lock_figures_of_a_settling_error(lead_ps, tail_ps):
    ref, fb, oscillator, error_ps = settling_edges(lead_ps, tail_ps)
    figures, _ = lock_figures(ref, fb, oscillator, 0.0)
    assert figures["locked"][0] == 1
    assert figures["phase_offset_ps"][0] == pytest.approx(tail_ps, abs=1e-3)
    assert figures["initial_phase_ps"][0] == pytest.approx(lead_ps, abs=1e-3)
    assert figures["peak_phase_ps"][0] == pytest.approx(abs(lead_ps), abs=1e-3)

    # the error falls inside 10 ps of the tail between cycles 6 and 7
    last_outside = int(np.flatnonzero(np.abs(error_ps - tail_ps) > 10)[-1])
    settle_cycles = figures["settle_us"][0] * 1e-6 * REF_HZ
    assert last_outside < settle_cycles < last_outside + 1


def test_lock_figures_count_from_the_first_comparison_after_release():
    ref, fb, oscillator, error_ps = settling_edges(-1000.0, -40.0)
    figures, _ = lock_figures(ref, fb, oscillator, ref[3] + 1e-9)
    assert figures["initial_phase_ps"][0] == pytest.approx(error_ps[4], abs=1e-3)
    assert figures["peak_phase_ps"][0] == pytest.approx(abs(error_ps[4]), abs=1e-3)


def test_lock_figures_reject_a_run_with_no_edge_after_release():
    ref, fb, oscillator, _ = settling_edges(-1000.0, -40.0)
    with pytest.raises(LockError):
        lock_figures(ref, fb, oscillator, ref[-1] + 1e-9)


def test_lock_figures_measure_the_overshoot():
    ref = 10e-9 + np.arange(60) / REF_HZ
    error_ps = np.concatenate([[-1000.0, -400.0, 300.0, 600.0, 250.0], np.full(55, -30.0)])
    oscillator = ref[0] - 1e-9 + np.arange(RATIO * 61) / (RATIO * REF_HZ)
    figures, _ = lock_figures(ref, ref + error_ps * 1e-12, oscillator, 0.0)
    assert figures["overshoot_ps"][0] == pytest.approx(600.0, abs=1e-3)
    assert figures["peak_phase_ps"][0] == pytest.approx(1000.0, abs=1e-3)
    flipped, _ = lock_figures(ref, ref - error_ps * 1e-12, oscillator, 0.0)
    assert flipped["overshoot_ps"][0] == pytest.approx(600.0, abs=1e-3)
    assert flipped["initial_phase_ps"][0] == pytest.approx(1000.0, abs=1e-3)


def test_window_mean_weights_by_time():
    # the window holds 8.5 cycles at 0.9 V, densely sampled, and 11.5 cycles at 1.1 V, sparsely
    ref = np.arange(25) / REF_HZ
    time_s = np.concatenate([np.linspace(0, 0.5 / REF_HZ * 25, 5000, endpoint=False),
                             np.linspace(0.5 / REF_HZ * 25, 25 / REF_HZ, 50)])
    value = np.where(time_s < 12.5 / REF_HZ, 0.9, 1.1)
    assert window_mean(time_s, value, ref, cycles=20) == pytest.approx((0.9 * 8.5 + 1.1 * 11.5) / 20, abs=1e-3)
    with pytest.raises(LockError):
        window_mean(time_s, value, ref[:10], cycles=20)
