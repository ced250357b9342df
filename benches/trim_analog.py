"""Trim bench, analog side"""

import atexit
import queue
import re
import subprocess
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.spice import SpiceError  # noqa: E402
from measure.edges import EdgeError, crossings, cycle_means  # noqa: E402
from measure.netlist import NetlistError, count_transistors, subcircuits  # noqa: E402
from measure.phases import PhaseError, high_fraction, phase_report  # noqa: E402
from measure.waveform import WaveformError, read_wrdata  # noqa: E402

TRIM_ORDER = ("tr0", "tf0", "tr90", "tf90", "tr180", "tf180", "tr270", "tf270")
READ_ORDER = ("D0", "D90", "D180", "D270", "X01", "X12", "X23", "X30")
PHASES = (0, 90, 180, 270)
PAIRS = ((0, 90), (90, 180), (180, 270), (270, 0))
CODE_MAX = 63
TRIM_MID = 32
SELECT_MAX = 15
LADDER_MAX = 511
LADDER_BITS = 9
CODE_BITS = 6

INPUT_HZ = 1.6e9
OUTPUT_PERIOD_S = 4 / INPUT_HZ
STEP_S = OUTPUT_PERIOD_S / 200
JUDGED_CYCLES = 4

# The first run starts from rest, and qdiv's coupling networks (3.5 ns) take about 30 ns.
# Later runs start from the last run's final state, so they need only a few cycles.
FIRST_SETTLE_CYCLES = 16
SETTLE_CYCLES = 5

# averager offset of the third first run, for the loading slopes
PROBE_OFFSET_V = 0.03

# A divider run takes 10 to 50 s, so one that runs past this has stalled.
DIVIDER_TIMEOUT_S = 600

# averager move above which a code set runs a second time
REFINE_V = 8e-3

# averager outputs (C2) and the gate outputs that feed them; each first section is NAME_mid
AVERAGERS = {
    "duty0": "s0", "duty0b": "s0b", "duty90": "s90", "duty90b": "s90b",
    "duty180": "s180", "duty180b": "s180b", "duty270": "s270", "duty270b": "s270b",
    "xor01": "xor01_gate", "xnor01": "xnor01_gate", "xor12": "xor12_gate", "xnor12": "xnor12_gate",
    "xor23": "xor23_gate", "xnor23": "xnor23_gate", "xor30": "xor30_gate", "xnor30": "xnor30_gate",
}
TAPS = ("tap0", "tap0b", "tap90", "tap90b", "tap180", "tap180b", "tap270", "tap270b")
CLOCKS = {phase: f"clk{phase}" for phase in PHASES}

# first guess of each average, as a share of vdd, for the run that starts from rest
GUESS = {name: (0.5 if name.startswith(("xor", "xnor")) else 0.48) for name in AVERAGERS}
GUESS.update({f"duty{phase}b": 0.52 for phase in PHASES})

# Trap stalled near 2.8 ns in a mismatch sample at ss (steps shrinking without end), and gear
# ran it in the usual time. Without mismatch the two agree within 0.01 ps on the edges.
METHOD = "gear"

# comparator cycle, as monitor_converter makes it on the 50 MHz reference
REFERENCE_PERIOD_S = 20e-9
AUTOZERO_S = 1e-9
COMPARE_STEP_S = 200e-12

# the monitor goes first in both decks, so that its devices draw the same mismatch values
PROBE_DEVICE = "@m.xmon.xbuf0n.msky130_fd_pr__nfet_01v8[delvto]"

# ngspice's interactive complaints, which leave the pipe running
PIPE_ERROR = re.compile(r"^.*(?:\berror\b|not available or has zero length|no such command).*$",
                        re.IGNORECASE | re.MULTILINE)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


@dataclass
class PhaseResult:
    duty_pct: dict
    spacing_err_ps: float
    gap_ps: float
    quad_err_deg: dict
    period_s: float
    edges: dict
    readings_ideal: list


@dataclass
class DividerRun:
    codes: tuple
    result: PhaseResult
    means: dict
    section_means: dict
    ripple: dict
    replay: dict
    state: list
    end_s: float
    seconds: float


def check_codes(codes):
    """The eight trim codes as a tuple of ints, or ValueError."""
    try:
        codes = tuple(codes)
    except TypeError:
        raise ValueError("codes must be a sequence of 8 integers") from None
    if len(codes) != len(TRIM_ORDER):
        raise ValueError(f"{len(codes)} codes, {len(TRIM_ORDER)} expected in the order {', '.join(TRIM_ORDER)}")
    checked = []
    for name, code in zip(TRIM_ORDER, codes):
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
            raise ValueError(f"code {name} is {code!r}, not an integer")
        if not 0 <= code <= CODE_MAX:
            raise ValueError(f"code {name} is {code}, outside 0 to {CODE_MAX}")
        checked.append(int(code))
    return tuple(checked)


def check_integer(name, number, highest):
    if isinstance(number, bool) or not isinstance(number, (int, np.integer)):
        raise ValueError(f"{name} is {number!r}, not an integer")
    if not 0 <= number <= highest:
        raise ValueError(f"{name} is {number}, outside 0 to {highest}")
    return int(number)


def bits(number, count):
    return [(number >> bit) & 1 for bit in range(count)]


# Edges and figures

def clock_edges(wave, vdd, names=CLOCKS):
    """Rising and falling edges (s) of each phase at vdd/2."""
    edges = {}
    for phase, name in names.items():
        try:
            rising = crossings(wave.time, wave[name], vdd / 2, "rising", hysteresis_v=0.2 * vdd, min_edges=2)
            falling = crossings(wave.time, wave[name], vdd / 2, "falling", hysteresis_v=0.2 * vdd, min_edges=2)
        except (EdgeError, WaveformError) as error:
            raise SpiceError(f"phase {phase}: {error}") from error
        edges[phase] = (rising, falling)
    return edges


def judged_window(edges, cycles=JUDGED_CYCLES):
    """Start and stop (s) of the last `cycles` whole cycles of phase 0 in which every phase has its edges."""
    rising0 = edges[0][0]
    record_end = min(min(rising[-1], falling[-1]) for rising, falling in edges.values())
    whole = np.flatnonzero(rising0 <= record_end)
    if len(whole) < cycles + 2:
        raise SpiceError(f"{len(whole)} rising edges of phase 0 before the record ends, {cycles + 2} needed")
    # keep one spare cycle at the end, so that every phase's cycle closes inside the record
    last = whole[-2]
    return float(rising0[last - cycles]), float(rising0[last])


def figures(edges, cycles=JUDGED_CYCLES):
    """Phase figures and ideal readings from the edges of the last judged cycles."""
    start_s, stop_s = judged_window(edges, cycles)
    try:
        report = phase_report(edges, cycles=cycles, start_s=start_s - 1e-15)
        fractions = [high_fraction(edges[phase], start_s, stop_s) for phase in PHASES]
        fractions += [high_fraction(edges[first], start_s, stop_s, edges[second]) for first, second in PAIRS]
    except PhaseError as error:
        raise SpiceError(f"phase figures: {error}") from error
    period_s = (stop_s - start_s) / cycles
    judged = {}
    for phase, (rising, falling) in edges.items():
        inside = (rising >= start_s - period_s / 4) & (rising < stop_s + period_s)
        after = (falling >= start_s) & (falling < stop_s + period_s)
        judged[phase] = (rising[inside], falling[after])
    result = PhaseResult(
        duty_pct=dict(report.duty_percent),
        spacing_err_ps=report.spacing_error_ps,
        gap_ps=report.gap_ps,
        quad_err_deg=dict(report.quadrature_deg),
        period_s=period_s,
        edges=judged,
        readings_ideal=fractions,
    )
    return result, (start_s, stop_s)


def window_means(wave, names, start_s, stop_s, cycles=JUDGED_CYCLES):
    """Mean of each named trace over the whole cycles from start_s to stop_s."""
    marks = np.linspace(start_s, stop_s, cycles + 1)
    means = {}
    for name in names:
        try:
            _, per_cycle = cycle_means(wave.time, wave[name], marks)
        except (EdgeError, WaveformError) as error:
            raise SpiceError(f"mean of {name}: {error}") from error
        if len(per_cycle) != cycles:
            raise SpiceError(f"mean of {name}: {len(per_cycle)} cycles inside the record, {cycles} needed")
        means[name] = float(np.mean(per_cycle))
    return means


def ripple_at(wave, name, start_s, stop_s, at_s, cycles=JUDGED_CYCLES):
    """The periodic part of a trace at time at_s: its value less a line through its cycle means."""
    marks = np.linspace(start_s, stop_s, cycles + 1)
    try:
        centres, per_cycle = cycle_means(wave.time, wave[name], marks)
    except (EdgeError, WaveformError) as error:
        raise SpiceError(f"ripple of {name}: {error}") from error
    slope, offset = np.polyfit(centres, per_cycle, 1)
    return float(np.interp(at_s, wave.time, wave[name]) - (slope * at_s + offset))


def quiet_instant(wave, names, start_s, stop_s):
    """The sample time in [start_s, stop_s) at which the named traces move least."""
    inside = np.flatnonzero((wave.time >= start_s) & (wave.time < stop_s))
    if len(inside) < 3:
        raise SpiceError(f"{len(inside)} samples in the replay window")
    motion = np.zeros(len(inside))
    for name in names:
        motion += np.abs(np.gradient(wave[name], wave.time)[inside])
    return float(wave.time[inside[np.argmin(motion)]])


def replay_points(time_s, value_v, start_s, period_s, tolerance_v=1e-3):
    """PWL points (time from 0, volts) of one period from start_s, closed on its first value.

    Points that a straight line between their neighbours meets within tolerance_v are dropped.
    """
    time_s = np.asarray(time_s, dtype=float)
    value_v = np.asarray(value_v, dtype=float)
    inside = (time_s > start_s) & (time_s < start_s + period_s)
    first = float(np.interp(start_s, time_s, value_v))
    times = np.concatenate(([0.0], time_s[inside] - start_s, [period_s]))
    values = np.concatenate(([first], value_v[inside], [first]))

    # thin the flat stretches
    kept = [0]
    for index in range(1, len(times) - 1):
        anchor = kept[-1]
        slope = (values[index + 1] - values[anchor]) / (times[index + 1] - times[anchor])
        between = np.arange(anchor + 1, index + 1)
        line = values[anchor] + slope * (times[between] - times[anchor])
        if np.max(np.abs(line - values[between])) > tolerance_v:
            kept.append(index)
    kept.append(len(times) - 1)
    return times[kept], values[kept]


# Decks

def trim_ports(codes):
    """qdiv's 48 code pins, each tied to its phase's hi or lo net."""
    ports = []
    for index, code in enumerate(codes):
        phase = PHASES[index // 2]
        ports += [f"hi{phase}" if bit else f"lo{phase}" for bit in bits(code, CODE_BITS)]
    return ports


def monitor_line(selects, enable):
    return f"xmon {' '.join(TAPS)} {' '.join(selects)} {enable} vinp vinn vdd vss monitor"


def divider_deck(where, codes, averages, state, stop_s, data_path, state_path):
    """ngspice lines of one divider transient at fixed codes.

    `averages` maps each averager node (mid and C2) to its start voltage; `state` holds .ic lines
    of the last run's final state, or is empty for a start from rest.
    """
    lines = ["trim bench divider transient"] + spice.preamble(where)
    lines += [
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* monitor first, so that its mismatch draws match the comparator deck",
        "* Every tie is a buf_2. The kit's conb_1 draws its resistors' mismatch as 0.12/sqrt(w l)",
        "* with w and l in metres, about 0.8 sigma, so some samples give it a negative resistance",
        "* that runs its outputs away after a code change.",
        monitor_line(["lo_mon"] * 8, "hi_mon"),
        "xblo_mon vss vss vss vdd vdd lo_mon sky130_fd_sc_hd__buf_2",
        "xbhi_mon vdd vss vss vdd vdd hi_mon sky130_fd_sc_hd__buf_2",
        "",
        "* oscillator stand-in, 130 ohm a side as the tank's parallel resistance",
        f"vtp tp 0 sin({{vdd/2}} 0.6 {INPUT_HZ:.6g} 0 0 0)",
        f"vtn tn 0 sin({{vdd/2}} 0.6 {INPUT_HZ:.6g} 0 0 180)",
        "rtp tp outp 130",
        "rtn tn outn 130",
        "",
        "* bias currents",
        "ibd vdd ib_div2 50u",
        "ibq vdd ib_qdiv 50u",
        "",
        "* dividers",
        "xdiv2 outp outn d2p d2n ib_div2 vdd vss cml_div2",
        "cw_d2p d2p vss 15f",
        "cw_d2n d2n vss 15f",
        "xqdiv d2p d2n clk0 clk90 clk180 clk270 ck400 " + " ".join(TAPS),
        "+ " + " ".join(trim_ports(codes)),
        "+ ib_qdiv vdd vss qdiv",
        "",
        "* trim codes, a high and a low buffer a phase",
    ]
    for phase in PHASES:
        lines += [f"xbhi{phase} vdd vss vss vdd vdd hi{phase} sky130_fd_sc_hd__buf_2",
                  f"xblo{phase} vss vss vss vdd vdd lo{phase} sky130_fd_sc_hd__buf_2"]
    lines += [
        "",
        "* clock trees and the feedback divider",
        "cl0 clk0 vss 200f",
        "cl90 clk90 vss 200f",
        "cl180 clk180 vss 200f",
        "cl270 clk270 vss 200f",
        "xfb ck400 fb vdd vss tspc_div8",
        "cw_ck400 ck400 vss 10f",
        "",
    ]
    if state:
        lines += ["* last run's final state"] + list(state)
    else:
        lines += ["* start both dividers off balance, as noise would",
                  ".ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd-0.3} v(xqdiv.ip)={vdd} v(xqdiv.im)={vdd-0.1}"]
    lines += ["* averagers near their steady state"]
    lines += [f".ic v({node})={voltage:.9g}" for node, voltage in averages.items()]
    saved = [f"v({name})" for name in CLOCKS.values()] + [f"v({name})" for name in TAPS]
    saved += [f"v(xmon.{name})" for name in AVERAGERS.values()]
    saved += [f"v(xmon.{name}_mid)" for name in AVERAGERS] + [f"v(xmon.{name})" for name in AVERAGERS]
    lines += [
        "",
        f".options method={METHOD}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"save {' '.join(saved)}",
        f"tran {STEP_S:.6g} {stop_s:.9g} 0 {STEP_S:.6g}",
        "rusage trantime totiter traniter tranpoints",
        f"wrdata {data_path} {' '.join(saved)}",
        f"wrnodev {state_path}",
        f"let probe_delvto = {PROBE_DEVICE}",
        'echo "probe_delvto = $&probe_delvto"',
        ".endc",
    ]
    return lines


def compare_deck(where, averages, replay, holds=None):
    """ngspice lines of the comparator cycle without its analysis, which the pipe runs.

    `replay` maps each tap to its PWL points (times from 0, volts) of one settled period. With
    `holds` (averager input node to volts), each tap stays at the first value of its replay and
    bench sources hold the averager inputs at their means instead.
    """
    selects = [f"selp{bit}" for bit in range(4)] + ["seln0", "selp1", "selp2", "selp3"]
    lines = ["trim bench comparator cycle"] + spice.preamble(where)
    lines += [
        "",
        "* supplies",
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "",
        "* monitor first, so that its mismatch draws match the divider deck",
        "* seln3..seln1 select nothing inside the monitor, so they share the selp lines",
        monitor_line(selects, "hi_mon"),
        "xbhi_mon vdd vss vss vdd vdd hi_mon sky130_fd_sc_hd__buf_2",
        "",
        "* taps at their level at the replay start" if holds
        else "* taps, one settled period of the divider run repeated",
    ]
    for tap in TAPS:
        times, values = replay[tap]
        if holds:
            lines.append(f"vr{tap} {tap} 0 dc {values[0]:.6f}")
        else:
            points = " ".join(f"{t:.6e} {v:.6f}" for t, v in zip(times, values))
            lines.append(f"vr{tap} {tap} 0 pwl({points}) r=0")
    if holds:
        lines += ["", "* averager inputs held at their means from the divider run"]
        lines += [f"vhold_{node.split('.')[-1]} {node} 0 dc {voltage:.9g}" for node, voltage in holds.items()]
    lines += ["", "* selectors and ladder code through kit buffers"]
    for name in [f"selp{bit}" for bit in range(4)] + ["seln0"] + [f"code{bit}" for bit in range(LADDER_BITS)]:
        lines.append(f"v{name} {name}_in 0 0")
        lines.append(f"xb{name} {name}_in vss vss vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "xladder " + " ".join(f"code{bit}" for bit in range(LADDER_BITS)) + " vrefp vrefn vdd vss ladder",
        "",
        "* comparator clock, high for autozero and low for one reference cycle",
        f"vsrc src0 0 pulse(0 {{vdd}} {AUTOZERO_S:.6g} 100p 100p {3 * REFERENCE_PERIOD_S:.6g} "
        f"{6 * REFERENCE_PERIOD_S:.6g})",
        "rsrc src0 src 50",
        "xck src vss vss vdd vdd clk sky130_fd_sc_hd__inv_2",
        "xckb src vss vss vdd vdd clkb sky130_fd_sc_hd__buf_2",
        "",
        "* comparator, its bias from its own supply, and the logic inputs it drives",
        "vbs vbs 0 {vdd}",
        "ib vbs ibias 50u",
        "xcomp vinp vinn vrefp vrefn clk clkb outp outn ibias vdd vss comp",
        "xlp outp vss vss vdd vdd bp sky130_fd_sc_hd__buf_2",
        "xln outn vss vss vdd vdd bn sky130_fd_sc_hd__buf_2",
        "",
        "* averagers where the divider run left them",
    ]
    lines += [f".ic v({node})={voltage:.9g}" for node, voltage in averages.items()]
    lines += ["", f".options method={METHOD}"]
    return lines


def read_state(path, skip):
    """.ic lines of a wrnodev file, less the nodes in `skip`."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"the run wrote no final state ({path})")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(" + NUMBER + r")\s*$", line.strip())
        if not found:
            if line.strip() and not line.startswith("*"):
                raise SpiceError(f"{path}: unreadable line {line!r}")
            continue
        if found.group(1).lower() not in skip:
            lines.append(f".ic v({found.group(1)})={found.group(2)}")
    if not lines:
        raise SpiceError(f"{path}: no node voltages")
    return lines


def read_divider(data_path, state_path, codes, averages, vdd, seconds=0.0):
    """Figures, averager means, ripple, tap replay and final state of one divider run."""
    try:
        wave = read_wrdata(data_path)
    except WaveformError as error:
        raise SpiceError(str(error)) from error
    edges = clock_edges(wave, vdd)
    result, (start_s, stop_s) = figures(edges)
    period_s = result.period_s
    inputs = window_means(wave, [f"xmon.{node}" for node in AVERAGERS.values()], start_s, stop_s)
    sections = window_means(wave, [f"xmon.{name}_mid" for name in AVERAGERS], start_s, stop_s)
    means = {name: inputs[f"xmon.{node}"] for name, node in AVERAGERS.items()}
    section_means = {name: sections[f"xmon.{name}_mid"] for name in AVERAGERS}

    # replay period and the ripple of every section at its start and at the end of the run
    replay_start = quiet_instant(wave, TAPS, start_s, start_s + period_s)
    end_s = float(wave.time[-1])
    ripple = {"replay_mid": {}, "replay_out": {}, "end_mid": {}, "end_out": {}}
    for channel in AVERAGERS:
        for kind, node in (("mid", f"xmon.{channel}_mid"), ("out", f"xmon.{channel}")):
            ripple[f"replay_{kind}"][channel] = ripple_at(wave, node, start_s, stop_s, replay_start)
            ripple[f"end_{kind}"][channel] = ripple_at(wave, node, start_s, stop_s, end_s)
    replay = {tap: replay_points(wave.time, wave[tap], replay_start, period_s) for tap in TAPS}
    skip = {node.lower() for node in averages}
    return DividerRun(
        codes=codes, result=result, means=means, section_means=section_means, ripple=ripple, replay=replay,
        state=read_state(state_path, skip), end_s=end_s, seconds=seconds,
    )


def carried_state(state):
    """.ic lines of a run's final state that ngspice can take back, which are those with plain node names."""
    return [line for line in state if re.match(r"^\.ic v\([A-Za-z0-9_.]+\)=", line)]

def averager_nodes(steady, ripple_mid, ripple_out):
    """Start voltage of every averager node: its steady state plus the ripple at that instant."""
    nodes = {}
    for name in AVERAGERS:
        nodes[f"xmon.{name}_mid"] = steady[name] + ripple_mid.get(name, 0.0)
        nodes[f"xmon.{name}"] = steady[name] + ripple_out.get(name, 0.0)
    return nodes


def loading_slopes(first, second):
    """How much each averager input's mean moves with its own first-section level.

    The input is a gate output with some ohms in series with R1, so its mean leans on the
    level of the first section. `first` and `second` map each channel to (section mean, input
    mean) of two runs at the same codes. Channels whose section hardly moved take the median.
    """
    slopes = {}
    for name in AVERAGERS:
        (section_a, input_a), (section_b, input_b) = first[name], second[name]
        if abs(section_b - section_a) > 5e-3:
            slopes[name] = (input_b - input_a) / (section_b - section_a)
    if not slopes:
        raise SpiceError("no averager moved between the two first runs, so the loading slope is unknown")
    median = float(np.median(list(slopes.values())))
    return {name: float(np.clip(slopes.get(name, median), 0.0, 0.2)) for name in AVERAGERS}


class Pipe:
    """One interactive ngspice process, fed commands on stdin."""

    def __init__(self, deck_path, folder, timeout_s=600):
        self.timeout_s = timeout_s
        self.log_path = Path(folder) / (Path(deck_path).stem + ".log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.marks = 0
        self.command(["set num_threads=1", "set noaskquit", f"source {Path(deck_path).name}"])

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, commands):
        """Send commands, wait for their end, and return what ngspice printed."""
        self.marks += 1
        mark = f"end_of_block_{self.marks}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            raise SpiceError(f"ngspice pipe closed: {error}") from error
        text = []
        while True:
            try:
                line = self.lines.get(timeout=self.timeout_s)
            except queue.Empty:
                self.close()
                raise SpiceError(f"ngspice pipe gave no answer in {self.timeout_s} s") from None
            if line is None:
                raise SpiceError(f"ngspice pipe ended; see {self.log_path}")
            self.log.write(line)
            if line.strip() == mark:
                break
            text.append(line)
        self.log.flush()
        output = "".join(text)
        bad = spice.FATAL.search(output) or PIPE_ERROR.search(output)
        if bad:
            raise SpiceError(f"ngspice pipe: {bad.group(0).strip()}; see {self.log_path}")
        return output

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


def printed(text, name):
    """The number that ngspice's print gave for `name`."""
    found = re.findall(r"^\s*" + re.escape(name) + r"\s*=\s*(" + NUMBER + r")\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise SpiceError(f"ngspice printed no value for {name}")
    return float(found[-1])


class TrimAnalog:
    """Divider transients and comparator cycles of one trim sample."""

    def __init__(self, folder, replay=False):
        self.where = spice.corner()
        self.replay = replay
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = self.where.vdd
        self.transients = {"divider": 0, "compare": 0}
        self.seconds = {"divider": 0.0, "compare": 0.0}
        self.transistor_counts = self._count()
        self.last = None
        self.steady = None
        self.slopes = None
        self.pipe = None
        self.pipe_run = None
        self.probe = {}
        self.drift = []
        atexit.register(self.close)

    # transistors of each deck
    def _count(self):
        try:
            bodies = subcircuits(self.where.netlist.read_text())
            count = {name: count_transistors(bodies, name) for name in bodies}
        except NetlistError as error:
            raise SpiceError(f"netlist: {error}") from error
        cell = "sky130_fd_sc_hd__"
        divider = count["cml_div2"] + count["qdiv"] + count["tspc_div8"] + count["monitor"]
        divider += (2 + 2 * len(PHASES)) * count[cell + "buf_2"]
        compare = count["monitor"] + count["ladder"] + count["comp"]
        compare += (1 + 5 + LADDER_BITS + 3) * count[cell + "buf_2"] + count[cell + "inv_2"]
        return {"divider": divider, "compare": compare}

    # divider transient
    def set_codes(self, codes, refine=True):
        codes = check_codes(codes)
        if self.last is not None and self.last.codes == codes:
            return
        if self.last is None:
            # Three runs at the first codes: one from rest, and two from the settled state with the
            # averagers offset by PROBE_OFFSET_V, whose input means give the loading slopes.
            guess = {name: share * self.vdd for name, share in GUESS.items()}
            first = self._divider(codes, averager_nodes(guess, {}, {}), None, FIRST_SETTLE_CYCLES)
            start = dict(first.means)
            second = self._divider(codes, averager_nodes(start, first.ripple["end_mid"], first.ripple["end_out"]),
                                   first, SETTLE_CYCLES)
            offset = {name: second.means[name] + PROBE_OFFSET_V for name in AVERAGERS}
            third = self._divider(codes, averager_nodes(offset, second.ripple["end_mid"], second.ripple["end_out"]),
                                  second, SETTLE_CYCLES)
            self.slopes = loading_slopes(
                {name: (second.section_means[name], second.means[name]) for name in AVERAGERS},
                {name: (third.section_means[name], third.means[name]) for name in AVERAGERS},
            )
            spice.log("loading slopes " + ", ".join(f"{name} {slope:.4f}" for name, slope in self.slopes.items()))
            run = third
        else:
            previous = self.last
            run = self._divider(codes, averager_nodes(self.steady, previous.ripple["end_mid"],
                                                      previous.ripple["end_out"]), previous, SETTLE_CYCLES)
        steady = self._steady(run)

        # A gate output also feeds the XOR averagers through their pass devices, so its mean
        # leans on several first sections at once, which one slope a channel cannot follow.
        # After a large move the same codes run once more from the new estimate.
        moved = max(abs(steady[name] - run.section_means[name]) for name in AVERAGERS)
        if refine and self.last is not None and moved > REFINE_V:
            spice.log(f"averagers moved by {moved * 1e3:.1f} mV, so the codes run again from there")
            run = self._divider(codes, averager_nodes(steady, run.ripple["end_mid"], run.ripple["end_out"]),
                                run, SETTLE_CYCLES)
            steady = self._steady(run)
        self.steady = steady
        self.last = run

    def _steady(self, run):
        """Each averager's steady state from a run's input means and first-section levels."""
        steady = {}
        for name in AVERAGERS:
            slope = self.slopes[name]
            steady[name] = run.means[name] + slope * (run.means[name] - run.section_means[name]) / (1 - slope)
        return steady

    def _divider(self, codes, averages, source, settle_cycles):
        """One divider transient, from the final state of run `source`, or from rest without one."""
        if self.pipe is not None:
            self.close()
        state = carried_state(source.state) if source is not None else []
        number = self.transients["divider"] + 1
        name = f"divider_{number:03d}"
        data = f"{name}.txt"
        state_path = f"{name}.ic"
        stop_s = (settle_cycles + JUDGED_CYCLES + 2) * OUTPUT_PERIOD_S
        deck = divider_deck(self.where, codes, averages, state, stop_s, data, state_path)
        started = time.time()
        text = spice.run(deck, name, self.folder, timeout_s=DIVIDER_TIMEOUT_S)
        seconds = time.time() - started
        self.transients["divider"] += 1
        self.seconds["divider"] += seconds
        self.probe["divider"] = spice.value(text, "probe_delvto")
        run = read_divider(self.folder / data, self.folder / state_path, codes, averages, self.vdd, seconds)
        result = run.result
        spice.log(f"{name}: codes {' '.join(str(code) for code in codes)}, {seconds:.1f} s, "
                  f"duty 0 {result.duty_pct[0]:.3f}%, spacing {result.spacing_err_ps:+.2f} ps")
        return run

    def dac_figures(self, base=None, base_result=None):
        """Step and span (ps) of phase 0's rising and falling DACs at this corner and sample.

        Runs `base` (mid code by default) and codes 0 and 63 of tr0 and of tf0 against it. The
        rising edge of 0 is timed against the rising edge of 180, and the falling edge of 0
        against its own rising edge, each as a mean over the judged cycles. `base_result`, the
        phases of an earlier settled run at `base`, saves that run. The divider is left at the
        last code set, so the next set_codes runs again.
        """
        base = check_codes(base if base is not None else [TRIM_MID] * len(TRIM_ORDER))
        times = {}
        for dac, code in (("", TRIM_MID), ("tr0", 0), ("tr0", CODE_MAX), ("tf0", 0), ("tf0", CODE_MAX)):
            codes = list(base)
            if dac:
                codes[TRIM_ORDER.index(dac)] = code
            if not dac and base_result is not None:
                result = base_result
            else:
                # Only edges are read here, so the averagers need no second run.
                self.set_codes(codes, refine=False)
                result = self.phases()
            period_ps = result.period_s * 1e12
            rise_ps = -result.spacing_err_ps - period_ps / 2
            fall_ps = result.duty_pct[0] / 100 * period_ps
            for name, edge_ps in (("tr0", rise_ps), ("tf0", fall_ps)):
                if dac in ("", name):
                    times[name, code] = edge_ps
        figures = {}
        for dac, edge in (("tr0", "rise"), ("tf0", "fall")):
            low, mid, high = (times[dac, code] for code in (0, TRIM_MID, CODE_MAX))
            figures[f"dac_step_{edge}_ps"] = abs(high - low) / CODE_MAX
            figures[f"dac_span_{edge}_ps"] = min(abs(low - mid), abs(high - mid))
            figures[f"dac_sign_{edge}"] = float(np.sign(high - low))
        return figures

    def phases(self):
        if self.last is None:
            raise SpiceError("no divider run yet: call set_codes first")
        return self.last.result

    # comparator cycle
    def compare(self, selp, seln, code):
        selp = check_integer("selp", selp, SELECT_MAX)
        seln = check_integer("seln", seln, SELECT_MAX)
        code = check_integer("code", code, LADDER_MAX)
        if selp >> 1 != seln >> 1:
            raise ValueError(f"selp {selp} and seln {seln} name different channels, which the monitor cannot select")
        if self.last is None:
            raise SpiceError("no divider run yet: call set_codes first")
        if self.pipe is None or self.pipe_run is not self.last:
            self._open_pipe()

        commands = []
        for bit, level in enumerate(bits(selp, 4)):
            commands.append(f"alter vselp{bit} dc={level * self.vdd:.6g}")
        commands.append(f"alter vseln0 dc={(seln & 1) * self.vdd:.6g}")
        for bit, level in enumerate(bits(code, LADDER_BITS)):
            commands.append(f"alter vcode{bit} dc={level * self.vdd:.6g}")
        stop_s = AUTOZERO_S + REFERENCE_PERIOD_S
        commands += [
            f"tran {COMPARE_STEP_S / 20:.6g} {stop_s:.6g} 0 {COMPARE_STEP_S:.6g}",
            "let last = length(time) - 1",
            "let final_time = time[last]",
            "let final_outp = v(outp)[last]",
            "let final_outn = v(outn)[last]",
            "let drift_in = (v(vinp)[last] - v(vinn)[last]) - (v(vinp)[0] - v(vinn)[0])",
            "let level_in = v(vinp)[0] - v(vinn)[0]",
            "print final_time final_outp final_outn drift_in level_in",
            "destroy all",
        ]
        started = time.time()
        text = self.pipe.command(commands)
        elapsed = time.time() - started
        self.transients["compare"] += 1
        self.seconds["compare"] += elapsed
        final_time = printed(text, "final_time")
        if abs(final_time - stop_s) > 1e-12:
            raise SpiceError(f"the comparator cycle stopped at {final_time:.6g} s, not {stop_s:.6g} s")
        outputs = []
        for name in ("final_outp", "final_outn"):
            level = printed(text, name)
            if 0.2 * self.vdd < level < 0.8 * self.vdd:
                raise SpiceError(f"comparator output {name[6:]} undecided at {level:.3f} V")
            outputs.append(level > self.vdd / 2)
        self.drift.append(printed(text, "drift_in"))
        return outputs[0], outputs[1]

    def _open_pipe(self):
        if self.pipe is not None:
            self.pipe.close()
        run = self.last
        if self.replay:
            averages = averager_nodes(self.steady, run.ripple["replay_mid"], run.ripple["replay_out"])
            holds = None
        else:
            averages = averager_nodes(self.steady, {}, {})
            holds = {f"xmon.{node}": self.steady[name] for name, node in AVERAGERS.items()}
        number = self.transients["divider"]
        path = self.folder / f"compare_{number:03d}.sp"
        path.write_text("\n".join(compare_deck(self.where, averages, run.replay, holds)) + "\n.end\n")
        (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
        started = time.time()
        self.pipe = Pipe(path, self.folder)
        text = self.pipe.command([f"let probe_delvto = {PROBE_DEVICE}", "print probe_delvto"])
        self.seconds["compare"] += time.time() - started
        self.probe["compare"] = printed(text, "probe_delvto")
        if abs(self.probe["compare"] - self.probe["divider"]) > 1e-6:
            raise SpiceError(f"the monitor's mismatch differs between the decks: delvto {self.probe['divider']} V "
                             f"in the divider deck, {self.probe['compare']} V in the comparator deck")
        self.pipe_run = run

    def close(self):
        if self.pipe is not None:
            self.pipe.close()
            self.pipe = None
