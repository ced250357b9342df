"""Logic flow bench"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.flow_reports import FlowReportError, flow_figures  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / "flow.log"

    # Run the script, its steps echoed
    print(f"running {SCRIPT.relative_to(ROOT)}, its log in {log_path}", flush=True)
    with open(log_path, "w") as log:
        run = subprocess.run(["bash", str(SCRIPT)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    lines = log_path.read_text(errors="replace").splitlines()
    for line in lines:
        if line.startswith("flow: "):
            print(f"  {line}")
    if run.returncode != 0:
        tail = "\n".join(lines[-20:])
        print(f"flow bench failed: {SCRIPT.name} exited with {run.returncode}\n{tail}", file=sys.stderr)
        return 1

    # Parse the flow's reports
    try:
        figures = flow_figures(WORK)
    except FlowReportError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"runtime_s = {time.time() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
