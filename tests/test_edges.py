"""Edge, period and duty tests"""

import numpy as np
import pytest

from measure.edges import (
    EdgeError,
    crossings,
    differential_crossings,
    duty_percent,
    frequency_hz,
    periods_s,
    select_edges,
)

PERIOD = 2.5e-9
RAMP = 60e-12


def uneven_time(stop_s, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.4e-12, 2.0e-12, int(stop_s / 0.6e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop_s]


def clock_wave(time, rises, falls, low=0.0, high=1.8, ramp=RAMP):
    """Trapezoid clock whose 50% points are exactly `rises` and `falls`."""
    points = [(0.0, low)]
    events = sorted([(t, high) for t in rises] + [(t, low) for t in falls])
    level = low
    for when, target in events:
        points.append((when - ramp / 2, level))
        points.append((when + ramp / 2, target))
        level = target
    points.append((time[-1] + 1.0, level))
    knots, values = zip(*points)
    return np.interp(time, knots, values)


def square(cycles, duty=0.48, start=0.4e-9, period=PERIOD):
    rises = start + period * np.arange(cycles)
    return rises, rises + duty * period


def test_crossing_times_exact_on_uneven_steps():
    rises, falls = square(8)
    time = uneven_time(21e-9)
    wave = clock_wave(time, rises, falls)
    assert crossings(time, wave, 0.9, "rising") == pytest.approx(rises, abs=1e-16)
    assert crossings(time, wave, 0.9, "falling") == pytest.approx(falls, abs=1e-16)


def test_crossing_of_a_low_level_is_interpolated():
    rises, falls = square(4)
    time = uneven_time(11e-9)
    wave = clock_wave(time, rises, falls)

    # cross a quarter of the swing
    assert crossings(time, wave, 0.45, "rising", hysteresis_v=0.05) == pytest.approx(rises - RAMP / 4, abs=1e-16)
    assert crossings(time, wave, 0.45, "falling", hysteresis_v=0.05) == pytest.approx(falls + RAMP / 4, abs=1e-16)


def test_difference_ignores_common_mode():
    rises, falls = square(6)
    time = uneven_time(16e-9)
    swing = clock_wave(time, rises, falls, low=-0.3, high=0.3)
    drift = 0.25 * np.sin(2 * np.pi * 170e6 * time)
    outp = 0.9 + drift + swing
    outn = 0.9 + drift - swing
    assert differential_crossings(time, outp, outn, "rising") == pytest.approx(rises, abs=1e-16)
    assert differential_crossings(time, outp, outn, "falling") == pytest.approx(falls, abs=1e-16)
    assert differential_crossings(time, outn, outp, "rising") == pytest.approx(falls, abs=1e-16)


def test_frequency_and_periods():
    rises, _ = square(12)
    assert frequency_hz(rises) == pytest.approx(400e6, rel=1e-12)
    assert periods_s(rises, cycles=5) == pytest.approx(np.full(5, PERIOD), rel=1e-12)

    # append a slower tail
    slow = np.concatenate([rises, rises[-1] + 2 * PERIOD * np.arange(1, 6)])
    assert frequency_hz(slow, cycles=5) == pytest.approx(200e6, rel=1e-12)
    assert frequency_hz(slow, start_s=0.0, cycles=5) == pytest.approx(400e6, rel=1e-12)
    assert frequency_hz(slow, stop_s=rises[-1]) == pytest.approx(400e6, rel=1e-12)


def test_select_edges_by_window_and_count():
    edges = np.arange(10) * 1e-9
    assert select_edges(edges, start_s=2.5e-9, stop_s=6.5e-9) == pytest.approx([3e-9, 4e-9, 5e-9, 6e-9])
    assert select_edges(edges, start_s=2e-9, cycles=2) == pytest.approx([2e-9, 3e-9, 4e-9])
    assert select_edges(edges, cycles=2) == pytest.approx([7e-9, 8e-9, 9e-9])


def test_duty_of_exactly_48_percent():
    rises, falls = square(10, duty=0.48)
    time = uneven_time(26e-9)
    wave = clock_wave(time, rises, falls)
    duty = duty_percent(crossings(time, wave, 0.9, "rising"), crossings(time, wave, 0.9, "falling"))
    assert duty.mean_percent == pytest.approx(48.0, abs=1e-6)
    assert duty.per_cycle_percent == pytest.approx(np.full(9, 48.0), abs=1e-6)


def test_duty_per_cycle_keeps_its_order():
    rises, falls = square(6, duty=0.48)
    falls[1] = rises[1] + 0.45 * PERIOD
    falls[4] = rises[4] + 0.51 * PERIOD
    duty = duty_percent(rises, falls)
    assert duty.per_cycle_percent == pytest.approx([48.0, 45.0, 48.0, 48.0, 51.0], abs=1e-9)
    assert duty.mean_percent == pytest.approx(48.0, abs=1e-9)
    assert duty_percent(rises, falls, cycles=2).mean_percent == pytest.approx(49.5, abs=1e-9)


def test_runts_give_no_edge():
    rises, falls = square(4)
    time = uneven_time(11e-9)
    wave = clock_wave(time, rises, falls)

    # add a runt to 0.93 V while low and a dip to 0.87 V while high
    runt = 0.93 * np.exp(-(((time - 2.3e-9) / 20e-12) ** 2))
    dip = -0.93 * np.exp(-(((time - 3.5e-9) / 20e-12) ** 2))
    noisy = wave + runt + dip
    assert crossings(time, noisy, 0.9, "rising") == pytest.approx(rises, abs=1e-16)
    assert crossings(time, noisy, 0.9, "falling") == pytest.approx(falls, abs=1e-16)
    assert len(crossings(time, noisy, 0.9, "rising", hysteresis_v=0.0)) == 6


def test_ringing_edge_counts_once():
    time = uneven_time(5e-9)
    slow = np.interp(time, [1e-9, 2e-9, 3e-9, 4e-9], [0.0, 1.8, 1.8, 0.0])
    ringing = slow + 0.08 * np.sin(2 * np.pi * 10e9 * time)
    assert crossings(time, ringing, 0.9, "rising") == pytest.approx([1.5e-9], abs=1e-14)

    # keep the last of three crossings
    falling = crossings(time, ringing, 0.9, "falling")
    assert len(falling) == 1
    assert 3.52e-9 < falling[0] < 3.55e-9
    assert len(crossings(time, ringing, 0.9, "falling", hysteresis_v=0.0)) == 2


def test_glitch_is_refused():
    rises, falls = square(8)
    glitch_rise = rises[3] + 0.7 * PERIOD
    rises_glitched = np.sort(np.append(rises, glitch_rise))
    falls_glitched = np.sort(np.append(falls, glitch_rise + 0.1e-9))
    time = uneven_time(21e-9)
    wave = clock_wave(time, rises_glitched, falls_glitched)
    rising = crossings(time, wave, 0.9, "rising")
    falling = crossings(time, wave, 0.9, "falling")
    assert len(rising) == 9
    with pytest.raises(EdgeError, match="irregular period"):
        periods_s(rising)
    with pytest.raises(EdgeError, match="irregular period"):
        frequency_hz(rising)
    with pytest.raises(EdgeError, match="irregular period"):
        duty_percent(rising, falling)


def test_extra_falling_edge_is_refused():
    rises, falls = square(5)
    falls = np.sort(np.append(falls, rises[2] + 0.2 * PERIOD))
    with pytest.raises(EdgeError, match="2 falling edges"):
        duty_percent(rises, falls)
    with pytest.raises(EdgeError, match="0 falling edges"):
        duty_percent(rises, np.delete(square(5)[1], 1))


def test_signal_that_never_crosses_raises():
    time = uneven_time(5e-9)
    quiet = 0.5 + 0.3 * np.sin(2 * np.pi * 1e9 * time)
    with pytest.raises(EdgeError, match="0 rising edges.*0.2 to 0.8 V"):
        crossings(time, quiet, 0.9)
    assert len(crossings(time, quiet, 0.9, min_edges=0)) == 0


def test_too_few_edges_for_the_request():
    rises, falls = square(5)
    with pytest.raises(EdgeError, match="5 edges .* 11 needed"):
        frequency_hz(rises, cycles=10)
    with pytest.raises(EdgeError, match="1 edges"):
        periods_s(rises[:1])
    with pytest.raises(EdgeError, match="0 edges"):
        duty_percent(rises, falls, start_s=1e-6)


@pytest.mark.parametrize(
    "time, value, message",
    [
        ([0.0, 1.0, 2.0], [0.0, 1.0], "one length"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "does not increase"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 0.0], "NaN"),
        ([0.0], [0.0], "at least 2"),
    ],
)
def test_bad_trace_raises(time, value, message):
    with pytest.raises(EdgeError, match=message):
        crossings(time, value, 0.5)


def test_bad_edge_arguments_raise():
    with pytest.raises(EdgeError, match="'up'"):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(EdgeError, match="do not increase"):
        frequency_hz([0.0, 2.0, 1.0])
    with pytest.raises(EdgeError, match="differ in length"):
        differential_crossings([0.0, 1.0], [0.0, 1.0], [0.0])


# means between edges

def test_cycle_means_remove_a_ripple():
    from measure.edges import cycle_means

    time_s = np.linspace(0, 100e-9, 20001)
    level = 0.9 + 0.1 * time_s / 100e-9
    ripple = 0.085 * np.sin(2 * np.pi * 3.2e9 * time_s)
    edges = np.arange(0, 100.1e-9, 20e-9)
    middles, means = cycle_means(time_s, level + ripple, edges)
    assert middles == pytest.approx([10e-9, 30e-9, 50e-9, 70e-9, 90e-9], abs=1e-15)
    assert means == pytest.approx(0.9 + 0.1 * middles / 100e-9, abs=2e-4)


def test_cycle_means_of_unequal_intervals_in_order():
    from measure.edges import cycle_means

    time_s = np.linspace(0, 30e-9, 3001)
    value = np.where(time_s < 10e-9, 1.0, 3.0)
    middles, means = cycle_means(time_s, value, [0.0, 10e-9, 30e-9])
    assert means == pytest.approx([1.0, 3.0], abs=2e-3)
    assert middles == pytest.approx([5e-9, 20e-9], abs=1e-15)


def test_cycle_means_need_two_edges_inside():
    from measure.edges import cycle_means

    time_s = np.linspace(0, 10e-9, 101)
    with pytest.raises(EdgeError, match="at least 2"):
        cycle_means(time_s, np.ones_like(time_s), [5e-9, 50e-9])
    with pytest.raises(EdgeError):
        cycle_means(time_s, np.ones_like(time_s), [5e-9, 1e-9])
