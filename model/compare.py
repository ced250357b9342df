"""Model against transistors on the phase-step response"""

from dataclasses import dataclass

import numpy as np

from model.linear import ModelError
from model.params import LoopParams
from model.response import run

SMALLEST_START_S = 100e-12


@dataclass
class Comparison:
    error_pct: float
    time_s: np.ndarray
    transistor_error_s: np.ndarray
    model_error_s: np.ndarray


def agreement_pct(transistor_error_s, model_error_s):
    """Largest difference of two phase-error records over the first transistor error, in %.

    Both records hold one error for each reference edge from the first
    comparison on, and the difference is taken edge by edge over the whole
    record. An RMS over the record would let a loop gain off by a factor of 2
    pass at about 12%, because the settled tail dilutes it; the peak reads
    about 35% there.
    """
    transistor = np.asarray(transistor_error_s, dtype=float)
    model = np.asarray(model_error_s, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise ModelError(f"records of shapes {transistor.shape} and {model.shape} do not match")
    if len(transistor) < 2:
        raise ModelError("at least two reference edges are needed")
    if not (np.isfinite(transistor).all() and np.isfinite(model).all()):
        raise ModelError("a record holds NaN or infinity")
    if abs(transistor[0]) < SMALLEST_START_S:
        raise ModelError(f"the first error ({transistor[0] * 1e12:.1f} ps) is too small to compare a step response")
    return float(100 * np.max(np.abs(transistor - model)) / abs(transistor[0]))


def compare(params: LoopParams, ref_s, transistor_error_s, start_v):
    """Run the model from the transistor loop's starting state and compare the two.

    ref_s holds the reference edges of the transistor's phase errors, one a
    cycle from the first comparison after release. The model starts with
    every filter node at start_v (the preset level) and fb at the first
    measured error. params must describe the transistor loop's own band and
    lock point.
    """
    ref = np.asarray(ref_s, dtype=float)
    transistor = np.asarray(transistor_error_s, dtype=float)
    if ref.shape != transistor.shape or len(ref) < 2:
        raise ModelError("ref_s and transistor_error_s must be equal records of two or more edges")
    steps = np.diff(ref) / params.period_s
    if np.any(np.abs(steps - 1) > 0.01):
        raise ModelError("the transistor record skips or repeats a reference cycle")
    result = run(params, start_v, float(transistor[0]), len(transistor))
    if len(result.error_s) != len(transistor):
        raise ModelError(f"the model gave {len(result.error_s)} phase errors for {len(transistor)} cycles")
    error = agreement_pct(transistor, result.error_s)
    return Comparison(error, ref, transistor, result.error_s)


def plot_model(axes, comparison, label="model"):
    """Add the model's phase error to the lower axes of the lock transient (us, ps)."""
    axes.plot(comparison.time_s * 1e6, comparison.model_error_s * 1e12, marker=".", markersize=3,
              linewidth=0.8, label=f"{label}, within {comparison.error_pct:.1f}% of the first error")
    axes.legend(fontsize=8, loc="upper right")
