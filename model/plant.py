"""Analog plant for the logic's bench"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.linear import ModelError
from model.params import ParameterError
from model.transient import Engine, Filter, Pump

BANDS = 16
TAPS = 8
PHASES = (0, 90, 180, 270)
TRIM_CODES = 64
MID_CODE = 32
LADDER_CODES = 512
LADDER_SPAN = 0.25
CHANNELS = 16
TRIM_KEYS = tuple(f"{edge}{phase}" for phase in PHASES for edge in ("tr", "tf"))


@dataclass(frozen=True)
class PlantParams:
    """The analog blocks around the logic, in SI units.

    band_hz holds one row for each band code (code 0 the fastest) at the
    control voltages band_v. preset_taps_v holds the level of each start
    code. rise_error_s and fall_error_s shift each phase's edges (0, 90, 180,
    270) at every trim code, positive later.
    """

    f_ref_hz: float
    ratio: int
    vdd_v: float
    band_v: tuple
    band_hz: tuple
    preset_taps_v: tuple
    preset_ohm: float
    r2_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    i_up_a: float
    i_dn_a: float
    reset_s: float
    lock_window_s: float
    duty: float
    trim_step_rise_s: float
    trim_step_fall_s: float
    rise_error_s: tuple
    fall_error_s: tuple
    comparator_offset_v: float

    @property
    def period_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def output_period_s(self):
        return 4.0 / (self.ratio * self.f_ref_hz)


@dataclass(frozen=True)
class Outputs:
    fb_edges: tuple
    lock_err: bool


# parameter file

SECTIONS = {
    "": ("f_ref_hz", "ratio", "vdd_v"),
    "oscillator": ("voltages_v", "bands_hz"),
    "preset": ("taps_v", "preset_ohm"),
    "filter": ("r2_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f"),
    "pump": ("i_up_a", "i_dn_a", "reset_s"),
    "detector": ("lock_window_s",),
    "outputs": ("duty", "trim_step_rise_s", "trim_step_fall_s", "rise_error_s", "fall_error_s"),
    "comparator": ("offset_v",),
}


def _merge(base, over):
    merged = dict(base)
    for key, value in over.items():
        if isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = _merge(merged[key], value)
        else:
            merged[key] = value
    return merged


def _read(path, depth=0):
    if depth > 4:
        raise ParameterError(f"{path}: base files nest more than four deep")
    try:
        values = tomllib.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from error
    base = values.pop("base", None)
    if base is None:
        return values
    if not isinstance(base, str):
        raise ParameterError(f"{path}: base must be a file name")
    return _merge(_read(path.parent / base, depth + 1), values)


def _number(where, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{where} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise ParameterError(f"{where} must be above zero, not {value}")
    return float(value)


def _numbers(where, value, count, positive=False):
    if not isinstance(value, list) or len(value) != count:
        raise ParameterError(f"{where} must be a list of {count} numbers")
    return tuple(_number(f"{where}[{index}]", item, positive=positive) for index, item in enumerate(value))


def load(path):
    """PlantParams from a TOML file; a top-level `base` names a file whose values it overrides."""
    path = Path(path)
    values = _read(path)
    for section, names in SECTIONS.items():
        table = values if section == "" else values.get(section)
        where = f"{path}: " + (f"[{section}]" if section else "top level")
        if not isinstance(table, dict):
            raise ParameterError(f"{where} is missing")
        missing = [name for name in names if name not in table]
        if missing:
            raise ParameterError(f"{where}: missing " + ", ".join(missing))
        known = set(names) | (set(SECTIONS) - {""} if section == "" else set())
        unknown = sorted(set(table) - known)
        if unknown:
            raise ParameterError(f"{where}: unknown " + ", ".join(unknown))

    def get(section, name, **checks):
        return _number(f"{path}: {section}.{name}", values[section][name], **checks)

    ratio = values["ratio"]
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ParameterError(f"{path}: ratio must be a positive integer, not {ratio!r}")

    # oscillator table
    oscillator = values["oscillator"]
    voltages = oscillator["voltages_v"]
    if not isinstance(voltages, list) or len(voltages) < 2:
        raise ParameterError(f"{path}: oscillator.voltages_v must list at least two voltages")
    voltages = _numbers(f"{path}: oscillator.voltages_v", voltages, len(voltages))
    if any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise ParameterError(f"{path}: oscillator.voltages_v must increase")
    rows = oscillator["bands_hz"]
    if not isinstance(rows, list) or len(rows) != BANDS:
        raise ParameterError(f"{path}: oscillator.bands_hz must hold {BANDS} rows, band code 0 first")
    bands = tuple(_numbers(f"{path}: oscillator.bands_hz[{code}]", row, len(voltages), positive=True)
                  for code, row in enumerate(rows))
    for code, row in enumerate(bands):
        if any(b <= a for a, b in zip(row, row[1:])):
            raise ParameterError(f"{path}: band {code} does not rise with the control voltage")
        if code and any(slow >= fast for slow, fast in zip(row, bands[code - 1])):
            raise ParameterError(f"{path}: band {code} is not slower than band {code - 1}")

    taps = _numbers(f"{path}: preset.taps_v", values["preset"]["taps_v"], TAPS)
    if any(b <= a for a, b in zip(taps, taps[1:])):
        raise ParameterError(f"{path}: preset.taps_v must rise with the start code")

    outputs = values["outputs"]
    params = PlantParams(
        f_ref_hz=_number(f"{path}: f_ref_hz", values["f_ref_hz"], positive=True),
        ratio=ratio,
        vdd_v=_number(f"{path}: vdd_v", values["vdd_v"], positive=True),
        band_v=voltages,
        band_hz=bands,
        preset_taps_v=taps,
        preset_ohm=get("preset", "preset_ohm", positive=True),
        r2_ohm=get("filter", "r2_ohm", positive=True),
        c1_f=get("filter", "c1_f", positive=True),
        c2_f=get("filter", "c2_f", positive=True),
        r3_ohm=get("filter", "r3_ohm", positive=True),
        c3_f=get("filter", "c3_f", positive=True),
        i_up_a=get("pump", "i_up_a", positive=True),
        i_dn_a=get("pump", "i_dn_a", positive=True),
        reset_s=get("pump", "reset_s", positive=True),
        lock_window_s=get("detector", "lock_window_s", positive=True),
        duty=get("outputs", "duty", positive=True),
        trim_step_rise_s=get("outputs", "trim_step_rise_s", positive=True),
        trim_step_fall_s=get("outputs", "trim_step_fall_s", positive=True),
        rise_error_s=_numbers(f"{path}: outputs.rise_error_s", outputs["rise_error_s"], len(PHASES)),
        fall_error_s=_numbers(f"{path}: outputs.fall_error_s", outputs["fall_error_s"], len(PHASES)),
        comparator_offset_v=get("comparator", "offset_v"),
    )
    if not 0 < params.duty < 1:
        raise ParameterError(f"{path}: outputs.duty must lie between 0 and 1, not {params.duty}")
    return params


# oscillator

class BandOscillator:
    """Frequency of the selected band, linear between the table's voltages and flat beyond them."""

    def __init__(self, voltages_v, bands_hz):
        self.voltages = np.asarray(voltages_v, dtype=float)
        self.table = np.asarray(bands_hz, dtype=float)
        self.slopes = np.diff(self.table, axis=1) / np.diff(self.voltages)
        self.band = 0

    def __call__(self, vtune_v):
        row = self.table[self.band]
        if vtune_v <= self.voltages[0]:
            return float(row[0]), 0.0
        if vtune_v >= self.voltages[-1]:
            return float(row[-1]), 0.0
        segment = int(np.searchsorted(self.voltages, vtune_v)) - 1
        return float(np.interp(vtune_v, self.voltages, row)), float(self.slopes[self.band, segment])


# plant

def _level(name, value):
    if value in (0, 1) and not isinstance(value, float):
        return bool(value)
    raise ModelError(f"{name} must be 0, 1, False or True, not {value!r}")


def _code(name, value, count):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
        raise ModelError(f"{name} must be an integer from 0 to {count - 1}, not {value!r}")
    return int(value)


class Plant:
    """Detector, pump, filter, oscillator and dividers, one reference cycle per step().

    Every node starts at 0 V with the oscillator stopped, as after power-up
    with enable low.
    """

    def __init__(self, params: PlantParams):
        p = params
        self.params = p
        self.oscillator = BandOscillator(p.band_v, p.band_hz)
        self.engine = Engine(
            filter=Filter(p.r2_ohm, p.c1_f, p.c2_f, p.r3_ohm, p.c3_f),
            preset_filter=Filter(p.r2_ohm, p.c1_f, p.c2_f, p.r3_ohm, p.c3_f, p.preset_ohm),
            oscillator=self.oscillator,
            pump=Pump.direct(p.i_up_a, p.i_dn_a, p.reset_s),
            ratio=p.ratio,
            period_s=p.period_s,
            delay_s=0.0,
            lock_window_s=p.lock_window_s,
            x=np.zeros(3),
            pump_limits=(0.0, p.vdd_v),
        )

    @property
    def vtune_v(self):
        return float(self.engine.x[2])

    @property
    def vcp_v(self):
        return float(self.engine.x[1])

    @property
    def c1_v(self):
        return float(self.engine.x[0])

    def step(self, band, start, preset, enable):
        """Advance one reference period from this reference edge.

        Returns the fb rising edges of the period in seconds after the edge,
        and lock_err as the detector's sampler gives it for this cycle.
        While preset is high the pump is off and vcp follows the tap of the
        start code through preset_ohm. With enable low the bias is off, so the
        oscillator and the pump stop and the tap level is 0 V.
        """
        band = _code("band", band, BANDS)
        start = _code("start", start, TAPS)
        preset = _level("preset", preset)
        enable = _level("enable", enable)
        self.oscillator.band = band
        level = self.params.preset_taps_v[start] if enable else 0.0
        edge = self.engine.cycle * self.params.period_s
        cycle = self.engine.run_cycle(pump_on=enable, preset_v=level if preset else None, running=enable)
        return Outputs(tuple(float(t - edge) for t in cycle.fb_edges), bool(cycle.lock_err))

    # outputs and monitor

    def edges(self, trim):
        """Rising and falling edge of each phase within one output period (s), by phase."""
        p = self.params
        if not isinstance(trim, dict):
            raise ModelError("trim must be a dict of the eight codes tr0, tf0, ... tf270")
        missing = [key for key in TRIM_KEYS if key not in trim]
        unknown = sorted(set(trim) - set(TRIM_KEYS))
        if missing or unknown:
            raise ModelError("trim codes: " + ", ".join(
                [f"missing {key}" for key in missing] + [f"unknown {key}" for key in unknown]))
        period = p.output_period_s
        result = {}
        for index, phase in enumerate(PHASES):
            rise_code = _code(f"tr{phase}", trim[f"tr{phase}"], TRIM_CODES)
            fall_code = _code(f"tf{phase}", trim[f"tf{phase}"], TRIM_CODES)
            nominal = index * period / 4
            rise = nominal + p.rise_error_s[index] + (rise_code - MID_CODE) * p.trim_step_rise_s
            fall = nominal + p.duty * period + p.fall_error_s[index] + (fall_code - MID_CODE) * p.trim_step_fall_s
            result[phase] = (rise % period, fall % period)
        return result

    def averages(self, trim):
        """The monitor's 16 channel averages as fractions of vdd, from the edge times."""
        period = self.params.output_period_s
        edges = self.edges(trim)
        high = {phase: (rise, (fall - rise) % period) for phase, (rise, fall) in edges.items()}
        values = []
        for phase in PHASES:
            duty = high[phase][1] / period
            values += [duty, 1.0 - duty]
        for index, phase in enumerate(PHASES):
            other = PHASES[(index + 1) % len(PHASES)]
            both = _overlap(*high[phase], *high[other], period)
            xor = (high[phase][1] + high[other][1] - 2 * both) / period
            values += [xor, 1.0 - xor]
        return values

    def decide(self, trim, sel_p, sel_n, code):
        """The comparator's decision: vinp - vinn + offset > vrefp - vrefn."""
        p = self.params
        sel_p = _code("sel_p", sel_p, CHANNELS)
        sel_n = _code("sel_n", sel_n, CHANNELS)
        code = _code("code", code, LADDER_CODES)
        averages = self.averages(trim)
        vin = p.vdd_v * (averages[sel_p] - averages[sel_n])
        vref = LADDER_SPAN * p.vdd_v * (2 * code - (LADDER_CODES - 1)) / (LADDER_CODES - 1)
        return bool(vin + p.comparator_offset_v > vref)


def _overlap(start_a, length_a, start_b, length_b, period):
    total = 0.0
    for shift in (-period, 0.0, period):
        low = max(start_a, start_b + shift)
        high = min(start_a + length_a, start_b + length_b + shift)
        total += max(0.0, high - low)
    return total
