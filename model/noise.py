"""Output time noise and integrated jitter"""

import numpy as np

from model.linear import ModelError


# each source as output time (s^2/Hz)

def output_time(loop, source, f_hz, density):
    """A named source's density in its own unit (NOISE_SOURCES), as time at the outputs."""
    radians_per_second = 2 * np.pi * loop.params.f_out_hz
    gain = np.abs(loop.noise_transfer(source, f_hz)) ** 2
    return gain * np.asarray(density, dtype=float) / radians_per_second ** 2


def detector_time(loop, f_hz, time_s2_hz):
    """Time noise at the detector's inputs (reference path, feedback divider, detector edges)."""
    phase = (2 * np.pi * loop.params.f_ref_hz) ** 2 * np.asarray(time_s2_hz, dtype=float)
    return output_time(loop, "reference", f_hz, phase)


def divider_time(loop, f_hz, time_s2_hz):
    """Time noise of a divider stage that is shared by the outputs and the feedback path."""
    phase = (2 * np.pi * loop.params.f_out_hz) ** 2 * np.asarray(time_s2_hz, dtype=float)
    return output_time(loop, "vco", f_hz, phase)


def dc_pump(i_up_a, i_dn_a, span_s=1e-9):
    """Charge table of a pump that conducts its DC current for the phase error alone, with no static error."""
    return (-span_s, 0.0, span_s), (-i_dn_a * span_s, 0.0, i_up_a * span_s)


def white_edges(variance_s2, edge_rate_hz, f_hz):
    """One-sided time density of independent edge jitter, flat up to half the edge rate."""
    if variance_s2 < 0 or edge_rate_hz <= 0:
        raise ModelError(f"variance {variance_s2} and edge rate {edge_rate_hz} must be positive")
    f = np.asarray(f_hz, dtype=float)
    if np.any(f > edge_rate_hz / 2):
        raise ModelError(f"frequencies above half the edge rate ({edge_rate_hz / 2:.4g} Hz)")
    return np.full(f.shape, 2 * variance_s2 / edge_rate_hz)


# integration

def integrate(f_hz, density, f_low, f_high):
    """Integral of a density over [f_low, f_high], piecewise power law between points.

    The table must cover the band. Zero points are integrated linearly.
    """
    f = np.asarray(f_hz, dtype=float)
    y = np.asarray(density, dtype=float)
    if f.shape != y.shape or f.ndim != 1 or len(f) < 2:
        raise ModelError("frequency and density must be equal one-dimensional tables of two or more points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise ModelError("the table holds NaN or infinity")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise ModelError("frequencies must be positive and increase")
    if np.any(y < 0):
        raise ModelError("a density is negative")
    if f_low >= f_high or f_low < f[0] * (1 - 1e-12) or f_high > f[-1] * (1 + 1e-12):
        raise ModelError(f"band {f_low:.4g} to {f_high:.4g} Hz is not inside the table "
                         f"({f[0]:.4g} to {f[-1]:.4g} Hz)")

    # clip the table to the band
    log_f, log_y = np.log(f), np.log(np.maximum(y, 1e-300))
    inner = (f > f_low) & (f < f_high)
    edges = np.array([f_low, f_high])
    edge_y = np.exp(np.interp(np.log(edges), log_f, log_y))
    edge_y[np.interp(np.log(edges), log_f, y) == 0] = 0.0
    f = np.concatenate([[f_low], f[inner], [f_high]])
    y = np.concatenate([[edge_y[0]], y[inner], [edge_y[1]]])

    # integrate each segment as a power law
    total = 0.0
    for f0, f1, y0, y1 in zip(f[:-1], f[1:], y[:-1], y[1:]):
        if y0 <= 0 or y1 <= 0:
            total += (y0 + y1) / 2 * (f1 - f0)
            continue
        slope = np.log(y1 / y0) / np.log(f1 / f0)
        if abs(slope + 1) < 1e-9:
            total += y0 * f0 * np.log(f1 / f0)
        else:
            total += y0 * f0 / (slope + 1) * ((f1 / f0) ** (slope + 1) - 1)
    return float(total)


def single_sideband_dbc(time_s2_hz, f_carrier_hz):
    """L(f) in dBc/Hz of a clock at f_carrier_hz from its time density."""
    phase = np.asarray(time_s2_hz, dtype=float) * (2 * np.pi * f_carrier_hz) ** 2
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))
