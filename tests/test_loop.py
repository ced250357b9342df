"""Start point, release and logic lock of the loop bench"""

import numpy as np
import pytest

from benches import closed_loop, preset, spice


class Wave:
    def __init__(self, time_s, **vectors):
        self.time = np.asarray(time_s, dtype=float)
        self.vectors = {name: np.asarray(value, dtype=float) for name, value in vectors.items()}

    def __getitem__(self, name):
        return self.vectors[name]


def steps(time_s, *changes):
    """A 0 to 1.8 V logic level that changes at each (time, level) with a 50 ps edge."""
    level = np.zeros_like(time_s)
    for when, value in changes:
        level = np.where(time_s >= when + 50e-12, value, np.where(time_s <= when, level,
                         level + (value - level) * (time_s - when) / 50e-12))
    return level


TIME = np.linspace(0, 100e-9, 20001)


def test_count_at_the_target():
    assert preset.fb_count(1.6e9) == 1024


def test_count_one_more_edge():
    assert preset.fb_count(1.6e9 * 1025.5 / 1024) == 1025


def test_count_catches_a_factor_of_two():
    assert preset.fb_count(0.8e9) == 512


@pytest.mark.parametrize("frequency", [0.0, -1.6e9, float("nan")])
def test_count_without_a_frequency_fails(frequency):
    with pytest.raises(ValueError):
        preset.fb_count(frequency)


def test_start_code_interpolates():
    # errors -24 and +4 over seven taps cross zero at tap 6
    assert preset.start_code(1000, 1028) == 6


def test_start_code_slow_end():
    # errors -4 and +24 cross zero at tap 1
    assert preset.start_code(1020, 1048) == 1


def test_start_code_tie_keeps_the_middle():
    # errors -10 and +10 give equal misses at taps 3 and 4
    assert preset.start_code(1014, 1034) == 3


def test_start_code_clips_at_the_ends():
    assert preset.start_code(1030, 1050) == 0
    assert preset.start_code(990, 1010) == 7


def test_start_code_needs_a_rising_count():
    with pytest.raises(ValueError, match="does not rise"):
        preset.start_code(1034, 1014)
    with pytest.raises(ValueError, match="does not rise"):
        preset.start_code(1020, 1020)


def test_release_time():
    wave = Wave(TIME, preset=steps(TIME, (0, 1.8), (35e-9, 0)))
    assert closed_loop.release_time(wave, 1.8) == pytest.approx(35.025e-9, abs=1e-12)


def test_release_needs_exactly_one_fall():
    never = Wave(TIME, preset=steps(TIME, (0, 1.8)))
    with pytest.raises(spice.SpiceError, match="0 times"):
        closed_loop.release_time(never, 1.8)
    twice = Wave(TIME, preset=steps(TIME, (0, 1.8), (20e-9, 0), (40e-9, 1.8), (60e-9, 0)))
    with pytest.raises(spice.SpiceError, match="2 times"):
        closed_loop.release_time(twice, 1.8)


def test_logic_lock_set_and_held():
    wave = Wave(TIME, logic_locked=steps(TIME, (70e-9, 1.8)), logic_lost=np.zeros_like(TIME))
    held, rose = closed_loop.logic_lock(wave, 1.8)
    assert held == 1
    assert rose == pytest.approx(70.025e-9, abs=1e-12)


def test_logic_lock_lost_again():
    wave = Wave(TIME, logic_locked=steps(TIME, (30e-9, 1.8), (80e-9, 0)),
                logic_lost=steps(TIME, (80e-9, 1.8)))
    held, rose = closed_loop.logic_lock(wave, 1.8)
    assert held == 0
    assert rose == pytest.approx(30.025e-9, abs=1e-12)


def test_logic_lock_never_set():
    wave = Wave(TIME, logic_locked=np.zeros_like(TIME), logic_lost=np.zeros_like(TIME))
    assert closed_loop.logic_lock(wave, 1.8) == (0, None)


def test_cpu_seconds_in_order():
    text = ("Transient analysis time = 1234.5\nTransient timepoints = 10\n"
            "Transient analysis time = 1500.25\n")
    assert closed_loop.cpu_seconds(text) == [1234.5, 1500.25]


def test_cpu_seconds_garbled():
    assert closed_loop.cpu_seconds("Transient analysis time = many\n") == []
