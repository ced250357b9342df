"""Loop noise transfer and integrated jitter"""

from dataclasses import dataclass

import numpy as np


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """The charge-pump loop at one lock point, in SI units.

    c3_f is the filter's own capacitance on vtune and varactor_f the
    oscillator's load there. Phases are in radians of the oscillator.
    """

    icp_a: float
    r2_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    varactor_f: float
    kvco_hz_v: float
    ratio: int
    f_ref_hz: float

    def __post_init__(self):
        for name in ("icp_a", "r2_ohm", "c1_f", "c2_f", "r3_ohm", "kvco_hz_v", "f_ref_hz"):
            value = getattr(self, name)
            if not np.isfinite(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, not {value}")
        for name in ("c3_f", "varactor_f"):
            value = getattr(self, name)
            if not np.isfinite(value) or value < 0:
                raise ModelError(f"{name} must not be negative, not {value}")
        if self.c3_f + self.varactor_f <= 0:
            raise ModelError("vtune needs some capacitance")
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise ModelError(f"ratio must be a positive integer, not {self.ratio!r}")

    @property
    def f_vco_hz(self):
        return self.ratio * self.f_ref_hz

    def impedance(self, f_hz):
        """vtune per pump current into vcp (ohm)."""
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        c3 = self.c3_f + self.varactor_f
        zero_branch = 1 / (self.r2_ohm + 1 / (s * self.c1_f))
        third_branch = 1 / (self.r3_ohm + 1 / (s * c3))
        vcp = 1 / (s * self.c2_f + zero_branch + third_branch)
        return vcp / (1 + s * self.r3_ohm * c3)

    def open_loop(self, f_hz):
        """Pump, filter, oscillator and divider, with the detector's half-period sampling delay."""
        f = np.asarray(f_hz, dtype=float)
        s = 2j * np.pi * f
        pump = self.icp_a / (2 * np.pi)
        oscillator = 2 * np.pi * self.kvco_hz_v / s
        return pump * self.impedance(f) * oscillator / self.ratio * np.exp(-s / (2 * self.f_ref_hz))

    def low_pass(self, f_hz):
        """Output time per input time at the detector (reference, feedback, detector edges)."""
        loop = self.open_loop(f_hz)
        return loop / (1 + loop)

    def high_pass(self, f_hz):
        """Output phase per free-running oscillator phase, and per divider delay inside the loop."""
        return 1 / (1 + self.open_loop(f_hz))

    def bandwidth_hz(self, points=2000):
        """Closed-loop -3 dB frequency of the low-pass transfer."""
        f = np.logspace(3, np.log10(self.f_ref_hz / 2), points)
        magnitude = 20 * np.log10(np.abs(self.low_pass(f)))
        falls = np.flatnonzero((magnitude[:-1] >= -3.0103) & (magnitude[1:] < -3.0103))
        if magnitude[0] < -3.0103 or not len(falls):
            raise ModelError("the closed loop does not fall through -3 dB below half the reference rate")
        i = falls[-1]
        fraction = (magnitude[i] + 3.0103) / (magnitude[i] - magnitude[i + 1])
        return float(np.exp(np.log(f[i]) + fraction * np.log(f[i + 1] / f[i])))


# each source as output time (s^2/Hz)

def pump_to_time(loop, f_hz, current_a2_hz):
    """A pump noise current into vcp, referred to the detector as time and low-passed."""
    detector = np.asarray(current_a2_hz, dtype=float) / (loop.icp_a * loop.f_ref_hz) ** 2
    return detector * np.abs(loop.low_pass(f_hz)) ** 2


def vtune_to_time(loop, f_hz, voltage_v2_hz):
    """An open-loop noise voltage on vtune, through the oscillator's gain and the loop."""
    f = np.asarray(f_hz, dtype=float)
    phase = (loop.kvco_hz_v / f) ** 2 * np.asarray(voltage_v2_hz, dtype=float)
    return phase / (2 * np.pi * loop.f_vco_hz) ** 2 * np.abs(loop.high_pass(f)) ** 2


def vco_to_time(loop, f_hz, phase_rad2_hz):
    """Free-running oscillator phase noise, high-passed by the loop."""
    phase = np.asarray(phase_rad2_hz, dtype=float)
    return phase / (2 * np.pi * loop.f_vco_hz) ** 2 * np.abs(loop.high_pass(f_hz)) ** 2


def detector_to_time(loop, f_hz, time_s2_hz):
    """Time noise at the detector's inputs (reference, feedback divider, detector edges)."""
    return np.asarray(time_s2_hz, dtype=float) * np.abs(loop.low_pass(f_hz)) ** 2


def divider_to_time(loop, f_hz, time_s2_hz):
    """Time noise of a divider stage that is shared by the outputs and the feedback path."""
    return np.asarray(time_s2_hz, dtype=float) * np.abs(loop.high_pass(f_hz)) ** 2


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
