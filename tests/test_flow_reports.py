"""Flow report parser tests"""

import shutil
from pathlib import Path

import pytest

from measure.flow_reports import (
    STAGE,
    FlowReportError,
    antenna_violations,
    cell_usage,
    corner_timing,
    die_area_um2,
    drc_items,
    flow_figures,
    routing_violations,
)

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# routing DRC

def test_clean_route():
    print("empty DRC report, router ends at 0")
    assert routing_violations(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_two_violations():
    print("two listed violations, router ends at 2")
    assert routing_violations(case("flow_drc_two.rpt"), case("flow_route_two.log")) == 2


def test_report_and_log_disagree():
    print("two listed violations against a router that ends at 0, and the reverse")
    with pytest.raises(FlowReportError, match="lists 2"):
        routing_violations(case("flow_drc_two.rpt"), case("flow_route_clean.log"))
    with pytest.raises(FlowReportError, match="lists 0"):
        routing_violations(case("flow_drc_clean.rpt"), case("flow_route_two.log"))


def test_garbled_drc_report():
    print("violation without its bounding box")
    with pytest.raises(FlowReportError, match="without a bounding box"):
        routing_violations(case("flow_drc_garbled.rpt"), case("flow_route_two.log"))
    with pytest.raises(FlowReportError, match="not understood"):
        routing_violations("Segmentation fault\n", case("flow_route_clean.log"))


def test_unfinished_router():
    print("router log cut before its first count")
    with pytest.raises(FlowReportError, match="no number of violations"):
        routing_violations("", case("flow_route_unfinished.log"))


# antenna check

def test_antenna_last_check_counts():
    print("the last antenna check counts, in either order of results")
    assert antenna_violations(case("flow_route_clean.log")) == 0
    assert antenna_violations(case("flow_route_two.log")) == 5
    assert antenna_violations(case("flow_route_repaired.log")) == 0


def test_antenna_missing():
    with pytest.raises(FlowReportError, match="no antenna check"):
        antenna_violations(case("flow_route_unfinished.log"))


# KLayout DRC

def test_klayout_clean():
    print("rules listed, no markers")
    assert drc_items(case("flow_drc_clean.lyrdb")) == 0


def test_klayout_markers():
    print("three markers in two rules")
    assert drc_items(case("flow_drc_three.lyrdb")) == 3


def test_klayout_garbled():
    with pytest.raises(FlowReportError, match="garbled"):
        drc_items(case("flow_drc_three.lyrdb")[:400])
    with pytest.raises(FlowReportError, match="names no rule"):
        drc_items("<report-database><categories/><items/></report-database>")
    with pytest.raises(FlowReportError, match="root"):
        drc_items("<html><body/></html>")


# timing

def test_slow_corner_worst():
    print("least slack over every group")
    timing = corner_timing(case("flow_timing_slow.rpt"))
    assert timing.corner == "slow"
    assert timing.setup_slack_ns == pytest.approx(0.8506, abs=1e-6)
    assert timing.hold_slack_ns == pytest.approx(0.2625, abs=1e-6)
    assert timing.paths == 7


def test_worst_in_either_order():
    print("groups and paths in the reverse order")
    forward = corner_timing(case("flow_timing_slow.rpt"))
    reverse = corner_timing(case("flow_timing_reordered.rpt"))
    assert (reverse.setup_slack_ns, reverse.hold_slack_ns) == (forward.setup_slack_ns, forward.hold_slack_ns)


def test_negative_hold_slack():
    print("a violated hold path gives a negative figure")
    timing = corner_timing(case("flow_timing_violated.rpt"))
    assert timing.corner == "fast"
    assert timing.hold_slack_ns == pytest.approx(-0.1209, abs=1e-6)
    assert timing.setup_slack_ns == pytest.approx(12.7478, abs=1e-6)


@pytest.mark.parametrize("name, message", [
    ("flow_timing_unconstrained.rpt", "not understood"),
    ("flow_timing_disagrees.rpt", "differs"),
    ("flow_timing_no_hold.rpt", "no hold paths"),
    ("flow_route_clean.log", "0 corners"),
])
def test_timing_report_that_fails(name, message):
    with pytest.raises(FlowReportError, match=message):
        corner_timing(case(name))


def test_verdict_must_match_sign():
    text = case("flow_timing_slow.rpt").replace("0.8506 (MET)", "-0.8506 (MET)")
    with pytest.raises(FlowReportError, match="disagree"):
        corner_timing(text)


# cells and area

def test_logic_cells_without_fill_and_taps():
    usage = cell_usage(case("flow_final_report.log"))
    assert usage.cells == 4305
    assert usage.area_um2 == pytest.approx(42169.20, abs=0.01)


def test_cell_table_garbled_or_cut():
    with pytest.raises(FlowReportError, match="add up"):
        cell_usage(case("flow_final_report_garbled.log"))
    with pytest.raises(FlowReportError, match="ends before its total"):
        cell_usage(case("flow_final_report_cut.log") + "Report metrics stage 6, finish...\n")
    with pytest.raises(FlowReportError, match="no cell type table"):
        cell_usage(case("flow_route_clean.log"))


def test_die_area():
    assert die_area_um2(case("flow_final.def")) == pytest.approx(310.035 * 200.0)
    with pytest.raises(FlowReportError, match="DIEAREA"):
        die_area_um2(case("flow_final.def").replace("DIEAREA", "DIE"))


# whole tree of reports

def flow_tree(work, fast="flow_timing_violated.rpt"):
    """A WORK_HOME holding the case files where the flow writes its reports."""
    places = {
        ("logs", "5_2_route.log"): "flow_route_two.log",
        ("reports", "5_route_drc.rpt"): "flow_drc_two.rpt",
        ("reports", "6_drc.lyrdb"): "flow_drc_three.lyrdb",
        ("reports", "timing_slow.rpt"): "flow_timing_slow.rpt",
        ("reports", "timing_fast.rpt"): fast,
        ("logs", "6_report.log"): "flow_final_report.log",
        ("results", "6_final.def"): "flow_final.def",
    }
    for (kind, name), source in places.items():
        folder = work / kind / STAGE
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / source, folder / name)
    return work


def test_figures_of_a_tree(tmp_path):
    print("two routing, five antenna and three KLayout violations, a fast hold miss")
    figures = flow_figures(flow_tree(tmp_path))
    assert figures["routing_violations"] == 2
    assert figures["antenna_violations"] == 5
    assert figures["drc_violations"] == 3
    assert figures["violations"] == 10
    assert figures["setup_slack_slow_ns"] == "0.8506"
    assert figures["hold_slack_slow_ns"] == "0.2625"
    assert figures["setup_slack_fast_ns"] == "12.7478"
    assert figures["hold_slack_fast_ns"] == "-0.1209"
    assert figures["cells"] == 4305
    assert figures["die_area_um2"] == "62007"


@pytest.mark.parametrize("kind, name", [
    ("logs", "5_2_route.log"),
    ("reports", "5_route_drc.rpt"),
    ("reports", "6_drc.lyrdb"),
    ("reports", "timing_fast.rpt"),
    ("logs", "6_report.log"),
    ("results", "6_final.def"),
])
def test_missing_report_fails(tmp_path, kind, name):
    work = flow_tree(tmp_path)
    (work / kind / STAGE / name).unlink()
    with pytest.raises(FlowReportError, match="missing report"):
        flow_figures(work)


def test_corner_in_the_wrong_file(tmp_path):
    print("the slow corner's report where the fast one belongs")
    with pytest.raises(FlowReportError, match="holds the slow corner"):
        flow_figures(flow_tree(tmp_path, fast="flow_timing_slow.rpt"))
