"""Loop parameter tests"""

from pathlib import Path

import pytest

from model.params import ParameterError, dumps, load, loop_params

CASES = Path(__file__).parent / "cases"


def good():
    return load(CASES / "model_loop.toml")


def test_reads_a_lock_point():
    print("reading model_loop.toml")
    params = good()
    assert params.ratio == 32
    assert params.f_out_hz == pytest.approx(1.6e9)
    assert params.c3_total_f == pytest.approx(1.31e-12)
    assert params.period_s == pytest.approx(20e-9)


def test_static_error_and_gain_from_the_charge_table():
    print("charge -33 fC at -100 ps and 4.6 fC at 0: zero at -12.23 ps, 376 uA on that segment")
    params = good()
    assert params.static_error_s() == pytest.approx(-100e-12 * 4.6 / 37.6, rel=1e-9)
    assert params.pump_gain_a() == pytest.approx(37.6e-15 / 100e-12, rel=1e-9)


def test_static_error_on_the_other_side():
    print("the same table mirrored puts the static error at +12.23 ps, on the up segment")
    base = good()
    values = {name: getattr(base, name) for name in base.__dataclass_fields__}
    values["pump_error_s"] = [-e for e in reversed(base.pump_error_s)]
    values["pump_charge_c"] = [-q for q in reversed(base.pump_charge_c)]
    mirrored = loop_params(values)
    assert mirrored.static_error_s() == pytest.approx(100e-12 * 4.6 / 37.6, rel=1e-9)
    assert mirrored.pump_gain_a() == pytest.approx(37.6e-15 / 100e-12, rel=1e-9)


def test_gain_on_a_table_point_is_the_mean_of_both_segments():
    base = good()
    values = {name: getattr(base, name) for name in base.__dataclass_fields__}
    values["pump_charge_c"] = [-120e-15, -40e-15, 0.0, 45e-15, 130e-15]
    params = loop_params(values)
    assert params.static_error_s() == 0.0
    assert params.pump_gain_a() == pytest.approx((400e-6 + 450e-6) / 2, rel=1e-9)


def test_charge_beyond_the_table_grows_at_the_dc_current():
    params = good()
    assert params.charge_c(1.3e-9) == pytest.approx(130e-15 + 400e-6 * 1e-9, rel=1e-9)
    assert params.charge_c(-1.3e-9) == pytest.approx(-110e-15 - 380e-6 * 1e-9, rel=1e-9)
    assert params.charge_c(-200e-12) == pytest.approx((-110e-15 - 33e-15) / 2, rel=1e-9)


def test_missing_parameter_fails():
    with pytest.raises(ParameterError, match="missing kvco_hz_v"):
        load(CASES / "model_loop_missing.toml")


def test_garbled_parameter_fails():
    with pytest.raises(ParameterError, match="c1_f must be a number"):
        load(CASES / "model_loop_garbled.toml")


def test_broken_file_and_no_file_fail():
    with pytest.raises(ParameterError, match="model_loop_broken.toml"):
        load(CASES / "model_loop_broken.toml")
    with pytest.raises(ParameterError, match="No such file"):
        load(CASES / "nokit.toml")


def test_charge_must_rise_with_the_error():
    with pytest.raises(ParameterError, match="must rise"):
        load(CASES / "model_loop_falling.toml")


@pytest.mark.parametrize("name, value, message", [
    ("c1_f", 0.0, "above zero"),
    ("c2_f", -1e-12, "must not be negative"),
    ("ratio", 32.0, "positive integer"),
    ("kvco_hz_v", float("nan"), "not finite"),
    ("divider_delay_s", 15e-9, "half a reference period"),
    ("pump_error_s", [0.0, 1e-10, 2e-10, 3e-10, 4e-10], "both signs"),
    ("surprise", 1.0, "unknown surprise"),
])
def test_bad_values_fail(name, value, message):
    base = good()
    values = {field: getattr(base, field) for field in base.__dataclass_fields__}
    values["pump_error_s"] = list(values["pump_error_s"])
    values["pump_charge_c"] = list(values["pump_charge_c"])
    values[name] = value
    with pytest.raises(ParameterError, match=message):
        loop_params(values)


def test_written_parameters_read_back(tmp_path):
    params = good()
    path = tmp_path / "point.toml"
    path.write_text(dumps(params))
    assert load(path) == params
