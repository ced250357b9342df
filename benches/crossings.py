"""Block benches at the range crossings"""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/pll.toml"
WORK = Path("build/crossings")
SCRATCH = WORK / "crossings.toml"
RESULTS = WORK / "results.json"
TABLE = Path("doc/crossings.md")
CORES = 3

# Crossings of the specification's ranges
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.71, "temp": -40},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.71, "temp": 125},
    {"name": "ss_passives_low", "process": "ss", "vdd": 1.71, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_passives_high", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "high"},
]

# Shortest bench of each block, longest runs first
BENCHES = [
    ("vco", "vco"),
    ("qdiv_dac", "qdiv"),
    ("comp", "comp"),
    ("monitor", "monitor"),
    ("div2_sense", "cml_div2"),
    ("div2", "cml_div2"),
    ("qdiv", "qdiv"),
    ("pfd", "pfd"),
    ("cp", "cp"),
    ("tspc_div8", "tspc_div8"),
    ("ladder", "ladder"),
    ("comp_decide", "comp"),
    ("ref_buf", "ref_buf"),
    ("bias", "bias"),
]

# ngspice may follow a measure with its window (from=, at=, targ=), but never with a unit, so
# 'Stack = 0 bytes.' from its resource report is not a figure
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+\w+=.*)?\s*$")
LOGS = ("run.log", "post.log", "command.log")
FIGURE_ECHO = re.compile(r"[A-Za-z_]\w*=\S+")
TROUBLE = re.compile(r"error|fail|timestep too small|abort|time-out|timed out|found nothing|not measured", re.IGNORECASE)
CELL_FIGURES = {"area_um2", "width_um", "height_um"}


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    unit: str = ""


@dataclass
class Figures:
    values: dict = field(default_factory=dict)
    garbled: dict = field(default_factory=dict)


def log(message):
    print(f"[{datetime.datetime.now():%H:%M:%S}] {message}", flush=True)


def load_rows(path):
    """Every [[spec]] row of a configuration and the files it includes."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    rows = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        rows += load_rows(ROOT / name if not Path(name).is_absolute() else name)
    for spec in data.get("spec", []):
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", "")))
    return rows


def load_may_fail(path):
    """Figures that a bench's search is allowed to leave unmeasured, as (bench, name)."""
    path = Path(path)
    data = tomllib.loads(path.read_text())
    names = set()
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        names |= load_may_fail(ROOT / name if not Path(name).is_absolute() else name)
    for bench in data.get("bench", []):
        names |= {(bench["name"], figure) for figure in bench.get("may_fail", [])}
    return names


def parse_figures(text, figures=None):
    """Collect 'name = number' lines. A line of that shape whose number does not parse is garbled."""
    figures = figures or Figures()
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        try:
            number = float(word)
        except ValueError:
            figures.garbled.setdefault(name, []).append(line.strip())
            continue
        if math.isnan(number) or math.isinf(number):
            figures.garbled.setdefault(name, []).append(line.strip())
            continue
        figures.values.setdefault(name, []).append(number)
    return figures


def margin(row, value):
    """Distance inside the limit, negative when the value misses it."""
    sides = []
    if row.minimum is not None:
        sides.append(value - row.minimum)
    if row.maximum is not None:
        sides.append(row.maximum - value)
    return min(sides) if sides else math.inf


def judge(row, figures, failure=None):
    """Worst value of a row's figure and whether it holds."""
    name = row.figure.split(".", 1)[1]
    if failure:
        return {"value": None, "status": "failed", "note": failure}
    if name in figures.garbled:
        return {"value": None, "status": "failed", "note": "garbled: " + figures.garbled[name][0]}
    values = figures.values.get(name)
    if not values:
        return {"value": None, "status": "failed", "note": "not printed"}
    worst = min(values, key=lambda value: margin(row, value))
    note = f"worst of {len(values)}" if len(values) > 1 else ""
    return {"value": worst, "status": "met" if margin(row, worst) >= 0 else "missed", "note": note}


def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        if row.minimum == row.maximum:
            return f"{row.minimum:g}{unit}"
        return f"{row.minimum:g} to {row.maximum:g}{unit}"
    if row.minimum is not None:
        return f"at least {row.minimum:g}{unit}"
    if row.maximum is not None:
        return f"at most {row.maximum:g}{unit}"
    return ""


def write_config():
    lines = [f'include = "{CONFIG}"', 'name = "crossings"', ""]
    for crossing in CROSSINGS:
        lines.append("[[corner]]")
        for key in ("name", "process", "vdd", "temp", "res", "cap"):
            if key in crossing:
                value = crossing[key]
                lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
        lines.append("")
    WORK.mkdir(parents=True, exist_ok=True)
    SCRATCH.write_text("\n".join(lines))
    check = subprocess.run(["signoff", "validate", str(SCRATCH)], capture_output=True, text=True)
    if check.returncode != 0:
        sys.exit(f"signoff does not accept {SCRATCH}:\n{check.stdout}{check.stderr}")


def run_case(bench, crossing):
    """One bench at one crossing through signoff sim."""
    out = WORK / "runs" / bench / crossing
    command = ["signoff", "sim", str(SCRATCH), bench, "--corner", crossing, "-j", "1", "--out", str(out)]
    log(f"start {bench} at {crossing}")
    started = datetime.datetime.now()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = (datetime.datetime.now() - started).total_seconds()
    (WORK / "logs").mkdir(parents=True, exist_ok=True)
    (WORK / "logs" / f"{bench}.{crossing}.log").write_text(done.stdout + done.stderr)
    result = collect(bench, crossing, done.returncode, round(seconds, 1))
    log(f"end {bench} at {crossing} after {seconds:.0f} s" + (f", {result['failure']}" if result["failure"] else ""))
    return result


def collect(bench, crossing, returncode, seconds):
    """Figures that a case printed, and why it failed if it did."""
    figures = Figures()
    for name in LOGS:
        for path in sorted((WORK / "runs" / bench / crossing / "spec" / bench).rglob(name)):
            parse_figures(path.read_text(errors="replace"), figures)
    sim_log = WORK / "logs" / f"{bench}.{crossing}.log"
    text = sim_log.read_text(errors="replace") if sim_log.is_file() else ""
    failure = run_failure(returncode, text)
    if not failure and not figures.values:
        failure = "no figures printed"
    return {"bench": bench, "crossing": crossing, "seconds": seconds, "returncode": returncode,
            "failure": failure, "values": figures.values, "garbled": figures.garbled}


def run_failure(returncode, text):
    """signoff sim also exits 1 when a row is merely missed, which is not a failed run."""
    if returncode == 0:
        return None
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    trouble = trouble_lines(text)
    missed_only = rows and all(", met" in line or ", missed" in line for line in rows)
    if missed_only and not trouble:
        return None
    return f"signoff sim exit {returncode}: " + (trouble[0] if trouble else last_line(text))


def trouble_lines(text):
    """Lines that report a broken run, read without the figures that signoff echoes."""
    found = []
    for line in text.splitlines():
        words = FIGURE_ECHO.sub("", line)
        if TROUBLE.search(words):
            found.append(line.strip()[:200])
    return found


def last_line(text):
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip()[:200] if lines else "no output"


def table_rows(results, rows, may_fail=frozenset()):
    """Rows of the table, one for each judged row, failed bench and garbled figure."""
    by_bench = {}
    for row in rows:
        if row.figure.split(".", 1)[1] in CELL_FIGURES:
            continue
        by_bench.setdefault(row.figure.split(".", 1)[0], []).append(row)
    blocks = dict(BENCHES)
    lines = []
    for result in results:
        bench, crossing = result["bench"], result["crossing"]
        figures = Figures(result["values"], result["garbled"])
        judged = by_bench.get(bench, [])
        if result["failure"] and not judged:
            lines.append((blocks[bench], bench, crossing, "", None, "", "failed", result["failure"]))
        for row in judged:
            verdict = judge(row, figures, result["failure"])
            lines.append((blocks[bench], bench, crossing, row.figure.split(".", 1)[1], verdict["value"],
                          limit_text(row), verdict["status"], verdict["note"]))
        names = {row.figure.split(".", 1)[1] for row in judged}
        for name, garbled in figures.garbled.items():
            if name not in names and not result["failure"] and (bench, name) not in may_fail:
                lines.append((blocks[bench], bench, crossing, name, None, "", "failed", "garbled: " + garbled[0]))
    return lines


def short(note):
    """Keep a failure note to its first clause for the table."""
    return note.split("; see ")[0][:160]


def spread_text(values):
    if min(values) == max(values):
        return number_text(values[0])
    return f"{number_text(min(values))} to {number_text(max(values))}"


def number_text(value):
    return "" if value is None else f"{value:.5g}"


def write_table(results, rows, stamp):
    lines = table_rows(results, rows, load_may_fail(CONFIG))
    crossing_names = [crossing["name"] for crossing in CROSSINGS]
    out = ["# Block benches at the crossings", ""]
    out += [
        "This file is generated by benches/crossings.py (`make crossings`). Do not edit it by hand.",
        "",
        f"{run_text(stamp)}, one ngspice thread a bench, {CORES} benches at once{reread(stamp)}. "
        "Every block is simulated from its schematic "
        "except qdiv, which is simulated from its extracted layout (build/layout/qdiv.spice, from `make layout`).",
        "",
        "Each block's shortest bench of signoff/pll.toml ran once at each crossing below, through "
        "`signoff sim` on a scratch configuration that adds the crossings as corners. Every figure is "
        "compared with the limit of its row in signoff/pll.toml and the locked limits that it includes, "
        "whatever corners the row names. This is a table for the designer and gates nothing. "
        "A row whose bench failed, whose figure was not printed or whose line did not parse is failed. "
        "Bench comp runs the ten mismatch samples of its rows, and every other bench runs once without mismatch.",
        "",
        "The oscillator's shortest bench is vco (about 6 minutes a crossing). The loop-level benches "
        "(loop, hold, trim, noise, model, settle, spur, profile, loop_ac, behav_loop and logic) are left out, "
        "because they run several blocks together and the longest take 20 to 70 minutes a corner. vco_drift is "
        "left out too, because it sweeps temperature itself at its corner's process and supply.",
        "",
        "| Crossing | Devices | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for crossing in CROSSINGS:
        passives = crossing.get("res", "typical")
        out.append(f"| {crossing['name']} | {crossing['process']} | {crossing['vdd']} V | {crossing['temp']} C | {passives} |")
    met = sum(1 for line in lines if line[6] == "met")
    missed = sum(1 for line in lines if line[6] == "missed")
    failed = sum(1 for line in lines if line[6] == "failed")
    open_lines = [line for line in lines if line[6] != "met"]
    out += ["", "## Missed and failed", "",
            f"{met} rows met, {missed} missed and {failed} failed. Causes and proposed mends are kept in the "
            "section Crossings of each block's design note, and signoff/pending lists the open cases.", "",
            "| Block | Bench | Crossing | Figure | Value | Limit | Status | Note |",
            "|---|---|---|---|---|---|---|---|"]
    for block, bench, crossing, figure, value, limit, status, note in open_lines:
        out.append(f"| {block} | {bench} | {crossing} | {figure} | {number_text(value)} | {limit} | {status} | {short(note)} |")
    out += ["", "## Rows", "",
            "| Block | Bench | Crossing | Figure | Value | Limit | Status | Note |",
            "|---|---|---|---|---|---|---|---|"]
    for block, bench, crossing, figure, value, limit, status, note in lines:
        out.append(f"| {block} | {bench} | {crossing} | {figure} | {number_text(value)} | {limit} | {status} | {short(note)} |")

    # Figures without a row
    judged = {tuple(row.figure.split(".", 1)) for row in rows}
    found = {}
    for result in results:
        for name, values in result["values"].items():
            if (result["bench"], name) in judged:
                continue
            found.setdefault((result["bench"], name), {})[result["crossing"]] = values
    out += ["", "## Figures without a row", "",
            "Every other figure that the benches printed, with the smallest and largest value where a bench "
            "printed several (the samples of bench comp, the steps of a search).", "",
            "| Bench | Figure | " + " | ".join(crossing_names) + " |",
            "|---|---|" + "---|" * len(crossing_names)]
    for (bench, name), by_crossing in found.items():
        cells = [spread_text(by_crossing[c]) if c in by_crossing else "" for c in crossing_names]
        out.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")

    # Run times
    out += ["", "## Run time", "",
            "Wall time of each `signoff sim` call in seconds, one ngspice thread, with up to "
            f"{CORES} calls sharing the machine.", "",
            "| Bench | " + " | ".join(crossing_names) + " |",
            "|---|" + "---|" * len(crossing_names)]
    for bench, _ in BENCHES:
        times = {result["crossing"]: result["seconds"] for result in results if result["bench"] == bench}
        if times:
            out.append(f"| {bench} | " + " | ".join(f"{times[c]:.0f}" if c in times else "" for c in crossing_names) + " |")
    TABLE.write_text("\n".join(out) + "\n")
    log(f"wrote {TABLE}: {met} met, {missed} missed, {failed} failed")


def run_text(stamp):
    own = f"started on {stamp['date']} at commit {stamp['commit']}{stamp['dirty']}"
    kept = stamp.get("kept")
    if not kept:
        return "The run that made it " + own
    return (f"The runs of {' and '.join(stamp['rerun'])} {own}, and the others are kept from the run that "
            f"started on {kept['date']} at commit {kept['commit']}{kept['dirty']}")


def reread(stamp):
    if not stamp.get("reparsed"):
        return ""
    return f". The logs were read again at commit {stamp['reparsed']} with this generator as it stands there"


def stored_returncode(result):
    if "returncode" in result:
        return result["returncode"]
    match = re.match(r"signoff sim exit (\d+)", result.get("failure") or "")
    return int(match.group(1)) if match else 0


def stamp_now():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True).stdout
    return {"date": f"{datetime.datetime.now():%d %B %Y %H:%M}", "commit": commit or "unknown",
            "dirty": " with uncommitted changes" if dirty.strip() else ""}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", help="run only these benches, keeping the other results")
    parser.add_argument("--crossing", action="append", help="run only these crossings, keeping the other results")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from the stored results")
    parser.add_argument("--reparse", action="store_true", help="read the stored runs again, then rewrite the table")
    options = parser.parse_args()

    # Run from the project's root
    os.chdir(ROOT)
    rows = load_rows(CONFIG)

    # Keep the results of the cases not rerun
    stored = json.loads(RESULTS.read_text()) if RESULTS.is_file() else {"stamp": None, "results": []}
    if options.table_only or options.reparse:
        if not stored["results"]:
            sys.exit(f"no stored results in {RESULTS}")
        if options.reparse:
            stored["results"] = [collect(result["bench"], result["crossing"], stored_returncode(result), result["seconds"])
                                 for result in stored["results"]]
            stored["stamp"]["reparsed"] = stamp_now()["commit"]
            RESULTS.write_text(json.dumps(stored, indent=1))
        write_table(stored["results"], rows, stored["stamp"])
        return

    # Queue the cases
    benches = options.bench or [bench for bench, _ in BENCHES]
    crossings = options.crossing or [crossing["name"] for crossing in CROSSINGS]
    unknown = set(benches) - {bench for bench, _ in BENCHES} | set(crossings) - {c["name"] for c in CROSSINGS}
    if unknown:
        sys.exit("unknown bench or crossing: " + ", ".join(sorted(unknown)))
    cases = [(bench, crossing) for bench, _ in BENCHES if bench in benches for crossing in crossings]
    write_config()
    stamp = stamp_now()
    log(f"{len(cases)} cases on {CORES} cores, commit {stamp['commit']}{stamp['dirty']}")

    # Run them, at most CORES at once
    lock = threading.Lock()
    fresh = []

    def work(case):
        result = run_case(*case)
        with lock:
            fresh.append(result)

    with ThreadPoolExecutor(max_workers=CORES) as pool:
        list(pool.map(work, cases))

    # Merge with the stored results in table order
    done = {(result["bench"], result["crossing"]): result for result in stored["results"]}
    done.update({(result["bench"], result["crossing"]): result for result in fresh})
    order = [(bench, crossing["name"]) for bench, _ in BENCHES for crossing in CROSSINGS]
    results = [done[key] for key in order if key in done]
    if stored["stamp"] and len(fresh) < len(results):
        older = stored["stamp"].get("kept", stored["stamp"])
        stamp["kept"] = {key: older[key] for key in ("date", "commit", "dirty")}
        stamp["rerun"] = sorted({result["bench"] for result in fresh})
    RESULTS.write_text(json.dumps({"stamp": stamp, "results": results}, indent=1))
    write_table(results, rows, stamp)


if __name__ == "__main__":
    main()
