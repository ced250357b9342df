"""Linear loop at one lock point"""

from dataclasses import dataclass

import numpy as np

from model.params import LoopParams


class ModelError(RuntimeError):
    pass


@dataclass(frozen=True)
class LoopFigures:
    crossover_hz: float
    phase_margin_deg: float
    bandwidth_hz: float
    peaking_db: float


class Loop:
    """Charge-pump loop linearised at its static phase error.

    The filter's transimpedance from pump current to vtune is

        Z(s) = (1 + s tz) / (s [Ct + s b + s^2 g])

    with tz = R2 C1, Ct = C1 + C2 + C3, b = C2 tz + (C1 + C2) t3 + C3 tz,
    g = C2 tz t3 and t3 = R3 C3. The pump gives Kq te of charge a cycle for
    a phase error te (seconds, fb minus ref), the oscillator 2 pi Kvco rad/s
    per volt, and the divider 1/N. fb reaches the detector td after the
    oscillator's edge.

    The sampled open loop takes each cycle's charge as an impulse at the
    reference edge and reads the fb phase at the next edges:

        L(z) = Kq Kvco T / N sum_{k>=1} g(kT - td) z^-k,  g(t) = inverse Laplace of Z(s)/s

    The continuous loop L(s) = Kq Kvco / N Z(s)/s exp(-s (T/2 + td)) counts
    the detector's half-period sampling delay instead.
    """

    def __init__(self, params: LoopParams, pump_gain_a=None):
        p = params
        self.params = p
        self.pump_gain_a = p.pump_gain_a() if pump_gain_a is None else float(pump_gain_a)
        if self.pump_gain_a <= 0:
            raise ModelError(f"pump gain must be above zero, not {self.pump_gain_a}")
        self.period_s = p.period_s
        self.delay_s = p.divider_delay_s

        # filter time constants
        c3 = p.c3_total_f
        self.tau_zero = p.r2_ohm * p.c1_f
        self.tau_third = p.r3_ohm * c3
        self.c_total = p.c1_f + p.c2_f + c3
        linear = p.c2_f * self.tau_zero + (p.c1_f + p.c2_f) * self.tau_third + c3 * self.tau_zero
        quadratic = p.c2_f * self.tau_zero * self.tau_third

        # poles of Z(s) besides the origin, as decay rates
        if quadratic > 0:
            roots = np.roots([quadratic, linear, self.c_total])
        elif linear > 0:
            roots = np.array([-self.c_total / linear])
        else:
            roots = np.array([])
        if np.any(np.abs(np.imag(roots)) > 1e-9 * np.abs(roots)) or np.any(np.real(roots) >= 0):
            raise ModelError(f"filter poles {roots} are not real and negative")
        self.rates = np.sort(-np.real(roots))
        if len(self.rates) == 2 and np.isclose(self.rates[0], self.rates[1], rtol=1e-9):
            raise ModelError("the filter's two poles coincide")

        # expand Z(s)/s = A1/s^2 + A0/s + sum R_i/(s + r_i)
        self.a1 = 1.0 / self.c_total
        self.a0 = (self.tau_zero - np.sum(1.0 / self.rates)) / self.c_total
        residues = []
        for i, rate in enumerate(self.rates):
            others = np.prod([1.0 - rate / other for j, other in enumerate(self.rates) if j != i])
            residues.append((1.0 - rate * self.tau_zero) / (self.c_total * rate * others))
        self.residues = np.array(residues)

        self.gain = self.pump_gain_a * p.kvco_hz_v / p.ratio

    # filter and open loop

    def impedance(self, f_hz):
        """Z(s) from pump current to vtune (ohm)."""
        p = self.params
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        return (1 + s * self.tau_zero) / (s * (self.c_total
                                               + s * (p.c2_f * self.tau_zero
                                                      + (p.c1_f + p.c2_f) * self.tau_third
                                                      + p.c3_total_f * self.tau_zero)
                                               + s * s * p.c2_f * self.tau_zero * self.tau_third))

    def integrated_impulse(self, t_s):
        """g(t), the integral of vtune (V s) after 1 C into vcp at t = 0."""
        t = np.asarray(t_s, dtype=float)
        decay = np.sum(self.residues[:, None] * np.exp(-self.rates[:, None] * np.atleast_1d(t)[None, :]), axis=0)
        value = self.a1 * t + self.a0 + decay.reshape(t.shape)
        return np.where(t >= 0, value, 0.0)

    def open_loop_continuous(self, f_hz):
        f = np.asarray(f_hz, dtype=float)
        s = 2j * np.pi * f
        delay = np.exp(-s * (self.period_s / 2 + self.delay_s))
        return self.gain * self.impedance(f) / s * delay

    def open_loop_sampled(self, f_hz):
        f = np.asarray(f_hz, dtype=float)
        z = np.exp(2j * np.pi * f * self.period_s)
        period, delay = self.period_s, self.delay_s
        total = self.a1 * (period * z / (z - 1) ** 2 - delay / (z - 1)) + self.a0 / (z - 1)
        for rate, residue in zip(self.rates, self.residues):
            pole = np.exp(-rate * period)
            total = total + residue * np.exp(rate * delay) * pole / (z - pole)
        return self.gain * period * total

    def open_loop(self, f_hz, sampled=False):
        return self.open_loop_sampled(f_hz) if sampled else self.open_loop_continuous(f_hz)

    # figures

    def figures(self, sampled=False, points=4000):
        """Crossover, phase margin, closed-loop -3 dB bandwidth and peaking."""
        top = 0.5 / self.period_s if sampled else 5.0 / self.period_s
        f = np.logspace(3, np.log10(top), points)
        if sampled:
            f = f[:-1]
        loop = self.open_loop(f, sampled)
        magnitude = np.abs(loop)

        # crossover, the last fall of |L| through 1
        falls = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
        if len(falls) == 0:
            raise ModelError("the open-loop gain never falls through 1 in the range")
        i = falls[-1]
        crossover = _log_crossing(f[i], f[i + 1], np.log(magnitude[i]), np.log(magnitude[i + 1]), 0.0)
        margin = float(np.degrees(np.angle(-self.open_loop(crossover, sampled))))

        # bandwidth, the last fall of |H| through -3 dB
        closed_db = 20 * np.log10(np.abs(loop / (1 + loop)))
        falls = np.flatnonzero((closed_db[:-1] >= -3.0103) & (closed_db[1:] < -3.0103))
        if closed_db[0] < -3.0103 or len(falls) == 0:
            raise ModelError("the closed-loop response does not fall through -3 dB in the range")
        i = falls[-1]
        bandwidth = _log_crossing(f[i], f[i + 1], closed_db[i], closed_db[i + 1], -3.0103)
        return LoopFigures(float(crossover), margin, float(bandwidth), float(closed_db.max()))

    # responses

    def step_response(self, error_s, cycles):
        """Phase error at each reference edge after a step of error_s, linear and sampled."""
        period = self.period_s
        kernel = self.gain * period * self.integrated_impulse(np.arange(1, cycles) * period - self.delay_s)
        error = np.zeros(cycles)
        error[0] = error_s
        for k in range(1, cycles):
            error[k] = error_s - np.dot(kernel[:k][::-1], error[:k])
        return error

    # noise transfer to the oscillator's output phase

    def _error_transfer(self, f):
        return 1.0 / (1.0 + self.open_loop_continuous(f))

    def vtune_to_output(self, f_hz):
        """Output phase per open-loop noise voltage on vtune (rad/V)."""
        f = np.asarray(f_hz, dtype=float)
        s = 2j * np.pi * f
        return 2 * np.pi * self.params.kvco_hz_v / s * self._error_transfer(f)

    def reference_to_output(self, f_hz):
        """Output phase per reference phase (rad/rad)."""
        f = np.asarray(f_hz, dtype=float)
        loop = self.open_loop_continuous(f)
        return self.params.ratio * loop / (1 + loop)

    def vco_to_output(self, f_hz):
        """Output phase per free-running oscillator phase (rad/rad)."""
        return self._error_transfer(np.asarray(f_hz, dtype=float))

    def pump_to_output(self, f_hz):
        """Output phase per pump noise current into vcp (rad/A)."""
        f = np.asarray(f_hz, dtype=float)
        return self.impedance(f) * self.vtune_to_output(f)

    def r2_to_output(self, f_hz):
        """Output phase per noise voltage in series with R2 (rad/V)."""
        f = np.asarray(f_hz, dtype=float)
        s = 2j * np.pi * f
        branch = self.params.r2_ohm + 1 / (s * self.params.c1_f)
        return self.impedance(f) / branch * self.vtune_to_output(f)

    def r3_to_output(self, f_hz):
        """Output phase per noise voltage in series with R3 (rad/V)."""
        p = self.params
        f = np.asarray(f_hz, dtype=float)
        s = 2j * np.pi * f
        vcp_admittance = s * p.c2_f + 1 / (p.r2_ohm + 1 / (s * p.c1_f))
        return vcp_admittance * self.impedance(f) * self.vtune_to_output(f)

    def noise_transfer(self, source, f_hz):
        """Transfer of one named source (see NOISE_SOURCES) to the output phase."""
        if source not in NOISE_SOURCES:
            raise ModelError(f"unknown noise source {source!r}; known: {', '.join(NOISE_SOURCES)}")
        return getattr(self, f"{source}_to_output")(f_hz)


NOISE_SOURCES = {
    "pump": "A",
    "r2": "V",
    "r3": "V",
    "vtune": "V",
    "vco": "rad",
    "reference": "rad",
}


def _log_crossing(f_low, f_high, y_low, y_high, level):
    fraction = (y_low - level) / (y_low - y_high)
    return float(np.exp(np.log(f_low) + fraction * (np.log(f_high) - np.log(f_low))))


def worst_figures(loops, sampled=False):
    """Smallest bandwidth, largest bandwidth and smallest margin over several loops."""
    if not loops:
        raise ModelError("no loop to judge")
    figures = [loop.figures(sampled) for loop in loops]
    return (min(item.bandwidth_hz for item in figures), max(item.bandwidth_hz for item in figures),
            min(item.phase_margin_deg for item in figures), figures)
