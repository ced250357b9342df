"""Control ripple and reference spur"""

import numpy as np


class SpurError(ValueError):
    pass


def harmonic_amplitudes(time_s, value, edges_s, harmonics=5):
    """Peak amplitude of each harmonic of the reference in a trace, 1 to `harmonics`.

    The window runs over the whole cycles from the first to the last of edges_s, and the
    period is their mean. A straight line fitted over the window is removed first, so that
    a drift of the control voltage is not read as ripple, and a Hann window keeps a tone
    that is not a harmonic (the oscillator's own ripple) out of the harmonics. The trace
    may have uneven steps. Raises SpurError on a bad trace or fewer than two cycles.
    """
    time_s, value = _trace(time_s, value)
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or len(edges) < 3:
        raise SpurError(f"at least 3 reference edges (2 cycles) needed, not shape {edges.shape}")
    if not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        raise SpurError("reference edges must be finite and increasing")
    if edges[0] < time_s[0] or edges[-1] > time_s[-1]:
        raise SpurError(
            f"the cycles from {edges[0] * 1e9:.4f} to {edges[-1] * 1e9:.4f} ns reach beyond the trace "
            f"({time_s[0] * 1e9:.4f} to {time_s[-1] * 1e9:.4f} ns)"
        )
    if harmonics < 1:
        raise SpurError(f"harmonics must be at least 1, not {harmonics}")
    start, stop = edges[0], edges[-1]
    cycles = len(edges) - 1
    period = (stop - start) / cycles

    # cut the window, with its ends interpolated
    inside = (time_s > start) & (time_s < stop)
    times = np.concatenate(([start], time_s[inside], [stop]))
    values = np.concatenate(([np.interp(start, time_s, value)], value[inside], [np.interp(stop, time_s, value)]))
    if len(times) < 8 * harmonics * cycles:
        raise SpurError(f"{len(times)} samples over {cycles} cycles are too few for {harmonics} harmonics")

    # remove the drift
    phase = (times - start) / (stop - start)
    slope, offset = np.polyfit(phase, values, 1)
    values = values - (slope * phase + offset)

    # project on each harmonic under a Hann window
    window = 0.5 * (1 - np.cos(2 * np.pi * phase))
    weight = _integral(times, window)
    amplitudes = []
    for harmonic in range(1, harmonics + 1):
        angle = 2 * np.pi * harmonic * (times - start) / period
        real = _integral(times, values * window * np.cos(angle))
        imaginary = _integral(times, values * window * np.sin(angle))
        amplitudes.append(2 * np.hypot(real, imaginary) / weight)
    return np.array(amplitudes)


def sideband_dbc(kvco_hz_v, amplitude_v, modulation_hz):
    """Each sideband of narrow-band FM (dBc) for a ripple of peak amplitude_v at modulation_hz."""
    kvco = float(kvco_hz_v)
    amplitude = np.asarray(amplitude_v, dtype=float)
    modulation = np.asarray(modulation_hz, dtype=float)
    if not np.isfinite(kvco) or kvco <= 0:
        raise SpurError(f"Kvco must be positive, not {kvco_hz_v}")
    if not (np.isfinite(amplitude).all() and np.isfinite(modulation).all()):
        raise SpurError("ripple amplitude or frequency holds NaN or infinity")
    if np.any(amplitude <= 0) or np.any(modulation <= 0):
        raise SpurError("ripple amplitude and frequency must be positive")
    return 20 * np.log10(kvco * amplitude / (2 * modulation))


def cycle_charges(time_s, current_a, edges_s, lead_s):
    """Charge (C) of a current over each reference cycle, each window opening lead_s before
    its edge and closing lead_s before the next."""
    time_s, current = _trace(time_s, current_a)
    edges = np.asarray(edges_s, dtype=float)
    if edges.ndim != 1 or len(edges) < 2 or not np.isfinite(edges).all() or np.any(np.diff(edges) <= 0):
        raise SpurError("at least two finite, increasing reference edges needed")
    opens = edges - lead_s
    if opens[0] < time_s[0] or opens[-1] > time_s[-1]:
        raise SpurError("a cycle's window reaches beyond the trace")
    area = np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(opens, time_s, area))


def balance_offset(offsets_s, charges_c):
    """Phase offset (s) at which the net charge a cycle is zero, interpolated between the two
    points of (offset, charge) that bracket it.

    The charge must rise with the offset at every step (fb later, more up charge), and the
    zero must lie inside the points, otherwise SpurError.
    """
    offsets = np.asarray(offsets_s, dtype=float)
    charges = np.asarray(charges_c, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or len(offsets) < 2:
        raise SpurError(f"offsets and charges must be 1-D of one length, at least 2, not {offsets.shape} "
                        f"and {charges.shape}")
    if not (np.isfinite(offsets).all() and np.isfinite(charges).all()):
        raise SpurError("offsets or charges hold NaN or infinity")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise SpurError("two points share an offset")
    if np.any(np.diff(charges) <= 0):
        step = int(np.flatnonzero(np.diff(charges) <= 0)[0])
        raise SpurError(
            f"the net charge falls from {charges[step] * 1e15:.2f} to {charges[step + 1] * 1e15:.2f} fC as fb "
            f"moves from {offsets[step] * 1e12:.1f} to {offsets[step + 1] * 1e12:.1f} ps"
        )
    if not charges[0] <= 0 <= charges[-1]:
        raise SpurError(
            f"no zero charge inside the offsets {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps "
            f"(charges {charges[0] * 1e15:.2f} to {charges[-1] * 1e15:.2f} fC)"
        )
    return float(np.interp(0.0, charges, offsets))


def _integral(time_s, value):
    return float(np.sum(np.diff(time_s) * (value[1:] + value[:-1]) / 2))


def _trace(time_s, value):
    time_s = np.asarray(time_s, dtype=float)
    value = np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape:
        raise SpurError(f"time and value must be 1-D of one length, not {time_s.shape} and {value.shape}")
    if len(time_s) < 2:
        raise SpurError(f"{len(time_s)} samples, at least 2 needed")
    if not (np.isfinite(time_s).all() and np.isfinite(value).all()):
        raise SpurError("time or value holds NaN or infinity")
    if np.any(np.diff(time_s) <= 0):
        raise SpurError("time does not increase")
    return time_s, value
