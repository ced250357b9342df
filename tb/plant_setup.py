"""Plant parameter sets of the logic bench"""

from dataclasses import replace
from pathlib import Path

import numpy as np

from clock_figures import edge_figures as clock_edge_figures
from model.plant import PHASES, load

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"

# tap used by band search, and the band step at cap high near 1.6 GHz
MID_TAP = 3
LARGEST_STEP = 1.011


def base_params():
    """The plant at the typical corner."""
    return load(CASES / "plant_nominal.toml")


def named_params(name):
    """One of the model's parameter sets, by the name after plant_."""
    return load(CASES / f"plant_{name}.toml")


def tap_frequency(params, band, tap):
    """Oscillator frequency of BAND with the control at preset tap TAP."""
    return float(np.interp(params.preset_taps_v[tap], params.band_v, params.band_hz[band]))


def band_frequency(params, band):
    """Oscillator frequency of BAND at the tap that band search uses."""
    return tap_frequency(params, band, MID_TAP)


def largest_step_params(params=None):
    """The band table respaced so that each step is the largest corner step, band 8 in place."""
    params = params or base_params()
    step = band_frequency(params, 7) / band_frequency(params, 8)
    scale = LARGEST_STEP / step
    rows = tuple(tuple(f * scale ** (8 - band) for f in row) for band, row in enumerate(params.band_hz))
    return replace(params, band_hz=rows)


def with_target(params, target_hz):
    """The reference that puts the loop's target at TARGET_HZ."""
    return replace(params, f_ref_hz=target_hz / params.ratio)


def with_edge_errors(params, spacing_s, late270_s):
    """Phase 180 late by SPACING_S and phase 270 late by LATE270_S, both edges of each."""
    rise = list(params.rise_error_s)
    fall = list(params.fall_error_s)
    for index, shift in ((2, spacing_s), (3, late270_s)):
        rise[index] += shift
        fall[index] += shift
    return replace(params, rise_error_s=tuple(rise), fall_error_s=tuple(fall))


def with_comparator_offset(params, offset_v):
    return replace(params, comparator_offset_v=offset_v)


def edge_figures(plant, codes):
    """Clock figures of the plant's outputs at the trim CODES."""
    edges = plant.edges(codes)
    rises = [edges[phase][0] for phase in PHASES]
    falls = [edges[phase][1] for phase in PHASES]
    return clock_edge_figures(rises, falls, plant.params.output_period_s)
