"""Hold in lock on transistors"""

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import in_lock  # noqa: E402
from benches import spice  # noqa: E402
from benches.closed_loop import pll_top_ports  # noqa: E402
from measure.edges import EdgeError, crossings, cycle_means, differential_crossings  # noqa: E402
from measure.hold import (  # noqa: E402
    HoldError,
    correction_sign,
    cycle_counts,
    locked,
    mean_power,
    paired_errors,
    samples_at,
    trend,
    worst_count,
)
from measure.netlist import NetlistError, count_transistors, subcircuits  # noqa: E402
from measure.spur import SpurError  # noqa: E402
from measure.tuning import TuningError  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

RATIO = 32
REF_PERIOD_S = 20e-9
TARGET_HZ = RATIO / REF_PERIOD_S
CYCLES = 10
OFFSET_S = 100e-12
# The oscillator's frequency settles by about 0.3% over the first 60 ns after its start at tt,
# while the tail gate's start step drains, so the loop runs at its balance point for ten
# cycles before the reference steps by OFFSET_S and the ten judged cycles begin.
WARMUP_CYCLES = 10
LOCK_WINDOW_PS = 150.0
STEP_S = 12.5e-12
LOAD_F = 200e-15
MID_CODE = 32
START_CODE = 3
LOGIC_DELAY_S = 0.5e-9
EDGE_S = 100e-12
LOCK_ERR_LEAD_S = 0.5e-9

# frequency probe, preset held, read after the start has settled
PRESET_STOP_S = 120e-9
PRESET_WINDOW_S = (80e-9, 120e-9)
PRESET_HALVES_LIMIT = 100e-6

# start probes, pump idle until fb's first edge
PUSH_WINDOW_S = (6.5e-9, 10e-9)
PUSH_TOLERANCE_V = 3e-3
PUSH_GAIN_GUESS = 0.9
PROBES = 3
FIRST_EDGE_LIMIT_S = 25e-9
EARLIEST_EDGE_S = 6e-9

# converter
IDLE = (0, 0, 256)
CHANNEL = 0
READING = 215
CONVERTER_READY_S = 1e-9
CONVERTER_OUTPUTS = 4 + 4 + 9


@dataclass
class Start:
    zero_v: float
    node_v: float


@dataclass
class Run:
    label: str
    errors_ps: np.ndarray
    counts: np.ndarray
    lock_err_v: np.ndarray
    power_w: float
    trend_ps: float
    vtune_v: float
    warmup_ps: float


def sar_codes(target, bits=9):
    """Trial codes of a successive-approximation search that ends on TARGET, one a decision."""
    codes = []
    decided = 0
    for bit in reversed(range(bits)):
        trial = decided | (1 << bit)
        codes.append(trial)
        if trial <= target:
            decided = trial
    return codes


def converter_steps(first_s):
    """(time, selp, seln, ladder code) of the monitor's converter.

    The operating point is taken with the converter idle, because the ladder and selector
    states of a reading can keep ngspice's operating point from converging at ff. The last
    reading of channel CHANNEL against its complement then stands until first_s, where a
    new 9-bit search starts, one decision a reference cycle, and the swapped read follows.
    Each change lags its rising reference edge by a flop's delay.
    """
    complement = CHANNEL ^ 1
    steps = [(0.0, *IDLE), (CONVERTER_READY_S, CHANNEL, complement, READING)]
    codes = sar_codes(READING)
    for cycle, code in enumerate(codes):
        steps.append((first_s + cycle * REF_PERIOD_S + LOGIC_DELAY_S, CHANNEL, complement, code))
    steps.append((first_s + len(codes) * REF_PERIOD_S + LOGIC_DELAY_S, complement, CHANNEL, 256))
    return steps


def bit_waves(steps):
    """PWL points (time, level 0 or 1) of every converter output, named as pll_top's ports."""
    waves = {}
    for name, field, width in (("selp", 1, 4), ("seln", 2, 4), ("code", 3, 9)):
        for bit in range(width):
            level = (steps[0][field] >> bit) & 1
            points = [(0.0, level)]
            for step in steps[1:]:
                value = (step[field] >> bit) & 1
                if value != level:
                    points += [(step[0], level), (step[0] + EDGE_S, value)]
                    level = value
            waves[f"{name}{bit}"] = points
    return waves


def constant_levels(band, preset):
    levels = {"en": 1, "mon_en": 1, "preset": preset}
    for bit in range(3):
        levels[f"start{bit}"] = (START_CODE >> bit) & 1
    for bit in range(4):
        levels[f"band{bit}"] = (band >> bit) & 1
    for phase in (0, 90, 180, 270):
        for edge in ("tr", "tf"):
            for bit in range(6):
                levels[f"{edge}{phase}_{bit}"] = (MID_CODE >> bit) & 1
    return levels


def reference_source(ref_delay_s, stop_s, step_s=0.0, step_cycle=None):
    """The reference's source line: 100 ps edges, 20 ns period, the first rising edge at
    ref_delay_s, and every rising edge from cycle step_cycle on moved by step_s."""
    if step_cycle is None:
        return f"vref refsrc 0 pulse(0 {{vdd}} {ref_delay_s:.6e} 100p 100p 9.9n 20n)"
    if step_cycle < 1 or abs(step_s) >= REF_PERIOD_S / 4:
        raise HoldError(f"a reference step of {step_s * 1e12:.0f} ps at cycle {step_cycle} can't be built")
    points = [(0.0, 0)]
    cycle = 0
    while True:
        rise = ref_delay_s + cycle * REF_PERIOD_S + (step_s if cycle >= step_cycle else 0.0)
        if rise > stop_s:
            break
        fall = ref_delay_s + cycle * REF_PERIOD_S + REF_PERIOD_S / 2
        points += [(rise, 0), (rise + EDGE_S, 1), (fall, 1), (fall + EDGE_S, 0)]
        cycle += 1
    pwl = " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)
    return f"vref refsrc 0 pwl({pwl})"


def deck(where, band, start, ref_delay_s, stop_s, data, saved, first_s=None, preset=0, step_s=0.0,
         step_cycle=None):
    """The whole IP at the corner with its monitor converting.

    C1 starts at start.zero_v and vcp and vtune at start.node_v, and the detector starts with
    up and dn low, so the pump is idle until the first comparison. With preset high the
    preset switch then pulls the filter to the preset level. With step_cycle given, the
    reference's rising edges from that cycle on move by step_s.
    """
    levels = constant_levels(band, preset)
    waves = bit_waves(converter_steps(first_s if first_s is not None else 2 * stop_s))
    lines = [
        f"* hold at {where.name}",
        *spice.preamble(where),
        f".include {ROOT / 'circuits' / 'coil.sp'}",
        f".include {ROOT / 'circuits' / 'pll_top.sp'}",
        "",
        "* supplies, the IP's own and one for the bench's logic cells",
        "vsup vdd 0 {vdd}",
        "vlogic vddl 0 {vdd}",
        "",
        "* reference, 50 ohm source with 100 ps edges",
        reference_source(ref_delay_s, stop_s, step_s, step_cycle),
        "rref refsrc ref_in 50",
        "",
        "* constant levels",
        "xtie 0 0 vddl vddl tie_hi tie_lo sky130_fd_sc_hd__conb_1",
        "",
        "* comparator clock, autozero while clk_ref is low",
        "xclkinv clk_ref 0 0 vddl vddl comp_clk sky130_fd_sc_hd__inv_2",
        "xclkbuf clk_ref 0 0 vddl vddl comp_clkb sky130_fd_sc_hd__buf_2",
        "",
        "* converter outputs through kit buffers",
    ]
    for name, points in waves.items():
        pwl = " ".join(f"{t:.6e} {{{level}*vdd}}" for t, level in points)
        lines.append(f"v{name} {name}_logic 0 pwl({pwl})")
        lines.append(f"xbuf{name} {name}_logic 0 0 vddl vddl {name} sky130_fd_sc_hd__buf_2")
    nets = []
    for port in pll_top_ports():
        if port in levels:
            nets.append("tie_hi" if levels[port] else "tie_lo")
        elif port == "vss":
            nets.append("0")
        else:
            nets.append(port)
    lines += ["", "* the IP", "xpll " + " ".join(nets[:12])]
    for index in range(12, len(nets), 12):
        lines.append("+ " + " ".join(nets[index:index + 12]))
    lines += [
        "+ pll_top",
        "",
        "* clock tree loads",
        *[f"cload{phase} clk{phase} 0 {LOAD_F:.3e}" for phase in (0, 90, 180, 270)],
        "",
    ]
    lines += [
        "* filter and detector start",
        "* The filter's initial voltages also let the operating point converge at ff, where",
        "* .nodeset does not.",
        f".ic v(xpll.xlpf.zero)={start.zero_v:.5f} v(xpll.vcp)={start.node_v:.5f} v(xpll.vtune)={start.node_v:.5f}",
        f".ic v(xpll.xpfd.upi_b)={where.vdd:.4f} v(xpll.xpfd.dni_b)={where.vdd:.4f}",
        "",
        "* Kick the tank and the first divider for 250 ps, because a symmetric oscillator",
        "* and a CML latch rest at their balance point in simulation.",
        "ikick xpll.outn xpll.outp pulse(0 1m 0 50p 50p 250p 1)",
        "ikickdiv xpll.d2n xpll.d2p pulse(0 100u 0 50p 50p 250p 1)",
        "* gmin of 1e-10 S keeps the varactor model's operating point in range at ff.",
        ".options method=trap klu gmin=1e-10",
        ".save " + " ".join(saved),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {STEP_S / 2:.4g} {stop_s:.6g} 0 {STEP_S:.4g}",
        "rusage totiter traniter tranpoints",
        f"wrdata {data} " + " ".join(saved),
        ".endc",
    ]
    return lines


def transistors(where):
    """MOSFETs of the IP, and of the IP with the bench's logic cells."""
    text = "\n".join(path.read_text() for path in
                     (where.netlist, ROOT / "circuits" / "pll_top.sp", ROOT / "circuits" / "coil.sp"))
    bodies = subcircuits(text)
    ip = count_transistors(bodies, "pll_top")
    cells = {"sky130_fd_sc_hd__conb_1": 1, "sky130_fd_sc_hd__inv_2": 1,
             "sky130_fd_sc_hd__buf_2": CONVERTER_OUTPUTS + 1}
    bench = ip + sum(count * count_transistors(bodies, cell) for cell, count in cells.items())
    return ip, bench


def oscillator(wave):
    return differential_crossings(wave.time, wave["xpll.outp"], wave["xpll.outn"], "rising", min_edges=8)


def window_means(wave, osc, window, names):
    """Frequency over the whole oscillator cycles inside window, and the mean of each named trace."""
    inside = osc[(osc >= window[0]) & (osc <= window[1])]
    if len(inside) < 4:
        raise HoldError(f"{len(inside)} oscillator edges from {window[0] * 1e9:.1f} to {window[1] * 1e9:.1f} ns")
    frequency = (len(inside) - 1) / (inside[-1] - inside[0])
    means = []
    for name in names:
        _, cycle = cycle_means(wave.time, wave[name], inside)
        means.append(float(np.mean(cycle)))
    return frequency, means


def preset_probe(where, point):
    """Frequency of the whole IP and its mean vtune with the preset switch holding the filter."""
    data = "preset.txt"
    saved = ["v(xpll.outp)", "v(xpll.outn)", "v(xpll.vtune)"]
    never = 2 * PRESET_STOP_S
    start = Start(point.vtune_v, point.vtune_v)
    in_lock.run(deck(where, point.band, start, never, PRESET_STOP_S, data, saved, preset=1), "hold_preset",
                where.folder)
    wave = read_wrdata(where.folder / data, require=("xpll.outp", "xpll.outn", "xpll.vtune"))
    osc = oscillator(wave)
    frequency, (vtune,) = window_means(wave, osc, PRESET_WINDOW_S, ["xpll.vtune"])
    middle = sum(PRESET_WINDOW_S) / 2
    first, _ = window_means(wave, osc, (PRESET_WINDOW_S[0], middle), ["xpll.vtune"])
    second, _ = window_means(wave, osc, (middle, PRESET_WINDOW_S[1]), ["xpll.vtune"])
    if abs(second - first) > PRESET_HALVES_LIMIT * frequency:
        raise HoldError(f"the preset probe's frequency still moves from {first / 1e9:.5f} to "
                        f"{second / 1e9:.5f} GHz across its window")
    return frequency, vtune


def lock_voltage(point, vtune_v, frequency_hz):
    """Control voltage of the target frequency in the whole IP.

    The band's curve from the oscillator bench is shifted to pass through the IP's own
    point (vtune_v, frequency_hz), which carries the bias block's current and the real
    divider load that the oscillator bench lacks.
    """
    row = point.table.table[0]
    voltages = point.table.voltages
    if not voltages[0] <= vtune_v <= voltages[-1]:
        raise TuningError(f"the preset probe's vtune of {vtune_v:.4f} V lies outside the tuning grid")
    shift = frequency_hz - float(np.interp(vtune_v, voltages, row))
    if not row[0] + shift <= TARGET_HZ <= row[-1] + shift:
        raise TuningError(f"band {point.band} shifted by {shift / 1e6:.2f} MHz does not reach the target")
    return float(np.interp(TARGET_HZ - shift, row, voltages))


def start_probe(where, band, start, stop_s, name):
    """The first nanoseconds of a run, with the reference still absent."""
    data = f"{name}.txt"
    saved = ["v(fb)", "v(xpll.outp)", "v(xpll.outn)", "v(xpll.vtune)", "v(xpll.vcp)", "v(xpll.up)",
             "v(xpll.dn)"]
    never = 2 * stop_s
    in_lock.run(deck(where, band, start, never, stop_s, data, saved), name, where.folder)
    return read_wrdata(where.folder / data, require=("fb", "xpll.outp", "xpll.outn", "xpll.vtune", "xpll.vcp"))


def push(wave, vlock_v):
    """How far vtune and vcp stand above the lock voltage once the oscillator has started (V)."""
    _, (vtune, vcp) = window_means(wave, oscillator(wave), PUSH_WINDOW_S, ["xpll.vtune", "xpll.vcp"])
    return (vtune + vcp) / 2 - vlock_v


def find_start(where, band, vlock_v):
    """Initial filter voltages that leave the filter at the lock voltage once the oscillator runs,
    and fb's first rising edge with them.

    The growing tank swing moves charge through the varactors onto vtune, which would leave
    vtune and vcp some tens of mV high at the first comparison and relax through R2 for tens
    of ns. vcp and vtune therefore start lower by the push that a probe measures, and C1 at
    the lock voltage.
    """
    offset, gain = 0.0, PUSH_GAIN_GUESS
    previous = None
    for index in range(PROBES):
        wave = start_probe(where, band, Start(vlock_v, vlock_v - offset), PUSH_WINDOW_S[1] + 0.1e-9,
                           f"hold_push{index}")
        excess = push(wave, vlock_v)
        spice.log(f"push probe {index}: vcp and vtune start {offset * 1e3:.1f} mV low and stand "
                  f"{excess * 1e3:+.2f} mV from the lock voltage at {PUSH_WINDOW_S[1] * 1e9:.1f} ns")
        if previous is not None:
            gain = (previous[1] - excess) / (offset - previous[0])
            if gain <= 0:
                raise HoldError(f"the push does not fall as vcp and vtune start lower (gain {gain:.2f})")
        if abs(excess) <= PUSH_TOLERANCE_V:
            break
        previous = (offset, excess)
        offset += excess / gain

    # probe again up to fb's first edge
    start = Start(vlock_v, vlock_v - offset)
    wave = start_probe(where, band, start, FIRST_EDGE_LIMIT_S, "hold_start")
    excess = push(wave, vlock_v)
    fb = crossings(wave.time, wave["fb"], where.vdd / 2, "rising", min_edges=1)
    first = fb[0]
    if first < EARLIEST_EDGE_S:
        raise HoldError(f"fb first rises at {first * 1e9:.3f} ns, before the oscillator has settled")
    before = wave.time < first
    for name in ("xpll.up", "xpll.dn"):
        if wave[name][before].max() > where.vdd / 2:
            raise HoldError(f"{name} rises before fb's first edge, so the detector did not start idle")
    return start, first, excess


def hold_run(where, band, start, ref_delay_s, stop_s, first_s, label, step_s):
    data = f"hold_{label}.txt"
    saved = ["v(clk_ref)", "v(fb)", "v(xpll.outp)", "v(xpll.outn)", "v(lock_err)", "i(vsup)", "v(xpll.vtune)"]
    started = time.time()
    in_lock.run(deck(where, band, start, ref_delay_s, stop_s, data, saved, first_s=first_s, step_s=step_s,
                     step_cycle=WARMUP_CYCLES), f"hold_{label}", where.folder, timeout_s=2 * 3600)
    spice.log(f"run {label}: {stop_s * 1e9:.1f} ns in {time.time() - started:.0f} s")
    return read_wrdata(where.folder / data, require=("clk_ref", "fb", "xpll.outp", "xpll.outn", "lock_err",
                                                     "i(vsup)", "xpll.vtune"))


def measure_run(wave, vdd, label, balance_ps):
    """The ten judged cycles from the reference's step on, and the warm-up's last error."""
    half = vdd / 2
    ref = crossings(wave.time, wave["clk_ref"], half, "rising", min_edges=WARMUP_CYCLES + CYCLES + 1)
    fb = crossings(wave.time, wave["fb"], half, "rising", min_edges=WARMUP_CYCLES + CYCLES + 1)
    osc = oscillator(wave)
    warmup = paired_errors(ref, fb, ref[0], WARMUP_CYCLES - 1)
    errors = paired_errors(ref, fb, ref[WARMUP_CYCLES], CYCLES)
    window = ref[WARMUP_CYCLES:WARMUP_CYCLES + CYCLES + 1]
    paired = np.array([fb[np.argmin(np.abs(fb - edge))] for edge in window])
    counts = cycle_counts(paired, osc)
    lock_err = samples_at(wave.time, wave["lock_err"], window[1:], LOCK_ERR_LEAD_S)
    power = mean_power(wave.time, wave["i(vsup)"], vdd, window)
    _, vtune = cycle_means(wave.time, wave["xpll.vtune"], window)
    run = Run(label, errors, counts, lock_err, power, trend(errors), float(np.mean(vtune)),
              float(warmup[-1] - balance_ps))
    spice.log(f"run {label}: warm-up fb minus clk_ref " + " ".join(f"{error:.1f}" for error in warmup) + " ps")
    spice.log(f"run {label}: fb minus clk_ref " + " ".join(f"{error:.1f}" for error in errors) + " ps")
    spice.log(f"run {label}: oscillator cycles " + " ".join(str(count) for count in counts))
    spice.log(f"run {label}: lock_err " + " ".join(f"{level:.2f}" for level in lock_err) + " V, "
              f"trend {run.trend_ps:+.2f} ps a cycle, {power * 1e3:.2f} mW, first error "
              f"{errors[0] - balance_ps:+.1f} ps from the balance point")
    return run


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    started = time.time()
    try:
        where = spice.corner()
        ip_count, bench_count = transistors(where)
        spice.log(f"the IP holds {ip_count} transistors, the deck {bench_count} with the bench's logic cells")

        # find the band and the lock voltage
        point = in_lock.lock_point(where, where.folder / "tuning")
        spice.log(f"band {point.band}: oscillator bench puts 1.6 GHz at {point.vtune_v:.4f} V")
        probe_hz, probe_v = preset_probe(where, point)
        vlock = lock_voltage(point, probe_v, probe_hz)
        spice.log(f"whole IP at preset: {probe_hz / 1e9:.5f} GHz at {probe_v:.4f} V, so 1.6 GHz at {vlock:.4f} V")

        # find the balance point at the lock voltage
        balance = in_lock.balance_point(where, vlock, where.folder)
        balance_ps = balance.offset_s * 1e12
        spice.log(f"net charge zero at fb minus clk_ref = {balance_ps:.1f} ps, clk_ref "
                  f"{balance.ref_delay_s * 1e12:.0f} ps after its source edge")

        # find the start and fb's first edge
        start, first_fb, excess = find_start(where, point.band, vlock)
        spice.log(f"fb first rises at {first_fb * 1e9:.4f} ns")

        # run late and early: in lock at the balance point through the warm-up, then the
        # reference steps earlier (fb late) or later (fb early) by OFFSET_S
        runs = []
        ref_delay = first_fb - balance.offset_s - balance.ref_delay_s
        step_fb = first_fb + WARMUP_CYCLES * REF_PERIOD_S
        stop = step_fb + CYCLES * REF_PERIOD_S + 1e-9
        for label, sign in (("late", 1), ("early", -1)):
            wave = hold_run(where, point.band, start, ref_delay, stop, step_fb, label, -sign * OFFSET_S)
            runs.append(measure_run(wave, where.vdd, label, balance_ps))

        # judge both runs
        late, early = runs
        ratio = worst_count(np.concatenate([run.counts for run in runs]), RATIO)
        sign = correction_sign(late.trend_ps, early.trend_ps)
        held = min(locked(run.errors_ps, run.lock_err_v, balance_ps, LOCK_WINDOW_PS, where.vdd) for run in runs)
    except (spice.SpiceError, WaveformError, EdgeError, HoldError, SpurError, TuningError, NetlistError) as error:
        spice.fail(str(error))

    spice.figure("ratio", ratio, "{:d}")
    spice.figure("correction_sign", sign, "{:d}")
    spice.figure("locked", held, "{:d}")
    spice.figure("power_mw", max(run.power_w for run in runs) * 1e3, "{:.3f}")
    for run in runs:
        spice.figure(f"first_{run.label}_ps", run.errors_ps[0], "{:.1f}")
        spice.figure(f"last_{run.label}_ps", run.errors_ps[-1], "{:.1f}")
        spice.figure(f"trend_{run.label}_ps", run.trend_ps, "{:.2f}")
        spice.figure(f"power_{run.label}_mw", run.power_w * 1e3, "{:.3f}")
        spice.figure(f"warmup_{run.label}_ps", run.warmup_ps, "{:.1f}")
    spice.figure("common_trend_ps", (late.trend_ps + early.trend_ps) / 2, "{:.2f}")
    spice.figure("balance_ps", balance_ps, "{:.2f}")
    spice.figure("band", point.band, "{:d}")
    spice.figure("vlock_v", vlock, "{:.4f}")
    spice.figure("vlock_bench_v", point.vtune_v, "{:.4f}")
    spice.figure("vtune_mean_v", (late.vtune_v + early.vtune_v) / 2, "{:.4f}")
    spice.figure("push_mv", excess * 1e3, "{:.2f}")
    spice.figure("transistors", ip_count, "{:d}")
    spice.figure("deck_transistors", bench_count, "{:d}")
    spice.figure("runtime_s", time.time() - started, "{:.0f}")


if __name__ == "__main__":
    main()
