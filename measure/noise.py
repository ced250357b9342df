"""Noise, impulse sensitivity and edge jitter"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23


class NoiseError(ValueError):
    pass


# noise spectra

@dataclass
class Spectra:
    frequency: np.ndarray
    columns: dict

    def __getitem__(self, name):
        if name not in self.columns:
            raise NoiseError(f"no spectrum {name!r} (there are {', '.join(self.columns) or 'none'})")
        return self.columns[name]


def read_spectra(path, require=(), signed=False):
    """Read a wrdata table of noise spectra: a frequency column, then one column a name.

    Values are taken as they stand (V/sqrt(Hz) from ngspice's onoise_spectrum).
    Raises NoiseError, naming the file and line, on a missing file, header or
    column, a short or garbled row, NaN, a negative value (unless signed) or a
    frequency that does not increase.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines()]
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise NoiseError(f"{path}: empty file")
    header_line, names = numbered[0]
    if names[0].lower() != "frequency":
        raise NoiseError(f"{path}, line {header_line}: first column is {names[0]!r}, not frequency")
    rows = numbered[1:]
    if not rows:
        raise NoiseError(f"{path}: header at line {header_line} but no data rows")
    table = np.zeros((len(rows), len(names)))
    for row_index, (number, fields) in enumerate(rows):
        if len(fields) != len(names):
            raise NoiseError(f"{path}, line {number}: {len(fields)} values where the header names {len(names)}")
        for column, field in enumerate(fields):
            try:
                table[row_index, column] = float(field)
            except ValueError:
                raise NoiseError(f"{path}, line {number}: {field!r} is not a number") from None
            if not np.isfinite(table[row_index, column]) or (table[row_index, column] < 0 and not signed):
                raise NoiseError(f"{path}, line {number}: {names[column]} is {field}")
    if np.any(np.diff(table[:, 0]) <= 0):
        bad = int(np.flatnonzero(np.diff(table[:, 0]) <= 0)[0]) + 1
        raise NoiseError(f"{path}, line {rows[bad][0]}: frequency does not increase")
    spectra = Spectra(table[:, 0].copy(), {name: table[:, index].copy() for index, name in enumerate(names[1:], 1)})
    missing = [name for name in require if name not in spectra.columns]
    if missing:
        raise NoiseError(f"{path}: no column {missing[0]!r}")
    return spectra


def log_interpolate(frequency, density, at):
    """A density (any unit per Hz) at the frequencies `at`, linear in log-log between points.

    Zeros are kept as zeros. Raises NoiseError outside the tabulated range.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if np.any(at < frequency[0] * (1 - 1e-9)) or np.any(at > frequency[-1] * (1 + 1e-9)):
        raise NoiseError(f"frequency {at.min():.4g} to {at.max():.4g} Hz outside the table "
                         f"({frequency[0]:.4g} to {frequency[-1]:.4g} Hz)")
    values = np.exp(np.interp(np.log(at), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return np.where(values < 1e-290, 0.0, values)


def split_white(frequency, density, white_hz=None):
    """White level and the excess above it (both >= 0).

    The white level is the density at white_hz, or at the highest frequency.
    """
    density = np.asarray(density, dtype=float)
    white = float(density[-1] if white_hz is None else log_interpolate(frequency, density, [white_hz])[0])
    return white, np.clip(density - white, 0.0, None)


def gated_density(frequency, density, duty, white_hz):
    """Density of a noise current that flows for the fraction `duty` of every cycle.

    White noise (the level at white_hz) scales with the duty and the slow excess
    above it with the duty's square, because gating multiplies the noise by a
    window whose mean is the duty.
    """
    if not 0 <= duty <= 1:
        raise NoiseError(f"duty {duty} outside 0 to 1")
    white, excess = split_white(frequency, density, white_hz)
    return duty * white + duty ** 2 * excess


# impulse sensitivity from charge kicks

@dataclass
class KickFit:
    shift_s: np.ndarray
    tau_s: float
    residual_s: float
    edges_used: int


def kick_response(reference_edges, kicked_edges, kick_times, taus_s):
    """Lasting edge shift (s, positive late) that each charge kick leaves.

    reference_edges and kicked_edges are the same rising edges of the run
    without and with the kicks. After kick k every later edge moves by
    shift_k plus a transient a_k exp(-(t - t_k) / tau), the amplitude's
    recovery, with one tau for all kicks. Both are fitted by least squares for
    each tau in taus_s, and the best tau is kept. The first edge after each
    kick is left out, because the kick moves it before the tank has responded.
    """
    reference = np.asarray(reference_edges, dtype=float)
    kicked = np.asarray(kicked_edges, dtype=float)
    kicks = np.asarray(kick_times, dtype=float)
    if len(kicks) < 1:
        raise NoiseError("no kick times")
    if np.any(np.diff(kicks) <= 0):
        raise NoiseError("kick times must increase")
    count = min(len(reference), len(kicked))
    if count < 4 or abs(len(reference) - len(kicked)) > 1:
        raise NoiseError(f"{len(reference)} reference edges against {len(kicked)} kicked edges")
    reference, kicked = reference[:count], kicked[:count]
    period = np.median(np.diff(reference))
    shift = kicked - reference
    if np.any(np.abs(shift) > period / 4):
        bad = int(np.flatnonzero(np.abs(shift) > period / 4)[0])
        raise NoiseError(f"edge {bad} moved by {shift[bad] * 1e12:.1f} ps, more than a quarter period; "
                         "the kicks are too large or the runs differ")
    if kicks[-1] > reference[-1] - 3 * period:
        raise NoiseError("the last kick leaves fewer than three edges to fit")

    # keep edges from four periods before the first kick, less the first edge after each kick
    keep = reference > kicks[0] - 4 * period
    for time in kicks:
        first = np.searchsorted(reference, time)
        if first < count:
            keep[first] = False
    data = shift[keep]
    times = reference[keep]
    if len(data) < 2 * len(kicks) + 1:
        raise NoiseError(f"{len(data)} edges for {2 * len(kicks)} unknowns; space the kicks further apart")

    best = None
    for tau in np.atleast_1d(taus_s):
        matrix = np.zeros((len(times), 2 * len(kicks) + 1))
        matrix[:, -1] = 1.0
        for index, time in enumerate(kicks):
            after = times > time
            matrix[after, index] = 1.0
            matrix[after, len(kicks) + index] = np.exp(-(times[after] - time) / tau)
        solution = np.linalg.lstsq(matrix, data, rcond=None)[0]
        residual = float(np.sqrt(np.mean((data - matrix @ solution) ** 2)))
        if best is None or residual < best.residual_s:
            best = KickFit(solution[:len(kicks)], float(tau), residual, len(data))
    return best


def decay_fit(times_s, values, start_s, taus_s):
    """Amplitude and time constant of values = A exp(-(t - start_s) / tau), tau scanned over taus_s.

    Returns (A, tau, rms residual).
    """
    times = np.asarray(times_s, dtype=float) - start_s
    values = np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 4:
        raise NoiseError(f"{len(times)} points to fit a decay, at least 4 needed")
    if np.any(times < 0):
        raise NoiseError("a point lies before the start of the decay")
    best = None
    for tau in np.atleast_1d(taus_s):
        shape = np.exp(-times / tau)
        amplitude = float(shape @ values / (shape @ shape))
        residual = float(np.sqrt(np.mean((values - amplitude * shape) ** 2)))
        if best is None or residual < best[2]:
            best = (amplitude, float(tau), residual)
    return best


def cycle_phase(edges, times):
    """Fraction of the cycle (0 to 1) at each time, counted from the rising edge before it."""
    edges = np.asarray(edges, dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    index = np.searchsorted(edges, times) - 1
    if np.any(index < 0) or np.any(index >= len(edges) - 1):
        raise NoiseError("a time lies outside the span of the edges")
    return (times - edges[index]) / (edges[index + 1] - edges[index])


def fourier_fit(phases, values, harmonics):
    """Coefficients c_0..c_H of v(x) = c_0 + sum 2 Re(c_n exp(j 2 pi n x)), by least squares."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phases) != len(values):
        raise NoiseError(f"{len(phases)} phases against {len(values)} values")
    if len(phases) < 2 * harmonics + 1:
        raise NoiseError(f"{len(phases)} samples cannot fit {harmonics} harmonics")
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [2 * np.cos(2 * np.pi * n * phases), -2 * np.sin(2 * np.pi * n * phases)]
    solution = np.linalg.lstsq(np.array(columns).T, values, rcond=None)[0]
    return np.concatenate([[solution[0] + 0j], solution[1::2] + 1j * solution[2::2]])


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, dtype=float)
    total = np.full(phases.shape, coefficients[0].real)
    for n, coefficient in enumerate(coefficients[1:], 1):
        total = total + 2 * np.real(coefficient * np.exp(2j * np.pi * n * phases))
    return total


def shifted(coefficients, phase):
    """Coefficients of v(x + phase)."""
    n = np.arange(len(coefficients))
    return coefficients * np.exp(2j * np.pi * n * phase)


def stationary_rate(coefficients, offsets, density_at):
    """Density of d(phase)/dt (rad^2/s^2/Hz) from a stationary noise current.

    coefficients are the ISF's Fourier coefficients in rad/C, and
    density_at(n, f) gives the current density (A^2/Hz) that harmonic n
    converts: at the offset f itself for n = 0 and at n f0 otherwise.
    """
    offsets = np.asarray(offsets, dtype=float)
    total = abs(coefficients[0]) ** 2 * density_at(0, offsets)
    for n, coefficient in enumerate(coefficients[1:], 1):
        total = total + 2 * abs(coefficient) ** 2 * density_at(n, offsets)
    return total


def cyclostationary_rate(isf, frequency, densities, offsets):
    """Density of d(phase)/dt from a noise current whose density follows the cycle.

    isf holds the sensitivity (rad/C) at M equally spaced phases and densities
    the current density (A^2/Hz, M rows over `frequency`) at the same phases.
    The white part converts as the mean of isf^2 times its density, and the
    slow part (above the white level) as the square of the mean of isf times
    its root density.
    """
    isf = np.asarray(isf, dtype=float)
    densities = np.asarray(densities, dtype=float)
    if densities.shape != (len(isf), len(frequency)):
        raise NoiseError(f"densities of shape {densities.shape} for {len(isf)} phases and {len(frequency)} points")
    white = densities[:, -1]
    excess = np.clip(densities - white[:, None], 0.0, None)
    slow = np.array([log_interpolate(frequency, row, offsets) if row.any() else np.zeros(len(offsets))
                     for row in excess])
    return np.mean(isf ** 2 * white) + np.mean(isf[:, None] * np.sqrt(slow), axis=0) ** 2


# edge jitter of switching nodes

@dataclass
class Crossing:
    time_s: float
    slew_v_s: float
    swing_v: float
    level_v: float


def last_crossing(time_s, value_v, level_v, before_s, window_s, direction=0):
    """The last crossing of level_v inside (before_s - window_s, before_s]: (time, slew) or None.

    direction 1 takes rising crossings only, -1 falling only and 0 either.
    """
    time_s = np.asarray(time_s, dtype=float)
    value_v = np.asarray(value_v, dtype=float)
    side = value_v > level_v
    steps = np.flatnonzero(side[1:] != side[:-1])
    if direction:
        steps = steps[np.sign(value_v[steps + 1] - value_v[steps]) == direction]
    if not len(steps):
        return None
    fraction = (level_v - value_v[steps]) / (value_v[steps + 1] - value_v[steps])
    times = time_s[steps] + fraction * (time_s[steps + 1] - time_s[steps])
    inside = np.flatnonzero((times <= before_s) & (times > before_s - window_s))
    if not len(inside):
        return None
    index = inside[-1]
    step = steps[index]
    slew = (value_v[step + 1] - value_v[step]) / (time_s[step + 1] - time_s[step])
    return float(times[index]), float(slew)


def chain_crossings(time_s, traces, end_s, direction, window_s, span_s, leads_s=None):
    """Crossings along a chain of nodes that lead to one edge of its last node.

    traces holds one voltage array a node, first node first. The last node's
    crossing is its last one in the given direction (1 rising, -1 falling)
    at or before end_s, and each earlier node's is its last crossing either way
    within window_s before the next crossing found. A node that does not switch
    in that window gives None, because the edge does not pass through it.
    Levels and swings are the middle and the span of each trace over the
    last span_s before end_s. leads_s gives, for each node, how far the node
    before it may cross after it, as behind a coupling capacitor whose
    high-pass corner advances the coupled edge.
    """
    time_s = np.asarray(time_s, dtype=float)
    recent = (time_s >= end_s - span_s) & (time_s <= end_s)
    if recent.sum() < 4:
        raise NoiseError("fewer than four samples in the span")
    found = [None] * len(traces)
    leads = np.zeros(len(traces)) if leads_s is None else np.asarray(leads_s, dtype=float)
    if leads.shape != (len(traces),) or np.any(leads < 0):
        raise NoiseError("leads_s needs one value of zero or more a node")
    limit, search, wanted = end_s, span_s, direction
    for index in range(len(traces) - 1, -1, -1):
        trace = np.asarray(traces[index], dtype=float)
        if trace.shape != time_s.shape:
            raise NoiseError(f"trace {index} has {trace.shape} samples against {time_s.shape}")
        high, low = trace[recent].max(), trace[recent].min()
        level = (high + low) / 2
        hit = last_crossing(time_s, trace, level, limit, search, wanted)
        if hit is None:
            if index == len(traces) - 1:
                raise NoiseError("the last node of the chain has no such edge in the span")
            continue
        found[index] = Crossing(hit[0], hit[1], high - low, level)
        limit, search, wanted = hit[0] + leads[index], window_s + leads[index], 0
    return found


def node_jitter(white_a2_hz, conductance_s, capacitance_f, slew_v_s, swing_v, temperature_k, sides=1):
    """Edge jitter variance (s^2) that a switching node adds, from its noise at the crossing.

    The node starts its transition with kT/C on each side, and from then on its
    conductance G and capacitance C integrate the white current noise for half
    the swing at the crossing's slew, which saturates at white / (4 G C) once
    that time exceeds C / G. The voltage variance is read through the slew.
    """
    if capacitance_f <= 0 or slew_v_s == 0 or conductance_s < 0 or swing_v <= 0:
        raise NoiseError(f"a node needs positive capacitance, swing and slew and no negative conductance "
                         f"({capacitance_f:.3e} F, {swing_v:.3e} V, {slew_v_s:.3e} V/s, {conductance_s:.3e} S)")
    duration = swing_v / 2 / abs(slew_v_s)
    decay = 2 * conductance_s * duration / capacitance_f
    share = -np.expm1(-decay) / decay if decay > 1e-12 else 1.0
    start = sides * BOLTZMANN * temperature_k / capacitance_f * np.exp(-decay)
    accumulated = white_a2_hz * duration / (2 * capacitance_f ** 2) * share
    return (start + accumulated) / slew_v_s ** 2


def slow_gain(conductance_s, capacitance_f, slew_v_s, swing_v):
    """Edge delay per ampere of slow noise current (s/A) at a switching node.

    A steady extra current shifts the node by the charge it adds over the
    transition, or by its drop across G once the node has settled, whichever
    the node's time constant allows.
    """
    if capacitance_f <= 0 or slew_v_s == 0 or conductance_s < 0 or swing_v <= 0:
        raise NoiseError("a node needs positive capacitance, swing and slew and no negative conductance")
    duration = swing_v / 2 / abs(slew_v_s)
    decay = conductance_s * duration / capacitance_f
    share = -np.expm1(-decay) / decay if decay > 1e-12 else 1.0
    return duration / (capacitance_f * abs(slew_v_s)) * share
