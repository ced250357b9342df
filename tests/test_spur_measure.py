"""Control ripple and spur tests"""

import numpy as np
import pytest

from measure.spur import SpurError, balance_offset, cycle_charges, harmonic_amplitudes, sideband_dbc

REF_PERIOD = 20e-9
START = 31.7e-9


def uneven_time(stop_s, seed=5):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 12.5e-12, int(stop_s / 5e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop_s]


def reference(cycles=8):
    return START + REF_PERIOD * np.arange(cycles + 1)


def ripple(time, amplitudes, phases=None):
    phases = phases or [0.4 * k for k in range(len(amplitudes))]
    wave = np.zeros_like(time)
    for harmonic, (amplitude, phase) in enumerate(zip(amplitudes, phases), start=1):
        wave += amplitude * np.sin(2 * np.pi * harmonic * (time - START) / REF_PERIOD + phase)
    return wave


# known answers

def test_harmonics_of_a_known_ripple():
    print("1 mV at 50 MHz, 0.3 mV at 100 MHz, on a drift and the oscillator's 80 mV at 3.2 GHz")
    time = uneven_time(START + 9 * REF_PERIOD)
    wave = 1.02 + ripple(time, [1e-3, 0.3e-3])
    wave += 40e-6 * (time - START) / REF_PERIOD
    wave += 80e-3 * np.sin(2 * np.pi * 3.2013e9 * time)
    amplitudes = harmonic_amplitudes(time, wave, reference(), harmonics=4)
    assert amplitudes[0] == pytest.approx(1e-3, rel=0.02)
    assert amplitudes[1] == pytest.approx(0.3e-3, rel=0.03)
    assert amplitudes[2] < 10e-6
    assert amplitudes[3] < 10e-6


def test_a_pure_drift_is_not_ripple():
    print("a drift of 50 uV a cycle alone")
    time = uneven_time(START + 9 * REF_PERIOD)
    wave = 0.95 + 50e-6 * (time - START) / REF_PERIOD
    assert harmonic_amplitudes(time, wave, reference()) == pytest.approx(np.zeros(5), abs=1e-9)


def test_amplitude_scales_and_does_not_depend_on_phase():
    print("ripple amplitude doubled, and at another phase")
    time = uneven_time(START + 9 * REF_PERIOD)
    one = harmonic_amplitudes(time, ripple(time, [0.5e-3]), reference(), harmonics=1)[0]
    two = harmonic_amplitudes(time, ripple(time, [1e-3], [1.3]), reference(), harmonics=1)[0]
    assert two == pytest.approx(2 * one, rel=0.01)
    assert one == pytest.approx(0.5e-3, rel=0.01)


def test_sideband_of_a_known_ripple():
    print("40 MHz/V, 1 mV at 50 MHz gives beta 8e-4 and -67.96 dBc")
    assert sideband_dbc(40e6, 1e-3, 50e6) == pytest.approx(20 * np.log10(4e-4), abs=1e-9)
    assert sideband_dbc(40e6, 1e-3, 50e6) == pytest.approx(-67.959, abs=1e-3)
    assert sideband_dbc(40e6, 2e-3, 50e6) == pytest.approx(-67.959 + 6.0206, abs=1e-3)
    assert sideband_dbc(40e6, [1e-3, 1e-3], [50e6, 100e6]) == pytest.approx([-67.959, -73.979], abs=1e-3)


def test_spur_of_a_simulated_ripple_end_to_end():
    print("0.2 mV ripple, 43 MHz/V: sideband 8.6e-5, -81.3 dBc")
    time = uneven_time(START + 9 * REF_PERIOD)
    amplitude = harmonic_amplitudes(time, 1.0 + ripple(time, [0.2e-3]), reference(), harmonics=1)[0]
    assert sideband_dbc(43e6, amplitude, 50e6) == pytest.approx(20 * np.log10(43e6 * 0.2e-3 / 1e8), abs=0.1)


def test_charge_of_each_cycle():
    print("up charge of 20 fC, then 30 fC, then 25 fC of dn")
    time = np.linspace(0, 80e-9, 80001)
    current = np.zeros_like(time)
    for start, charge in ((20e-9, 20e-15), (40e-9, 30e-15), (60e-9, -25e-15)):
        pulse = (time >= start) & (time < start + 250e-12)
        current[pulse] = charge / 250e-12
    charges = cycle_charges(time, current, [20e-9, 40e-9, 60e-9, 79e-9], lead_s=1e-9)
    assert charges == pytest.approx([20e-15, 30e-15, -25e-15], abs=0.1e-15)


def test_balance_of_a_known_line():
    print("0.4 fC/ps through -41 ps")
    offsets = np.array([-150, -100, -50, 0, 50]) * 1e-12
    charges = 0.4e-15 / 1e-12 * (offsets + 41e-12)
    assert balance_offset(offsets, charges) == pytest.approx(-41e-12, abs=1e-15)
    assert balance_offset(offsets[::-1], charges[::-1]) == pytest.approx(-41e-12, abs=1e-15)


def test_balance_between_two_slopes():
    print("0.48 fC/ps near the zero and 0.40 fC/ps beyond: the bracketing pair decides")
    offsets = np.array([-136.7, -61.7, 13.3, 88.3]) * 1e-12
    charges = np.array([-45.41, -14.30, 21.79, 53.77]) * 1e-15
    assert balance_offset(offsets, charges) == pytest.approx((-61.7 + 75 * 14.30 / 36.09) * 1e-12, abs=1e-15)


# faults that must fail

def test_balance_with_the_wrong_sign_fails():
    print("charge that falls as fb lags")
    offsets = np.array([-100, 0, 100]) * 1e-12
    with pytest.raises(SpurError, match="falls"):
        balance_offset(offsets, -0.4e-3 * (offsets + 41e-12))
    with pytest.raises(SpurError, match="falls"):
        balance_offset(offsets, np.array([-20e-15, 10e-15, 5e-15]))


def test_balance_outside_the_sweep_fails():
    print("zero at +300 ps, beyond the sweep")
    offsets = np.array([-100, 0, 100]) * 1e-12
    with pytest.raises(SpurError, match="no zero"):
        balance_offset(offsets, 0.4e-3 * (offsets - 300e-12))


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [1e-15]),
    ([0.0, 1e-12], [1e-15]),
    ([0.0, np.nan], [1e-15, 2e-15]),
    ([1e-12, 1e-12], [1e-15, 2e-15]),
])
def test_garbled_balance_fails(offsets, charges):
    print(f"offsets {offsets}, charges {charges}")
    with pytest.raises(SpurError):
        balance_offset(offsets, charges)


def test_missing_or_garbled_trace_fails():
    print("empty, NaN, backwards and short traces, edges beyond the trace")
    time = uneven_time(START + 9 * REF_PERIOD)
    wave = ripple(time, [1e-3])
    with pytest.raises(SpurError):
        harmonic_amplitudes([], [], reference())
    bad = wave.copy()
    bad[100] = np.nan
    with pytest.raises(SpurError, match="NaN"):
        harmonic_amplitudes(time, bad, reference())
    with pytest.raises(SpurError, match="increase"):
        harmonic_amplitudes(time[::-1], wave, reference())
    with pytest.raises(SpurError, match="one length"):
        harmonic_amplitudes(time, wave[:-1], reference())
    with pytest.raises(SpurError, match="beyond"):
        harmonic_amplitudes(time, wave, reference(12))
    with pytest.raises(SpurError, match="3 reference edges"):
        harmonic_amplitudes(time, wave, reference(1))
    with pytest.raises(SpurError, match="too few"):
        harmonic_amplitudes(time[::400], wave[::400], reference())


@pytest.mark.parametrize("kvco, amplitude, frequency", [(0.0, 1e-3, 50e6), (40e6, 0.0, 50e6),
                                                        (40e6, np.nan, 50e6), (-40e6, 1e-3, 50e6)])
def test_bad_sideband_inputs_fail(kvco, amplitude, frequency):
    print(f"Kvco {kvco}, amplitude {amplitude}")
    with pytest.raises(SpurError):
        sideband_dbc(kvco, amplitude, frequency)
