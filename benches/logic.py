"""Logic bench: Icarus reset test, then the cocotb cases around the loop model"""

import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SOURCES = tuple(ROOT / "rtl" / name for name in (
    "pll_logic_pkg.sv", "acquire.sv", "frequency_counter.sv", "band_search.sv", "start_select.sv",
    "monitor_converter.sv", "phase_trim.sv", "registers.sv", "sequencer.sv", "pll_logic.sv"))
RESET_TEST = ROOT / "tb" / "reset_tb.sv"
HARNESS = ROOT / "tb" / "logic_harness.sv"
CASE_FILES = tuple(ROOT / "tb" / name for name in (
    "logic_cases.py", "harness.py", "plant_setup.py", "clock_figures.py"))
PARAMETER_SETS = tuple(ROOT / "tests" / "cases" / f"plant_{name}.toml"
                       for name in ("nominal", "above", "below", "offset", "skew"))
CASES = ("cold_start_1560", "cold_start_1600", "cold_start_1640", "band_edge", "band_neighbour", "band_midway",
         "above_band_0", "below_band_15", "residue_fast_end", "residue_slow_end", "far_tap", "relock",
         "trim_mismatch", "trim_saturates", "bad_register_write")
SEED = 1


class BenchError(RuntimeError):
    pass


def reset_unknowns(text):
    """Unknown output bits from the reset test's log, which must state them exactly once."""
    found = re.findall(r"^reset_unknowns = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"the reset test printed reset_unknowns {len(found)} times")
    if not found[0].isdigit():
        raise BenchError(f"the reset test printed reset_unknowns = {found[0]}")
    return int(found[0])


def case_results(path, expected):
    """Pass or fail of each expected case from cocotb's results file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise BenchError(f"results file {path} is garbled: {error}") from error
    results = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"a test case in {path} has no name")
        failed = any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
        results[name] = not failed
    missing = [name for name in expected if name not in results]
    if missing:
        raise BenchError("cases without a result: " + ", ".join(missing))
    return {name: results[name] for name in expected}


def check_inputs():
    """Fail before simulating when a tool, package or source is missing."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for source in SOURCES + (RESET_TEST, HARNESS) + CASE_FILES + PARAMETER_SETS:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from error
    sys.path.insert(0, str(ROOT))
    try:
        import model.plant  # noqa: F401
    except ImportError as error:
        raise BenchError(f"the loop model's plant cannot be imported: {error}") from error


def run_reset_test(folder, sources=SOURCES):
    """Unknown output bits in the reset test of the RTL in SOURCES."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "reset_tb", "-o", "reset.vvp", str(RESET_TEST), *map(str, sources)],
        cwd=folder, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError("iverilog failed on the reset test:\n" + compiled.stdout + compiled.stderr)
    run = subprocess.run(["vvp", "-n", "reset.vvp"], cwd=folder, capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError("vvp failed on the reset test:\n" + run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if not line.startswith("reset_unknowns"):
            print(f"  {line}")
    return reset_unknowns(run.stdout)


def log_tail(path, lines=15):
    path = Path(path)
    if not path.is_file():
        return f"(no log at {path})"
    return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])


def run_cases(folder):
    from cocotb_tools.runner import get_runner

    build = folder / "build"
    build_log = folder / "build.log"
    log = folder / "cases.log"
    sys.path[:0] = [str(ROOT / "tb"), str(ROOT)]
    runner = get_runner("icarus")
    try:
        runner.build(sources=[*SOURCES, HARNESS], hdl_toplevel="logic_harness", build_dir=build,
                     build_args=["-g2012"], timescale=("1ps", "1fs"), always=True, log_file=build_log)
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb build failed: {error}\n{log_tail(build_log)}") from error
    try:
        results = runner.test(test_module="logic_cases", hdl_toplevel="logic_harness", build_dir=build,
                              test_dir=folder, testcase=list(CASES), seed=SEED, log_file=log)
    except (RuntimeError, SystemExit, subprocess.CalledProcessError) as error:
        raise BenchError(f"the cocotb run failed: {error}\n{log_tail(log)}") from error
    return case_results(results, CASES)


def main():
    started = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    try:
        check_inputs()
        print("reset test in Icarus", flush=True)
        unknowns = run_reset_test(folder / "reset")
        print(f"reset test: {unknowns} unknown output bits after {time.time() - started:.1f} s", flush=True)

        print(f"{len(CASES)} cases around the loop model in cocotb, log in {folder / 'cases' / 'cases.log'}",
              flush=True)
        results = run_cases(folder / "cases")
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    for name, passed in results.items():
        print(f"  {name:20s} {'pass' if passed else 'FAIL'}")
    misses = [name for name, passed in results.items() if not passed]
    if misses:
        print("failed cases: " + ", ".join(misses))
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {len(misses)}")
    print(f"runtime_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
