"""Comparator residual offset and its formula"""

import math
import re
from dataclasses import dataclass

AUTOZERO_RANGE_MV = 8.0
OPEN_RANGE_MV = 32.0
COUPLING_STEP_MV = 2.0

NEEDED = (
    "gmn_us", "gmp_us", "r7_kohm",
    "autozero_low_mv", "autozero_high_mv", "last_input_mv",
    "gate_sample_mv", "plate_sample_mv", "gate_latch_mv", "plate_latch_mv",
    "coupling_input_mv", "coupling_gate_open_mv", "coupling_plate_open_mv", "coupling_gate_latch_mv",
    "coupling_plate_latch_mv",
    "open_low_mv", "open_high_mv",
)

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*(\S+)", re.MULTILINE)


class ComparatorError(ValueError):
    pass


@dataclass
class Offset:
    vos_mv: float
    vos1_mv: float
    gain: float
    gmp_r7: float
    plate_to_gate: float
    input_to_gate: float
    gate_step_mv: float
    dv_mv: float
    formula_mv: float
    formula_error_mv: float


def read_values(text, names=NEEDED):
    """The numbers that the bench printed as 'name = number', the last of each name."""
    found = {}
    for name, number in VALUE.findall(text):
        found[name] = number
    values = {}
    for name in names:
        if name not in found:
            raise ComparatorError(f"the run printed no value for {name}")
        try:
            number = float(found[name])
        except ValueError:
            raise ComparatorError(f"{name} = {found[name]!r} is not a number") from None
        if not math.isfinite(number):
            raise ComparatorError(f"{name} is {number}")
        values[name] = number
    return values


def elapsed_s(text):
    """Wall time of the ngspice run, from the last summary that rusage printed."""
    found = ELAPSED.findall(text)
    if not found:
        raise ComparatorError("the run log holds no elapsed time")
    try:
        return float(found[-1])
    except ValueError:
        raise ComparatorError(f"elapsed time {found[-1]!r} is not a number") from None


def threshold_mv(low_mv, high_mv, range_mv):
    """Middle of the last bisection interval, which must lie inside the searched range."""
    if not low_mv < high_mv:
        raise ComparatorError(f"search interval {low_mv} to {high_mv} mV is empty")
    if high_mv - low_mv > 2 * range_mv / 64:
        raise ComparatorError(f"search interval {low_mv} to {high_mv} mV is too wide")
    if low_mv <= -range_mv or high_mv >= range_mv:
        raise ComparatorError(f"threshold outside plus or minus {range_mv} mV")
    return (low_mv + high_mv) / 2


def preamp_gain(gmn_s, gmp_s, r7_ohm):
    """A_d = gmN R7 / (2 - gmP R7), the gain of M1 to M4 with S7 closed."""
    if gmn_s <= 0 or gmp_s <= 0 or r7_ohm <= 0:
        raise ComparatorError("gmN, gmP and R7 must be positive")
    loop = gmp_s * r7_ohm
    if loop >= 2:
        raise ComparatorError(f"gmP R7 = {loop:.3f}, so M3 and M4 latch while S7 is closed")
    return gmn_s * r7_ohm / (2 - loop)


def offset(values):
    """Residual offset with autozero and the formula V_OS1/A_d + dV, all referred to the input.

    V_OS1 is the threshold with both gates reset to one level. dV is the step that S5 and S6
    leave on the gates, taken between the end of autozero and the opening of S7 at the
    threshold, less what the plates move in that time, divided by the gain from the input to
    the gates. Both gains come from the run 2 mV above the threshold.
    """
    v = values
    vos = threshold_mv(v["autozero_low_mv"], v["autozero_high_mv"], AUTOZERO_RANGE_MV)
    vos1 = threshold_mv(v["open_low_mv"], v["open_high_mv"], OPEN_RANGE_MV)
    gain = preamp_gain(v["gmn_us"] * 1e-6, v["gmp_us"] * 1e-6, v["r7_kohm"] * 1e3)

    # coupling of the plates to the gates
    plate_move = v["coupling_plate_latch_mv"] - v["coupling_plate_open_mv"]
    if abs(plate_move) < 0.1:
        raise ComparatorError(f"the plates moved {plate_move} mV in the coupling run, too little to measure")
    plate_to_gate = (v["coupling_gate_latch_mv"] - v["coupling_gate_open_mv"]) / plate_move
    if not 0 < plate_to_gate < 1:
        raise ComparatorError(f"plate to gate coupling {plate_to_gate:.3f} lies outside 0 to 1")

    # gain from the input to the gates
    step = v["coupling_input_mv"] - v["last_input_mv"]
    if abs(abs(step) - COUPLING_STEP_MV) > 0.1:
        raise ComparatorError(f"the coupling run lies {step} mV from the threshold, not {COUPLING_STEP_MV} mV")
    input_to_gate = (v["coupling_gate_latch_mv"] - v["gate_latch_mv"]) / step
    if not 0 < input_to_gate < 1:
        raise ComparatorError(f"input to gate gain {input_to_gate:.3f} lies outside 0 to 1")

    # step that the switch charge leaves
    gate_step = (v["gate_latch_mv"] - v["gate_sample_mv"]) - plate_to_gate * (v["plate_latch_mv"] - v["plate_sample_mv"])
    dv = -gate_step / input_to_gate

    formula = vos1 / gain + dv
    return Offset(
        vos_mv=vos,
        vos1_mv=vos1,
        gain=gain,
        gmp_r7=v["gmp_us"] * 1e-6 * v["r7_kohm"] * 1e3,
        plate_to_gate=plate_to_gate,
        input_to_gate=input_to_gate,
        gate_step_mv=gate_step,
        dv_mv=dv,
        formula_mv=formula,
        formula_error_mv=abs(vos - formula),
    )
