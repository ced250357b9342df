"""Plant for the logic's bench"""

from pathlib import Path

import numpy as np
import pytest

from model.linear import ModelError
from model.params import ParameterError
from model.plant import Plant, load

CASES = Path(__file__).parent / "cases"
MID = {key: 32 for key in ("tr0", "tf0", "tr90", "tf90", "tr180", "tf180", "tr270", "tf270")}


@pytest.fixture(scope="module")
def nominal():
    return load(CASES / "plant_nominal.toml")


def nearest_band(params, voltage=0.85):
    index = list(params.band_v).index(voltage)
    target = params.ratio * params.f_ref_hz
    return int(np.argmin([abs(row[index] - target) for row in params.band_hz]))


def settle_on_preset(plant, band, start, cycles=400):
    for _ in range(cycles):
        plant.step(band, start, 1, 1)


# parameter files

def test_reads_the_nominal_plant(nominal):
    print("plant_nominal.toml: 16 bands, 8 taps, band 0 the fastest")
    assert nominal.ratio == 32
    assert len(nominal.band_hz) == 16 and len(nominal.preset_taps_v) == 8
    assert nominal.band_hz[0][2] > nominal.band_hz[15][2]
    assert nominal.output_period_s == pytest.approx(2.5e-9)


def test_a_case_overrides_its_base(nominal):
    skew = load(CASES / "plant_skew.toml")
    assert skew.band_hz == nominal.band_hz
    assert skew.rise_error_s[2] == pytest.approx(15e-12)
    assert skew.rise_error_s[0] == 0.0


@pytest.mark.parametrize("name, message", [
    ("plant_missing.toml", r"\[pump\]: missing i_dn_a"),
    ("plant_garbled.toml", "filter.c1_f must be a finite number"),
    ("plant_band_order.toml", "band 5 is not slower than band 4"),
    ("plant_short_taps.toml", "preset.taps_v must be a list of 8 numbers"),
    ("plant_unknown.toml", "unknown colour"),
    ("nokit.toml", "No such file"),
])
def test_bad_files_fail(name, message):
    with pytest.raises(ParameterError, match=message):
        load(CASES / name)


# loop

def test_enable_low_gives_no_fb_edges(nominal):
    plant = Plant(nominal)
    for _ in range(5):
        outputs = plant.step(7, 3, 1, 0)
        assert outputs.fb_edges == ()
    print("with no fb, up stays high and lock_err is raised")
    assert outputs.lock_err


def test_preset_follows_the_tap_through_the_switch_and_r2(nominal):
    print("C1 charges to the tap with a time constant near (preset_ohm + R2) C1")
    plant = Plant(nominal)
    tau = (nominal.preset_ohm + nominal.r2_ohm) * nominal.c1_f
    level = nominal.preset_taps_v[3]
    cycles = int(round(tau * nominal.f_ref_hz))
    for _ in range(cycles):
        plant.step(7, 3, 1, 1)
    print(f"after {cycles} cycles C1 is at {plant.c1_v:.4f} V and vtune at {plant.vtune_v:.4f} V of {level} V")
    assert plant.c1_v == pytest.approx(level * (1 - np.exp(-1)), rel=0.03)
    divided = (level * nominal.r2_ohm + plant.c1_v * nominal.preset_ohm) / (nominal.r2_ohm + nominal.preset_ohm)
    assert plant.vtune_v == pytest.approx(divided, rel=0.01)
    settle_on_preset(plant, 7, 3, 12 * cycles)
    assert plant.vtune_v == pytest.approx(level, abs=1e-4)


def test_fb_period_follows_the_band_table(nominal):
    plant = Plant(nominal)
    settle_on_preset(plant, 5, 4, 1500)
    edges = []
    for cycle in range(40):
        edges += [cycle * nominal.period_s + t for t in plant.step(5, 4, 1, 1).fb_edges]
    period = np.mean(np.diff(edges))
    expected = nominal.ratio / np.interp(nominal.preset_taps_v[4], nominal.band_v, nominal.band_hz[5])
    print(f"fb period {period * 1e9:.5f} ns against {expected * 1e9:.5f} ns from the table")
    assert period == pytest.approx(expected, rel=2e-5)


def test_lock_err_marks_pulses_wider_than_the_window(nominal):
    print("preset at tap 2, fb about 0.7% slow: the lag grows each cycle and lock_err follows lag + reset")
    plant = Plant(nominal)
    band = nearest_band(nominal)
    settle_on_preset(plant, band, 2, 1500)
    window = nominal.lock_window_s - nominal.reset_s
    checked = {True: 0, False: 0}
    wrapped = 0
    previous = 1
    for _ in range(3000):
        outputs = plant.step(band, 2, 1, 1)
        edges = outputs.fb_edges
        if len(edges) == 1 and previous == 1 and edges[0] < 2e-9 and abs(edges[0] - window) > 5e-12:
            assert outputs.lock_err == (edges[0] > window)
            checked[outputs.lock_err] += 1
        wrapped += previous == 0
        previous = len(edges)
    print(f"checked {checked[True]} cycles with lock_err high and {checked[False]} low; {wrapped} cycles "
          f"without fb and {plant.engine.lost_edges} edges lost to the detector")
    assert checked[True] > 10 and checked[False] >= 5
    assert wrapped > 5 and plant.engine.lost_edges >= wrapped


@pytest.mark.parametrize("case", ["plant_nominal.toml", "plant_ss.toml"])
def test_loop_locks_after_release(case):
    print(f"{case}: band search's band, the tap nearest lock, 256 cycles of hold, then release")
    nominal = load(CASES / case)
    plant = Plant(nominal)
    band = nearest_band(nominal)
    target = nominal.ratio * nominal.f_ref_hz
    taps = [np.interp(v, nominal.band_v, nominal.band_hz[band]) for v in nominal.preset_taps_v]
    start = int(np.argmin(np.abs(np.array(taps) - target)))
    settle_on_preset(plant, band, start, 256)
    low_run = 0
    for _ in range(300):
        outputs = plant.step(band, start, 0, 1)
        low_run = 0 if outputs.lock_err else low_run + 1
    edges = [plant.step(band, start, 0, 1).fb_edges for _ in range(20)]
    assert all(len(cycle) == 1 for cycle in edges)
    errors = [e[0] if e[0] < nominal.period_s / 2 else e[0] - nominal.period_s for e in edges]
    print(f"last error {errors[-1] * 1e12:.3f} ps, {low_run} cycles with lock_err low before the last 20")
    assert low_run >= 64
    assert max(abs(e) for e in errors) < 5e-12


def test_step_rejects_bad_inputs(nominal):
    plant = Plant(nominal)
    for args in [(16, 0, 1, 1), (-1, 0, 1, 1), (3, 8, 1, 1), (3, 0, 2, 1), (3, 0, 1, "1"), (3.0, 0, 1, 1)]:
        with pytest.raises(ModelError):
            plant.step(*args)


# monitor and comparator

def threshold_code(plant, trim, sel_p, sel_n):
    """Largest ladder code at which the comparator still says vin is above vref."""
    decisions = [plant.decide(trim, sel_p, sel_n, code) for code in range(512)]
    assert decisions[0] and not decisions[-1]
    assert all(a >= b for a, b in zip(decisions, decisions[1:])), "decisions must fall once with the code"
    return sum(decisions) - 1


def test_duty_reading_at_mid_code(nominal):
    plant = Plant(nominal)
    duty = nominal.duty
    code = (2 * duty - 1) / 0.25 * 511 / 2 + 255.5
    print(f"duty {duty * 100:.2f}% reads between codes {int(np.floor(code))} and {int(np.ceil(code))}")
    assert threshold_code(plant, MID, 0, 1) == int(np.floor(code))
    assert threshold_code(plant, MID, 1, 0) == 510 - int(np.floor(code))


def test_trim_codes_move_their_edges(nominal):
    plant = Plant(nominal)
    base = threshold_code(plant, MID, 0, 1)
    later_fall = threshold_code(plant, {**MID, "tf0": 40}, 0, 1)
    later_rise = threshold_code(plant, {**MID, "tr0": 40}, 0, 1)
    per_code = 2 * 8 * nominal.trim_step_fall_s / nominal.output_period_s / 0.25 * 511 / 2
    print(f"eight falling codes move the reading by {later_fall - base} ladder codes (about {per_code:.1f})")
    assert later_fall - base == pytest.approx(per_code, abs=1)
    assert base - later_rise == pytest.approx(per_code * nominal.trim_step_rise_s / nominal.trim_step_fall_s, abs=1)
    assert plant.edges({**MID, "tr90": 33})[90][0] - plant.edges(MID)[90][0] == pytest.approx(nominal.trim_step_rise_s)


def test_xor_reading_of_exact_quadrature(nominal):
    plant = Plant(nominal)
    averages = plant.averages(MID)
    assert averages[8] == pytest.approx(0.5, abs=1e-12)
    assert threshold_code(plant, MID, 8, 9) == 255


def test_spacing_error_through_the_measurement_equations():
    print("180 and 270 each 15 ps late: the equations give 1265 ps of 0/180 spacing and 90/270 at 1265 ps")
    plant = Plant(load(CASES / "plant_skew.toml"))
    d0, _, d90, _, d180, _, d270, _, x01, _, x12, _, x23, _, x30, _ = plant.averages(MID)
    period = plant.params.output_period_s
    spacing = (x01 + x12 + d0 - d180) * period / 2
    rise_90 = (x01 + d0 - d90) * period / 2
    rise_270 = (x23 + d180 - d270) * period / 2
    assert spacing == pytest.approx(period / 2 + 15e-12, abs=1e-15)
    assert rise_90 == pytest.approx(period / 4, abs=1e-15)
    assert rise_270 == pytest.approx(period / 4, abs=1e-15)


def test_comparator_offset_shifts_the_threshold(nominal):
    offset = load(CASES / "plant_offset.toml")
    shift = threshold_code(Plant(offset), MID, 8, 9) - threshold_code(Plant(nominal), MID, 8, 9)
    expected = offset.comparator_offset_v / (0.5 * offset.vdd_v / 511)
    print(f"{offset.comparator_offset_v * 1e3:.1f} mV of offset moves the threshold by {shift} codes")
    assert shift == pytest.approx(expected, abs=1)


def test_decide_rejects_bad_inputs(nominal):
    plant = Plant(nominal)
    missing = dict(MID)
    del missing["tf270"]
    with pytest.raises(ModelError, match="missing tf270"):
        plant.decide(missing, 0, 1, 100)
    with pytest.raises(ModelError, match="tr0 must be an integer"):
        plant.decide({**MID, "tr0": 64}, 0, 1, 100)
    with pytest.raises(ModelError, match="code must be"):
        plant.decide(MID, 0, 1, 512)
    with pytest.raises(ModelError, match="sel_p must be"):
        plant.decide(MID, 16, 1, 100)
    with pytest.raises(ModelError, match="unknown tr45"):
        plant.decide({**MID, "tr45": 3}, 0, 1, 100)
