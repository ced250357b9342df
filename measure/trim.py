"""Monitor readings and trim figures"""

import math
from dataclasses import dataclass

PHASES = (0, 90, 180, 270)
PAIRS = ("0-90", "90-180", "180-270", "270-0")
READINGS = ("D0", "D90", "D180", "D270", "X01", "X12", "X23", "X30")

# A reading is the direct code plus 511 less the swapped code, in half ladder steps, and the
# ladder's 512 steps span half of vdd differentially, so 4096 units are the whole average.
READING_MID = 511
READING_MAX = 1022
READING_UNITS = 4096

# averages of each adjacent pair: XOR, then the two duties
PAIR_AVERAGES = {
    "0-90": ("X01", "D0", "D90"),
    "90-180": ("X12", "D90", "D180"),
    "180-270": ("X23", "D180", "D270"),
    "270-0": ("X30", "D270", "D0"),
}


class TrimError(ValueError):
    pass


@dataclass
class MonitorPhases:
    duty_pct: dict
    spacing_err_ps: float
    quad_err_deg: dict


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise TrimError(f"{what} is not finite: {value!r}")
    return float(value)


def reading_fraction(reading):
    """Average as a fraction of the period, from a reading in half ladder steps."""
    if isinstance(reading, bool) or not isinstance(reading, int):
        raise TrimError(f"a reading must be an integer, not {reading!r}")
    if not 0 <= reading <= READING_MAX:
        raise TrimError(f"reading {reading} outside 0 to {READING_MAX}")
    return 0.5 + (reading - READING_MID) / READING_UNITS


def _eight(values, what):
    values = list(values)
    if len(values) != len(READINGS):
        raise TrimError(f"{len(values)} {what}, {len(READINGS)} needed")
    return values


def phases_from_averages(averages, period_s):
    """Duty, 0/180 spacing error and quadrature errors from eight averages (fractions, READINGS order)."""
    averages = _eight(averages, "averages")
    named = {}
    for name, value in zip(READINGS, averages):
        value = _number(value, f"average {name}")
        if not 0.0 <= value <= 1.0:
            raise TrimError(f"average {name} = {value} outside 0 to 1")
        named[name] = value
    period_s = _number(period_s, "period")
    if period_s <= 0:
        raise TrimError(f"period {period_s} s is not positive")

    duty = {phase: 100.0 * named[f"D{phase}"] for phase in PHASES}
    spacing = (named["X01"] + named["X12"] + named["D0"] - named["D180"]) / 2 - 0.5
    quadrature = {}
    for pair, (xor, first, second) in PAIR_AVERAGES.items():
        quadrature[pair] = ((named[xor] + named[first] - named[second]) / 2 - 0.25) * 360.0
    return MonitorPhases(duty_pct=duty, spacing_err_ps=spacing * period_s * 1e12, quad_err_deg=quadrature)


def phases_from_readings(readings, period_s):
    """The same figures from the converter's eight readings."""
    readings = _eight(readings, "readings")
    return phases_from_averages([reading_fraction(reading) for reading in readings], period_s)


def worst_magnitude(values):
    """Largest magnitude among VALUES (a dict or a sequence of numbers)."""
    items = list(values.values()) if isinstance(values, dict) else list(values)
    if not items:
        raise TrimError("no values to take the worst of")
    return max(abs(_number(value, "value")) for value in items)


def _keyed(values, keys, what):
    if not isinstance(values, dict):
        raise TrimError(f"{what} is not a dict: {values!r}")
    missing = [key for key in keys if key not in values]
    if missing:
        raise TrimError(f"{what} has no value for " + ", ".join(map(str, missing)))
    return {key: _number(values[key], f"{what} {key}") for key in keys}


def phase_figures(result, raw=False):
    """The trim rows' figures from a divider run's phases, before trim when RAW.

    Spacing and quadrature are printed as magnitudes, because their rows have a lone max.
    """
    duty = _keyed(result.duty_pct, PHASES, "duty")
    quadrature = _keyed(result.quad_err_deg, PAIRS, "quadrature error")
    spacing = _number(result.spacing_err_ps, "spacing error")
    gap = _number(result.gap_ps, "gap")
    tag = "_raw" if raw else ""
    return {
        f"duty0{tag}_pct": duty[0],
        f"duty180{tag}_pct": duty[180],
        f"spacing{tag}_err_ps": abs(spacing),
        f"gap{tag}_ps": gap,
        f"quad{tag}_err_deg": worst_magnitude(quadrature),
    }


def monitor_errors(monitor, result):
    """Worst magnitude of the monitor's duty, spacing and quadrature against the transistors' edges."""
    read_duty = _keyed(monitor.duty_pct, PHASES, "monitor duty")
    edge_duty = _keyed(result.duty_pct, PHASES, "duty")
    read_quadrature = _keyed(monitor.quad_err_deg, PAIRS, "monitor quadrature error")
    edge_quadrature = _keyed(result.quad_err_deg, PAIRS, "quadrature error")
    read_spacing = _number(monitor.spacing_err_ps, "monitor spacing error")
    edge_spacing = _number(result.spacing_err_ps, "spacing error")
    return {
        "mon_duty_err_pct": worst_magnitude([read_duty[phase] - edge_duty[phase] for phase in PHASES]),
        "mon_spacing_err_ps": abs(read_spacing - edge_spacing),
        "mon_quad_err_deg": worst_magnitude([read_quadrature[pair] - edge_quadrature[pair] for pair in PAIRS]),
    }
