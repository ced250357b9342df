"""Lock figures of a swap deck"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.closed_loop import phase_edges, plot, print_figures  # noqa: E402
from benches.preset import RATIO  # noqa: E402
from measure.edges import EdgeError, crossings  # noqa: E402
from measure.lock import LockError, lock_figures, window_mean  # noqa: E402
from measure.netlist import NetlistError, count_files  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

BLOCKS = ("ref_buf", "pfd", "cp", "bias", "lpf")


def transistor_count(netlist, blocks):
    return sum(count_files([netlist], block) for block in blocks)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", default="swap_detector.txt", help="wrdata table that the deck wrote")
    parser.add_argument("--blocks", default=",".join(BLOCKS), help="transistor cells of the deck")
    options = parser.parse_args()
    blocks = options.blocks.split(",")

    try:
        where = spice.corner()
        folder = where.folder
        count = transistor_count(where.netlist, blocks)
        spice.log(f"{count} transistors in {', '.join(blocks)}")

        # read edges and the oscillator's phase
        wave = read_wrdata(folder / options.data, require=("clk_ref", "fb", "excess", "vtune"))
        half = where.vdd / 2
        ref = crossings(wave.time, wave["clk_ref"], half, "rising", min_edges=30)
        fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=30)
        oscillator = phase_edges(wave.time, wave["excess"])
        spice.log(f"{len(ref)} ref, {len(fb)} fb and {len(oscillator)} oscillator edges")

        # judge lock from the first comparison
        figures, errors = lock_figures(ref, fb, oscillator, 0.0, ratio=RATIO)
        if "settle_us" not in figures:
            spice.log("the phase error never settled inside the window")

        seconds = spice.analysis_seconds((folder / "run.log").read_text())
        simulated_us = wave.time[-1] * 1e6
        vtune_final = window_mean(wave.time, wave["vtune"], ref)

        plot(folder / "lock_transient.png", wave.time, wave["vtune"], errors.fb_s, errors.error_ps,
             f"{folder.parent.name} at {where.name}, schematic")
    except (spice.SpiceError, WaveformError, EdgeError, LockError, NetlistError, OSError) as error:
        spice.fail(str(error))

    print_figures(figures, vtune_final, transistors=(count, "{:d}"), cpu_s=(seconds, "{:.0f}"),
                  cpu_s_per_us=(seconds / simulated_us, "{:.0f}"))


if __name__ == "__main__":
    main()
