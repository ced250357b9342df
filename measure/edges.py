"""Clock edges, periods and duty"""

from dataclasses import dataclass

import numpy as np


class EdgeError(ValueError):
    pass


@dataclass
class Duty:
    per_cycle_percent: np.ndarray
    mean_percent: float


def crossings(time_s, value_v, level_v, edge="rising", hysteresis_v=0.1, min_edges=1):
    """Times (s) at which `value_v` crosses `level_v` in the direction `edge`.

    An edge counts only when the signal swings from below level - hysteresis/2
    to above level + hysteresis/2 (or back), so a runt glitch or ringing near
    the level gives no edge. The time is the last crossing of the level itself,
    interpolated linearly between samples. Raises EdgeError when fewer than
    `min_edges` edges are found.
    """
    time_s, value_v = _check_trace(time_s, value_v)
    if edge not in ("rising", "falling"):
        raise EdgeError(f"edge must be 'rising' or 'falling', not {edge!r}")
    if hysteresis_v < 0:
        raise EdgeError(f"hysteresis must not be negative ({hysteresis_v} V)")

    # classify samples against the two thresholds
    low = level_v - hysteresis_v / 2
    high = level_v + hysteresis_v / 2
    state = np.zeros(len(value_v), dtype=np.int8)
    state[value_v > high] = 1
    state[value_v < low] = -1
    settled = np.flatnonzero(state)
    sides = state[settled]

    # find where the settled side changes
    change = np.flatnonzero(sides[1:] != sides[:-1]) + 1
    wanted = 1 if edge == "rising" else -1
    arrivals = settled[change[sides[change] == wanted]]

    # interpolate the last level crossing before each arrival
    before, after = value_v[:-1], value_v[1:]
    if edge == "rising":
        steps = np.flatnonzero((before <= level_v) & (after > level_v))
    else:
        steps = np.flatnonzero((before >= level_v) & (after < level_v))
    index = steps[np.searchsorted(steps, arrivals, side="left") - 1]
    fraction = (level_v - value_v[index]) / (value_v[index + 1] - value_v[index])
    times = time_s[index] + fraction * (time_s[index + 1] - time_s[index])

    if len(times) < min_edges:
        raise EdgeError(
            f"{len(times)} {edge} edges through {level_v} V (hysteresis {hysteresis_v} V), "
            f"{min_edges} needed; the signal spans {value_v.min():.4g} to {value_v.max():.4g} V"
        )
    return times


def differential_crossings(time_s, positive_v, negative_v, edge="rising", level_v=0.0,
                           hysteresis_v=0.05, min_edges=1):
    """Edges (s) of positive_v minus negative_v, as for crossings()."""
    positive_v = np.asarray(positive_v, dtype=float)
    negative_v = np.asarray(negative_v, dtype=float)
    if positive_v.shape != negative_v.shape:
        raise EdgeError(f"the two sides differ in length ({len(positive_v)} and {len(negative_v)})")
    return crossings(time_s, positive_v - negative_v, level_v, edge, hysteresis_v, min_edges)


def select_edges(edges_s, start_s=None, stop_s=None, cycles=None):
    """Edges (s) inside [start_s, stop_s], and `cycles` + 1 of them when cycles is given.

    With cycles and a start, the first edges from the start are kept, otherwise
    the last ones before the stop. Raises EdgeError when too few are there.
    """
    edges_s = _check_edges(edges_s)
    low = -np.inf if start_s is None else start_s
    high = np.inf if stop_s is None else stop_s
    inside = edges_s[(edges_s >= low) & (edges_s <= high)]
    needed = 2 if cycles is None else cycles + 1
    if cycles is not None and cycles < 1:
        raise EdgeError(f"cycles must be at least 1, not {cycles}")
    if len(inside) < needed:
        raise EdgeError(f"{len(inside)} edges in the window {_window(start_s, stop_s)}, {needed} needed")
    if cycles is None:
        return inside
    if start_s is not None:
        return inside[:needed]
    return inside[-needed:]


def periods_s(edges_s, start_s=None, stop_s=None, cycles=None, max_deviation=0.25):
    """Periods (s) between successive edges of the window.

    Raises EdgeError when a period is off the median by more than
    `max_deviation` of it, which is what a glitch or a missed edge gives.
    """
    chosen = select_edges(edges_s, start_s, stop_s, cycles)
    periods = np.diff(chosen)
    median = np.median(periods)
    off = np.flatnonzero(np.abs(periods - median) > max_deviation * median)
    if len(off):
        first = off[0]
        raise EdgeError(
            f"irregular period of {periods[first] * 1e12:.1f} ps at {chosen[first] * 1e9:.4f} ns "
            f"against a median of {median * 1e12:.1f} ps"
        )
    return periods


def frequency_hz(edges_s, start_s=None, stop_s=None, cycles=None, max_deviation=0.25):
    """Mean frequency (Hz) over the window, whole cycles from first to last edge."""
    periods = periods_s(edges_s, start_s, stop_s, cycles, max_deviation)
    return len(periods) / periods.sum()


def duty_percent(rising_s, falling_s, start_s=None, stop_s=None, cycles=None, max_deviation=0.25):
    """High time over period (%) of each cycle that starts on a rising edge in the window.

    Raises EdgeError on an irregular period, as periods_s() does, and unless
    each cycle holds exactly one falling edge.
    """
    rising = select_edges(rising_s, start_s, stop_s, cycles)
    periods_s(rising, max_deviation=max_deviation)
    falling = _check_edges(falling_s)

    # pair each cycle with its falling edge
    first = np.searchsorted(falling, rising[:-1], side="right")
    last = np.searchsorted(falling, rising[1:], side="left")
    count = last - first
    wrong = np.flatnonzero(count != 1)
    if len(wrong):
        cycle = wrong[0]
        raise EdgeError(
            f"{count[cycle]} falling edges in the cycle from {rising[cycle] * 1e9:.4f} ns "
            f"to {rising[cycle + 1] * 1e9:.4f} ns, 1 expected"
        )
    high = falling[first] - rising[:-1]
    duty = 100.0 * high / np.diff(rising)
    return Duty(duty, float(duty.mean()))


def cycle_means(time_s, value_v, edges_s):
    """Mean of value_v over each interval between consecutive edges.

    Returns the middle time (s) and the time-weighted mean of every interval
    that the trace covers. Raises EdgeError when fewer than two edges lie
    inside the trace.
    """
    time_s, value_v = _check_trace(time_s, value_v)
    edges = _check_edges(edges_s)
    edges = edges[(edges >= time_s[0]) & (edges <= time_s[-1])]
    if len(edges) < 2:
        raise EdgeError(f"{len(edges)} edges inside the trace, at least 2 needed")

    # integrate the trace, then difference it at the edges
    area = np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (value_v[1:] + value_v[:-1]) / 2)))
    at_edges = np.interp(edges, time_s, area)
    means = np.diff(at_edges) / np.diff(edges)
    return (edges[1:] + edges[:-1]) / 2, means


def _check_trace(time_s, value_v):
    time_s = np.asarray(time_s, dtype=float)
    value_v = np.asarray(value_v, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value_v.shape:
        raise EdgeError(f"time and value must be 1-D of one length, not {time_s.shape} and {value_v.shape}")
    if len(time_s) < 2:
        raise EdgeError(f"{len(time_s)} samples, at least 2 needed")
    if not (np.isfinite(time_s).all() and np.isfinite(value_v).all()):
        raise EdgeError("time or value holds NaN or infinity")
    if np.any(np.diff(time_s) <= 0):
        raise EdgeError("time does not increase")
    return time_s, value_v


def _check_edges(edges_s):
    edges_s = np.asarray(edges_s, dtype=float)
    if edges_s.ndim != 1:
        raise EdgeError(f"edge times must be 1-D, not of shape {edges_s.shape}")
    if not np.isfinite(edges_s).all():
        raise EdgeError("edge times hold NaN or infinity")
    if np.any(np.diff(edges_s) <= 0):
        raise EdgeError("edge times do not increase")
    return edges_s


def _window(start_s, stop_s):
    start = "start" if start_s is None else f"{start_s * 1e9:.4f} ns"
    stop = "end" if stop_s is None else f"{stop_s * 1e9:.4f} ns"
    return f"{start} to {stop}"
