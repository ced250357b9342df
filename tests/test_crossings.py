"""Crossings table tests"""

from pathlib import Path

import pytest

from benches import crossings
from benches.crossings import Figures, Row, judge, load_rows, parse_figures, table_rows

CASES = Path(__file__).resolve().parent / "cases"

LOW = Row("tap_low", "bias.tap0_v", minimum=0.35, unit="V")
HIGH = Row("tap_high", "bias.tap7_v", maximum=1.35, unit="V")
MIDDLE = Row("tap_middle", "bias.tap3_ratio", minimum=0.465, maximum=0.480)


def good():
    return parse_figures((CASES / "crossings_good.log").read_text())


# parsing

def test_known_figures_are_read():
    figures = good()
    assert figures.values["tap0_v"] == [pytest.approx(0.5210181)]
    assert figures.values["tap7_v"] == [pytest.approx(1.186632)]
    assert figures.values["tap_step_min_pct"] == [pytest.approx(5.5607)]
    assert figures.values["ifinal"] == [pytest.approx(4.892048e-05)]
    assert not figures.garbled


def test_ngspice_statistics_and_node_dumps_are_not_figures():
    figures = good()
    assert "Total" not in figures.values
    assert "temperature" not in figures.values
    assert not any(name.startswith("xbias") for name in figures.values)


def test_garbled_lines_are_kept_apart():
    figures = parse_figures((CASES / "crossings_garbled.log").read_text())
    assert set(figures.garbled) == {"tap0_v", "tap_step_min_pct"}
    assert figures.values == {"tap7_v": [pytest.approx(1.186632)]}


def test_repeated_figures_keep_every_value():
    figures = parse_figures("x_ps = 1\nx_ps = 3\n", Figures())
    assert figures.values["x_ps"] == [1.0, 3.0]


# rows

def test_rows_come_from_the_file_and_its_include():
    rows = {row.name: row for row in load_rows(CASES / "crossings_rows.toml")}
    assert set(rows) == {"tap_low", "tap_middle", "tap_high", "tap_step"}
    assert rows["tap_middle"].minimum == 0.465 and rows["tap_middle"].maximum == 0.480
    assert rows["tap_high"].minimum is None and rows["tap_high"].maximum == 1.35


def test_the_project_rows_include_the_locked_limits():
    names = {row.name for row in load_rows(crossings.ROOT / crossings.CONFIG)}
    assert {"vco_low", "bias_tap_low", "comparator_offset", "first_divider_ratio"} <= names


# judging

def test_known_answer_is_met():
    verdict = judge(LOW, good())
    assert verdict["status"] == "met"
    assert verdict["value"] == pytest.approx(0.5210181)


def test_a_value_outside_is_missed_on_either_side():
    assert judge(LOW, Figures({"tap0_v": [0.30]}))["status"] == "missed"
    assert judge(HIGH, Figures({"tap7_v": [1.40]}))["status"] == "missed"
    assert judge(MIDDLE, Figures({"tap3_ratio": [0.464]}))["status"] == "missed"
    assert judge(MIDDLE, Figures({"tap3_ratio": [0.481]}))["status"] == "missed"
    assert judge(MIDDLE, Figures({"tap3_ratio": [0.47]}))["status"] == "met"


def test_the_worst_value_is_picked_in_both_orders():
    for values in ([0.40, 0.30], [0.30, 0.40]):
        verdict = judge(LOW, Figures({"tap0_v": values}))
        assert verdict["value"] == 0.30 and verdict["status"] == "missed"
    for values in ([1.0, 1.2], [1.2, 1.0]):
        assert judge(HIGH, Figures({"tap7_v": values}))["value"] == 1.2
    for values in ([0.466, 0.478], [0.478, 0.466]):
        assert judge(MIDDLE, Figures({"tap3_ratio": values}))["value"] == 0.466


def test_a_missing_figure_fails():
    verdict = judge(MIDDLE, good())
    assert verdict["status"] == "failed"
    assert verdict["value"] is None
    assert "not printed" in verdict["note"]


def test_a_garbled_figure_fails():
    figures = parse_figures((CASES / "crossings_garbled.log").read_text())
    verdict = judge(LOW, figures)
    assert verdict["status"] == "failed" and "garbled" in verdict["note"]


def test_a_failed_bench_fails_every_row_even_with_figures():
    verdict = judge(LOW, good(), failure="signoff sim exit 1: Timestep too small")
    assert verdict["status"] == "failed" and "Timestep" in verdict["note"]


# table

def result(bench, failure=None, values=None, garbled=None):
    return {"bench": bench, "crossing": "slow_cold", "seconds": 1.0, "failure": failure,
            "values": values or {}, "garbled": garbled or {}}


def test_a_failed_bench_without_rows_is_a_row():
    lines = table_rows([result("div2", failure="signoff sim exit 1: no convergence")], [LOW])
    assert lines == [("cml_div2", "div2", "slow_cold", "", None, "", "failed", "signoff sim exit 1: no convergence")]


def test_table_holds_one_line_for_each_row_and_garbled_figure():
    figures = parse_figures((CASES / "crossings_garbled.log").read_text())
    figures.garbled["other_v"] = ["other_v = x"]
    lines = table_rows([result("bias", values=figures.values, garbled=figures.garbled)], [LOW, HIGH, MIDDLE])
    status = {line[3]: line[6] for line in lines}
    assert status == {"tap0_v": "failed", "tap7_v": "met", "tap3_ratio": "failed",
                      "tap_step_min_pct": "failed", "other_v": "failed"}


# run status

MISSED = "vco slow_cold: fmin_ghz=1.4569\nrow vco_low, met on the schematic: 1.4569 GHz\nrow vco_startup, missed on the schematic: 81.5 %\n"


def test_a_missed_row_is_not_a_failed_run():
    assert crossings.run_failure(0, MISSED) is None
    assert crossings.run_failure(1, MISSED) is None


def test_an_error_fails_the_run_even_with_rows():
    text = MISSED + "error: ngspice failed: Timestep too small\n"
    assert "Timestep too small" in crossings.run_failure(1, text)


def test_a_nonzero_exit_without_rows_fails():
    assert crossings.run_failure(2, "cannot read the configuration\n").startswith("signoff sim exit 2")


def test_figures_named_like_failures_do_not_fail_the_run():
    text = "vco slow_cold: fmin_ghz=1.4569, divider_fail_runs=0\nrow vco_startup, missed on the schematic: 81.5 %\n"
    assert crossings.run_failure(1, text) is None


def test_a_row_not_measured_fails_the_run():
    text = ("qdiv ss_passives_low: the measure ta, tb found nothing\n"
            "row quadrature_output, not measured: 1 of 1 runs gave no value\n")
    assert "found nothing" in crossings.run_failure(1, text)


def test_cell_area_rows_are_not_bench_figures():
    area = Row("qdiv_area", "qdiv.area_um2", unit="um2")
    assert table_rows([result("qdiv", values={"ck400_mhz": [400.0]})], [area]) == []


def test_a_search_may_leave_its_own_figures_unmeasured():
    garbled = {"first": ["first = failed"]}
    assert table_rows([result("div2_sense", values={"sense_v": [0.1]}, garbled=garbled)], [],
                      may_fail={("div2_sense", "first")}) == []
    assert table_rows([result("div2_sense", values={"sense_v": [0.1]}, garbled=garbled)], [])[0][6] == "failed"


def test_the_project_lists_the_searches_that_may_fail():
    assert ("div2_sense", "first") in crossings.load_may_fail(crossings.ROOT / crossings.CONFIG)


def test_resource_report_lines_are_not_figures():
    figures = parse_figures("Stack = 0 bytes.\nx_ps = 1.5 from= 2e-08 to= 3.4e-08\n")
    assert figures.values == {"x_ps": [1.5]}
    assert not figures.garbled
