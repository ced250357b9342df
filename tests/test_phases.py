"""Four-phase duty, spacing, gap and quadrature tests"""

import numpy as np
import pytest

from measure.edges import crossings
from measure.phases import PhaseError, phase_report

PERIOD = 2.5e-9
START = 1e-9
CYCLES = 12
DEGREES_PER_PS = 360 / 2500


def clocks(delay_ps=None, duty=None, cycles=CYCLES):
    """Edges of the four phases, each rising edge late by delay_ps[phase] (a number or one per cycle)."""
    delay_ps = {0: 0.0, 90: 0.0, 180: 0.0, 270: 0.0} | (delay_ps or {})
    duty = {0: 0.48, 90: 0.5, 180: 0.48, 270: 0.5} | (duty or {})
    edges = {}
    for phase in (0, 90, 180, 270):
        rises = START + PERIOD * (np.arange(cycles) + phase / 360) + np.asarray(delay_ps[phase]) * 1e-12
        edges[phase] = (rises, rises + np.asarray(duty[phase]) * PERIOD)
    return edges


def test_ideal_phases():
    report = phase_report(clocks(duty={180: 0.475}))
    assert report.period_ps == pytest.approx(2500.0, abs=1e-6)
    assert report.duty_percent[0] == pytest.approx(48.0, abs=1e-6)
    assert report.duty_percent[90] == pytest.approx(50.0, abs=1e-6)
    assert report.duty_percent[180] == pytest.approx(47.5, abs=1e-6)
    assert report.duty_percent[270] == pytest.approx(50.0, abs=1e-6)
    assert report.spacing_error_ps == pytest.approx(0.0, abs=1e-6)
    assert report.gap_ps == pytest.approx(50.0, abs=1e-6)
    assert report.quadrature_error_deg == pytest.approx(0.0, abs=1e-6)
    assert report.cycles == 4


@pytest.mark.parametrize("error_ps", [5.0, -5.0])
def test_spacing_error_and_its_gap(error_ps):
    report = phase_report(clocks({180: error_ps}))
    assert report.spacing_error_ps == pytest.approx(error_ps, abs=1e-6)
    assert report.gap_ps == pytest.approx(45.0, abs=1e-6)
    assert report.quadrature_deg["90-180"] == pytest.approx(error_ps * DEGREES_PER_PS, abs=1e-6)
    assert report.quadrature_deg["180-270"] == pytest.approx(-error_ps * DEGREES_PER_PS, abs=1e-6)


def test_spacing_is_averaged_over_cycles():
    late = np.tile([3.0, 7.0], CYCLES // 2)
    report = phase_report(clocks({180: late}), cycles=4)
    assert report.spacing_error_ps == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("cycle", [6, 9])
def test_gap_takes_the_worst_cycle(cycle):
    duty = np.full(CYCLES, 0.48)
    duty[cycle] += 20e-12 / PERIOD
    report = phase_report(clocks(duty={0: duty}), start_s=START + 6 * PERIOD)
    assert report.gap_ps == pytest.approx(30.0, abs=1e-6)
    assert report.duty_percent[0] == pytest.approx(48.2, abs=1e-6)

    # repeat with the long high time on 180
    report = phase_report(clocks(duty={180: duty}), start_s=START + 6 * PERIOD)
    assert report.gap_ps == pytest.approx(30.0, abs=1e-6)


def test_overlap_gives_a_negative_gap():
    report = phase_report(clocks({180: -60.0}))
    assert report.gap_ps == pytest.approx(-10.0, abs=1e-6)


@pytest.mark.parametrize(
    "delay, pair, worst_ps",
    [
        ({90: 10.0, 180: 3.0, 270: -2.0}, "0-90", 10.0),
        ({90: -10.0, 180: -3.0, 270: 2.0}, "0-90", -10.0),
        ({90: 1.0, 180: 2.0, 270: 12.0}, "270-0", -12.0),
        ({90: -1.0, 180: -2.0, 270: -12.0}, "270-0", 12.0),
    ],
)
def test_quadrature_picks_the_largest_pair(delay, pair, worst_ps):
    report = phase_report(clocks(delay))
    assert report.worst_pair == pair
    assert report.quadrature_error_deg == pytest.approx(worst_ps * DEGREES_PER_PS, abs=1e-6)
    assert sum(report.quadrature_deg.values()) == pytest.approx(0.0, abs=1e-9)


def test_cycles_from_start_or_last():
    late = np.where(np.arange(CYCLES) < 4, 20.0, 5.0)
    assert phase_report(clocks({180: late}), cycles=4).spacing_error_ps == pytest.approx(5.0, abs=1e-6)
    report = phase_report(clocks({180: late}), cycles=4, start_s=START)
    assert report.spacing_error_ps == pytest.approx(20.0, abs=1e-6)
    assert report.start_s == pytest.approx(START, abs=1e-18)


def test_sampled_waveforms_end_to_end():
    generator = np.random.default_rng(5)
    time = np.cumsum(generator.uniform(0.5e-12, 1.5e-12, 40_000))
    delay = {90: 4.0, 180: -3.0, 270: 9.0}
    duty = {0: 0.48, 90: 0.5, 180: 0.47, 270: 0.51}
    edges = clocks(delay, duty)
    ramp = 40e-12
    measured = {}
    for phase, (rises, falls) in edges.items():
        knots = np.stack([rises - ramp / 2, rises + ramp / 2, falls - ramp / 2, falls + ramp / 2])
        levels = np.tile([[0.0], [1.8], [1.8], [0.0]], len(rises))
        wave = np.interp(time, knots.T.ravel(), levels.T.ravel())
        measured[phase] = (crossings(time, wave, 0.9, "rising"), crossings(time, wave, 0.9, "falling"))
    report = phase_report(measured, cycles=6)
    assert report.duty_percent[180] == pytest.approx(47.0, abs=1e-4)
    assert report.duty_percent[270] == pytest.approx(51.0, abs=1e-4)
    assert report.spacing_error_ps == pytest.approx(-3.0, abs=1e-3)
    assert report.gap_ps == pytest.approx(2500 * 0.02 - 3.0, abs=1e-3)
    assert report.worst_pair == "180-270"
    assert report.quadrature_error_deg == pytest.approx(12.0 * DEGREES_PER_PS, abs=1e-4)


def test_missing_phase_raises():
    edges = clocks()
    del edges[270]
    with pytest.raises(PhaseError, match="no edges for phase 270"):
        phase_report(edges)
    edges = clocks()
    edges[90] = edges[90][0]
    with pytest.raises(PhaseError, match="phase 90 must be a pair"):
        phase_report(edges)
    edges = clocks()
    edges[180] = (edges[180][0], [])
    with pytest.raises(PhaseError, match="fewer than 2 falling edges of phase 180|phase 180 has fewer"):
        phase_report(edges)


def test_missing_or_misplaced_edge_raises():
    edges = clocks()
    rises, falls = edges[90]
    edges[90] = (np.delete(rises, 9), np.delete(falls, 9))
    with pytest.raises(PhaseError, match="phase 90 has no rising edge within a quarter period"):
        phase_report(edges)
    with pytest.raises(PhaseError, match="phase 270 has no rising edge"):
        phase_report(clocks({270: 700.0}))


def test_extra_falling_edge_raises():
    edges = clocks()
    rises, falls = edges[180]
    edges[180] = (rises, np.sort(np.append(falls, rises[9] + 0.2e-9)))
    with pytest.raises(PhaseError, match="phase 180 has 2 falling edges"):
        phase_report(edges)


def test_too_few_cycles_raise():
    with pytest.raises(PhaseError, match="whole cycles of phase 0 in the record, 20 needed"):
        phase_report(clocks(), cycles=20)
    with pytest.raises(PhaseError, match="0 whole cycles"):
        phase_report(clocks(), start_s=1e-6)
    with pytest.raises(PhaseError, match="cycles must be"):
        phase_report(clocks(), cycles=0)
