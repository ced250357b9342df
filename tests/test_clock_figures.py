"""Clock figures from edge times"""

import math

import pytest

from tb.clock_figures import edge_figures

PERIOD = 2.5e-9


def ideal(duty=0.48):
    rises = [k * PERIOD / 4 for k in range(4)]
    falls = [rise + duty * PERIOD for rise in rises]
    return rises, falls


def test_ideal_quadrature():
    figures = edge_figures(*ideal(), PERIOD)
    assert figures["duty0"] == pytest.approx(0.48)
    assert figures["duty180"] == pytest.approx(0.48)
    assert figures["spacing_s"] == pytest.approx(0.0, abs=1e-18)
    assert figures["quadrature90_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["quadrature270_deg"] == pytest.approx(0.0, abs=1e-9)
    assert figures["gap_s"] == pytest.approx(50e-12)


def test_late_180_moves_spacing_and_the_nearer_gap():
    rises, falls = ideal()
    rises[2] += 10e-12
    falls[2] += 10e-12
    figures = edge_figures(rises, falls, PERIOD)
    assert figures["spacing_s"] == pytest.approx(10e-12)
    assert figures["quadrature270_deg"] == pytest.approx(-10e-12 / PERIOD * 360)
    # the gap after 180 falls is now the shorter one
    assert figures["gap_s"] == pytest.approx(40e-12)


def test_early_180_takes_the_other_gap():
    rises, falls = ideal()
    rises[2] -= 10e-12
    falls[2] -= 10e-12
    figures = edge_figures(rises, falls, PERIOD)
    assert figures["spacing_s"] == pytest.approx(-10e-12)
    assert figures["gap_s"] == pytest.approx(40e-12)


def test_late_90_and_270_signs():
    rises, falls = ideal()
    rises[1] += 6.944e-12
    rises[3] -= 13.889e-12
    figures = edge_figures(rises, falls, PERIOD)
    assert figures["quadrature90_deg"] == pytest.approx(1.0, rel=1e-3)
    assert figures["quadrature270_deg"] == pytest.approx(-2.0, rel=1e-3)


def test_swapped_edges_give_the_complement_duty():
    rises, falls = ideal()
    figures = edge_figures(falls, rises, PERIOD)
    assert figures["duty0"] == pytest.approx(0.52)


def test_overlap_gives_a_negative_gap():
    figures = edge_figures(*ideal(duty=0.52), PERIOD)
    assert figures["gap_s"] == pytest.approx(-50e-12)


def test_edges_anywhere_in_time():
    rises, falls = ideal()
    shifted = edge_figures([r + 7 * PERIOD for r in rises], [f - 3 * PERIOD for f in falls], PERIOD)
    plain = edge_figures(rises, falls, PERIOD)
    for name in ("duty0", "duty180", "quadrature90_deg", "quadrature270_deg"):
        assert shifted[name] == pytest.approx(plain[name], abs=1e-9)
    for name in ("spacing_s", "gap_s"):
        assert shifted[name] == pytest.approx(plain[name], abs=1e-18)


@pytest.mark.parametrize("rises, falls, period", [
    ([0.0, 1.0, 2.0], [0.5, 1.5, 2.5], PERIOD),
    ([0.0, 0.6e-9, math.nan, 1.8e-9], [1.2e-9, 1.8e-9, 2.4e-9, 3.0e-9], PERIOD),
    ([0.0, 0.6e-9, "x", 1.8e-9], [1.2e-9, 1.8e-9, 2.4e-9, 3.0e-9], PERIOD),
    (ideal()[0], ideal()[1], 0.0),
    (ideal()[0], ideal()[1], math.inf),
])
def test_garbled_input_fails(rises, falls, period):
    with pytest.raises(ValueError):
        edge_figures(rises, falls, period)
