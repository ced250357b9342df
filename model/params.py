"""Loop parameters"""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class LoopParams:
    """One lock point of the loop, in SI units.

    Phase errors are fb minus ref (positive while fb lags), and the pump's
    charge per cycle is positive into vcp. c3_f is the filter's own plate and
    wire on vtune, and varactor_f is the oscillator's load there. A zero C2,
    R3 or C3 leaves that element out of the linear loop.
    """

    f_ref_hz: float
    ratio: int
    i_up_a: float
    i_dn_a: float
    reset_s: float
    pump_error_s: tuple
    pump_charge_c: tuple
    r2_ohm: float
    c1_f: float
    c2_f: float
    r3_ohm: float
    c3_f: float
    varactor_f: float
    kvco_hz_v: float
    lock_v: float
    divider_delay_s: float

    @property
    def period_s(self):
        return 1.0 / self.f_ref_hz

    @property
    def f_out_hz(self):
        return self.ratio * self.f_ref_hz

    @property
    def c3_total_f(self):
        return self.c3_f + self.varactor_f

    def charge_c(self, error_s):
        """Pump charge per cycle at a phase error, from the measured table.

        Outside the table the charge grows at the DC current of the pulse
        that gets longer.
        """
        errors = np.asarray(self.pump_error_s)
        charges = np.asarray(self.pump_charge_c)
        error = np.asarray(error_s, dtype=float)
        inside = np.interp(error, errors, charges)
        above = charges[-1] + self.i_up_a * (error - errors[-1])
        below = charges[0] + self.i_dn_a * (error - errors[0])
        return np.where(error > errors[-1], above, np.where(error < errors[0], below, inside))

    def static_error_s(self):
        """Phase error at which the pump's charge per cycle is zero."""
        errors = np.asarray(self.pump_error_s)
        charges = np.asarray(self.pump_charge_c)
        if charges[0] > 0:
            return float(errors[0] - charges[0] / self.i_dn_a)
        if charges[-1] < 0:
            return float(errors[-1] - charges[-1] / self.i_up_a)
        index = int(np.flatnonzero(charges >= 0)[0])
        if index == 0 or charges[index] == 0:
            return float(errors[index])
        low, high = index - 1, index
        fraction = -charges[low] / (charges[high] - charges[low])
        return float(errors[low] + fraction * (errors[high] - errors[low]))

    def pump_gain_a(self):
        """Charge per unit phase error (A) at the static error.

        This is the slope of the table's segment that holds the static
        error, or the mean of the two segments that meet there. Beyond the
        table it is the DC current of the longer pulse.
        """
        errors = np.asarray(self.pump_error_s)
        charges = np.asarray(self.pump_charge_c)
        slopes = np.diff(charges) / np.diff(errors)
        static = self.static_error_s()
        if static < errors[0]:
            return self.i_dn_a
        if static > errors[-1]:
            return self.i_up_a
        on_point = np.flatnonzero(np.isclose(errors, static, rtol=0, atol=1e-16))
        if len(on_point):
            index = int(on_point[0])
            return float(np.mean(slopes[max(index - 1, 0):index + 1]))
        return float(slopes[int(np.searchsorted(errors, static)) - 1])


POSITIVE = ("f_ref_hz", "i_up_a", "i_dn_a", "reset_s", "r2_ohm", "c1_f", "kvco_hz_v", "lock_v")
NON_NEGATIVE = ("c2_f", "r3_ohm", "c3_f", "varactor_f", "divider_delay_s")
NAMES = tuple(field.name for field in fields(LoopParams))


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite ({value})")
    return float(value)


def loop_params(values, where="parameters"):
    """LoopParams from a mapping of field names, each checked.

    Raises ParameterError naming the first missing, unknown or malformed entry.
    """
    if not isinstance(values, dict):
        raise ParameterError(f"{where}: expected a table of parameters, not {type(values).__name__}")
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{where}: missing " + ", ".join(missing))
    unknown = sorted(set(values) - set(NAMES))
    if unknown:
        raise ParameterError(f"{where}: unknown " + ", ".join(unknown))

    checked = {}
    for name in POSITIVE + NON_NEGATIVE:
        number = _number(f"{where}: {name}", values[name])
        if name in POSITIVE and number <= 0:
            raise ParameterError(f"{where}: {name} must be above zero, not {number}")
        if number < 0:
            raise ParameterError(f"{where}: {name} must not be negative, not {number}")
        checked[name] = number

    ratio = values["ratio"]
    if isinstance(ratio, bool) or not isinstance(ratio, int) or ratio < 1:
        raise ParameterError(f"{where}: ratio must be a positive integer, not {ratio!r}")
    checked["ratio"] = ratio

    # check the pump's charge table
    errors, charges = values["pump_error_s"], values["pump_charge_c"]
    for name, table in (("pump_error_s", errors), ("pump_charge_c", charges)):
        if not isinstance(table, (list, tuple)) or len(table) < 3:
            raise ParameterError(f"{where}: {name} must be a list of at least three numbers")
    if len(errors) != len(charges):
        raise ParameterError(f"{where}: pump_error_s has {len(errors)} entries, pump_charge_c {len(charges)}")
    errors = tuple(_number(f"{where}: pump_error_s", value) for value in errors)
    charges = tuple(_number(f"{where}: pump_charge_c", value) for value in charges)
    if any(b <= a for a, b in zip(errors, errors[1:])):
        raise ParameterError(f"{where}: pump_error_s must increase")
    if errors[0] >= 0 or errors[-1] <= 0:
        raise ParameterError(f"{where}: pump_error_s must span both signs of the phase error")
    if any(b <= a for a, b in zip(charges, charges[1:])):
        raise ParameterError(f"{where}: pump_charge_c must rise with the phase error")
    checked["pump_error_s"] = errors
    checked["pump_charge_c"] = charges

    if checked["divider_delay_s"] >= 0.5 / checked["f_ref_hz"]:
        raise ParameterError(f"{where}: divider_delay_s must be under half a reference period")
    return LoopParams(**checked)


def load(path):
    """LoopParams from a TOML file of field names."""
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from error
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: {error}") from error
    return loop_params(values, str(path))


def dumps(params):
    """TOML text of a LoopParams that load() reads back."""
    lines = []
    for name in NAMES:
        value = getattr(params, name)
        if isinstance(value, tuple):
            lines.append(f"{name} = [" + ", ".join(repr(float(item)) for item in value) + "]")
        elif isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {float(value)!r}")
    return "\n".join(lines) + "\n"
