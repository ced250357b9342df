"""Monitor reading equations and trim figure tests"""

import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from measure.trim import (PAIRS, PHASES, READINGS, TrimError, monitor_errors, phase_figures,
                          phases_from_averages, phases_from_readings, reading_fraction, worst_magnitude)

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 2.5e-9
DEGREES_PER_PS = 360 / 2500


def overlap(first, second, period):
    """Time that two high intervals (start, end) of one period share, wrapping at the period."""
    total = 0.0
    for shift in (-period, 0.0, period):
        total += max(0.0, min(first[1], second[1] + shift) - max(first[0], second[0] + shift))
    return total


def averages(rise_ps=None, fall_ps=None, duty=None):
    """Exact duty and XOR averages of four clocks, each edge moved by rise_ps or fall_ps."""
    duty = {0: 0.48, 90: 0.5, 180: 0.48, 270: 0.5} | (duty or {})
    rise_ps = {phase: 0.0 for phase in PHASES} | (rise_ps or {})
    fall_ps = {phase: 0.0 for phase in PHASES} | (fall_ps or {})
    high = {}
    for phase in PHASES:
        start = PERIOD * phase / 360
        high[phase] = (start + rise_ps[phase] * 1e-12, start + duty[phase] * PERIOD + fall_ps[phase] * 1e-12)
    fraction = {phase: (high[phase][1] - high[phase][0]) / PERIOD for phase in PHASES}
    values = [fraction[phase] for phase in PHASES]
    for first, second in ((0, 90), (90, 180), (180, 270), (270, 0)):
        shared = overlap(high[first], high[second], PERIOD) / PERIOD
        values.append(fraction[first] + fraction[second] - 2 * shared)
    return values


def test_ideal_clocks():
    report = phases_from_averages(averages(), PERIOD)
    assert report.duty_pct == pytest.approx({0: 48.0, 90: 50.0, 180: 48.0, 270: 50.0}, abs=1e-9)
    assert report.spacing_err_ps == pytest.approx(0.0, abs=1e-9)
    assert report.quad_err_deg == pytest.approx({pair: 0.0 for pair in PAIRS}, abs=1e-9)


@pytest.mark.parametrize("late_ps", [10.0, -10.0])
def test_late_180_is_spacing_and_two_pairs(late_ps):
    report = phases_from_averages(averages(rise_ps={180: late_ps}), PERIOD)
    assert report.spacing_err_ps == pytest.approx(late_ps, abs=1e-6)
    assert report.duty_pct[180] == pytest.approx(48.0 - late_ps / 25, abs=1e-9)
    assert report.quad_err_deg["0-90"] == pytest.approx(0.0, abs=1e-9)
    assert report.quad_err_deg["90-180"] == pytest.approx(late_ps * DEGREES_PER_PS, abs=1e-6)
    assert report.quad_err_deg["180-270"] == pytest.approx(-late_ps * DEGREES_PER_PS, abs=1e-6)
    assert report.quad_err_deg["270-0"] == pytest.approx(0.0, abs=1e-9)


def test_late_270_moves_only_its_own_pairs():
    report = phases_from_averages(averages(rise_ps={270: 15.0}, fall_ps={270: 15.0}), PERIOD)
    assert report.spacing_err_ps == pytest.approx(0.0, abs=1e-9)
    assert report.duty_pct[270] == pytest.approx(50.0, abs=1e-9)
    assert report.quad_err_deg["180-270"] == pytest.approx(2.16, abs=1e-6)
    assert report.quad_err_deg["270-0"] == pytest.approx(-2.16, abs=1e-6)
    assert report.quad_err_deg["0-90"] == pytest.approx(0.0, abs=1e-9)
    assert report.quad_err_deg["90-180"] == pytest.approx(0.0, abs=1e-9)


def test_early_90_and_a_late_fall_of_0():
    report = phases_from_averages(averages(rise_ps={90: -5.0}, fall_ps={0: 25.0}), PERIOD)
    assert report.duty_pct[0] == pytest.approx(49.0, abs=1e-9)
    assert report.duty_pct[90] == pytest.approx(50.2, abs=1e-9)
    assert report.spacing_err_ps == pytest.approx(0.0, abs=1e-6)
    assert report.quad_err_deg["0-90"] == pytest.approx(-0.72, abs=1e-6)
    assert report.quad_err_deg["90-180"] == pytest.approx(0.72, abs=1e-6)


def test_spacing_scales_with_the_period():
    values = averages(rise_ps={180: 10.0})
    report = phases_from_averages(values, 2 * PERIOD)
    assert report.spacing_err_ps == pytest.approx(20.0, abs=1e-6)


@pytest.mark.parametrize("reading, fraction", [(511, 0.5), (429, 0.5 - 82 / 4096), (0, 0.5 - 511 / 4096),
                                               (1022, 0.5 + 511 / 4096)])
def test_reading_fraction(reading, fraction):
    assert reading_fraction(reading) == pytest.approx(fraction, abs=1e-12)


@pytest.mark.parametrize("reading", [-1, 1023, 511.0, "511", True, None])
def test_bad_reading_fails(reading):
    with pytest.raises(TrimError):
        reading_fraction(reading)


def test_readings_give_spacing_and_quadrature():
    readings = [429, 511, 429, 511, 521, 511, 511, 511]
    report = phases_from_readings(readings, PERIOD)
    assert report.duty_pct[0] == pytest.approx(100 * (0.5 - 82 / 4096), abs=1e-9)
    assert report.spacing_err_ps == pytest.approx(10 / 8192 * 2500, abs=1e-6)
    assert report.quad_err_deg["0-90"] == pytest.approx((10 - 82) / 8192 * 360, abs=1e-6)
    assert report.quad_err_deg["270-0"] == pytest.approx(82 / 8192 * 360, abs=1e-6)


def test_one_unit_of_duty_180_is_half_a_ladder_step_of_spacing():
    base = phases_from_readings([429, 511, 429, 511, 511, 511, 511, 511], PERIOD)
    moved = phases_from_readings([429, 511, 430, 511, 511, 511, 511, 511], PERIOD)
    assert moved.spacing_err_ps - base.spacing_err_ps == pytest.approx(-2500 / 8192, abs=1e-9)
    assert moved.duty_pct[180] - base.duty_pct[180] == pytest.approx(100 / 4096, abs=1e-9)


@pytest.mark.parametrize("readings", [[511] * 7, [511] * 9, [511] * 7 + [1023], [511] * 7 + ["x"]])
def test_garbled_readings_fail(readings):
    with pytest.raises(TrimError):
        phases_from_readings(readings, PERIOD)


@pytest.mark.parametrize("period", [0.0, -PERIOD, math.nan, "2.5e-9"])
def test_bad_period_fails(period):
    with pytest.raises(TrimError):
        phases_from_averages([0.5] * 8, period)


def test_average_outside_the_period_fails():
    with pytest.raises(TrimError):
        phases_from_averages([0.5] * 7 + [1.2], PERIOD)


@pytest.mark.parametrize("values", [[2.0, -3.0], [-3.0, 2.0], {"a": -3.0, "b": 2.0}, {"a": 2.0, "b": -3.0}])
def test_worst_magnitude_in_both_orders(values):
    assert worst_magnitude(values) == 3.0


@pytest.mark.parametrize("values", [[], {}, [1.0, math.nan], [1.0, "2"]])
def test_worst_of_nothing_or_garbage_fails(values):
    with pytest.raises(TrimError):
        worst_magnitude(values)


def result(duty=None, spacing=-4.0, gap=40.0, quadrature=None):
    duty = {0: 48.1, 90: 50.0, 180: 47.9, 270: 50.0} if duty is None else duty
    quadrature = {"0-90": 0.5, "90-180": -1.5, "180-270": 1.0, "270-0": 0.0} if quadrature is None else quadrature
    return SimpleNamespace(duty_pct=duty, spacing_err_ps=spacing, gap_ps=gap, quad_err_deg=quadrature)


def test_phase_figures_print_magnitudes():
    figures = phase_figures(result())
    assert figures == pytest.approx({"duty0_pct": 48.1, "duty180_pct": 47.9, "spacing_err_ps": 4.0,
                                     "gap_ps": 40.0, "quad_err_deg": 1.5})


def test_raw_phase_figures_carry_their_names():
    figures = phase_figures(result(spacing=3.0), raw=True)
    assert set(figures) == {"duty0_raw_pct", "duty180_raw_pct", "spacing_raw_err_ps", "gap_raw_ps",
                            "quad_raw_err_deg"}
    assert figures["spacing_raw_err_ps"] == 3.0


@pytest.mark.parametrize("broken", [
    result(duty={0: 48.0, 90: 50.0, 270: 50.0}),
    result(quadrature={"0-90": 0.0, "90-180": 0.0, "180-270": 0.0}),
    result(spacing=math.nan),
    result(gap="40"),
    result(duty=[48.0, 50.0, 48.0, 50.0]),
])
def test_missing_or_garbled_phases_fail(broken):
    with pytest.raises(TrimError):
        phase_figures(broken)


@pytest.mark.parametrize("first, second", [(0.1, -0.2), (-0.2, 0.1)])
def test_monitor_duty_takes_the_worst_phase(first, second):
    edges = result()
    read = SimpleNamespace(duty_pct={0: 48.1 + first, 90: 50.0, 180: 47.9 + second, 270: 50.0},
                           spacing_err_ps=-4.0, quad_err_deg=dict(edges.quad_err_deg))
    errors = monitor_errors(read, edges)
    assert errors["mon_duty_err_pct"] == pytest.approx(0.2, abs=1e-9)
    assert errors["mon_spacing_err_ps"] == pytest.approx(0.0, abs=1e-9)
    assert errors["mon_quad_err_deg"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_monitor_quadrature_takes_the_worst_pair(first, second):
    edges = result()
    quadrature = dict(edges.quad_err_deg)
    quadrature["90-180"] += first
    quadrature["270-0"] += second
    read = SimpleNamespace(duty_pct=dict(edges.duty_pct), spacing_err_ps=-1.5, quad_err_deg=quadrature)
    errors = monitor_errors(read, edges)
    assert errors["mon_quad_err_deg"] == pytest.approx(0.7, abs=1e-9)
    assert errors["mon_spacing_err_ps"] == pytest.approx(2.5, abs=1e-9)


def test_monitor_against_missing_edges_fails():
    edges = result()
    read = SimpleNamespace(duty_pct={0: 48.0}, spacing_err_ps=0.0, quad_err_deg=dict(edges.quad_err_deg))
    with pytest.raises(TrimError):
        monitor_errors(read, edges)


def test_readings_order_matches_the_logic():
    package = (ROOT / "rtl" / "pll_logic_pkg.sv").read_text()
    for index, name in enumerate(READINGS):
        assert f"READ_{name} = 3'd{index};" in package
