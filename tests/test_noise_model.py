"""Loop noise transfer and integration tests"""

import numpy as np
import pytest

from model import noise
from model.linear import Loop
from model.noise import ModelError
from model.params import ParameterError, loop_params


def close(value, rel=1e-9):
    """pytest.approx without its absolute floor, which would hide the small numbers here."""
    return pytest.approx(value, rel=rel, abs=0)


def typical_loop(up=400e-6, down=400e-6, **changes):
    """The tt loop as the noise bench builds it, with a pump of DC currents and no divider delay."""
    errors, charges = noise.dc_pump(up, down)
    values = dict(f_ref_hz=50e6, ratio=32, i_up_a=up, i_dn_a=down, reset_s=240e-12, pump_error_s=list(errors),
                  pump_charge_c=list(charges), r2_ohm=15.5e3, c1_f=45.5e-12, c2_f=0.81e-12, r3_ohm=5e3,
                  c3_f=0.11e-12, varactor_f=1.35e-12, kvco_hz_v=43e6, lock_v=0.97, divider_delay_s=0.0)
    values.update(changes)
    return Loop(loop_params(values))


# integration

def test_flat_density_integrates_to_its_width():
    f = np.logspace(3, 8, 51)
    density = np.full(f.shape, 3e-30)
    total = noise.integrate(f, density, 10e3, 25e6)
    print(f"flat: {total:.6e}")
    assert total == close(3e-30 * (25e6 - 10e3))
    assert total != close(2 * 3e-30 * (25e6 - 10e3), rel=0.1)


def test_power_laws_integrate_in_closed_form():
    f = np.logspace(3, 8, 11)
    assert noise.integrate(f, 1e-20 * (1e4 / f) ** 2, 1e4, 1e6) == close(1e-20 * 1e8 * (1 / 1e4 - 1 / 1e6))
    assert noise.integrate(f, 1e-20 * 1e4 / f, 1e4, 1e6) == close(1e-20 * 1e4 * np.log(100))
    assert noise.integrate(f, 1e-20 * (f / 1e4) ** 3, 1e4, 1e5) == close(1e-20 * (1e5 ** 4 - 1e4 ** 4) / 4 / 1e12)


def test_bad_tables_fail():
    f = np.logspace(3, 8, 11)
    good = np.full(f.shape, 1e-30)
    with pytest.raises(ModelError, match="not inside the table"):
        noise.integrate(f, good, 100.0, 1e6)
    with pytest.raises(ModelError, match="negative"):
        noise.integrate(f, -good, 1e4, 1e6)
    with pytest.raises(ModelError, match="NaN"):
        noise.integrate(f, np.where(f > 1e5, np.nan, good), 1e4, 1e6)
    with pytest.raises(ModelError, match="increase"):
        noise.integrate(f[::-1], good, 1e4, 1e6)
    with pytest.raises(ModelError, match="equal one-dimensional"):
        noise.integrate(f, good[:-1], 1e4, 1e6)


def test_white_edges_give_back_their_variance():
    f = np.linspace(1.0, 200e6, 1001)
    density = noise.white_edges((300e-15) ** 2, 400e6, f)
    assert density[0] == close(2 * (300e-15) ** 2 / 400e6)
    assert np.trapezoid(density, f) == close((300e-15) ** 2, rel=1e-6)
    with pytest.raises(ModelError, match="half the edge rate"):
        noise.white_edges(1e-26, 50e6, [30e6])


def test_single_sideband_level():
    # 1e-30 s^2/Hz on a 400 MHz clock is 6.3e-12 rad^2/Hz, or -115.0 dBc/Hz
    assert noise.single_sideband_dbc(1e-30, 400e6) == close(10 * np.log10((2 * np.pi * 400e6) ** 2 * 1e-30 / 2))
    assert noise.single_sideband_dbc(1e-30, 400e6) == pytest.approx(-115.0, abs=0.05)


# loop as the noise bench builds it

def test_dc_pump_gain_is_the_mean_current_in_both_orders():
    for up, down in ((390e-6, 410e-6), (410e-6, 390e-6)):
        loop = typical_loop(up, down)
        print(f"up {up * 1e6:.0f} uA, down {down * 1e6:.0f} uA: gain {loop.pump_gain_a * 1e6:.3f} uA")
        assert loop.pump_gain_a == close(400e-6)
        assert loop.params.static_error_s() == 0.0
        assert loop.params.charge_c(0.5e-9) == close(up * 0.5e-9)
        assert loop.params.charge_c(-0.5e-9) == close(-down * 0.5e-9)


def test_filter_impedance_limits():
    loop = typical_loop()
    total = 45.5e-12 + 0.81e-12 + 0.11e-12 + 1.35e-12
    low = loop.impedance(10.0)
    assert abs(low) == close(1 / (2 * np.pi * 10.0 * total), rel=1e-3)
    # without R3 and C2 the filter is R2 and C1 beside the capacitance on vtune
    second_order = typical_loop(r3_ohm=0.0, c2_f=0.0)
    s = 2j * np.pi * 3e6
    branch = 15.5e3 + 1 / (s * 45.5e-12)
    shunt = 1 / (s * (0.11e-12 + 1.35e-12))
    assert second_order.impedance(3e6) == close(branch * shunt / (branch + shunt), rel=1e-6)


def test_open_loop_at_the_crossover_region():
    loop = typical_loop()
    f = 1e6
    s = 2j * np.pi * f
    expected = 400e-6 / (2 * np.pi) * loop.impedance(f) * 2 * np.pi * 43e6 / s / 32 * np.exp(-s * 10e-9)
    assert loop.open_loop(f) == close(expected)
    assert loop.reference_to_output(f) / 32 + loop.vco_to_output(f) == close(1.0 + 0j)


def test_bandwidth_follows_the_gain():
    nominal = typical_loop().figures().bandwidth_hz
    stronger = typical_loop(800e-6, 800e-6).figures().bandwidth_hz
    print(f"bandwidth {nominal / 1e6:.3f} MHz, {stronger / 1e6:.3f} MHz at twice the pump current")
    assert 1.3e6 < nominal < 2.8e6
    assert stronger > 1.5 * nominal


def test_pump_refers_to_the_detector_in_band():
    loop = typical_loop()
    density = noise.output_time(loop, "pump", [1e3], [1e-24])
    assert density[0] == close(1e-24 / (400e-6 * 50e6) ** 2, rel=1e-3)


def test_oscillator_passes_above_the_bandwidth_and_is_held_below():
    loop = typical_loop()
    above = noise.output_time(loop, "vco", [100e6], [1e-15])[0]
    assert above == close(1e-15 / (2 * np.pi * 1.6e9) ** 2, rel=0.02)
    below = noise.output_time(loop, "vco", [1e3], [1e-15])[0]
    assert below < 1e-6 * above


def test_vtune_noise_through_kvco():
    loop = typical_loop()
    density = noise.output_time(loop, "vtune", [200e6], [1e-16])[0]
    assert density == close((43e6 / 200e6) ** 2 * 1e-16 / (2 * np.pi * 1.6e9) ** 2, rel=0.02)


def test_divider_and_detector_transfers_split_the_noise():
    loop = typical_loop()
    f = np.array([1e4, 1e6, 2e7])
    both = noise.divider_time(loop, f, np.ones(3)) + noise.detector_time(loop, f, np.ones(3))
    assert np.all(both > 0.3)
    assert noise.detector_time(loop, [1e3], [1.0])[0] == close(1.0, rel=1e-3)
    assert noise.divider_time(loop, [200e6], [1.0])[0] == close(1.0, rel=0.02)


@pytest.mark.parametrize("name, value", [("r2_ohm", 0.0), ("kvco_hz_v", np.nan), ("varactor_f", -1e-12),
                                         ("ratio", 32.0)])
def test_bad_loop_values_fail(name, value):
    with pytest.raises(ParameterError, match=name):
        typical_loop(**{name: value})


def test_negative_pump_current_fails():
    with pytest.raises(ParameterError, match="i_up_a must be above zero"):
        typical_loop(up=-1e-6)
