"""Phase-step response and lock from preset"""

from dataclasses import dataclass

import numpy as np

from measure.lock import LockError, phase_errors
from model.linear import ModelError
from model.params import LoopParams
from model.transient import Engine, Filter, LinearOscillator, Pump

SETTLE_WINDOW_S = 10e-12
FINAL_CYCLES = 20


@dataclass
class Run:
    ref_s: np.ndarray
    fb_s: np.ndarray
    release_s: float
    edge_s: np.ndarray
    error_s: np.ndarray
    slips: int


@dataclass
class LockCase:
    offset: float
    first_edge_s: float
    settle_s: float | None
    final_error_s: float
    slips: int


def engine(params: LoopParams, preset_ohm=None):
    p = params
    filter_ = Filter(p.r2_ohm, p.c1_f, p.c2_f, p.r3_ohm, p.c3_total_f)
    preset = None if preset_ohm is None else Filter(p.r2_ohm, p.c1_f, p.c2_f, p.r3_ohm, p.c3_total_f, preset_ohm)
    pump = Pump(p.i_up_a, p.i_dn_a, p.reset_s, p.pump_error_s, p.pump_charge_c)
    oscillator = LinearOscillator(p.f_out_hz, p.kvco_hz_v, p.lock_v)
    return Engine(filter_, preset, oscillator, pump, p.ratio, p.period_s, p.divider_delay_s)


def run(params, vtune_v, first_edge_s, cycles, preset_v=None, hold_cycles=0, preset_ohm=None, start_v=None):
    """Release the loop at a reference edge and run it for `cycles` cycles.

    Every filter node starts at start_v (default vtune_v) half a period
    before reference edge 0, with fb's first edge at first_edge_s. With
    preset_v, vcp is first held there through preset_ohm for hold_cycles
    cycles, so C1 follows through R2 as it does in the logic's START state.
    The phase error at each reference edge pairs the edge with the nearest fb
    edge, as the loop bench does. A slip is an edge that the detector loses
    because its flop is still set from the edge before.
    """
    if cycles < 1 or hold_cycles < 0:
        raise ModelError("cycles must be at least 1 and hold_cycles not negative")
    if hold_cycles and preset_v is None:
        raise ModelError("a preset hold needs preset_v")
    loop = engine(params, preset_ohm)
    level = vtune_v if start_v is None else start_v
    loop.start(np.full(3, level), first_edge_s)
    fb = []
    for _ in range(hold_cycles):
        fb += loop.run_cycle(preset_v=preset_v).fb_edges
    release = loop.cycle * params.period_s
    lost = loop.lost_edges
    for _ in range(cycles):
        fb += loop.run_cycle().fb_edges
    slips = loop.lost_edges - lost

    ref = np.arange(loop.cycle) * params.period_s
    fb = np.array(fb)
    try:
        pairs = phase_errors(ref, fb)
    except LockError as error:
        raise ModelError(f"the model's run has no phase error: {error}") from error
    after = pairs.ref_s >= release - 1e-15
    return Run(ref, fb, release, pairs.ref_s[after], pairs.error_ps[after] * 1e-12, slips)


def step_response(params: LoopParams, step_s, cycles):
    """Phase error at each reference edge after a phase step, from lock.

    The loop starts at its lock voltage with fb step_s away from its static
    phase error.
    """
    first = params.static_error_s() + step_s
    result = run(params, params.lock_v, first, cycles)
    if len(result.error_s) != cycles:
        raise ModelError(f"{len(result.error_s)} phase errors in {cycles} cycles; the loop slipped")
    return result


def settle_time(edge_s, error_s, release_s, window_s=SETTLE_WINDOW_S, final_cycles=FINAL_CYCLES):
    """Time from release until the error stays within window_s of its final mean.

    Returns (settle time or None, final mean). None when the last cycles
    spread wider than the window.
    """
    if len(error_s) <= final_cycles:
        raise ModelError(f"{len(error_s)} phase errors, more than {final_cycles} needed")
    final = float(np.mean(error_s[-final_cycles:]))
    outside = np.flatnonzero(np.abs(error_s - final) > window_s)
    if len(outside) and outside[-1] >= len(error_s) - final_cycles:
        return None, final
    last = edge_s[outside[-1] + 1] if len(outside) else edge_s[0]
    return float(last - release_s), final


def lock_from_preset(params, offset, previous_v, preset_ohm, hold_cycles=256, phases=8, cycles=600):
    """Lock from the selected start point, worst over the fb phase at the start.

    The chosen tap leaves the oscillator `offset` (a fraction, signed) off
    its lock frequency. Every filter node starts at previous_v, the level of
    the tap counted last, and the chosen tap is held for hold_cycles before
    release. Returns one LockCase for each starting phase.
    """
    tap_v = params.lock_v + offset * params.f_out_hz / params.kvco_hz_v
    period = params.period_s
    cases = []
    for index in range(phases):
        first = -period / 2 + params.divider_delay_s + (index + 0.5) * period / phases
        result = run(params, tap_v, first, cycles, preset_v=tap_v, hold_cycles=hold_cycles,
                     preset_ohm=preset_ohm, start_v=previous_v)
        settle, final = settle_time(result.edge_s, result.error_s, result.release_s)
        cases.append(LockCase(offset, first, settle, final, result.slips))
    return cases
