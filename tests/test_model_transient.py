"""Loop model in time: step response, lock and the detector"""

import numpy as np
import pytest

from model.linear import Loop, ModelError
from model.params import loop_params
from model.response import lock_from_preset, run, settle_time, step_response
from model.transient import Filter, Pump

PUMP_A = 400e-6


def params(**changes):
    values = dict(f_ref_hz=50e6, ratio=32, i_up_a=PUMP_A, i_dn_a=PUMP_A, reset_s=230e-12,
                  pump_error_s=[-1e-9, 0.0, 1e-9], pump_charge_c=[-PUMP_A * 1e-9, 0.0, PUMP_A * 1e-9],
                  r2_ohm=15.5e3, c1_f=45e-12, c2_f=0.8e-12, r3_ohm=5e3, c3_f=0.1e-12, varactor_f=1.2e-12,
                  kvco_hz_v=42e6, lock_v=0.9, divider_delay_s=0.3e-9)
    values.update(changes)
    return loop_params(values)


def test_filter_charge_and_settling():
    print("1 pC into vcp spreads over C1 + C2 + C3; a constant current ramps every node")
    filter_ = Filter(15.5e3, 45e-12, 0.8e-12, 5e3, 1.3e-12)
    x, _ = filter_.advance(np.array([0.0, 1e-12 / 0.8e-12, 0.0]), 0.0, 20e-6)
    assert x == pytest.approx(np.full(3, 1e-12 / 47.1e-12), rel=1e-6)
    x, integral = filter_.advance(np.zeros(3), 1e-6, 20e-6)
    assert x[0] == pytest.approx(1e-6 * 20e-6 / 47.1e-12, rel=0.01)

    print("the integral of vtune against the linear loop's g(t), integrated numerically")
    loop = Loop(params(c1_f=45e-12, c2_f=0.8e-12, c3_f=0.1e-12, varactor_f=1.2e-12))
    times = np.linspace(0, 20e-6, 200001)
    expected = 1e-6 * np.trapezoid(loop.integrated_impulse(times), times)
    assert integral == pytest.approx(expected, rel=1e-6)


def test_preset_pulls_every_node_to_its_level():
    filter_ = Filter(15.5e3, 45e-12, 0.8e-12, 5e3, 1.3e-12, preset_ohm=7.3e3)
    x, _ = filter_.advance(np.zeros(3), 0.8 / 7.3e3, 1e-6)
    tau = (7.3e3 + 15.5e3) * 45e-12
    print(f"C1 after 1 us: {x[0]:.4f} V, expected about {0.8 * (1 - np.exp(-1e-6 / tau)):.4f} V")
    assert x[0] == pytest.approx(0.8 * (1 - np.exp(-1e-6 / tau)), rel=0.02)
    x, _ = filter_.advance(np.zeros(3), 0.8 / 7.3e3, 30e-6)
    assert x == pytest.approx(np.full(3, 0.8), abs=1e-6)


def test_small_step_matches_the_sampled_linear_loop():
    print("a 20 ps step in time against the linear sampled loop")
    loop_params_ = params()
    model = step_response(loop_params_, 20e-12, 200)
    linear = Loop(loop_params_).step_response(20e-12, 200)
    worst = np.max(np.abs(model.error_s - linear))
    print(f"largest difference {worst * 1e12:.4f} ps")
    assert worst < 0.01e-12


def test_correction_has_the_right_sign():
    print("fb 1 ns late: up is wider, vtune rises, fb moves earlier")
    result = run(params(), 0.9, 1e-9, 3)
    assert result.error_s[0] == pytest.approx(1e-9, abs=1e-12)
    assert result.error_s[1] < result.error_s[0]
    early = run(params(), 0.9, -1e-9, 3)
    assert early.error_s[1] > early.error_s[0]


def test_static_error_follows_pump_mismatch():
    print("up 5% stronger than dn over a 230 ps reset: fb settles about 11.5 ps early")
    strong = params(i_up_a=1.05 * PUMP_A,
                    pump_charge_c=[-PUMP_A * 1e-9 + 0.05 * PUMP_A * 230e-12, 0.05 * PUMP_A * 230e-12,
                                   1.05 * PUMP_A * (1e-9 + 230e-12) - PUMP_A * 230e-12])
    expected = -0.05 * 230e-12
    assert strong.static_error_s() == pytest.approx(expected, rel=1e-6)
    result = run(strong, 0.9, 0.0, 300)
    final = np.mean(result.error_s[-20:])
    print(f"final error {final * 1e12:.3f} ps")
    assert final == pytest.approx(expected, abs=0.1e-12)


def test_lock_from_a_known_offset():
    print("oscillator 0.25% fast at release, 1 ns late: the loop locks with no slip")
    p = params()
    start = p.lock_v + 0.0025 * p.f_out_hz / p.kvco_hz_v
    result = run(p, start, 1e-9, 400)
    settle, final = settle_time(result.edge_s, result.error_s, result.release_s)
    print(f"settled after {settle * 1e6:.2f} us at {final * 1e12:.3f} ps, {result.slips} slips")
    assert result.slips == 0
    assert 0.5e-6 < settle < 4e-6
    assert abs(final) < 1e-12


def test_large_offset_slips_and_still_locks():
    print("a 50 uA pump and 10% off: the tri-state detector slips cycles and pulls in")
    weak = 50e-6
    p = params(i_up_a=weak, i_dn_a=weak, pump_charge_c=[-weak * 1e-9, 0.0, weak * 1e-9])
    start = p.lock_v - 0.1 * p.f_out_hz / p.kvco_hz_v
    result = run(p, start, 0.0, 3000)
    settle, _ = settle_time(result.edge_s, result.error_s, result.release_s)
    print(f"{result.slips} slips, settled after {settle * 1e6:.2f} us")
    assert result.slips >= 1
    assert settle is not None


def test_lock_from_preset_sees_c1_lag():
    print("the tap counted last lies 0.8 V away; a short hold leaves C1 behind and slows lock")
    p = params()
    held = lock_from_preset(p, 0.0025, p.lock_v + 0.8, 7.3e3, hold_cycles=256, phases=2)
    short = lock_from_preset(p, 0.0025, p.lock_v + 0.8, 7.3e3, hold_cycles=1, phases=2)
    worst_held = max(case.settle_s for case in held)
    worst_short = max(case.settle_s for case in short)
    print(f"worst settling {worst_held * 1e6:.2f} us after 256 cycles, {worst_short * 1e6:.2f} us after 1")
    assert worst_short > worst_held


def test_settle_time_known_record():
    edges = np.arange(100) * 20e-9
    error = np.where(np.arange(100) < 30, 50e-12, 2e-12)
    settle, final = settle_time(edges, error, 0.0)
    assert final == pytest.approx(2e-12)
    assert settle == pytest.approx(edges[30])
    error[-5] = 40e-12
    assert settle_time(edges, error, 0.0)[0] is None


def test_pump_charge_table_is_met_exactly():
    print("the correction brings the DC currents to the measured charge at each table point")
    pump = Pump(400e-6, 380e-6, 230e-12, (-300e-12, 0.0, 300e-12), (-130e-15, 6e-15, 135e-15))
    for error, charge in zip(pump.error_s, pump.charge_c):
        direct = 400e-6 * (max(error, 0) + 230e-12) - 380e-6 * (max(-error, 0) + 230e-12)
        assert direct + pump.correction_c(error) == pytest.approx(charge, rel=1e-9)
    assert pump.correction_c(5e-9) == pytest.approx(pump.correction_c(300e-12))


def test_first_edge_must_follow_the_start():
    with pytest.raises(ModelError):
        run(params(), 0.9, -15e-9, 10)
