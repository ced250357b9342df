"""Logic flow bench: OpenROAD on sky130hd, violations, slack and area"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_reports import (  # noqa: E402
    FlowReportError,
    antenna_violations,
    cell_usage,
    corner_timing,
    die_area_um2,
    drc_items,
    routing_violations,
)

SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "pll_logic" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "pll_logic" / "base"
LOGS = WORK / "logs" / "sky130hd" / "pll_logic" / "base"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def figures():
    """Every figure of the bench from the reports of the last run."""
    route_log = read(LOGS / "5_2_route.log")
    routing = routing_violations(read(REPORTS / "5_route_drc.rpt"), route_log)
    antenna = antenna_violations(route_log)
    layout = drc_items(read(REPORTS / "6_drc.lyrdb"))
    timing = {corner: corner_timing(read(REPORTS / f"timing_{corner}.rpt")) for corner in ("slow", "fast")}
    for corner, result in timing.items():
        if result.corner != corner:
            raise FlowReportError(f"timing_{corner}.rpt holds the {result.corner} corner")
    usage = cell_usage(read(LOGS / "6_report.log"))
    die = die_area_um2(read(RESULTS / "6_final.def"))

    values = {
        "routing_violations": routing,
        "antenna_violations": antenna,
        "drc_violations": layout,
        "violations": routing + antenna + layout,
    }
    for corner, result in timing.items():
        values[f"setup_slack_{corner}_ns"] = f"{result.setup_slack_ns:.4f}"
        values[f"hold_slack_{corner}_ns"] = f"{result.hold_slack_ns:.4f}"
    values["cells"] = usage.cells
    values["cell_area_um2"] = f"{usage.area_um2:.0f}"
    values["die_area_um2"] = f"{die:.0f}"
    return values


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "flow.log"
    print(f"running {SCRIPT.relative_to(ROOT)}, its log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        run = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    for line in read(log_path).splitlines():
        if line.startswith("flow: "):
            print(f"  {line}")
    if run.returncode != 0:
        tail = "\n".join(read(log_path).splitlines()[-20:])
        print(f"flow bench failed: {SCRIPT.name} exited with {run.returncode}\n{tail}", file=sys.stderr)
        return 1

    try:
        values = figures()
    except FlowReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    print(f"runtime_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
