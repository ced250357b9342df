"""Phase error and lock of the loop"""

from dataclasses import dataclass

import numpy as np


class LockError(ValueError):
    pass


@dataclass
class PhaseErrors:
    ref_index: np.ndarray
    ref_s: np.ndarray
    fb_s: np.ndarray
    error_ps: np.ndarray


@dataclass
class LockReport:
    locked: int
    spread_ps: float
    frequency_error_ppm: float
    static_phase_offset_ps: float
    settling_time_s: float | None
    cycles: int
    window_start_s: float
    window_stop_s: float


def phase_errors(ref_edges_s, fb_edges_s):
    """Each fb rising edge minus the nearest ref rising edge, in ps (positive when fb lags).

    An fb edge more than half a reference period outside the span of the ref
    edges has no partner and is dropped. Raises LockError when fewer than two
    ref edges or no pair are left.
    """
    ref = _check_edges(ref_edges_s, "ref")
    fb = _check_edges(fb_edges_s, "fb")
    if len(ref) < 2:
        raise LockError(f"{len(ref)} ref edges, at least 2 needed")
    half = np.median(np.diff(ref)) / 2

    # pair each fb edge with the nearest ref edge
    after = np.clip(np.searchsorted(ref, fb), 1, len(ref) - 1)
    nearest = np.where(fb - ref[after - 1] <= ref[after] - fb, after - 1, after)
    error = fb - ref[nearest]
    paired = np.abs(error) <= half
    if not paired.any():
        raise LockError("no fb edge lies within half a reference period of a ref edge")
    return PhaseErrors(nearest[paired], ref[nearest[paired]], fb[paired], error[paired] * 1e12)


def lock_report(ref_edges, fb_edges, osc_edges, ratio=32, cycles=20, window_ps=10.0, ppm=50.0):
    """Lock over the last `cycles` reference cycles that have their fb edge.

    Edges are rising-edge times in seconds. The window runs from the ref edge
    `cycles` periods before the last paired ref edge to that edge, or to the
    one before it when the oscillator's record stops less than one oscillator
    period short of the last. The loop is
    locked (1) when every fb edge of the window lies within window_ps of their
    mean against ref, each ref edge of the window has exactly one fb edge, and
    the oscillator runs at `ratio` times the reference within `ppm`; otherwise
    0. The settling time (s, absolute) is the first time after which the phase
    error stays within window_ps of the window's mean, interpolated between
    reference cycles, or None when the last sample is outside. Raises LockError
    on too few edges.
    """
    if cycles < 2:
        raise LockError(f"cycles must be at least 2, not {cycles}")
    ref = _check_edges(ref_edges, "ref")
    osc = _check_edges(osc_edges, "oscillator")
    pairs = phase_errors(ref, fb_edges)

    # place the window on the last paired ref edge
    # A record can stop between the oscillator's last edge and a ref edge less than one
    # oscillator period later. The window then ends one reference cycle earlier.
    last = int(pairs.ref_index[-1])
    if ref[last] > osc[-1] and ref[last] - osc[-1] < np.median(np.diff(osc)) and len(pairs.ref_index) > 1:
        last = int(pairs.ref_index[-2])
    first = last - cycles
    if first < 0:
        raise LockError(f"{last + 1} ref edges up to the last fb edge, {cycles + 1} needed for {cycles} cycles")
    start, stop = ref[first], ref[last]
    inside = (pairs.ref_index >= first) & (pairs.ref_index <= last)
    counts = np.bincount(pairs.ref_index[inside] - first, minlength=cycles + 1)
    one_each = bool(np.all(counts == 1))

    # measure spread and offset
    error = pairs.error_ps[inside]
    offset = float(error.mean())
    spread = float(np.max(np.abs(error - offset)))

    # count oscillator cycles across the window
    # Fractions of a cycle are counted at both ends, because a whole count over
    # 20 reference cycles is off by up to 1/640, or 1560 ppm.
    if osc[0] > start or osc[-1] < stop:
        raise LockError(
            f"oscillator edges span {osc[0] * 1e9:.4f} to {osc[-1] * 1e9:.4f} ns, "
            f"the window {start * 1e9:.4f} to {stop * 1e9:.4f} ns"
        )
    counted = _edge_position(osc, stop) - _edge_position(osc, start)
    frequency_error = (counted / (ratio * cycles) - 1.0) * 1e6

    locked = int(one_each and spread <= window_ps and abs(frequency_error) <= ppm)
    settling = _settling_time(pairs.ref_s, pairs.error_ps, offset, window_ps)
    return LockReport(locked, spread, float(frequency_error), offset, settling, cycles, float(start), float(stop))


def _edge_position(edges, when):
    index = min(int(np.searchsorted(edges, when, side="right")) - 1, len(edges) - 2)
    return index + (when - edges[index]) / (edges[index + 1] - edges[index])


def _settling_time(times, error, offset, window_ps):
    deviation = np.abs(error - offset)
    outside = np.flatnonzero(deviation > window_ps)
    if len(outside) == 0:
        return float(times[0])
    last = outside[-1]
    if last == len(times) - 1:
        return None

    # interpolate where the deviation falls through the window
    fraction = (deviation[last] - window_ps) / (deviation[last] - deviation[last + 1])
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def _check_edges(edges_s, name):
    edges_s = np.asarray(edges_s, dtype=float)
    if edges_s.ndim != 1:
        raise LockError(f"{name} edges must be 1-D, not of shape {edges_s.shape}")
    if not np.isfinite(edges_s).all():
        raise LockError(f"{name} edges hold NaN or infinity")
    if np.any(np.diff(edges_s) <= 0):
        raise LockError(f"{name} edges do not increase")
    if len(edges_s) < 2:
        raise LockError(f"{len(edges_s)} {name} edges, at least 2 needed")
    return edges_s


def lock_figures(ref, fb, oscillator, active_s, ratio=32):
    """Named lock figures (value, format) of a run from the first comparison after active_s.

    The settling time is counted from the reference edge of that comparison.
    Returns the figures and the phase errors of the whole run.
    """
    report = lock_report(ref, fb, oscillator, ratio=ratio, cycles=20, window_ps=10, ppm=50)
    errors = phase_errors(ref, fb)
    after = errors.fb_s > active_s
    if not after.any():
        raise LockError(f"no fb edge after {active_s * 1e9:.3f} ns")
    start_s = errors.ref_s[after][0]
    initial = errors.error_ps[after][0]

    # take the overshoot as the largest error of the opposite sign
    overshoot = max(float(np.max(-np.sign(initial) * errors.error_ps[after])), 0.0)
    figures = {
        "locked": (report.locked, "{:d}"),
        "spread_ps": (report.spread_ps, "{:.3f}"),
        "frequency_error_ppm": (report.frequency_error_ppm, "{:.3f}"),
        "phase_offset_ps": (report.static_phase_offset_ps, "{:.2f}"),
        "initial_phase_ps": (initial, "{:.1f}"),
        "peak_phase_ps": (float(np.max(np.abs(errors.error_ps[after]))), "{:.1f}"),
        "overshoot_ps": (overshoot, "{:.1f}"),
    }
    if report.settling_time_s is not None:
        figures["settle_us"] = ((report.settling_time_s - start_s) * 1e6, "{:.3f}")
    return figures, errors


def window_mean(time_s, value, ref, cycles=20):
    """Mean of value over the last `cycles` reference cycles."""
    if len(ref) <= cycles:
        raise LockError(f"{len(ref)} ref edges, {cycles + 1} needed")
    inside = (time_s >= ref[-cycles - 1]) & (time_s <= ref[-1])
    if np.count_nonzero(inside) < 2:
        raise LockError("fewer than two samples in the last reference cycles")
    span = time_s[inside][-1] - time_s[inside][0]
    return float(np.trapezoid(value[inside], time_s[inside]) / span)
