"""Hold count, trend, lock and power tests"""

import numpy as np
import pytest

from measure.hold import (
    HoldError,
    correction_sign,
    cycle_counts,
    locked,
    mean_power,
    paired_errors,
    samples_at,
    trend,
    worst_count,
)

REF_PERIOD = 20e-9
START = 14.2e-9


def reference(cycles=10):
    return START + REF_PERIOD * np.arange(cycles + 1)


def oscillator(start_s=1e-9, stop_s=240e-9, ratio=32):
    period = REF_PERIOD / ratio
    return start_s + 0.37 * period + period * np.arange(int((stop_s - start_s) / period))


# known answers

def test_counts_of_a_divide_by_32():
    print("fb every 32 oscillator edges")
    osc = oscillator()
    fb = osc[20::32][:11] + 3e-12
    assert list(cycle_counts(fb, osc)) == [32] * 10
    assert worst_count(cycle_counts(fb, osc)) == 32


def test_counts_of_a_divide_by_31_and_33():
    print("fb every 31 and every 33 oscillator edges")
    osc = oscillator()
    assert list(cycle_counts(osc[20::31][:6], osc)) == [31] * 5
    assert list(cycle_counts(osc[20::33][:6], osc)) == [33] * 5


def test_a_missing_oscillator_edge_shows_in_its_cycle():
    print("one oscillator edge lost in the third cycle")
    osc = oscillator()
    fb = osc[20::32][:11] + 3e-12
    osc = np.delete(osc, 20 + 2 * 32 + 5)
    assert list(cycle_counts(fb, osc)) == [32, 32, 31] + [32] * 7


@pytest.mark.parametrize("counts, worst", [([32, 30, 33, 32], 30), ([32, 33, 30, 32], 30),
                                           ([31, 32], 31), ([32, 31], 31), ([33, 31], 33), ([31, 33], 31)])
def test_worst_count_in_both_orders(counts, worst):
    print(f"counts {counts}")
    assert worst_count(counts) == worst


def test_errors_of_a_known_phase():
    print("fb 100 ps late, closing by 8 ps a cycle")
    ref = reference()
    fb = ref + (100e-12 - 8e-12 * np.arange(len(ref)))
    errors = paired_errors(ref, fb, ref[0], 10)
    assert errors == pytest.approx(100 - 8 * np.arange(11), abs=1e-6)
    assert trend(errors) == pytest.approx(-8.0, abs=1e-9)
    early = paired_errors(ref, ref - 141e-12, ref[0], 10)
    assert early == pytest.approx(np.full(11, -141.0), abs=1e-6)


def test_trend_of_a_decay():
    print("exponential decay from +100 ps and from -100 ps")
    cycles = np.arange(11)
    assert trend(-41 + 100 * np.exp(-cycles / 7)) < 0
    assert trend(-41 - 100 * np.exp(-cycles / 7)) > 0


@pytest.mark.parametrize("late, early, sign", [(-6.0, 5.0, 1), (6.0, -5.0, -1), (-6.0, -5.0, 0),
                                               (6.0, 5.0, 0), (0.0, 5.0, 0), (-6.0, 0.0, 0)])
def test_correction_sign(late, early, sign):
    print(f"late run {late} ps a cycle, early run {early} ps a cycle")
    assert correction_sign(late, early) == sign


def test_lock_inside_and_outside_the_window():
    print("errors within 150 ps of -41 ps, then one beyond, then lock_err high")
    errors = -41 + 100 * np.exp(-np.arange(11) / 7)
    quiet = np.zeros(10)
    assert locked(errors, quiet, -41.0, 150.0, 1.8) == 1
    assert locked(np.append(errors, 110.0), quiet, -41.0, 150.0, 1.8) == 0
    assert locked(np.append(errors, -192.0), quiet, -41.0, 150.0, 1.8) == 0
    flagged = quiet.copy()
    flagged[4] = 1.79
    assert locked(errors, flagged, -41.0, 150.0, 1.8) == 0


def test_samples_just_before_edges():
    print("a step at 50 ns read 1 ns before each edge")
    time = np.linspace(0, 100e-9, 1001)
    wave = np.where(time < 50e-9, 0.0, 1.8)
    assert samples_at(time, wave, [30e-9, 50.5e-9, 52e-9], before_s=1e-9) == pytest.approx([0.0, 0.0, 1.8])


def test_power_of_a_known_current():
    print("10 mA steady and 0.5 pC a cycle")
    time = np.linspace(0, 250e-9, 250001)
    current = np.full_like(time, -10e-3)
    ref = reference()
    for edge in ref:
        pulse = (time >= edge + 1e-9) & (time < edge + 1.5e-9)
        current[pulse] -= 0.5e-12 / 0.5e-9
    power = mean_power(time, current, 1.8, ref)
    assert power == pytest.approx(1.8 * (10e-3 + 0.5e-12 / REF_PERIOD), rel=1e-4)
    assert mean_power(time, -current, 1.8, ref) == pytest.approx(-power, rel=1e-9)


def test_sar_codes_of_a_reading():
    print("a 9-bit search that ends on 215")
    from benches.hold import sar_codes

    assert sar_codes(215) == [256, 128, 192, 224, 208, 216, 212, 214, 215]
    assert sar_codes(0) == [256, 128, 64, 32, 16, 8, 4, 2, 1]


def _pwl_rises(line):
    values = [float(token.strip("{}*vd")) if token[0] != "{" else float(token[1:].split("*")[0])
              for token in line.split("pwl(")[1].rstrip(")").split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    return times[:-1][(levels[:-1] == 0) & (levels[1:] == 1)]


@pytest.mark.parametrize("step", [-100e-12, 100e-12])
def test_reference_steps_at_its_cycle(step):
    print(f"reference edges every 20 ns from 11.8 ns, moved by {step * 1e12:+.0f} ps from cycle 3 on")
    from benches.hold import reference_source

    line = reference_source(11.8e-9, 130e-9, step, 3)
    rises = _pwl_rises(line)
    expected = 11.8e-9 + REF_PERIOD * np.arange(6) + np.where(np.arange(6) >= 3, step, 0.0)
    assert len(rises) == 6
    np.testing.assert_allclose(rises, expected, atol=1e-15)


def test_reference_without_a_step_is_a_pulse():
    from benches.hold import reference_source

    assert reference_source(11.8e-9, 130e-9) == "vref refsrc 0 pulse(0 {vdd} 1.180000e-08 100p 100p 9.9n 20n)"


@pytest.mark.parametrize("step, cycle", [(100e-12, 0), (6e-9, 3)])
def test_reference_step_out_of_range_fails(step, cycle):
    from benches.hold import HoldError as BenchHoldError
    from benches.hold import reference_source

    with pytest.raises(BenchHoldError, match="can't be built"):
        reference_source(11.8e-9, 130e-9, step, cycle)


# faults that must fail

def test_a_missing_comparison_fails():
    print("fb edge of the fifth comparison lost")
    ref = reference()
    fb = np.delete(ref + 50e-12, 5)
    with pytest.raises(HoldError, match="no fb edge"):
        paired_errors(ref, fb, ref[0], 10)


def test_a_stray_fb_edge_fails():
    print("a second fb edge in one cycle")
    ref = reference()
    fb = np.sort(np.append(ref + 50e-12, ref[3] + 7e-9))
    with pytest.raises(HoldError, match="fb edges around"):
        paired_errors(ref, fb, ref[0], 10)


def test_too_few_cycles_fail():
    print("ten cycles asked of a record with eight")
    ref = reference(8)
    with pytest.raises(HoldError, match="needed"):
        paired_errors(ref, ref, ref[0], 10)
    with pytest.raises(HoldError):
        cycle_counts([50e-9], oscillator())
    with pytest.raises(HoldError):
        trend([1.0, 2.0])
    with pytest.raises(HoldError):
        worst_count([])


@pytest.mark.parametrize("edges", [[1e-9, np.nan, 3e-9], [3e-9, 2e-9, 4e-9], [[1e-9, 2e-9]]])
def test_garbled_edges_fail(edges):
    print(f"edges {edges}")
    with pytest.raises(HoldError):
        cycle_counts(edges, oscillator())
    with pytest.raises(HoldError):
        paired_errors(edges, reference(), 0.0, 1)


def test_oscillator_that_stops_early_fails():
    print("oscillator edges end before the last fb edge")
    osc = oscillator(stop_s=100e-9)
    with pytest.raises(HoldError, match="span"):
        cycle_counts(reference(), osc)


def test_garbled_lock_and_power_inputs_fail():
    print("NaN errors, no samples, a window of zero, cycles beyond the trace")
    with pytest.raises(HoldError):
        locked([np.nan, 1.0], [0.0], 0.0, 150.0, 1.8)
    with pytest.raises(HoldError):
        locked([], [0.0], 0.0, 150.0, 1.8)
    with pytest.raises(HoldError):
        locked([1.0], [0.0], 0.0, 0.0, 1.8)
    with pytest.raises(HoldError):
        correction_sign(np.nan, 1.0)
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(HoldError, match="beyond"):
        mean_power(time, np.zeros(101), 1.8, reference())
    with pytest.raises(HoldError):
        mean_power(time, np.full(101, np.nan), 1.8, [10e-9, 30e-9])
    with pytest.raises(HoldError):
        samples_at(time, np.zeros(101), [200e-9])
