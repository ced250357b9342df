"""Run time of the loop deck with and without the idle blocks"""

import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import closed_loop, cosim, loop_core, preset, spice  # noqa: E402
from measure.edges import EdgeError  # noqa: E402
from measure.netlist import NetlistError, count_files  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError  # noqa: E402

STOP_S = 200e-9
STATISTICS = {
    "cpu_s": "Transient analysis time",
    "load_s": "Transient load time",
    "points": "Transient timepoints",
    "iterations": "Transient iterations",
    "equations": "Circuit Equations",
}


class ProfileError(ValueError):
    pass


def statistics(log_text):
    """The transient's CPU time, load time, time points, iterations and equations from 'rusage all'."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"^\s*{re.escape(label)}\s*=\s*(\S+)\s*$", log_text, re.MULTILINE)
        if not values:
            raise ProfileError(f"the log holds no '{label}'")
        try:
            found[key] = float(values[-1])
        except ValueError as error:
            raise ProfileError(f"'{label}' is not a number: {values[-1]!r}") from error
        if not math.isfinite(found[key]):
            raise ProfileError(f"'{label}' is not finite: {values[-1]!r}")
    if found["cpu_s"] <= 0 or found["points"] <= 0 or found["iterations"] <= 0:
        raise ProfileError("the transient took no time, points or iterations")
    return found


def share(deck_s, core_s):
    """What the idle blocks add to the core's time, as a fraction of it."""
    if core_s <= 0 or deck_s <= 0:
        raise ProfileError("a run time is not positive")
    return deck_s / core_s - 1


def profiled(lines):
    """The deck with ngspice's full run statistics in place of its short list."""
    changed = [("rusage all" if line.startswith("rusage") else line) for line in lines]
    if "rusage all" not in changed:
        raise ProfileError("the deck has no rusage line")
    return changed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stop-ns", type=float, default=STOP_S * 1e9, help="length of each run")
    options = parser.parse_args()
    stop_s = options.stop_ns * 1e-9

    started = time.time()
    try:
        where = spice.corner()

        # find the start point and reference timing as the loop bench does
        start = preset.start_point(where)
        vvp = cosim.compile_logic(where.folder)
        wave, fb_edges = closed_loop.probe(where, start, vvp)
        delay, go, _ = closed_loop.reference_timing(wave, fb_edges, where.vdd)
        level_v = start.level_v
        spice.log(f"band {start.band}, start code {start.code} ({level_v:.4f} V), "
                  f"reference starts at {delay * 1e9:.3f} ns")

        # build both decks
        # The core deck releases preset from a source at the logic's go time, one clock edge early.
        saved = ["v(clk_ref)", "v(fb)", "v(xpll.vtune)"]
        decks = {
            "whole": profiled(closed_loop.deck(where, start, vvp, delay, go, stop_s, "whole.txt", saved)),
            "core": profiled(loop_core.deck(where, start.band, start.code, level_v, delay, go, stop_s, "core.txt",
                                            saved)),
        }
        core_lines = loop_core.core(start.band, start.code)
        (where.folder / "core_blocks.sp").write_text("\n".join(core_lines) + "\n")
        counts = {
            "whole": closed_loop.transistors(where),
            "core": count_files([where.netlist, ROOT / "circuits" / "coil.sp", where.folder / "core_blocks.sp"],
                                loop_core.CORE),
        }

        # run them side by side, one thread each, so that both see the same machine
        spice.log(f"running {len(decks)} decks of {stop_s * 1e9:.0f} ns side by side")
        with ThreadPoolExecutor(max_workers=len(decks)) as pool:
            jobs = {name: pool.submit(spice.run, lines, f"profile_{name}", where.folder, 3 * 3600)
                    for name, lines in decks.items()}
            found = {name: statistics(job.result()) for name, job in jobs.items()}
        for name, figures in found.items():
            spice.log(f"{name}: {counts[name]} transistors, {figures['equations']:.0f} equations, "
                      f"{figures['points']:.0f} points, {figures['iterations']:.0f} iterations, "
                      f"{figures['cpu_s']:.1f} s")
        added = share(found["whole"]["cpu_s"], found["core"]["cpu_s"])
    except (spice.SpiceError, ProfileError, WaveformError, EdgeError, TuningError, NetlistError) as error:
        spice.fail(str(error))

    for name, figures in found.items():
        spice.figure(f"{name}_transistors", counts[name], "{:d}")
        spice.figure(f"{name}_equations", figures["equations"], "{:.0f}")
        spice.figure(f"{name}_points", figures["points"], "{:.0f}")
        spice.figure(f"{name}_iterations", figures["iterations"], "{:.0f}")
        spice.figure(f"{name}_cpu_s", figures["cpu_s"], "{:.1f}")
        spice.figure(f"{name}_load_s", figures["load_s"], "{:.1f}")
    spice.figure("idle_blocks_pct", 100 * added, "{:.1f}")
    spice.figure("runtime_s", time.time() - started, "{:.0f}")


if __name__ == "__main__":
    main()
