"""OpenROAD flow reports"""

import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# Flow folders under WORK_HOME
STAGE = Path("sky130hd") / "pll_logic" / "base"
CORNERS = ("slow", "fast")

# Cells that hold no logic
PHYSICAL_CELLS = ("Fill cell", "Tap cell", "Endcap cell")


class FlowReportError(ValueError):
    pass


@dataclass
class CornerTiming:
    corner: str
    setup_slack_ns: float
    hold_slack_ns: float
    paths: int


@dataclass
class CellUsage:
    cells: int
    area_um2: float


def routing_violations(report_text, log_text):
    """Violations left by the detailed router.

    The DRC report lists each violation as a type line, a line of sources and a bounding box.
    Its count must equal the router's last 'Number of violations' in its log.
    """
    count = 0
    expected = None
    for number, line in enumerate(report_text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            if expected is not None:
                raise FlowReportError(f"DRC report line {number}: violation without a bounding box")
            count += 1
            expected = "bbox"
        elif stripped.startswith("srcs:") and expected == "bbox":
            continue
        elif re.fullmatch(rf"bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+",
                          stripped) and expected == "bbox":
            expected = None
        else:
            raise FlowReportError(f"DRC report line {number} is not understood: {stripped[:80]}")
    if expected is not None:
        raise FlowReportError("DRC report ends inside a violation")

    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise FlowReportError("the detailed route log gives no number of violations")
    if int(counts[-1]) != count:
        raise FlowReportError(f"the DRC report lists {count} violations and the router's log {counts[-1]}")
    return count


def antenna_violations(log_text):
    """Nets and pins over the antenna rule at the last check in the detailed route log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_text)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log_text)
    if not nets or not pins:
        raise FlowReportError("the detailed route log has no antenna check")
    return int(nets[-1]) + int(pins[-1])


def drc_items(lyrdb_text):
    """Markers in a KLayout DRC report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"the KLayout DRC report is garbled: {error}") from error
    if root.tag != "report-database":
        raise FlowReportError(f"the KLayout DRC report's root is {root.tag}, not report-database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise FlowReportError("the KLayout DRC report has no categories or no items section")
    if len(categories) == 0:
        raise FlowReportError("the KLayout DRC report names no rule, so the deck did not run")
    return len(items.findall("item"))


def corner_timing(text):
    """Worst setup and hold slack from one corner's report_checks, in ns.

    The report gives the worst endpoints of each path group, then OpenSTA's own worst slack
    lines. The least slack over the endpoints must agree with those lines, and any line that
    is not part of this layout (a check_setup warning among them) fails.
    """
    corners = re.findall(r"^corner (\S+)\s*$", text, flags=re.MULTILINE)
    if len(corners) != 1:
        raise FlowReportError(f"the timing report names {len(corners)} corners, not one")
    body = text[text.index(f"corner {corners[0]}"):].splitlines()[1:]

    slacks = {"max": [], "min": []}
    worst = {}
    kind = None
    for line in body:
        stripped = line.strip()
        group = re.fullmatch(r"(max|min)_delay/(setup|hold) group \S.*", stripped)
        endpoint = re.fullmatch(rf"(\S+) \(\S+\)\s+{NUMBER}\s+{NUMBER}\s+({NUMBER}) \((MET|VIOLATED)\)", stripped)
        summary = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", stripped)
        if not stripped or stripped.startswith("---") or re.fullmatch(r"(Required|Endpoint)\s.*", stripped):
            continue
        if group:
            kind = group.group(1)
        elif endpoint:
            if kind is None:
                raise FlowReportError(f"endpoint outside a path group: {stripped[:80]}")
            slack = float(endpoint.group(2))
            if (slack < 0) != (endpoint.group(3) == "VIOLATED"):
                raise FlowReportError(f"slack and verdict disagree: {stripped[:80]}")
            slacks[kind].append(slack)
        elif summary:
            if summary.group(1) in worst:
                raise FlowReportError(f"worst slack {summary.group(1)} is given twice")
            worst[summary.group(1)] = float(summary.group(2))
        else:
            raise FlowReportError(f"timing report line is not understood: {stripped[:80]}")

    for kind, name in (("max", "setup"), ("min", "hold")):
        if not slacks[kind]:
            raise FlowReportError(f"the timing report has no {name} paths")
        if kind not in worst:
            raise FlowReportError(f"the timing report has no worst {name} slack")
        if abs(min(slacks[kind]) - worst[kind]) > 1e-3:
            raise FlowReportError(
                f"worst {name} slack {worst[kind]} ns differs from its paths' least {min(slacks[kind])} ns")
    return CornerTiming(corners[0], worst["max"], worst["min"], len(slacks["max"]) + len(slacks["min"]))


def cell_usage(report_text):
    """Logic cells and their area from the final report's cell type table, without fill and taps."""
    lines = report_text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise FlowReportError("the final report has no cell type table")
    rows = {}
    for line in lines[starts[-1] + 1:]:
        row = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not row:
            raise FlowReportError(f"the cell type table ends before its total: {line.strip()[:80]}")
        rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
        if row.group(1) == "Total":
            break
    if "Total" not in rows:
        raise FlowReportError("the cell type table ends before its total")
    total_count, total_area = rows.pop("Total")
    if sum(count for count, _ in rows.values()) != total_count:
        raise FlowReportError("the cell type counts do not add up to their total")
    if abs(sum(area for _, area in rows.values()) - total_area) > 0.01 * len(rows) + 0.01:
        raise FlowReportError("the cell type areas do not add up to their total")
    logic = {name: value for name, value in rows.items() if name not in PHYSICAL_CELLS}
    if not logic:
        raise FlowReportError("the cell type table holds no logic cells")
    return CellUsage(sum(count for count, _ in logic.values()), sum(area for _, area in logic.values()))


def die_area_um2(def_text):
    """Die area from the final DEF."""
    units = re.findall(r"^UNITS DISTANCE MICRONS (\d+) ;", def_text, flags=re.MULTILINE)
    dies = re.findall(rf"^DIEAREA \( ({NUMBER}) ({NUMBER}) \) \( ({NUMBER}) ({NUMBER}) \) ;", def_text,
                      flags=re.MULTILINE)
    if len(units) != 1 or len(dies) != 1:
        raise FlowReportError("the DEF needs exactly one UNITS line and one rectangular DIEAREA")
    scale = int(units[0])
    x0, y0, x1, y1 = (float(value) / scale for value in dies[0])
    area = (x1 - x0) * (y1 - y0)
    if area <= 0:
        raise FlowReportError(f"the DEF's die area is {area} um2")
    return area


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def flow_figures(work):
    """Every figure of the flow bench from the reports under the flow's WORK_HOME."""
    work = Path(work)
    results = work / "results" / STAGE
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE

    route_log = read_report(logs / "5_2_route.log")
    routing = routing_violations(read_report(reports / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    layout = drc_items(read_report(reports / "6_drc.lyrdb"))
    figures = {
        "routing_violations": routing,
        "antenna_violations": antenna,
        "drc_violations": layout,
        "violations": routing + antenna + layout,
    }

    for corner in CORNERS:
        timing = corner_timing(read_report(reports / f"timing_{corner}.rpt"))
        if timing.corner != corner:
            raise FlowReportError(f"timing_{corner}.rpt holds the {timing.corner} corner")
        figures[f"setup_slack_{corner}_ns"] = f"{timing.setup_slack_ns:.4f}"
        figures[f"hold_slack_{corner}_ns"] = f"{timing.hold_slack_ns:.4f}"

    usage = cell_usage(read_report(logs / "6_report.log"))
    figures["cells"] = usage.cells
    figures["cell_area_um2"] = f"{usage.area_um2:.0f}"
    figures["die_area_um2"] = f"{die_area_um2(read_report(results / '6_final.def')):.0f}"
    return figures
