"""Loop in time, one reference cycle at a time"""

from dataclasses import dataclass, field

import numpy as np

from model.linear import ModelError

MAX_EVENTS = 1000


class Filter:
    """Filter nodes x = (v1, vcp, vtune) under a constant current into vcp.

    C1 v1' = (vcp - v1)/R2
    C2 vcp' = i - (vcp - v1)/R2 - (vcp - vtune)/R3 - (vcp - vs)/Rp
    C3 vtune' = (vcp - vtune)/R3

    The last term of the vcp equation is present only when preset_ohm is
    given, and its source level vs enters as the current vs/Rp.
    """

    def __init__(self, r2_ohm, c1_f, c2_f, r3_ohm, c3_f, preset_ohm=None):
        if min(r2_ohm, c1_f, c2_f, r3_ohm, c3_f) <= 0:
            raise ModelError("the filter in time needs R2, C1, C2, R3 and C3 above zero")
        g2, g3 = 1 / r2_ohm, 1 / r3_ohm
        gp = 0.0 if preset_ohm is None else 1 / preset_ohm
        matrix = np.array([
            [-g2 / c1_f, g2 / c1_f, 0.0],
            [g2 / c2_f, -(g2 + g3 + gp) / c2_f, g3 / c2_f],
            [0.0, g3 / c3_f, -g3 / c3_f],
        ])
        self.c2_f = c2_f
        self.preset_conductance = gp
        rates, vectors = np.linalg.eig(matrix)
        if np.any(np.abs(np.imag(rates)) > 0):
            raise ModelError("the filter has complex modes")
        order = np.argsort(np.real(rates))
        self.rates = np.real(rates[order])
        self.vectors = np.real(vectors[:, order])
        self.inverse = np.linalg.inv(self.vectors)
        self.input = self.inverse @ np.array([0.0, 1 / c2_f, 0.0])
        self.vtune_row = self.vectors[2]

    def advance(self, x, current, tau):
        """Nodes after tau seconds, and the integral of vtune over them (V s)."""
        z = self.rates * tau
        small = np.abs(z) < 1e-4
        safe = np.where(small, 1.0, z)
        growth = np.exp(z)
        first = np.where(small, 1 + z / 2 + z * z / 6, (growth - 1) / safe) * tau
        second = np.where(small, 0.5 + z / 6 + z * z / 24, (growth - 1 - safe) / (safe * safe)) * tau * tau
        modes = self.inverse @ x
        drive = self.input * current
        new = self.vectors @ (growth * modes + first * drive)
        integral = self.vtune_row @ (first * modes + second * drive)
        return new, float(integral)


class LinearOscillator:
    """Oscillator frequency f = f_lock + Kvco (vtune - v_lock)."""

    def __init__(self, f_lock_hz, kvco_hz_v, lock_v):
        self.f_lock_hz = f_lock_hz
        self.kvco_hz_v = kvco_hz_v
        self.lock_v = lock_v

    def __call__(self, vtune_v):
        return self.f_lock_hz + self.kvco_hz_v * (vtune_v - self.lock_v), self.kvco_hz_v


@dataclass
class Pump:
    """DC currents while up or dn is high, and the measured charge per cycle.

    The charge of a cycle with phase error te is I_up (te+ + reset) -
    I_dn (te- + reset) from the currents, plus a correction that brings it to
    the measured table. The correction is held at its value at the table's
    ends, so long pulses add charge at the DC currents.
    """

    i_up_a: float
    i_dn_a: float
    reset_s: float
    error_s: tuple
    charge_c: tuple

    def __post_init__(self):
        errors = np.asarray(self.error_s, dtype=float)
        direct = (self.i_up_a * (np.maximum(errors, 0) + self.reset_s)
                  - self.i_dn_a * (np.maximum(-errors, 0) + self.reset_s))
        self._errors = errors
        self._correction = np.asarray(self.charge_c, dtype=float) - direct

    def correction_c(self, error_s):
        return float(np.interp(error_s, self._errors, self._correction))

    @classmethod
    def direct(cls, i_up_a, i_dn_a, reset_s):
        """A pump whose charge follows its DC currents alone."""
        errors = (-1.0, 0.0, 1.0)
        charges = tuple(i_up_a * (max(e, 0) + reset_s) - i_dn_a * (max(-e, 0) + reset_s) for e in errors)
        return cls(i_up_a, i_dn_a, reset_s, errors, charges)


@dataclass
class Cycle:
    fb_edges: tuple
    lock_err: bool


@dataclass
class _Pulse:
    start: float
    end: float = np.inf


@dataclass
class Engine:
    """The tri-state detector, pump, filter, oscillator and divider, event by event.

    Reference edge n lies at n T. Each call of run_cycle() handles that edge
    and everything up to the next one. The detector sets up on a ref edge and
    dn on an fb edge, and resets both `reset_s` after the later of the two, so
    a second fb edge before the ref edge (or a second ref edge before fb) is
    lost, which gives the detector its frequency action.
    """

    filter: Filter
    preset_filter: Filter | None
    oscillator: object
    pump: Pump
    ratio: int
    period_s: float
    delay_s: float
    lock_window_s: float = np.inf
    pump_limits: tuple = (-np.inf, np.inf)
    x: np.ndarray = None
    theta: float = 0.0
    now: float = 0.0
    cycle: int = 0
    up: _Pulse | None = None
    dn: _Pulse | None = None
    reset_at: float | None = None
    pending: list = field(default_factory=list)
    finished: list = field(default_factory=list)
    lost_edges: int = 0

    def start(self, x, first_edge_s):
        """Set the nodes half a period before this cycle's reference edge, and the fb phase
        so that fb's next edge comes at first_edge_s.

        The oscillator runs at its frequency for x's vtune until then, so x
        must be a rest state (all nodes equal) for the edge to land exactly.
        """
        self.x = np.array(x, dtype=float)
        self.now = self.cycle * self.period_s - self.period_s / 2
        frequency, _ = self.oscillator(self.x[2])
        lead = first_edge_s - self.delay_s - self.now
        if lead < 0 or frequency <= 0:
            raise ModelError("the first fb edge must follow the start by at least the divider delay")
        self.theta = 1.0 - lead * frequency / self.ratio
        if self.theta < 0:
            raise ModelError("the first fb edge lies more than one fb period after the start")

    def run_cycle(self, pump_on=True, preset_v=None, running=True):
        """Reference edge n and the time up to edge n + 1; returns the fb edges and lock_err.

        preset_v ties vcp to that level through the preset resistance with the
        pump off. running=False stops the oscillator and the pump.
        """
        period = self.period_s
        edge = self.cycle * period
        end = edge + period
        if self.now > edge + 1e-18:
            raise ModelError("the engine has already passed this reference edge")
        preset = preset_v is not None
        if preset and self.preset_filter is None:
            raise ModelError("preset needs a preset resistance")
        active = self.preset_filter if preset else self.filter
        source = preset_v * self.preset_filter.preset_conductance if preset else 0.0
        pumping = pump_on and running and not preset

        # events in time order, the end of the cycle last among equals
        edges = []
        referenced = False
        for _ in range(MAX_EVENTS):
            events = [(end, 3)]
            if not referenced:
                events.append((edge, 0))
            if self.reset_at is not None:
                events.append((self.reset_at, 1))
            if self.pending:
                events.append((self.pending[0], 2))
            t_next, kind = min(events)
            if not self._advance(t_next, active, source, pumping, running):
                continue
            if kind == 3:
                break
            if kind == 0:
                referenced = True
                self._ref_edge(t_next)
            elif kind == 1:
                self._reset(pumping)
            else:
                self.pending.pop(0)
                edges.append(t_next)
                self._fb_edge(t_next)
        else:
            raise ModelError(f"more than {MAX_EVENTS} events in one reference cycle")

        lock_err = self._lock_err(edge)
        self.cycle += 1
        return Cycle(tuple(edges), lock_err)

    # detector

    def _ref_edge(self, t):
        if self.up is not None:
            self.lost_edges += 1
            return
        self.up = _Pulse(t)
        if self.dn is not None:
            self.reset_at = t + self.pump.reset_s

    def _fb_edge(self, t):
        if self.dn is not None:
            self.lost_edges += 1
            return
        self.dn = _Pulse(t)
        if self.up is not None:
            self.reset_at = t + self.pump.reset_s

    def _reset(self, pumping):
        t = self.reset_at
        error = self.dn.start - self.up.start
        if pumping:
            self.x[1] += self.pump.correction_c(error) / self.filter.c2_f
        self.up.end = self.dn.end = t
        self.finished += [self.up, self.dn]
        self.up = self.dn = None
        self.reset_at = None

    def _lock_err(self, edge):
        # The sampler takes the flag half a period after the ref edge; the flag was
        # cleared while ref was low, so only pulses that reach past this edge count.
        middle = edge + self.period_s / 2
        pulses = self.finished + [pulse for pulse in (self.up, self.dn) if pulse is not None]
        wide = any(pulse.end > edge and pulse.start < middle
                   and min(pulse.end, middle) - pulse.start > self.lock_window_s for pulse in pulses)
        self.finished = [pulse for pulse in self.finished if pulse.end > edge]
        return wide

    # filter and oscillator

    def _current(self, pumping):
        if not pumping:
            return 0.0
        # Each side stops at its rail, checked at the start of the interval.
        low, high = self.pump_limits
        current = 0.0
        if self.up is not None and self.x[1] < high:
            current += self.pump.i_up_a
        if self.dn is not None and self.x[1] > low:
            current -= self.pump.i_dn_a
        return current

    def _advance(self, t_end, active, source, pumping, running):
        """Advance to t_end (True), or to the next crossing of the fb phase (False).

        At a crossing the fb edge is scheduled one divider delay later.
        """
        tau = t_end - self.now
        if tau <= 0:
            return True
        current = self._current(pumping) + source
        x_new, integral = active.advance(self.x, current, tau)
        if not running:
            self.x, self.now = x_new, t_end
            return True
        frequency, slope = self.oscillator(self.x[2])
        rate = (frequency - slope * self.x[2]) / self.ratio
        theta = self.theta + rate * tau + slope / self.ratio * integral
        if theta < 1.0:
            self.x, self.theta, self.now = x_new, theta, t_end
            return True

        # find the crossing by Newton's method on the fb phase
        step = tau * (1.0 - self.theta) / (theta - self.theta)
        for _ in range(30):
            x_step, integral = active.advance(self.x, current, step)
            excess = self.theta + rate * step + slope / self.ratio * integral - 1.0
            speed = (frequency + slope * (x_step[2] - self.x[2])) / self.ratio
            if speed <= 0:
                raise ModelError("the oscillator stopped while its phase was crossing")
            change = excess / speed
            step = min(max(step - change, 0.0), tau)
            if abs(change) < 1e-17:
                break
        else:
            raise ModelError("the fb phase crossing did not converge")
        self.x, _ = active.advance(self.x, current, step)
        self.now += step
        self.theta = 0.0
        self.pending.append(self.now + self.delay_s)
        self.pending.sort()
        return False
