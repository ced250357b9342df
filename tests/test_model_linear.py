"""Linear loop model tests"""

import numpy as np
import pytest

from model.linear import Loop, ModelError, worst_figures
from model.params import loop_params

PUMP_A = 400e-6
KVCO = 40e6
N = 32


def simple(f_ref_hz=50e6, delay_s=0.0, **changes):
    """Type-II loop of R2 and C1 alone, with a linear pump."""
    values = dict(f_ref_hz=f_ref_hz, ratio=N, i_up_a=PUMP_A, i_dn_a=PUMP_A, reset_s=200e-12,
                  pump_error_s=[-1e-9, 0.0, 1e-9], pump_charge_c=[-PUMP_A * 1e-9, 0.0, PUMP_A * 1e-9],
                  r2_ohm=16e3, c1_f=40e-12, c2_f=0.0, r3_ohm=0.0, c3_f=0.0, varactor_f=0.0,
                  kvco_hz_v=KVCO, lock_v=0.85, divider_delay_s=delay_s)
    values.update(changes)
    return loop_params(values)


def textbook(params):
    """Crossover, margin and -3 dB bandwidth of K (1 + s tz) / (s^2 C1) in closed form."""
    gain = PUMP_A * KVCO / N / params.c1_f
    tz = params.r2_ohm * params.c1_f
    u = (gain ** 2 * tz ** 2 + np.sqrt(gain ** 4 * tz ** 4 + 4 * gain ** 2)) / 2
    crossover = np.sqrt(u)
    margin = np.degrees(np.arctan(crossover * tz))
    natural = np.sqrt(gain)
    damping = natural * tz / 2
    a = 1 + 2 * damping ** 2
    bandwidth = natural * np.sqrt(a + np.sqrt(a * a + 1))
    return crossover / (2 * np.pi), margin, bandwidth / (2 * np.pi)


def test_type_two_loop_against_its_closed_form():
    print("R2 and C1 alone, reference at 5 GHz so that sampling is negligible")
    params = simple(f_ref_hz=5e9)
    crossover, margin, bandwidth = textbook(params)
    figures = Loop(params).figures()
    print(f"crossover {figures.crossover_hz:.4g} against {crossover:.4g} Hz, "
          f"margin {figures.phase_margin_deg:.3f} against {margin:.3f} deg, "
          f"bandwidth {figures.bandwidth_hz:.4g} against {bandwidth:.4g} Hz")
    assert figures.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert figures.phase_margin_deg == pytest.approx(margin, abs=0.2)
    assert figures.bandwidth_hz == pytest.approx(bandwidth, rel=2e-3)


def test_half_period_delay_costs_its_phase():
    print("the continuous loop loses w T/2 at the crossover, the sampled loop keeps it on R2's path only")
    params = simple()
    crossover, margin, _ = textbook(params)
    continuous = Loop(params).figures()
    expected = margin - 360 * crossover * params.period_s / 2
    assert continuous.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert continuous.phase_margin_deg == pytest.approx(expected, abs=0.2)

    delayed = Loop(simple(delay_s=1e-9)).figures()
    assert continuous.phase_margin_deg - delayed.phase_margin_deg == pytest.approx(360 * crossover * 1e-9, abs=0.05)


def test_sampled_loop_of_r2_and_c1_in_closed_form():
    print("L(z) = Kq Kvco T / N (R2 / (z - 1) + T z / (C1 (z - 1)^2))")
    params = simple()
    loop = Loop(params)
    period = params.period_s
    f = np.array([1e4, 1e5, 1e6, 5e6, 20e6])
    z = np.exp(2j * np.pi * f * period)
    expected = PUMP_A * KVCO * period / N * (params.r2_ohm / (z - 1) + period * z / (params.c1_f * (z - 1) ** 2))
    assert loop.open_loop_sampled(f) == pytest.approx(expected, rel=1e-9)

    # the sampled loop meets the continuous one at low frequency
    assert loop.open_loop_sampled(1e3) == pytest.approx(loop.open_loop_continuous(1e3), rel=1e-3)


def test_third_order_filter_impedance_from_its_nodes():
    print("Z(s) of the third-order filter against a nodal solution")
    params = simple(c2_f=0.8e-12, r3_ohm=5e3, c3_f=0.1e-12, varactor_f=1.2e-12)
    loop = Loop(params)
    for f in (1e5, 2e6, 30e6):
        s = 2j * np.pi * f
        c3 = params.c3_f + params.varactor_f
        nodes = np.array([
            [s * params.c2_f + 1 / (params.r2_ohm + 1 / (s * params.c1_f)) + 1 / params.r3_ohm, -1 / params.r3_ohm],
            [-1 / params.r3_ohm, 1 / params.r3_ohm + s * c3],
        ])
        vcp, vtune = np.linalg.solve(nodes, [1.0, 0.0])
        assert loop.impedance(f) == pytest.approx(vtune, rel=1e-9)


def test_step_response_settles_to_zero_and_starts_down():
    params = simple(c2_f=0.8e-12, r3_ohm=5e3, c3_f=0.1e-12, varactor_f=1.2e-12)
    error = Loop(params).step_response(1e-9, 400)
    print(f"first errors {error[:4] * 1e12} ps, last {error[-1] * 1e12:.3g} ps")
    assert error[0] == 1e-9
    assert error[1] < error[0]
    assert abs(error[-1]) < 1e-12


def test_worst_figures_in_both_orders():
    print("two loops, gain 1 and 2: the worst picks take each from the right one")
    low = Loop(simple(), pump_gain_a=PUMP_A)
    high = Loop(simple(), pump_gain_a=2 * PUMP_A)
    low_figures, high_figures = low.figures(), high.figures()
    assert high_figures.bandwidth_hz > 1.5 * low_figures.bandwidth_hz
    for loops in ([low, high], [high, low]):
        bw_min, bw_max, margin, _ = worst_figures(loops)
        assert bw_min == pytest.approx(low_figures.bandwidth_hz)
        assert bw_max == pytest.approx(high_figures.bandwidth_hz)
        assert margin == pytest.approx(min(low_figures.phase_margin_deg, high_figures.phase_margin_deg))
    with pytest.raises(ModelError):
        worst_figures([])


def test_noise_transfers_at_their_limits():
    params = simple(c2_f=0.8e-12, r3_ohm=5e3, c3_f=0.1e-12, varactor_f=1.2e-12)
    loop = Loop(params)
    print("reference gains N inside the loop, the oscillator passes outside it")
    assert abs(loop.noise_transfer("reference", 1e3)) == pytest.approx(N, rel=1e-3)
    assert abs(loop.noise_transfer("vco", 1e3)) < 1e-3
    assert abs(loop.noise_transfer("vco", 200e6)) == pytest.approx(1, abs=0.02)
    print("pump current appears as 2 pi N / Kq inside the loop")
    assert abs(loop.noise_transfer("pump", 1e3)) == pytest.approx(2 * np.pi * N / PUMP_A, rel=1e-3)
    print("vtune's noise moves the phase by 2 pi Kvco / s outside the loop, and reaches it through Z from the pump")
    assert abs(loop.noise_transfer("vtune", 200e6)) == pytest.approx(KVCO / 200e6, rel=0.02)
    assert abs(loop.noise_transfer("vtune", 1e3)) < 1e-3 * KVCO / 1e3
    for f in (1e4, 1e6, 20e6):
        assert loop.noise_transfer("pump", f) == pytest.approx(loop.impedance(f) * loop.noise_transfer("vtune", f),
                                                               rel=1e-12)
    print("R2's and R3's sources against their Norton currents in a nodal solution")
    c3 = params.c3_f + params.varactor_f
    for f in (1e4, 1e6, 20e6):
        s = 2j * np.pi * f
        branch = params.r2_ohm + 1 / (s * params.c1_f)
        nodes = np.array([
            [s * params.c2_f + 1 / branch + 1 / params.r3_ohm, -1 / params.r3_ohm],
            [-1 / params.r3_ohm, 1 / params.r3_ohm + s * c3],
        ])
        to_output = 2 * np.pi * KVCO / s * loop.vco_to_output(f)
        _, vtune = np.linalg.solve(nodes, [1 / branch, 0.0])
        assert abs(loop.noise_transfer("r2", f)) == pytest.approx(abs(vtune * to_output), rel=1e-9)
        _, vtune = np.linalg.solve(nodes, [-1 / params.r3_ohm, 1 / params.r3_ohm])
        assert abs(loop.noise_transfer("r3", f)) == pytest.approx(abs(vtune * to_output), rel=1e-9)
    with pytest.raises(ModelError, match="unknown noise source"):
        loop.noise_transfer("nokit", 1e6)
