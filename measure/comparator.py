"""Comparator residual offset and its formula"""

import math
import re
from dataclasses import dataclass

AUTOZERO_RANGE_MV = 4.0
OPEN_RANGE_MV = 16.0
SIDE_STEP_MV = 1.0

SIDES = ("below", "above")
SIDE_VALUES = ("input_mv", "gate_end_mv", "plate_end_mv", "gate_open_mv", "plate_open_mv",
               "split_open_mv", "split_off_mv", "held_input_mv", "split_held_mv")

NEEDED = (
    "gmn_us", "gmp_us", "r7_kohm",
    "autozero_low_mv", "autozero_high_mv",
    *(f"{side}_{value}" for side in SIDES for value in SIDE_VALUES),
    "open_low_mv", "open_high_mv",
)

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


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
    dv_gate_mv: float
    input_to_split: float
    growth: float
    residue_mv: float
    latch_step_mv: float
    dv_split_mv: float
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


def side_runs(values, vos_mv):
    """The two runs either side of the threshold, checked to be 1 mV apart around it."""
    below = {name: values[f"below_{name}"] for name in SIDE_VALUES}
    above = {name: values[f"above_{name}"] for name in SIDE_VALUES}
    step = above["input_mv"] - below["input_mv"]
    if abs(step - SIDE_STEP_MV) > 0.01:
        raise ComparatorError(f"the side runs lie {step} mV apart, not {SIDE_STEP_MV} mV")
    centre = (above["input_mv"] + below["input_mv"]) / 2
    if abs(centre - vos_mv) > 0.01:
        raise ComparatorError(f"the side runs are centred on {centre} mV, not on the threshold {vos_mv} mV")
    for run in (below, above):
        if abs(run["held_input_mv"] - run["input_mv"]) > 0.001:
            raise ComparatorError(f"a held run lies at {run['held_input_mv']} mV, not at {run['input_mv']} mV")
    return below, above, step


def offset(values):
    """Residual offset with autozero and the formula V_OS1/A_d + dV, all referred to the input.

    dV is the step that the switch charge leaves, in two parts. The gate part is the change of
    G1 - G2 from the end of autozero to the opening of S7, less what the plates move in that
    time, divided by the gain from the input to the gates. The split part is what X - Y holds
    at the opening of S7 beyond the settled response to the gates (the residue of the switch
    steps at the start of the decision), plus the step that the opening of S7 adds, divided by
    the settled gain from the input to X - Y.
    """
    v = values
    vos = threshold_mv(v["autozero_low_mv"], v["autozero_high_mv"], AUTOZERO_RANGE_MV)
    vos1 = threshold_mv(v["open_low_mv"], v["open_high_mv"], OPEN_RANGE_MV)
    gain = preamp_gain(v["gmn_us"] * 1e-6, v["gmp_us"] * 1e-6, v["r7_kohm"] * 1e3)
    below, above, step = side_runs(v, vos)

    # coupling of the plates and the input to the gates
    gate_move = {side: run["gate_open_mv"] - run["gate_end_mv"] for side, run in (("below", below), ("above", above))}
    plate_move = {side: run["plate_open_mv"] - run["plate_end_mv"] for side, run in (("below", below), ("above", above))}
    plate_change = plate_move["above"] - plate_move["below"]
    if abs(plate_change) < 0.1:
        raise ComparatorError(f"the plates moved {plate_change} mV more in one side run, too little to measure")
    gate_change = gate_move["above"] - gate_move["below"]
    plate_to_gate = gate_change / plate_change
    if not 0 < plate_to_gate < 1:
        raise ComparatorError(f"plate to gate coupling {plate_to_gate:.3f} lies outside 0 to 1")
    input_to_gate = gate_change / step
    if not 0 < input_to_gate < 1:
        raise ComparatorError(f"input to gate gain {input_to_gate:.3f} lies outside 0 to 1")

    # step that S5 and S6 leave on the gates
    gate_step = sum(gate_move[side] - plate_to_gate * plate_move[side] for side in SIDES) / 2
    dv_gate = -gate_step / input_to_gate

    # what X and Y hold at the opening of S7 and the step that the opening adds
    held_change = above["split_held_mv"] - below["split_held_mv"]
    input_to_split = held_change / step
    if input_to_split >= 0:
        raise ComparatorError(f"settled X - Y rose by {held_change} mV with the input, so the preamplifier does not invert")
    residue = sum(run["split_open_mv"] - run["split_held_mv"] for run in (below, above)) / 2
    open_change = above["split_open_mv"] - below["split_open_mv"]
    if open_change >= 0:
        raise ComparatorError(f"X - Y at the opening of S7 rose by {open_change} mV with the input")
    growth = (above["split_off_mv"] - below["split_off_mv"]) / open_change
    if growth <= 1:
        raise ComparatorError(f"X - Y grew by {growth:.3f} while S7 opened, so M3 and M4 do not regenerate")
    latch_step = (above["split_off_mv"] + below["split_off_mv"]) / (2 * growth) \
        - (above["split_open_mv"] + below["split_open_mv"]) / 2
    dv_split = -(residue + latch_step) / input_to_split

    dv = dv_gate + dv_split
    formula = vos1 / gain + dv
    return Offset(
        vos_mv=vos,
        vos1_mv=vos1,
        gain=gain,
        gmp_r7=v["gmp_us"] * 1e-6 * v["r7_kohm"] * 1e3,
        plate_to_gate=plate_to_gate,
        input_to_gate=input_to_gate,
        gate_step_mv=gate_step,
        dv_gate_mv=dv_gate,
        input_to_split=input_to_split,
        growth=growth,
        residue_mv=residue,
        latch_step_mv=latch_step,
        dv_split_mv=dv_split,
        dv_mv=dv,
        formula_mv=formula,
        formula_error_mv=abs(vos - formula),
    )
