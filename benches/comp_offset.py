"""Residual offset figures of the comparator bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.comparator import ComparatorError, offset, read_values  # noqa: E402
from measure.runlog import RunLogError, elapsed_s, log_path  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="ngspice log of the deck (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args()

    try:
        path = log_path(options.log, os.environ)
        print(f"comp_offset: reading {path}", flush=True)
        text = path.read_text(errors="replace")
        runtime = elapsed_s(text)
        result = offset(read_values(text))
    except (ComparatorError, RunLogError, OSError) as error:
        sys.exit(f"comp_offset: {error}")

    # print the figures
    print(f"vos_signed_mv = {result.vos_mv:.5f}")
    print(f"vos_mv = {abs(result.vos_mv):.5f}")
    print(f"vos1_mv = {result.vos1_mv:.4f}")
    print(f"ad = {result.gain:.4g}")
    print(f"gmp_r7 = {result.gmp_r7:.4f}")
    print(f"plate_to_gate = {result.plate_to_gate:.4f}")
    print(f"input_to_gate = {result.input_to_gate:.4f}")
    print(f"gate_step_mv = {result.gate_step_mv:.5f}")
    print(f"dv_gate_mv = {result.dv_gate_mv:.5f}")
    print(f"input_to_split = {result.input_to_split:.4f}")
    print(f"growth = {result.growth:.4f}")
    print(f"residue_mv = {result.residue_mv:.5f}")
    print(f"latch_step_mv = {result.latch_step_mv:.5f}")
    print(f"dv_split_mv = {result.dv_split_mv:.5f}")
    print(f"dv_mv = {result.dv_mv:.5f}")
    print(f"formula_mv = {result.formula_mv:.5f}")
    print(f"formula_error_mv = {result.formula_error_mv:.5f}")
    print(f"runtime_s = {runtime:.1f}")

if __name__ == "__main__":
    main()
