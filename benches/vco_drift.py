"""Oscillator control drift over temperature in lock"""

import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import oscillator, spice  # noqa: E402
from measure.tuning import TuningError  # noqa: E402

COLD_C = -40.0
HOT_C = 125.0
TARGET_HZ = 1.6e9
CENTRE_V = 0.85
# Wider than the control window, so that a control voltage beyond it is still found
DRIFT_VOLTAGES = (0.15, 0.35, 0.60, 0.85, 1.10, 1.35, 1.55)


def chosen_band(where, temp_c, folder):
    """Band whose frequency at the centre voltage is nearest the target, as band search leaves it."""
    tuning = oscillator.simulate(where, voltages=(CENTRE_V,), folder=folder, temp_c=temp_c,
                                 name=f"search_{temp_c:+.0f}")
    at_centre = tuning.frequency_hz[:, 0]
    band = int(np.argmin(np.abs(at_centre - TARGET_HZ)))
    spice.log(f"{temp_c:+.0f} C: band {band} at {at_centre[band] / 1e9:.4f} GHz with {CENTRE_V} V")
    return band


def needed_vtune(where, band, temp_c, folder):
    """Control voltage that puts one band on the target at a temperature."""
    tuning = oscillator.simulate(where, bands=(band,), voltages=DRIFT_VOLTAGES, folder=folder, temp_c=temp_c,
                                 name=f"lock_{temp_c:+.0f}")
    row = tuning.table.table[0]
    if not row[0] <= TARGET_HZ <= row[-1]:
        raise TuningError(
            f"band {band} at {temp_c:+.0f} C spans {row[0] / 1e9:.4f} to {row[-1] / 1e9:.4f} GHz "
            f"from {DRIFT_VOLTAGES[0]} to {DRIFT_VOLTAGES[-1]} V, without {TARGET_HZ / 1e9} GHz"
        )
    vtune = float(np.interp(TARGET_HZ, row, tuning.table.voltages))
    spice.log(f"{temp_c:+.0f} C: band {band} needs {vtune:.4f} V")
    return vtune


def main():
    started = time.time()
    try:
        where = spice.corner()
        folder = where.folder

        # search cold, lock hot
        cold_band = chosen_band(where, COLD_C, folder)
        hot_vtune = needed_vtune(where, cold_band, HOT_C, folder)

        # search hot, lock cold
        hot_band = chosen_band(where, HOT_C, folder)
        cold_vtune = needed_vtune(where, hot_band, COLD_C, folder)
    except (spice.SpiceError, TuningError) as error:
        spice.fail(str(error))

    spice.figure("band_cold", cold_band, "{:d}")
    spice.figure("vtune_hot_v", hot_vtune, "{:.4f}")
    spice.figure("band_hot", hot_band, "{:d}")
    spice.figure("vtune_cold_v", cold_vtune, "{:.4f}")
    spice.figure("drift_vtune_min_v", min(hot_vtune, cold_vtune), "{:.4f}")
    spice.figure("drift_vtune_max_v", max(hot_vtune, cold_vtune), "{:.4f}")
    elapsed = time.time() - started
    spice.log(f"run time {elapsed:.0f} s")
    spice.figure("runtime_s", elapsed, "{:.0f}")


if __name__ == "__main__":
    main()
