"""Model against transistors on the phase-step response"""

import numpy as np
import pytest

from model.compare import agreement_pct, compare, plot_model
from model.linear import ModelError
from model.params import loop_params
from model.response import run

PUMP_A = 400e-6


def params(**changes):
    values = dict(f_ref_hz=50e6, ratio=32, i_up_a=PUMP_A, i_dn_a=PUMP_A, reset_s=230e-12,
                  pump_error_s=[-1e-9, 0.0, 1e-9], pump_charge_c=[-PUMP_A * 1e-9, 0.0, PUMP_A * 1e-9],
                  r2_ohm=15.5e3, c1_f=45e-12, c2_f=0.8e-12, r3_ohm=5e3, c3_f=0.1e-12, varactor_f=1.2e-12,
                  kvco_hz_v=42e6, lock_v=0.97, divider_delay_s=0.3e-9)
    values.update(changes)
    return loop_params(values)


def test_agreement_of_known_records():
    print("a record against itself, against a copy 10% larger, against zero and against a 50 ps glitch")
    record = 1e-9 * np.exp(-np.arange(100) / 20.0)
    assert agreement_pct(record, record) == 0.0
    assert agreement_pct(record, 1.1 * record) == pytest.approx(10.0, rel=1e-9)
    assert agreement_pct(record, np.zeros(100)) == pytest.approx(100.0, rel=1e-9)
    glitch = record.copy()
    glitch[60] += 50e-12
    assert agreement_pct(record, glitch) == pytest.approx(5.0, rel=1e-9)


def test_agreement_is_symmetric_in_the_difference_but_scaled_by_the_transistor():
    record = 1e-9 * np.exp(-np.arange(50) / 10.0)
    assert agreement_pct(record, 0.8 * record) == pytest.approx(agreement_pct(record, 1.2 * record))
    assert agreement_pct(2 * record, record) == pytest.approx(agreement_pct(record, 0.5 * record))


def test_agreement_rejects_bad_records():
    good = 1e-9 * np.ones(10)
    with pytest.raises(ModelError, match="do not match"):
        agreement_pct(good, good[:9])
    with pytest.raises(ModelError, match="NaN"):
        agreement_pct(good, np.full(10, np.nan))
    with pytest.raises(ModelError, match="too small"):
        agreement_pct(1e-12 * np.ones(10), good)


def test_model_agrees_with_itself_from_the_same_start():
    print("transistor record made by the model itself, 0.2% fast and 1 ns late")
    p = params()
    start = p.lock_v + 0.002 * p.f_out_hz / p.kvco_hz_v
    made = run(p, start, 1e-9, 175)
    result = compare(p, made.edge_s + 3e-9, made.error_s, start)
    print(f"agreement {result.error_pct:.4f}%")
    assert result.error_pct < 0.05


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_loop_gain_off_by_two_disagrees(scale):
    print(f"the same start with {scale} times the pump current must miss 20%")
    p = params()
    other = params(i_up_a=scale * PUMP_A, i_dn_a=scale * PUMP_A,
                   pump_charge_c=[-scale * PUMP_A * 1e-9, 0.0, scale * PUMP_A * 1e-9])
    made = run(other, p.lock_v, 1e-9, 175)
    result = compare(p, made.edge_s, made.error_s, p.lock_v)
    print(f"agreement {result.error_pct:.1f}%")
    assert result.error_pct > 20


def test_compare_needs_whole_cycles():
    p = params()
    made = run(p, p.lock_v, 1e-9, 20)
    edges = np.delete(made.edge_s, 5)
    with pytest.raises(ModelError, match="skips"):
        compare(p, edges, np.delete(made.error_s, 5), p.lock_v)


def test_plot_adds_the_model_curve(tmp_path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    p = params()
    made = run(p, p.lock_v, 1e-9, 30)
    result = compare(p, made.edge_s, made.error_s, p.lock_v)
    figure, axes = plt.subplots()
    axes.plot(made.edge_s * 1e6, made.error_s * 1e12, label="transistors")
    plot_model(axes, result)
    assert len(axes.lines) == 2
    assert axes.lines[1].get_ydata() == pytest.approx(result.model_error_s * 1e12)
    figure.savefig(tmp_path / "lock.png")
    plt.close(figure)
