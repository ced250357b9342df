"""Noise measurement tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.noise import NoiseError

CASES = Path(__file__).parent / "cases"
KT = noise.BOLTZMANN * 300.0


def close(value, rel=1e-9):
    """pytest.approx without its absolute floor, which would hide the small numbers here."""
    return pytest.approx(value, rel=rel, abs=0)


# spectra files

def test_reads_a_spectrum():
    print("reading spectra_good.txt")
    table = noise.read_spectra(CASES / "spectra_good.txt", require=("onoise_spectrum",))
    assert table.frequency == close([1e3, 1e4, 1e5])
    assert table["onoise_spectrum"] == close([2e-11, 1e-11, 1e-11])


def test_signed_columns_only_when_asked():
    table = noise.read_spectra(CASES / "spectra_signed.txt", require=("resistance", "reactance"), signed=True)
    assert table["reactance"][0] == close(-3324280.78)
    with pytest.raises(NoiseError, match="line 2: reactance"):
        noise.read_spectra(CASES / "spectra_signed.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("spectra_absent.txt", "no such file"),
        ("spectra_empty.txt", "empty file"),
        ("spectra_header_only.txt", "no data rows"),
        ("spectra_no_header.txt", "line 1: first column is '1.0e+03', not frequency"),
        ("spectra_garbled.txt", "line 3: 'garbage' is not a number"),
        ("spectra_short_row.txt", "line 3: 1 values where the header names 2"),
        ("spectra_nan.txt", "line 3: onoise_spectrum is nan"),
        ("spectra_negative.txt", "line 3: onoise_spectrum is -1.0e-11"),
        ("spectra_decreasing.txt", "line 3: frequency does not increase"),
    ],
)
def test_bad_spectrum_files_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(NoiseError, match=re.escape(message)):
        noise.read_spectra(CASES / name)


def test_missing_column_fails():
    with pytest.raises(NoiseError, match="no column 'inoise_spectrum'"):
        noise.read_spectra(CASES / "spectra_good.txt", require=("inoise_spectrum",))
    table = noise.read_spectra(CASES / "spectra_good.txt")
    with pytest.raises(NoiseError, match="no spectrum 'other'"):
        table["other"]


# densities

def test_log_interpolation_follows_a_power_law():
    frequency = np.array([1e3, 1e5])
    density = 1e-18 * (1e3 / frequency)
    assert noise.log_interpolate(frequency, density, [1e4])[0] == close(1e-19, rel=1e-9)
    with pytest.raises(NoiseError, match="outside the table"):
        noise.log_interpolate(frequency, density, [2e5])


def test_gating_scales_white_by_duty_and_slow_by_its_square():
    frequency = np.array([1e3, 1e6, 1e9])
    white, slow = 1e-22, 1e-19
    density = white + slow * (1e3 / frequency)
    gated = noise.gated_density(frequency, density, 0.1, 1e9)
    assert gated[-1] == close(0.1 * density[-1], rel=1e-12)
    expected_low = 0.1 * density[-1] + 0.01 * (density[0] - density[-1])
    assert gated[0] == close(expected_low, rel=1e-12)
    assert gated[-1] != close(0.2 * density[-1], rel=0.1)
    assert gated[0] != close(0.1 * density[0], rel=0.1)
    with pytest.raises(NoiseError, match="duty 1.5"):
        noise.gated_density(frequency, density, 1.5, 1e9)


# impulse sensitivity

def kicked_edges(shifts, tau, amplitude_ratio=0.5, period=625e-12, count=400, first_kick=30.3):
    reference = np.arange(count) * period
    kicks = (first_kick + np.arange(len(shifts)) * 5.03) * period
    moved = reference.copy()
    for kick, shift in zip(kicks, shifts):
        after = reference > kick
        moved[after] += shift + amplitude_ratio * shift * np.exp(-(reference[after] - kick) / tau)
    return reference, moved, kicks


def test_kick_fit_recovers_each_lasting_shift():
    period = 625e-12
    shifts = 200e-15 * np.sin(2 * np.pi * np.arange(12) / 12) - 30e-15
    reference, moved, kicks = kicked_edges(shifts, 3 * period)
    fit = noise.kick_response(reference, moved, kicks, np.arange(1, 8.01, 0.25) * period)
    print(f"tau {fit.tau_s / period:.2f} periods, residual {fit.residual_s:.2e} s")
    assert fit.shift_s == pytest.approx(shifts, abs=1e-18)
    assert fit.tau_s == close(3 * period)
    assert fit.shift_s[3] > 0 > fit.shift_s[9]


def test_kick_fit_rejects_runs_that_differ():
    reference, moved, kicks = kicked_edges(np.full(4, 100e-15), 2e-9)
    with pytest.raises(NoiseError, match="against"):
        noise.kick_response(reference, moved[:-5], kicks, [2e-9])
    moved[200] += 300e-12
    with pytest.raises(NoiseError, match="edge 200 moved"):
        noise.kick_response(reference, moved, kicks, [2e-9])
    with pytest.raises(NoiseError, match="must increase"):
        noise.kick_response(reference, reference, kicks[::-1], [2e-9])
    with pytest.raises(NoiseError, match="fewer than three edges"):
        noise.kick_response(reference, reference, [reference[-2]], [2e-9])


def test_cycle_phase_counts_from_the_edge_before():
    edges = np.array([0.0, 1.0, 2.0, 4.0])
    assert noise.cycle_phase(edges, [0.25, 1.5, 3.0]) == close([0.25, 0.5, 0.5])
    with pytest.raises(NoiseError, match="outside"):
        noise.cycle_phase(edges, [5.0])


def test_fourier_fit_and_half_period_shift():
    phases = np.arange(32) / 32
    values = 0.3 + 2.0 * np.cos(2 * np.pi * phases) + 0.5 * np.sin(4 * np.pi * phases)
    coefficients = noise.fourier_fit(phases, values, 5)
    assert coefficients[0] == close(0.3)
    assert coefficients[1] == close(1.0)
    assert coefficients[2] == close(-0.25j)
    assert noise.fourier_value(coefficients, [0.1]) == close(
        0.3 + 2.0 * np.cos(0.2 * np.pi) + 0.5 * np.sin(0.4 * np.pi))
    moved = noise.shifted(coefficients, 0.5)
    assert noise.fourier_value(moved, [0.0]) == close(noise.fourier_value(coefficients, [0.5]))
    with pytest.raises(NoiseError, match="cannot fit"):
        noise.fourier_fit(phases[:8], values[:8], 5)


def test_stationary_rate_counts_each_harmonic_twice():
    coefficients = np.array([3.0 + 0j, 2.0 + 0j, 0j])
    offsets = np.array([1e5, 1e6])

    def density(n, f):
        return np.full(np.shape(f), {0: 1.0, 1: 10.0, 2: 100.0}[n])

    assert noise.stationary_rate(coefficients, offsets, density) == close([9.0 + 80.0] * 2)


def test_cyclostationary_rate_white_and_slow_parts():
    frequency = np.array([1e3, 1e6, 1e9])
    isf = np.array([1.0, 1.0, 0.0, 0.0])
    white = np.array([4.0, 1.0, 9.0, 9.0])
    slow = np.array([16.0, 4.0, 0.0, 0.0])
    densities = white[:, None] + slow[:, None] * np.array([1.0, 0.0, 0.0])[None, :]
    rate = noise.cyclostationary_rate(isf, frequency, densities, [1e3])
    assert rate == close([(4.0 + 1.0) / 4 + ((4.0 + 2.0) / 4) ** 2])
    with pytest.raises(NoiseError, match="shape"):
        noise.cyclostationary_rate(isf[:3], frequency, densities, [1e3])


# switching nodes

def ramp(time, start, duration, low=0.0, high=1.8, rising=True):
    fraction = np.clip((time - start) / duration, 0, 1)
    return low + (high - low) * (fraction if rising else 1 - fraction)


def test_chain_walks_back_from_the_last_edge():
    time = np.arange(0, 10e-9, 1e-12)
    first = ramp(time, 2e-9, 100e-12) - ramp(time, 7e-9, 100e-12)
    second = ramp(time, 2.1e-9, 50e-12, rising=False) + ramp(time, 7.1e-9, 50e-12)
    idle = np.full_like(time, 0.9) + 0.5 * (time > 1e-9)
    last = ramp(time, 2.2e-9, 200e-12) - ramp(time, 7.2e-9, 200e-12)
    found = noise.chain_crossings(time, [first, idle, second, last], 9e-9, 1, 500e-12, 8e-9)
    print(found)
    assert found[3].time_s == pytest.approx(2.3e-9, abs=1e-13)
    assert found[3].slew_v_s == close(1.8 / 200e-12)
    assert found[2].time_s == pytest.approx(2.125e-9, abs=1e-13)
    assert found[2].slew_v_s == close(-1.8 / 50e-12)
    assert found[1] is None
    assert found[0].time_s == pytest.approx(2.05e-9, abs=1e-13)
    assert found[0].swing_v == close(1.8)
    falling = noise.chain_crossings(time, [first, second, last], 9e-9, -1, 500e-12, 8e-9)
    assert falling[2].time_s == pytest.approx(7.3e-9, abs=1e-13)
    assert falling[2].slew_v_s < 0


def test_chain_allows_a_coupled_edge_to_lead():
    time = np.arange(0, 5e-9, 1e-12)
    source = ramp(time, 2.03e-9, 40e-12)
    coupled = ramp(time, 2.0e-9, 40e-12)
    found = noise.chain_crossings(time, [source, coupled], 4e-9, 1, 300e-12, 4e-9)
    assert found[0] is None
    found = noise.chain_crossings(time, [source, coupled], 4e-9, 1, 300e-12, 4e-9, leads_s=[0.0, 50e-12])
    assert found[0].time_s == pytest.approx(2.05e-9, abs=1e-13)
    with pytest.raises(NoiseError, match="has no such edge"):
        noise.chain_crossings(time, [source, coupled], 4e-9, -1, 300e-12, 4e-9)


def test_node_jitter_limits():
    white, capacitance, slew, swing = 1e-22, 10e-15, 20e9, 1.8
    duration = swing / 2 / slew
    accumulating = noise.node_jitter(white, 0.0, capacitance, slew, swing, 300.0)
    expected = (KT / capacitance + white * duration / (2 * capacitance ** 2)) / slew ** 2
    assert accumulating == close(expected, rel=1e-9)
    pair = noise.node_jitter(white, 0.0, capacitance, -slew, swing, 300.0, sides=2)
    assert pair == close(expected + KT / capacitance / slew ** 2, rel=1e-9)
    settled = noise.node_jitter(4 * KT * 0.02, 0.02, capacitance, slew, swing, 300.0)
    assert settled == close(KT / capacitance / slew ** 2, rel=1e-6)
    with pytest.raises(NoiseError, match="positive capacitance"):
        noise.node_jitter(white, 0.0, -capacitance, slew, swing, 300.0)


def test_slow_gain_limits():
    capacitance, slew, swing = 10e-15, 20e9, 1.8
    duration = swing / 2 / slew
    assert noise.slow_gain(0.0, capacitance, slew, swing) == close(duration / (capacitance * slew))
    assert noise.slow_gain(1.0, capacitance, -slew, swing) == close(1 / (1.0 * slew), rel=1e-6)
    with pytest.raises(NoiseError):
        noise.slow_gain(0.0, capacitance, 0.0, swing)


def test_decay_fit():
    times = 1e-9 + np.arange(30) * 0.625e-9
    values = 8e-3 * np.exp(-(times - 1e-9) / 7.3e-9)
    amplitude, tau, residual = noise.decay_fit(times, values, 1e-9, np.linspace(1e-9, 30e-9, 291))
    assert amplitude == close(8e-3, rel=1e-6)
    assert tau == close(7.3e-9)
    assert residual < 1e-9
    with pytest.raises(NoiseError, match="before the start"):
        noise.decay_fit(times, values, 2e-9, [7e-9])
