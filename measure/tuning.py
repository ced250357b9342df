"""Oscillator tuning table"""

import re
from dataclasses import dataclass

import numpy as np


class TuningError(ValueError):
    pass


@dataclass
class Preset:
    band: int
    vtune_v: float


class TuningTable:
    """Frequencies (Hz) of each band (rows, code 0 first) at each control voltage (columns, V).

    Code 0 must be the fastest band and every band must be slower than the one
    before it at every voltage, and frequency must rise with the control
    voltage, otherwise TuningError is raised.
    """

    def __init__(self, voltages_v, frequencies_hz, bands=None):
        voltages = np.asarray(voltages_v, dtype=float)
        table = np.asarray(frequencies_hz, dtype=float)
        if voltages.ndim != 1 or len(voltages) < 2:
            raise TuningError(f"at least two control voltages needed, not shape {voltages.shape}")
        if table.ndim != 2 or table.shape[1] != len(voltages):
            raise TuningError(f"table of shape {table.shape} does not match {len(voltages)} voltages")
        if table.shape[0] < 1:
            raise TuningError("the table holds no band")
        if not (np.isfinite(voltages).all() and np.isfinite(table).all()):
            raise TuningError("the table holds NaN or infinity (a run without a frequency)")
        if np.any(table <= 0):
            raise TuningError("the table holds a frequency of zero or less")
        if np.any(np.diff(voltages) <= 0):
            raise TuningError("control voltages do not increase")
        self.voltages = voltages
        self.table = table
        self.bands = np.arange(table.shape[0]) if bands is None else np.asarray(bands, dtype=int)
        if self.bands.shape != (table.shape[0],) or np.any(np.diff(self.bands) <= 0):
            raise TuningError(f"band codes {list(self.bands)} must increase, one for each row")

        # check the direction of tuning
        for row, code in zip(self.table, self.bands):
            falling = np.flatnonzero(np.diff(row) <= 0)
            if len(falling):
                at = falling[0]
                raise TuningError(
                    f"band {code}: frequency does not rise from {self.voltages[at]:.3f} V "
                    f"to {self.voltages[at + 1]:.3f} V"
                )
        for index in range(len(self.bands) - 1):
            faster, slower = self.table[index], self.table[index + 1]
            wrong = np.flatnonzero(slower >= faster)
            if len(wrong):
                raise TuningError(
                    f"band {self.bands[index + 1]} is not slower than band {self.bands[index]} "
                    f"at {self.voltages[wrong[0]]:.3f} V"
                )

    def fmin_hz(self):
        """Lowest frequency of the slowest band over the window."""
        return float(self.table[-1].min())

    def fmax_hz(self):
        """Highest frequency of the fastest band over the window."""
        return float(self.table[0].max())

    def overlaps_hz(self):
        """For each pair of adjacent bands, the top of the slower minus the bottom of the faster."""
        if len(self.bands) < 2:
            raise TuningError("overlap needs at least two bands")
        if np.any(np.diff(self.bands) != 1):
            raise TuningError(f"overlap needs consecutive band codes, not {list(self.bands)}")
        return self.table[1:].max(axis=1) - self.table[:-1].min(axis=1)

    def min_overlap_hz(self):
        return float(self.overlaps_hz().min())

    def frequency_hz(self, band, vtune_v):
        """Frequency of one band at a control voltage, interpolated linearly."""
        row = self._row(band)
        self._inside(vtune_v)
        return float(np.interp(vtune_v, self.voltages, row))

    def kvco_hz_v(self, band, vtune_v):
        """Gain (Hz/V) by finite difference: central at a grid point, else the slope of its segment."""
        row = self._row(band)
        self._inside(vtune_v)
        voltages = self.voltages
        match = np.flatnonzero(np.isclose(voltages, vtune_v, rtol=0, atol=1e-9))
        if len(match):
            index = int(match[0])
            low = max(index - 1, 0)
            high = min(index + 1, len(voltages) - 1)
        else:
            high = int(np.searchsorted(voltages, vtune_v))
            low = high - 1
        return float((row[high] - row[low]) / (voltages[high] - voltages[low]))

    def segment_kvco_hz_v(self, band, low_v, high_v):
        """Slopes (Hz/V) of the segments that lie inside [low_v, high_v]."""
        row = self._row(band)
        slopes = np.diff(row) / np.diff(self.voltages)
        inside = (self.voltages[:-1] >= low_v - 1e-9) & (self.voltages[1:] <= high_v + 1e-9)
        if not inside.any():
            raise TuningError(f"no segment of the voltage grid lies inside {low_v} to {high_v} V")
        return slopes[inside]

    def band_step(self, band, vtune_v):
        """Relative frequency step to the neighbouring codes at a control voltage.

        The mean of the steps to codes band - 1 and band + 1 (one of them at
        either end of the table), each as a fraction of this band's frequency.
        """
        here = self.frequency_hz(band, vtune_v)
        steps = []
        if band - 1 in self.bands:
            steps.append(self.frequency_hz(band - 1, vtune_v) - here)
        if band + 1 in self.bands:
            steps.append(here - self.frequency_hz(band + 1, vtune_v))
        if not steps:
            raise TuningError(f"a band step needs code {band - 1} or {band + 1} in the table")
        return float(np.mean(steps) / here)

    def preset(self, target_hz, centre_v):
        """Band whose frequency at centre_v is nearest the target, and the control voltage for the target.

        The voltage is interpolated on that band's curve. Raises TuningError
        when the target lies outside that band's range.
        """
        at_centre = np.array([self.frequency_hz(code, centre_v) for code in self.bands])
        index = int(np.argmin(np.abs(at_centre - target_hz)))
        row = self.table[index]
        if not row[0] <= target_hz <= row[-1]:
            raise TuningError(
                f"{target_hz / 1e9:.4f} GHz lies outside band {self.bands[index]} "
                f"({row[0] / 1e9:.4f} to {row[-1] / 1e9:.4f} GHz)"
            )
        return Preset(int(self.bands[index]), float(np.interp(target_hz, row, self.voltages)))

    def _index(self, band):
        found = np.flatnonzero(self.bands == band)
        if not len(found):
            raise TuningError(f"band {band} is not in the table ({list(self.bands)})")
        return int(found[0])

    def _row(self, band):
        return self.table[self._index(band)]

    def _inside(self, vtune_v):
        if not self.voltages[0] - 1e-9 <= vtune_v <= self.voltages[-1] + 1e-9:
            raise TuningError(
                f"{vtune_v} V lies outside the table's {self.voltages[0]} to {self.voltages[-1]} V"
            )


def read_table(path):
    """Read a tuning table written by write_table()."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise TuningError(f"{path}: {error.strerror}") from error
    if not lines:
        raise TuningError(f"{path}: empty file")
    header = lines[0].split()
    if header[0] != "band":
        raise TuningError(f"{path}, line 1: header must start with 'band', not {header[0]!r}")
    try:
        voltages = [float(field) for field in header[1:]]
    except ValueError as error:
        raise TuningError(f"{path}, line 1: a control voltage is not a number") from error
    bands, rows = [], []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TuningError(f"{path}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            bands.append(int(fields[0]))
            rows.append([float(field) for field in fields[1:]])
        except ValueError as error:
            raise TuningError(f"{path}, line {number}: {error}") from error
    if not rows:
        raise TuningError(f"{path}: no band rows")
    return TuningTable(voltages, rows, bands)


def write_table(path, table):
    lines = ["band " + " ".join(f"{v:.4f}" for v in table.voltages)]
    for code, row in zip(table.bands, table.table):
        lines.append(f"{code} " + " ".join(f"{f:.6e}" for f in row))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Start-up margin, start-up swing, device stress and supply pushing

THIN_OXIDE_MOSFET = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.IGNORECASE)
THIN_OXIDE_VARACTOR = re.compile(r"^sky130_fd_pr__cap_var_(lvt|hvt)$", re.IGNORECASE)


@dataclass
class Device:
    name: str
    model: str
    nets: tuple


@dataclass
class Margin:
    value: float
    negative_s: float
    loss_s: float
    resonance_hz: float


@dataclass
class Stress:
    volts: float
    device: str
    pair: str


def devices(instances):
    """Kit devices among a subcircuit's instance lines (lists of words), with their nets in order."""
    found = []
    for words in instances:
        if not words or words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise TuningError(f"instance without nets: {' '.join(words)}")
        found.append(Device(words[0].lower(), positional[-1].lower(), tuple(net.lower() for net in positional[:-1])))
    return found


def cross_coupled(found, outputs=("outp", "outn")):
    """MOSFETs whose drain is one output and whose gate is the other."""
    pair = {net.lower() for net in outputs}
    chosen = []
    for device in found:
        if not THIN_OXIDE_MOSFET.match(device.model) or len(device.nets) != 4:
            continue
        drain, gate = device.nets[0], device.nets[1]
        if {drain, gate} == pair:
            chosen.append(device)
    if not chosen or len(chosen) % 2:
        raise TuningError(f"expected cross-coupled pairs on {'/'.join(outputs)}, found {[d.name for d in chosen]}")
    return chosen


def stress_pairs(found):
    """(device, pair, net, net) for every terminal pair of the thin-oxide devices that a rating covers."""
    pairs = []
    for device in found:
        if THIN_OXIDE_MOSFET.match(device.model):
            if len(device.nets) != 4:
                raise TuningError(f"{device.name}: a MOSFET needs four nets, not {device.nets}")
            drain, gate, source, bulk = device.nets
            pairs += [(device.name, "gate-drain", gate, drain), (device.name, "gate-source", gate, source),
                      (device.name, "gate-bulk", gate, bulk), (device.name, "drain-source", drain, source)]
        elif THIN_OXIDE_VARACTOR.match(device.model):
            if len(device.nets) < 2:
                raise TuningError(f"{device.name}: a varactor needs gate and well nets, not {device.nets}")
            pairs.append((device.name, "gate-well", device.nets[0], device.nets[1]))
    if not pairs:
        raise TuningError("no thin-oxide device found")
    return pairs


def largest_stress(traces, pairs):
    """Largest voltage across any pair over the traces (net name to array, both in volts)."""
    worst = None
    for name, label, first, second in pairs:
        for net in (first, second):
            if net not in traces:
                raise TuningError(f"{name}: no trace for net {net}")
        across = np.asarray(traces[first], dtype=float) - np.asarray(traces[second], dtype=float)
        if across.size == 0 or not np.isfinite(across).all():
            raise TuningError(f"{name}: empty or non-finite trace across {first} and {second}")
        peak = float(np.abs(across).max())
        if worst is None or peak > worst.volts:
            worst = Stress(peak, name, label)
    return worst


def read_admittance(path):
    """Frequency (Hz), conductance and susceptance (S) from a wrdata table of an AC run."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise TuningError(f"{path}: {error.strerror}") from error
    if not lines:
        raise TuningError(f"{path}: empty file")
    if [name.lower() for name in lines[0]] != ["frequency", "conductance", "susceptance"]:
        raise TuningError(f"{path}, line 1: expected frequency, conductance and susceptance, not {lines[0]}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != 3:
            raise TuningError(f"{path}, line {number}: {len(fields)} fields where 3 are needed")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise TuningError(f"{path}, line {number}: {error}") from error
    if len(rows) < 2:
        raise TuningError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise TuningError(f"{path}: NaN or infinity in the table")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TuningError(f"{path}: frequencies do not increase")
    return table[:, 0], table[:, 1], table[:, 2]


def startup_margin(gm_s, frequency_hz, conductance_s, susceptance_s):
    """Negative conductance of the cross-coupled pairs over the tank's loss at resonance.

    gm_s holds the transconductance of every device in the pairs. Each pair
    gives -gm/2 across the tank, so the pairs together give the sum over four.
    The admittance is the whole tank's, pairs included, seen across the
    outputs. Resonance is where its susceptance first rises through zero.
    """
    gm = np.asarray(gm_s, dtype=float)
    if gm.size == 0 or gm.size % 2 or not np.isfinite(gm).all() or np.any(gm <= 0):
        raise TuningError(f"transconductances {list(gm)} must come in pairs and be positive")
    frequency = np.asarray(frequency_hz, dtype=float)
    conductance = np.asarray(conductance_s, dtype=float)
    susceptance = np.asarray(susceptance_s, dtype=float)
    if not frequency.shape == conductance.shape == susceptance.shape or frequency.size < 2:
        raise TuningError("frequency, conductance and susceptance must be arrays of one length")
    rising = np.flatnonzero((susceptance[:-1] < 0) & (susceptance[1:] >= 0))
    if not len(rising):
        raise TuningError(
            f"no resonance from {frequency[0] / 1e9:.3f} to {frequency[-1] / 1e9:.3f} GHz"
        )
    at = int(rising[0])
    share = -susceptance[at] / (susceptance[at + 1] - susceptance[at])
    resonance = frequency[at] + share * (frequency[at + 1] - frequency[at])
    net = conductance[at] + share * (conductance[at + 1] - conductance[at])
    negative = float(gm.sum() / 4)
    loss = negative + net
    if loss <= 0:
        raise TuningError(f"tank loss {loss * 1e3:.3f} mS at resonance is not positive")
    return Margin(negative / loss, negative, loss, float(resonance))


def window_swing(time_s, difference_v, start_s, stop_s):
    """Half the peak-to-peak of a differential trace between two times."""
    time_s = np.asarray(time_s, dtype=float)
    inside = (time_s >= start_s) & (time_s <= stop_s)
    if inside.sum() < 2:
        raise TuningError(f"fewer than two samples from {start_s * 1e9:.3f} to {stop_s * 1e9:.3f} ns")
    values = np.asarray(difference_v, dtype=float)[inside]
    return float((values.max() - values.min()) / 2)


def startup_time(time_s, difference_v, period_s, final_v, fraction=0.9):
    """First time at which the swing over one period reaches a fraction of the final swing, or None."""
    if period_s <= 0 or final_v <= 0:
        raise TuningError("the period and the final swing must be positive")
    time_s = np.asarray(time_s, dtype=float)
    steps = int((time_s[-1] - time_s[0] - period_s) // (period_s / 2)) + 1
    for step in range(max(steps, 0)):
        start = time_s[0] + step * period_s / 2
        if window_swing(time_s, difference_v, start, start + period_s) >= fraction * final_v:
            return float(start + period_s)
    return None


def slope(low_x, low_y, high_x, high_y):
    """Change of y over the change of x between two points."""
    if not np.isfinite([low_x, low_y, high_x, high_y]).all():
        raise TuningError("a point of the slope is not finite")
    if high_x == low_x:
        raise TuningError(f"both points at {low_x}")
    return float((high_y - low_y) / (high_x - low_x))
