"""Comparator offset and formula tests"""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure.comparator import ComparatorError, offset, preamp_gain, read_values, threshold_mv
from measure.runlog import RunLogError, elapsed_s

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# known answer of comparator_good.log
VOS = 0.20390625
GAIN = 36.0
GATE_STEP = 0.05
INPUT_TO_GATE = 0.4
DV_GATE = -GATE_STEP / INPUT_TO_GATE
SLOPE = -18.0
RESIDUE = 0.3
LATCH_STEP = -0.1
DV_SPLIT = -(RESIDUE + LATCH_STEP) / SLOPE
FORMULA = 7.125 / GAIN + DV_GATE + DV_SPLIT


def good():
    return read_values((CASES / "comparator_good.log").read_text())


def shift_sides(values, shift):
    """Move both side runs and their held runs along the input by shift mV."""
    for side in ("below", "above"):
        values[f"{side}_input_mv"] += shift
        values[f"{side}_held_input_mv"] += shift
    return values


def test_known_answer():
    result = offset(good())
    assert result.vos_mv == pytest.approx(VOS)
    assert result.vos1_mv == pytest.approx(7.125)
    assert result.gain == pytest.approx(GAIN)
    assert result.gmp_r7 == pytest.approx(1.5)
    assert result.plate_to_gate == pytest.approx(0.5)
    assert result.input_to_gate == pytest.approx(INPUT_TO_GATE)
    assert result.gate_step_mv == pytest.approx(GATE_STEP)
    assert result.dv_gate_mv == pytest.approx(DV_GATE)
    assert result.input_to_split == pytest.approx(SLOPE)
    assert result.growth == pytest.approx(2.0)
    assert result.residue_mv == pytest.approx(RESIDUE)
    assert result.latch_step_mv == pytest.approx(LATCH_STEP)
    assert result.dv_split_mv == pytest.approx(DV_SPLIT)
    assert result.dv_mv == pytest.approx(DV_GATE + DV_SPLIT)
    assert result.formula_mv == pytest.approx(FORMULA)
    assert result.formula_error_mv == pytest.approx(VOS - FORMULA)


def test_gain_formula_and_its_denominator():
    assert preamp_gain(600e-6, 50e-6, 30e3) == pytest.approx(36.0)
    assert preamp_gain(600e-6, 25e-6, 30e3) == pytest.approx(18.0 / 1.25)
    assert preamp_gain(1200e-6, 50e-6, 30e3) == pytest.approx(72.0)


def test_latching_preamplifier_fails():
    with pytest.raises(ComparatorError, match="latch"):
        preamp_gain(600e-6, 70e-6, 30e3)


def test_gate_step_sign_sets_dv_sign():
    values = good()
    values["below_gate_open_mv"] -= 0.2
    values["above_gate_open_mv"] -= 0.2
    result = offset(values)
    assert result.gate_step_mv == pytest.approx(-0.15)
    assert result.dv_gate_mv == pytest.approx(0.375)
    assert result.input_to_gate == pytest.approx(INPUT_TO_GATE)


def test_residue_and_latch_step_signs_set_dv_split_sign():
    values = good()
    values["below_split_held_mv"] += 0.6
    values["above_split_held_mv"] += 0.6
    result = offset(values)
    assert result.residue_mv == pytest.approx(-0.3)
    assert result.dv_split_mv == pytest.approx(-(-0.3 + LATCH_STEP) / SLOPE)
    values = good()
    values["below_split_off_mv"] += 2.0
    values["above_split_off_mv"] += 2.0
    result = offset(values)
    assert result.growth == pytest.approx(2.0)
    assert result.latch_step_mv == pytest.approx(0.9)
    assert result.dv_split_mv == pytest.approx(-(RESIDUE + 0.9) / SLOPE)


def test_threshold_below_zero_keeps_its_sign():
    values = good()
    values.update(autozero_low_mv=-0.5, autozero_high_mv=-0.4921875)
    shift_sides(values, -0.5 - VOS + 0.00390625)
    result = offset(values)
    assert result.vos_mv == pytest.approx(-0.49609375)
    assert result.input_to_gate == pytest.approx(INPUT_TO_GATE)
    assert result.formula_error_mv == pytest.approx(abs(-0.49609375 - FORMULA))


def test_threshold_interval_checks():
    assert threshold_mv(1.0, 1.0078125, 8.0) == pytest.approx(1.00390625)
    with pytest.raises(ComparatorError, match="empty"):
        threshold_mv(1.0, 1.0, 8.0)
    with pytest.raises(ComparatorError, match="too wide"):
        threshold_mv(1.0, 2.0, 8.0)
    with pytest.raises(ComparatorError, match="outside"):
        threshold_mv(7.9921875, 8.0, 8.0)


def test_threshold_at_the_edge_fails():
    values = read_values((CASES / "comparator_outside.log").read_text())
    with pytest.raises(ComparatorError, match="outside"):
        offset(values)


def test_side_runs_must_straddle_the_threshold():
    values = good()
    values["above_input_mv"] += 1.0
    with pytest.raises(ComparatorError, match="not 1.0 mV"):
        offset(values)
    with pytest.raises(ComparatorError, match="centred"):
        offset(shift_sides(good(), 0.25))
    values = good()
    values["below_held_input_mv"] += 0.1
    with pytest.raises(ComparatorError, match="held run"):
        offset(values)


def test_plates_too_close_fail():
    values = good()
    values["above_plate_open_mv"] = values["above_plate_end_mv"] + values["below_plate_open_mv"] \
        - values["below_plate_end_mv"] + 0.03
    with pytest.raises(ComparatorError, match="too little"):
        offset(values)


def test_wrong_sign_of_split_fails():
    values = good()
    values["below_split_held_mv"], values["above_split_held_mv"] = -8.0, 10.0
    with pytest.raises(ComparatorError, match="does not invert"):
        offset(values)
    values = good()
    values["below_split_off_mv"], values["above_split_off_mv"] = 4.0, -4.0
    with pytest.raises(ComparatorError, match="do not regenerate"):
        offset(values)


def test_last_value_wins_in_either_order():
    assert read_values("a = 1\na = 2\n", ("a",))["a"] == 2.0
    assert read_values("a = 2\na = 1\n", ("a",))["a"] == 1.0


def test_missing_garbled_and_nan_values_fail():
    with pytest.raises(ComparatorError, match="no value for open_high_mv"):
        read_values((CASES / "comparator_missing.log").read_text())
    with pytest.raises(ComparatorError, match="not a number"):
        read_values((CASES / "comparator_garbled.log").read_text())
    with pytest.raises(ComparatorError, match="nan"):
        read_values("gmn_us = nan\n", ("gmn_us",))


def test_elapsed_time_is_the_last():
    assert elapsed_s((CASES / "comparator_good.log").read_text()) == pytest.approx(34.2)
    with pytest.raises(RunLogError, match="no elapsed time"):
        elapsed_s((CASES / "comparator_no_time.log").read_text())


def run_post(case):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "comp_offset.py"), str(CASES / case)],
                          capture_output=True, text=True)


def test_post_prints_the_figures():
    done = run_post("comparator_good.log")
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    assert float(printed["vos_mv"]) == pytest.approx(VOS, abs=1e-4)
    assert float(printed["formula_error_mv"]) == pytest.approx(VOS - FORMULA, abs=1e-4)
    assert float(printed["dv_split_mv"]) == pytest.approx(DV_SPLIT, abs=1e-4)
    assert float(printed["runtime_s"]) == pytest.approx(34.2)
    assert not math.isnan(float(printed["ad"]))


def test_post_fails_on_a_garbled_log():
    assert run_post("comparator_garbled.log").returncode != 0
    assert run_post("comparator_missing.log").returncode != 0
    assert run_post("comparator_no_time.log").returncode != 0
