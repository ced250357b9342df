"""Duty, spacing and quadrature of the four phases"""

from dataclasses import dataclass

import numpy as np

PHASES = (0, 90, 180, 270)
PAIRS = ("0-90", "90-180", "180-270", "270-0")


class PhaseError(ValueError):
    pass


@dataclass
class PhaseReport:
    cycles: int
    start_s: float
    period_ps: float
    duty_percent: dict
    spacing_error_ps: float
    gap_ps: float
    quadrature_deg: dict
    quadrature_error_deg: float
    worst_pair: str


def phase_report(clocks, cycles=4, start_s=None):
    """Duty, 0/180 spacing, non-overlap gap and quadrature of the four phases.

    `clocks` maps 0, 90, 180 and 270 to a pair (rising_s, falling_s) of edge
    times in seconds. A cycle runs from one rising edge of phase 0 to the next.
    The cycles are the first `cycles` from start_s, or else the last ones that
    end a period before the record does. Duty (%), spacing error (ps, 180's
    rising edge minus half a period after 0's) and the quadrature error of each
    adjacent pair (degrees, spacing minus a quarter period) are means over the
    cycles. The quadrature error is the pair mean of largest magnitude, with its
    sign. The gap (ps) is the smaller of the two gaps between the high times of
    0 and 180 in each cycle, the worst over the cycles, negative on overlap.
    Raises PhaseError on a missing clock, too few cycles, or an edge that is
    missing or more than a quarter period from its place.
    """
    edges = _check_clocks(clocks)
    if cycles < 1:
        raise PhaseError(f"cycles must be at least 1, not {cycles}")
    rising0 = edges[0][0]
    if len(rising0) < 2:
        raise PhaseError(f"{len(rising0)} rising edges of phase 0, at least 2 needed")

    # choose the cycles
    periods = np.diff(rising0)
    record_end = min(max(rising[-1], falling[-1]) for rising, falling in edges.values())
    whole = np.flatnonzero(rising0[1:] + periods <= record_end)
    if start_s is not None:
        whole = whole[rising0[whole] >= start_s][:cycles]
    else:
        whole = whole[-cycles:]
    if len(whole) < cycles or np.any(np.diff(whole) != 1):
        raise PhaseError(f"{len(whole)} whole cycles of phase 0 in the record, {cycles} needed")
    begin = rising0[whole]
    period = periods[whole]

    # match the rising edges of each phase
    rises = {0: begin}
    for phase in PHASES[1:]:
        rises[phase] = _nearest(edges[phase][0], begin + period * phase / 360, period, phase)
    next0 = rising0[whole + 1]

    # measure duty of each phase
    duty = {}
    falls = {}
    for phase in PHASES:
        falls[phase], duty[phase] = _duty(edges[phase], rises[phase], phase)

    # measure spacing and gap of 0 and 180
    spacing = rises[180] - begin - period / 2
    gap = np.minimum(rises[180] - falls[0], next0 - falls[180])

    # measure quadrature of adjacent pairs
    steps = [rises[90] - begin, rises[180] - rises[90], rises[270] - rises[180], next0 - rises[270]]
    quadrature = {pair: float(np.mean((step - period / 4) / period * 360)) for pair, step in zip(PAIRS, steps)}
    worst = max(PAIRS, key=lambda pair: abs(quadrature[pair]))

    return PhaseReport(
        cycles=cycles,
        start_s=float(begin[0]),
        period_ps=float(period.mean() * 1e12),
        duty_percent=duty,
        spacing_error_ps=float(spacing.mean() * 1e12),
        gap_ps=float(gap.min() * 1e12),
        quadrature_deg=quadrature,
        quadrature_error_deg=quadrature[worst],
        worst_pair=worst,
    )


def _nearest(rising, expected, period, phase):
    after = np.clip(np.searchsorted(rising, expected), 1, len(rising) - 1)
    before = after - 1
    index = np.where(expected - rising[before] <= rising[after] - expected, before, after)
    found = rising[index]
    off = np.flatnonzero(np.abs(found - expected) > period / 4)
    if len(off):
        cycle = off[0]
        raise PhaseError(
            f"phase {phase} has no rising edge within a quarter period of {expected[cycle] * 1e9:.4f} ns"
        )
    return found


def _duty(clock, rises, phase):
    rising, falling = clock
    index = np.searchsorted(rising, rises)
    if index[-1] + 1 >= len(rising):
        raise PhaseError(f"phase {phase} ends before its last cycle does")
    following = rising[index + 1]
    first = np.searchsorted(falling, rises, side="right")
    last = np.searchsorted(falling, following, side="left")
    wrong = np.flatnonzero(last - first != 1)
    if len(wrong):
        cycle = wrong[0]
        raise PhaseError(
            f"phase {phase} has {last[cycle] - first[cycle]} falling edges in its cycle "
            f"from {rises[cycle] * 1e9:.4f} ns, 1 expected"
        )
    falls = falling[first]
    return falls, float(np.mean((falls - rises) / (following - rises)) * 100)


def _check_clocks(clocks):
    missing = [phase for phase in PHASES if phase not in clocks]
    if missing:
        raise PhaseError(f"no edges for phase {missing[0]}")
    edges = {}
    for phase in PHASES:
        try:
            rising, falling = clocks[phase]
        except (TypeError, ValueError):
            raise PhaseError(f"phase {phase} must be a pair of rising and falling edge times") from None
        pair = []
        for name, times in (("rising", rising), ("falling", falling)):
            times = np.asarray(times, dtype=float)
            if times.ndim != 1 or len(times) < 2:
                raise PhaseError(f"phase {phase} has fewer than 2 {name} edges")
            if not np.isfinite(times).all() or np.any(np.diff(times) <= 0):
                raise PhaseError(f"{name} edges of phase {phase} are not finite and increasing")
            pair.append(times)
        edges[phase] = tuple(pair)
    return edges


def high_fraction(clock, start_s, stop_s, other=None):
    """Share of [start_s, stop_s] in which a clock is high, or its XOR with `other` is.

    Each clock is a pair (rising_s, falling_s) of edge times. A clock's level before its first
    edge in the record is taken as the opposite of that edge. Raises PhaseError when the window
    is empty or a clock has no edge before the window starts.
    """
    if not stop_s > start_s:
        raise PhaseError(f"empty window from {start_s} s to {stop_s} s")
    clocks = [clock] if other is None else [clock, other]

    # collect every transition inside the window
    cuts = [np.array([start_s, stop_s])]
    checked = []
    for index, pair in enumerate(clocks):
        try:
            rising, falling = pair
        except (TypeError, ValueError):
            raise PhaseError("a clock must be a pair of rising and falling edge times") from None
        rising = np.asarray(rising, dtype=float)
        falling = np.asarray(falling, dtype=float)
        if rising.ndim != 1 or falling.ndim != 1 or not (np.isfinite(rising).all() and np.isfinite(falling).all()):
            raise PhaseError(f"clock {index} has edge times that are not a finite list")
        if not (np.any(rising <= start_s) or np.any(falling <= start_s)):
            raise PhaseError(f"clock {index} has no edge before the window starts at {start_s * 1e9:.4f} ns")
        checked.append((rising, falling))
        cuts.append(rising[(rising > start_s) & (rising < stop_s)])
        cuts.append(falling[(falling > start_s) & (falling < stop_s)])
    times = np.unique(np.concatenate(cuts))

    # level of each clock in every interval
    middle = (times[:-1] + times[1:]) / 2
    level = np.zeros(len(middle), dtype=bool)
    for rising, falling in checked:
        last_rise = np.searchsorted(rising, middle, side="right")
        last_fall = np.searchsorted(falling, middle, side="right")
        rise_time = np.where(last_rise > 0, rising[np.maximum(last_rise - 1, 0)], -np.inf)
        fall_time = np.where(last_fall > 0, falling[np.maximum(last_fall - 1, 0)], -np.inf)
        level ^= rise_time > fall_time
    return float(np.sum(np.diff(times)[level]) / (stop_s - start_s))
