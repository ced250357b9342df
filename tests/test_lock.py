"""Phase error and lock tests"""

import numpy as np
import pytest

from measure.edges import crossings, differential_crossings
from measure.lock import LockError, lock_report, phase_errors

REF_PERIOD = 20e-9
START = 25e-9


def reference(cycles=150):
    return START + REF_PERIOD * np.arange(cycles)


def oscillator(ppm, stop_s=3.1e-6, phase_s=0.123e-9):
    frequency = 32 * 50e6 * (1 + ppm * 1e-6)
    return phase_s + np.arange(int(stop_s * frequency)) / frequency


def test_phase_error_of_a_37_ps_lag():
    ref = reference()
    pairs = phase_errors(ref, ref + 37e-12)
    assert len(pairs.error_ps) == len(ref)
    assert pairs.error_ps == pytest.approx(np.full(len(ref), 37.0), abs=1e-6)
    assert phase_errors(ref, ref - 37e-12).error_ps == pytest.approx(np.full(len(ref), -37.0), abs=1e-6)


def test_unpaired_edges_at_the_ends_are_dropped():
    ref = reference(40)
    fb = np.concatenate([[2e-9], ref[5:] + 37e-12, [ref[-1] + 0.7 * REF_PERIOD]])
    pairs = phase_errors(ref, fb)
    assert pairs.ref_index == pytest.approx(np.arange(5, 40))
    assert pairs.fb_s[0] == pytest.approx(ref[5] + 37e-12, abs=1e-18)
    assert pairs.error_ps == pytest.approx(np.full(35, 37.0), abs=1e-6)


def test_lock_with_a_static_offset():
    ref = reference()
    report = lock_report(ref, ref + 37e-12, oscillator(0.0))
    assert report.locked == 1
    assert report.static_phase_offset_ps == pytest.approx(37.0, abs=1e-6)
    assert report.spread_ps == pytest.approx(0.0, abs=1e-6)
    assert report.frequency_error_ppm == pytest.approx(0.0, abs=0.01)
    assert report.window_stop_s == pytest.approx(ref[-1], abs=1e-18)
    assert report.window_start_s == pytest.approx(ref[-21], abs=1e-18)
    assert report.settling_time_s == pytest.approx(ref[0], abs=1e-18)
    assert lock_report(ref, ref - 37e-12, oscillator(0.0)).static_phase_offset_ps == pytest.approx(-37.0, abs=1e-6)


@pytest.mark.parametrize("ppm, locked", [(40.0, 1), (-40.0, 1), (60.0, 0), (-60.0, 0)])
def test_oscillator_frequency_against_50_ppm(ppm, locked):
    ref = reference()
    report = lock_report(ref, ref + 5e-12, oscillator(ppm))
    assert report.frequency_error_ppm == pytest.approx(ppm, abs=0.5)
    assert report.locked == locked


def test_frequency_error_is_counted_with_fractions():
    ref = reference()
    for phase in (0.0, 0.1e-9, 0.31e-9, 0.6e-9):
        report = lock_report(ref, ref, oscillator(40.0, phase_s=phase))
        assert report.frequency_error_ppm == pytest.approx(40.0, abs=0.5)


def test_settling_of_an_exponential():
    ref = reference()
    tau = 200e-9
    for amplitude in (1000e-12, -1000e-12):
        fb = ref + 37e-12 + amplitude * np.exp(-(ref - ref[0]) / tau)
        report = lock_report(ref, fb, oscillator(0.0))
        assert report.locked == 1
        assert report.static_phase_offset_ps == pytest.approx(37.0, abs=0.01)
        assert report.settling_time_s - ref[0] == pytest.approx(tau * np.log(100.0), abs=2e-9)


@pytest.mark.parametrize("position", [0, 10, 20])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_stray_edge_in_the_window(position, sign):
    ref = reference()
    window = len(ref) - 21 + position
    for displacement, locked in ((8.0, 1), (12.0, 0)):
        fb = ref + 37e-12
        fb[window] += sign * displacement * 1e-12
        report = lock_report(ref, fb, oscillator(0.0))
        assert report.spread_ps == pytest.approx(displacement * 20 / 21, abs=1e-6)
        assert report.static_phase_offset_ps == pytest.approx(37.0 + sign * displacement / 21, abs=1e-6)
        assert report.locked == locked


def test_stray_edge_before_the_window_counts_only_for_settling():
    ref = reference()
    fb = ref + 37e-12
    fb[100] += 50e-12
    report = lock_report(ref, fb, oscillator(0.0))
    assert report.locked == 1
    assert report.settling_time_s == pytest.approx(ref[100] + 0.8 * REF_PERIOD, abs=1e-15)


def test_missing_fb_edge_in_the_window_is_not_lock():
    ref = reference()
    fb = np.delete(ref + 37e-12, len(ref) - 5)
    report = lock_report(ref, fb, oscillator(0.0))
    assert report.spread_ps == pytest.approx(0.0, abs=1e-6)
    assert report.locked == 0


def test_drifting_phase_never_settles():
    ref = reference()
    fb = ref + 37e-12 + 2e-12 * np.arange(len(ref))
    report = lock_report(ref, fb, oscillator(0.0))
    assert report.locked == 0
    assert report.spread_ps == pytest.approx(20.0, abs=1e-6)
    assert report.settling_time_s is None


def test_window_ends_on_the_last_paired_ref_edge():
    ref = reference()
    fb = ref[:-3] + 37e-12
    report = lock_report(ref, fb, oscillator(0.0))
    assert report.window_stop_s == pytest.approx(ref[-4], abs=1e-18)
    assert report.locked == 1


def test_window_steps_back_when_the_record_stops_just_short():
    ref = reference()
    osc = oscillator(0.0)
    osc = osc[osc < ref[-1] - 0.04e-9]
    report = lock_report(ref, ref + 5e-12, osc)
    assert report.window_stop_s == pytest.approx(ref[-2], abs=1e-18)
    assert report.locked == 1
    fast = oscillator(60.0)
    report = lock_report(ref, ref + 5e-12, fast[fast < ref[-1] - 0.04e-9])
    assert report.frequency_error_ppm == pytest.approx(60.0, abs=0.5)
    assert report.locked == 0


def test_sampled_waveforms_end_to_end():
    generator = np.random.default_rng(11)
    time = np.cumsum(generator.uniform(8e-12, 12e-12, 130_000))
    time = time[time < 1.2e-6]
    ref = reference(59)
    ramp = 100e-12

    # build trapezoid ref and fb and a sine oscillator 40 ppm fast
    def clock(rises):
        knots = np.stack([rises - ramp / 2, rises + ramp / 2, rises + 10e-9 - ramp / 2, rises + 10e-9 + ramp / 2])
        levels = np.tile([[0.0], [1.8], [1.8], [0.0]], len(rises))
        return np.interp(time, knots.T.ravel(), levels.T.ravel())

    frequency = 1.6e9 * (1 + 40e-6)
    outp = 0.9 + 0.4 * np.sin(2 * np.pi * frequency * time + 0.3)
    outn = 0.9 - 0.4 * np.sin(2 * np.pi * frequency * time + 0.3)
    ref_edges = crossings(time, clock(ref), 0.9)
    fb_edges = crossings(time, clock(ref + 37e-12), 0.9)
    osc_edges = differential_crossings(time, outp, outn)
    assert len(ref_edges) == 59
    report = lock_report(ref_edges, fb_edges, osc_edges)
    assert report.locked == 1
    assert report.static_phase_offset_ps == pytest.approx(37.0, abs=0.01)
    assert report.frequency_error_ppm == pytest.approx(40.0, abs=1.0)


def test_too_few_edges_raise():
    ref = reference(15)
    with pytest.raises(LockError, match="15 ref edges .* 21 needed"):
        lock_report(ref, ref, oscillator(0.0))
    ref = reference()
    with pytest.raises(LockError, match="0 fb edges"):
        lock_report(ref, [], oscillator(0.0))
    with pytest.raises(LockError, match="oscillator edges span"):
        lock_report(ref, ref, oscillator(0.0, stop_s=2e-6))
    with pytest.raises(LockError, match="no fb edge"):
        phase_errors(ref[:5], ref[-5:])
    with pytest.raises(LockError, match="1 ref edges"):
        phase_errors(ref[:1], ref)


def test_bad_edge_lists_raise():
    ref = reference()
    with pytest.raises(LockError, match="ref edges do not increase"):
        lock_report(ref[::-1], ref, oscillator(0.0))
    with pytest.raises(LockError, match="fb edges hold NaN"):
        lock_report(ref, np.append(ref, np.nan), oscillator(0.0))
    with pytest.raises(LockError, match="cycles must be"):
        lock_report(ref, ref, oscillator(0.0), cycles=1)
