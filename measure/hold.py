"""Hold in lock: count, trend, lock and power"""

from dataclasses import dataclass

import numpy as np


class HoldError(ValueError):
    pass


@dataclass
class HoldRun:
    counts: np.ndarray
    errors_ps: np.ndarray
    trend_ps: float
    lock_err_v: np.ndarray
    power_w: float


def cycle_counts(fb_edges_s, oscillator_edges_s):
    """Oscillator rising edges after each fb rising edge, up to and including the next one.

    Raises HoldError when fewer than two fb edges are given or the oscillator's
    edges do not span them.
    """
    fb = _edges(fb_edges_s, "fb")
    oscillator = _edges(oscillator_edges_s, "oscillator")
    if len(fb) < 2:
        raise HoldError(f"{len(fb)} fb edges, at least 2 needed")
    if oscillator[0] > fb[0] or oscillator[-1] < fb[-1]:
        raise HoldError(
            f"oscillator edges span {oscillator[0] * 1e9:.4f} to {oscillator[-1] * 1e9:.4f} ns, "
            f"fb edges {fb[0] * 1e9:.4f} to {fb[-1] * 1e9:.4f} ns"
        )
    after = np.searchsorted(oscillator, fb, side="right")
    return np.diff(after)


def worst_count(counts, ratio=32):
    """The count farthest from the ratio, the first of them on a tie, or the ratio when all match."""
    counts = np.asarray(counts, dtype=int)
    if counts.size == 0:
        raise HoldError("no cycle counts")
    distance = np.abs(counts - ratio)
    return int(counts[np.argmax(distance)])


def paired_errors(ref_edges_s, fb_edges_s, first_s, cycles):
    """fb minus ref (ps) at the comparison of first_s and each of the next `cycles` ones.

    Each ref edge from first_s on is paired with the fb edge nearest it, which must lie
    within half a reference period, and no fb edge may be left between them. Raises
    HoldError when a comparison is missing.
    """
    ref = _edges(ref_edges_s, "ref")
    fb = _edges(fb_edges_s, "fb")
    start = int(np.searchsorted(ref, first_s - 1e-12))
    chosen = ref[start:start + cycles + 1]
    if len(chosen) < cycles + 1:
        raise HoldError(f"{len(chosen)} ref edges from {first_s * 1e9:.4f} ns, {cycles + 1} needed")
    half = np.median(np.diff(ref)) / 2 if len(ref) > 1 else np.inf
    errors = []
    for edge in chosen:
        nearest = int(np.argmin(np.abs(fb - edge)))
        if abs(fb[nearest] - edge) > half:
            raise HoldError(f"no fb edge within half a period of the ref edge at {edge * 1e9:.4f} ns")
        errors.append(fb[nearest] - edge)
    inside = fb[(fb > chosen[0] - half) & (fb < chosen[-1] + half)]
    if len(inside) != len(chosen):
        raise HoldError(f"{len(inside)} fb edges around {len(chosen)} ref edges from {first_s * 1e9:.4f} ns")
    return np.array(errors) * 1e12


def trend(errors_ps):
    """Least-squares slope (ps a cycle) of the phase error over the comparisons."""
    errors = np.asarray(errors_ps, dtype=float)
    if errors.ndim != 1 or len(errors) < 3:
        raise HoldError(f"at least 3 phase errors needed for a trend, not shape {errors.shape}")
    if not np.isfinite(errors).all():
        raise HoldError("phase errors hold NaN or infinity")
    return float(np.polyfit(np.arange(len(errors)), errors, 1)[0])


def correction_sign(trend_late_ps, trend_early_ps):
    """+1 when the run started late (fb lagging) corrects down and the early one up, -1 when
    both move the wrong way, 0 otherwise."""
    for value in (trend_late_ps, trend_early_ps):
        if not np.isfinite(value):
            raise HoldError("a trend is NaN or infinity")
    if trend_late_ps < 0 and trend_early_ps > 0:
        return 1
    if trend_late_ps > 0 and trend_early_ps < 0:
        return -1
    return 0


def samples_at(time_s, value, times_s, before_s=0.0):
    """Values of a trace just before each of times_s (by before_s), interpolated."""
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    times = np.asarray(times_s, dtype=float) - before_s
    if time_s.ndim != 1 or time_s.shape != value.shape or len(time_s) < 2:
        raise HoldError("time and value must be 1-D of one length, at least 2 samples")
    if np.any(times < time_s[0]) or np.any(times > time_s[-1]):
        raise HoldError("a sample time lies outside the trace")
    return np.interp(times, time_s, value)


def locked(errors_ps, lock_err_v, balance_ps, window_ps, vdd):
    """1 when lock_err stays below vdd/2 at every sample and every error lies within
    window_ps of the balance point, otherwise 0."""
    errors = np.asarray(errors_ps, dtype=float)
    flags = np.asarray(lock_err_v, dtype=float)
    if errors.size == 0 or flags.size == 0:
        raise HoldError("no phase errors or no lock_err samples")
    if not (np.isfinite(errors).all() and np.isfinite(flags).all()):
        raise HoldError("phase errors or lock_err samples hold NaN or infinity")
    if window_ps <= 0:
        raise HoldError(f"the lock window must be positive, not {window_ps} ps")
    inside = np.all(np.abs(errors - balance_ps) <= window_ps)
    quiet = np.all(flags < vdd / 2)
    return int(inside and quiet)


def mean_power(time_s, current_a, vdd, edges_s):
    """Supply power (W) averaged from the first to the last of edges_s, which must be whole
    reference cycles. current_a is the supply source's current, negative while it delivers."""
    time_s = np.asarray(time_s, dtype=float)
    current = np.asarray(current_a, dtype=float)
    edges = _edges(edges_s, "ref")
    if time_s.ndim != 1 or time_s.shape != current.shape or len(time_s) < 2:
        raise HoldError("time and current must be 1-D of one length, at least 2 samples")
    if not np.isfinite(current).all():
        raise HoldError("the supply current holds NaN or infinity")
    if len(edges) < 2:
        raise HoldError(f"{len(edges)} ref edges, at least 2 needed for a whole cycle")
    if edges[0] < time_s[0] or edges[-1] > time_s[-1]:
        raise HoldError("the reference cycles reach beyond the trace")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (current[1:] + current[:-1]) / 2)))
    charge = np.interp(edges[-1], time_s, area) - np.interp(edges[0], time_s, area)
    return float(-vdd * charge / (edges[-1] - edges[0]))


def _edges(edges_s, name):
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1:
        raise HoldError(f"{name} edges must be 1-D, not of shape {edges.shape}")
    if not np.isfinite(edges).all():
        raise HoldError(f"{name} edges hold NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise HoldError(f"{name} edges do not increase")
    return edges
