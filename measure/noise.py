"""Noise, impulse sensitivity and edge jitter"""

import re
from dataclasses import dataclass, field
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


# oscillator bias structure

@dataclass
class Device:
    name: str
    model: str
    nodes: list


@dataclass
class OscillatorBias:
    """Where the oscillator's bias noise enters, as found in its cell.

    levels maps each internal node that biases varactor gates through a
    resistor to the gates that it biases.
    """
    core: list
    tail_node: str
    tail_source: str
    tail_gate: str
    bias_input: str
    filter_resistors: list = field(default_factory=list)
    switches: list = field(default_factory=list)
    levels: dict = field(default_factory=dict)


def cell_devices(body):
    """The kit devices of a cell body (lists of words), each with its model and terminals."""
    devices = []
    for words in body:
        if words[0][0].lower() != "x":
            continue
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if len(positional) < 3:
            raise NoiseError(f"instance {words[0]} has fewer than two terminals")
        devices.append(Device(words[0].lower(), positional[-1], positional[:-1]))
    return devices


def _kind(device):
    if re.search(r"__[np]fet_", device.model):
        return "fet"
    if "__res_" in device.model:
        return "resistor"
    if "__cap_var" in device.model:
        return "varactor"
    return "other"


def oscillator_bias(devices, ports, tank=("outp", "outn"), supplies=("vdd", "vss")):
    """The core, the tail source and the paths that bias its gate and the varactor gates.

    The core is the devices with a gate on one tank node and a channel on the
    other, on one tail node. The tail source is the transistor whose drain is
    that node. Its gate either is a port or reaches exactly one port through
    resistors (the filter), and transistors with both channel ends on the
    filter are its switches. Each varactor's gate (terminal c0) must meet one
    resistor, whose other end is an internal level. Raises NoiseError, naming
    what is missing, when the cell does not have this structure.
    """
    ports = [port.lower() for port in ports]
    tank, supplies = set(tank), set(supplies)
    missing = sorted((tank | supplies) - set(ports))
    if missing:
        raise NoiseError(f"the oscillator cell has no port {missing[0]}")
    fets = [device for device in devices if _kind(device) == "fet"]
    for device in fets:
        if len(device.nodes) != 4:
            raise NoiseError(f"transistor {device.name} has {len(device.nodes)} terminals, not 4")

    # find the cross-coupled core and its tail node
    core = [device for device in fets
            if device.nodes[1] in tank and ({device.nodes[0], device.nodes[2]} & (tank - {device.nodes[1]}))]
    inner = {node for device in core for node in (device.nodes[0], device.nodes[2])} - tank - supplies
    if len(core) != 4 or len(inner) != 1:
        raise NoiseError(f"expected two cross-coupled pairs on one tail node, found {len(core)} devices "
                         f"on {sorted(inner) or 'no tail node'}")
    tail = inner.pop()
    sources = [device for device in fets if device.nodes[0] == tail and device not in core]
    if len(sources) != 1:
        raise NoiseError(f"expected one tail source with its drain on {tail}, found {len(sources)}")
    source = sources[0]
    gate = source.nodes[1]
    found = OscillatorBias([device.name for device in core], tail, source.name, gate, gate)

    # walk from the tail gate through resistors to the bias input
    if gate not in ports:
        resistors = [device for device in devices if _kind(device) == "resistor"]
        reached, frontier, used = {gate}, [gate], []
        while frontier:
            node = frontier.pop()
            for device in resistors:
                ends = device.nodes[:2]
                if node in ends and device.name not in used:
                    used.append(device.name)
                    other = ends[1] if ends[0] == node else ends[0]
                    if other not in reached:
                        reached.add(other)
                        if other not in ports:
                            frontier.append(other)
        inputs = sorted((reached & set(ports)) - supplies)
        if len(inputs) != 1:
            raise NoiseError(f"the tail gate {gate} reaches {len(inputs)} input ports through resistors "
                             f"({', '.join(inputs) or 'none'}), not one")
        if reached & supplies:
            raise NoiseError(f"the tail gate {gate} reaches a supply through resistors")
        found.bias_input = inputs[0]
        found.filter_resistors = used
        found.switches = [device.name for device in fets
                          if device.nodes[0] != device.nodes[2] and {device.nodes[0], device.nodes[2]} <= reached]

    # find the level behind each varactor gate
    varactors = [device for device in devices if _kind(device) == "varactor"]
    if not varactors:
        raise NoiseError("the oscillator cell has no varactor")
    for varactor in varactors:
        plate = varactor.nodes[0]
        if plate in ports:
            raise NoiseError(f"varactor {varactor.name} has its gate on the port {plate}")
        biasing = [device for device in devices if _kind(device) == "resistor" and plate in device.nodes[:2]]
        if len(biasing) != 1:
            raise NoiseError(f"varactor {varactor.name}: its gate {plate} meets {len(biasing)} resistors, not one")
        ends = biasing[0].nodes[:2]
        level = ends[1] if ends[0] == plate else ends[0]
        if level in ports:
            raise NoiseError(f"varactor {varactor.name}: its gate is biased from the port {level}, not a level")
        found.levels.setdefault(level, [])
        if plate not in found.levels[level]:
            found.levels[level].append(plate)
    found.levels = {level: sorted(plates) for level, plates in sorted(found.levels.items())}
    return found


def gate_weights(levels, sensitivity):
    """Frequency per volt on each varactor gate, a level's sensitivity shared by its gates.

    A level moves all of its gates together, and a gate alone moves the
    capacitance on its side only, so each of n gates carries 1/n of it.
    """
    weights = {}
    for level, plates in levels.items():
        if level not in sensitivity:
            raise NoiseError(f"no sensitivity for the level {level}")
        if not plates:
            raise NoiseError(f"the level {level} biases no gate")
        for plate in plates:
            weights[plate] = sensitivity[level] / len(plates)
    return weights


def slope(base, stepped, step):
    """Change per unit of a one-sided step."""
    if step == 0 or not np.isfinite(step):
        raise NoiseError(f"step {step} must be finite and nonzero")
    if not (np.isfinite(base) and np.isfinite(stepped)):
        raise NoiseError(f"values {base} and {stepped} must be finite")
    return (stepped - base) / step


def first_order_corner(frequency_hz, transfer):
    """Corner of a first-order low pass from its transfer at one frequency."""
    gain = abs(transfer)
    if not 0 < gain < 1 or frequency_hz <= 0:
        raise NoiseError(f"a gain of {gain:.4g} at {frequency_hz:.4g} Hz is no first-order low pass")
    return frequency_hz * gain / np.sqrt(1 - gain ** 2)


def phase_rate(frequency_density):
    """Density of d(phase)/dt (rad^2/s^2/Hz) from a density of frequency (Hz^2/Hz)."""
    return (2 * np.pi) ** 2 * np.asarray(frequency_density, dtype=float)


def nested_shares(frequency, densities, offsets, tolerance=0.01):
    """Each source's density at the offsets, from copies that each silence one more source.

    densities holds the output density of every copy over `frequency`, the
    copy that silences least first, so the difference of two neighbours is the
    share of the source that the second silences. The differences are taken at
    the tabulated frequencies and then interpolated. A difference below zero by
    more than `tolerance` of the larger copy, at a tabulated frequency that
    reaches into the offsets' span, means that the copies do not nest (a held
    node changed more than one source), and raises NoiseError. Smaller negative
    differences are rounding and count as zero.
    """
    frequency = np.asarray(frequency, dtype=float)
    offsets = np.atleast_1d(np.asarray(offsets, dtype=float))
    if len(densities) < 2:
        raise NoiseError("two or more copies are needed")
    tables = [np.asarray(density, dtype=float) for density in densities]
    if any(table.shape != frequency.shape for table in tables):
        raise NoiseError("every copy needs one density a frequency")
    low = max(np.searchsorted(frequency, offsets.min(), side="right") - 1, 0)
    high = np.searchsorted(frequency, offsets.max(), side="left") + 1
    shares = []
    for index, (more, less) in enumerate(zip(tables[:-1], tables[1:])):
        difference = more - less
        excess = (-difference - tolerance * np.maximum(more, less))[low:high]
        if np.any(excess > 0):
            worst = low + int(np.argmax(excess))
            raise NoiseError(f"copy {index + 1} holds {less[worst]:.4g} at {frequency[worst]:.4g} Hz, "
                             f"more than copy {index} ({more[worst]:.4g}); the copies do not nest")
        shares.append(log_interpolate(frequency, np.clip(difference, 0.0, None), offsets))
    return shares
