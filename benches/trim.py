"""Trim bench: the RTL's SAR trim in Icarus around the divider, monitor and comparator"""

import argparse
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.cosim import compile_logic  # noqa: E402
from benches.spice import SpiceError  # noqa: E402
from measure.trim import (READINGS, TrimError, monitor_errors, phase_figures,  # noqa: E402
                          phases_from_readings)

HOST = ROOT / "tb" / "trim_host.sv"
SOURCES = tuple(ROOT / "rtl" / name for name in ("pll_logic_pkg.sv", "monitor_converter.sv", "phase_trim.sv")) + (HOST,)
TRIM_MID = 32
CODE_NAMES = ("tr0", "tf0", "tr90", "tf90", "tr180", "tf180", "tr270", "tf270")

# bounds, about twice what the RTL's sequence takes (17,987 cycles, 358 comparator cycles)
CYCLE_LIMIT = 40000
COMPARE_LIMIT = 720
LINE_LIMIT = 1500

# integer fields of each host line
FIELDS = {"preset": 1, "load": 3, "rail_hit": 1, "reading": 10, "compare": 12, "done": 9, "timeout": 1}


class HostError(RuntimeError):
    pass


@dataclass
class HostRun:
    readings: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    rail_hits: list = field(default_factory=list)
    final_codes: tuple = ()
    done_cycle: int = -1
    compares: int = 0
    code_sets: int = 0


def parse_line(line):
    """Kind and integer fields of one line from the host, checked against their ranges."""
    words = line.split()
    if not words or words[0] not in FIELDS:
        raise HostError(f"unknown line from the host: {line.rstrip()!r}")
    kind = words[0]
    if len(words) - 1 != FIELDS[kind]:
        raise HostError(f"{kind} line with {len(words) - 1} fields, {FIELDS[kind]} expected: {line.rstrip()!r}")
    try:
        values = [int(word, 10) for word in words[1:]]
    except ValueError as error:
        raise HostError(f"{kind} line that does not parse: {line.rstrip()!r}") from error

    # check ranges
    limits = {"load": [None, 7, 63], "reading": [None, None] + [1022] * 8,
              "compare": [None] + [63] * 8 + [15, 15, 511], "done": [None] + [63] * 8}.get(kind, [None])
    for value, limit in zip(values, limits + [None] * len(values)):
        if value < 0 or (limit is not None and value > limit):
            raise HostError(f"{kind} line with a field out of range: {line.rstrip()!r}")
    return kind, values


def serve(process, analog, record, compare_limit=COMPARE_LIMIT, line_limit=LINE_LIMIT):
    """Answer the host's comparator requests through ANALOG until it reports done and ends."""
    session = HostRun()
    codes = [TRIM_MID] * 8
    last_codes = None
    for _ in range(line_limit):
        line = process.stdout.readline()
        if line == "":
            break
        record.write(line)
        kind, values = parse_line(line)

        # follow the code register
        if kind == "preset":
            codes = [TRIM_MID] * 8
        elif kind == "load":
            codes[values[1]] = values[2]
            session.loads.append((values[0], CODE_NAMES[values[1]], values[2]))
        elif kind == "rail_hit":
            session.rail_hits.append(values[0])
        elif kind == "reading":
            if values[1] != len(session.readings) or len(session.readings) == 2:
                raise HostError(f"reading {values[1]} out of order after {len(session.readings)}")
            session.readings.append(values[2:])
        elif kind == "timeout":
            raise HostError(f"the host ended without done after {values[0]} cycles")
        elif kind == "done":
            if values[1:] != codes:
                raise HostError(f"done with codes {values[1:]}, the loads give {codes}")
            session.done_cycle = values[0]
            session.final_codes = tuple(values[1:])

        # answer one comparator cycle
        elif kind == "compare":
            session.compares += 1
            if session.compares > compare_limit:
                raise HostError(f"more than {compare_limit} comparator cycles")
            requested = values[1:9]
            if requested != codes:
                raise HostError(f"comparator request at codes {requested}, the loads give {codes}")
            if requested != last_codes:
                session.code_sets += 1
                last_codes = requested
            analog.set_codes(requested)
            above, below = analog.compare(values[9], values[10], values[11])
            try:
                process.stdin.write(f"{int(bool(above))} {int(bool(below))}\n")
                process.stdin.flush()
            except (BrokenPipeError, OSError) as error:
                raise HostError(f"the host ended while its request at cycle {values[0]} was answered") from error
        record.flush()
    else:
        raise HostError(f"the host wrote more than {line_limit} lines")

    if session.done_cycle < 0:
        raise HostError("the host ended before done")
    if len(session.readings) != 2:
        raise HostError(f"the host reported {len(session.readings)} readings, 2 expected")
    return session


def run_host(command, analog, folder, **limits):
    """Start the host with COMMAND in FOLDER, serve it, and check that it ends cleanly."""
    folder = Path(folder)
    errors = folder / "host_stderr.log"
    with open(folder / "host.log", "w") as record, open(errors, "w") as error_file:
        try:
            process = subprocess.Popen(command, cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                       stderr=error_file, text=True, bufsize=1)
        except OSError as error:
            raise HostError(f"the host did not start: {error}") from error
        try:
            session = serve(process, analog, record, **limits)
        except BaseException:
            process.kill()
            process.wait()
            raise
        finally:
            try:
                process.stdin.close()
            except OSError:
                pass
        status = process.wait()
    if status != 0:
        tail = "\n".join(errors.read_text(errors="replace").splitlines()[-5:])
        raise HostError(f"the host exited with status {status}\n{tail}")
    return session


def compile_host(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise HostError(f"{tool} is not on PATH")
    return compile_logic(folder, top="trim_host", sources=SOURCES)


def print_readings(label, readings):
    print(f"  reading {label:6s} " + " ".join(f"{name}={value}" for name, value in zip(READINGS, readings)),
          flush=True)


def trim_sample(analog, vvp, folder):
    """Figures before trim, the RTL's trim, and the figures after it, for one sample."""

    # divider at mid codes
    analog.set_codes([TRIM_MID] * 8)
    before = analog.phases()
    spice.log(f"mid codes: spacing {before.spacing_err_ps:+.2f} ps, duty {before.duty_pct[0]:.3f}% and "
              f"{before.duty_pct[180]:.3f}%")

    # trim in the RTL
    spice.log("trim: RTL in Icarus, comparator cycles on transistors")
    session = run_host(["vvp", "-n", vvp, f"+cycles={CYCLE_LIMIT}"], analog, folder)
    spice.log(f"trim done at cycle {session.done_cycle}: {session.compares} comparator cycles, "
              f"{session.code_sets} code sets")

    # divider at the final codes
    analog.set_codes(list(session.final_codes))
    after = analog.phases()
    return before, session, after


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    started = time.time()
    analog = None
    try:
        from benches.trim_analog import TRIM_ORDER, TrimAnalog

        if tuple(TRIM_ORDER) != CODE_NAMES:
            raise HostError(f"the analog side orders the codes {TRIM_ORDER}, the logic {CODE_NAMES}")
        where = spice.corner()
        folder = where.folder
        folder.mkdir(parents=True, exist_ok=True)

        # compile the host and the RTL
        vvp = compile_host(folder)
        spice.log(f"host compiled: {vvp}")
        analog = TrimAnalog(folder)
        before, session, after = trim_sample(analog, vvp, folder)

        # reduce to the rows' figures
        raw = phase_figures(before, raw=True)
        trimmed = phase_figures(after, raw=False)
        monitor = phases_from_readings(session.readings[1], after.period_s)
        errors = monitor_errors(monitor, after)

        # DAC step and span of phase 0, after the trim so that it moves nothing the trim used
        trim_transients = dict(analog.transients)
        spice.log("DAC step and span: tr0 and tf0 at codes 0, 32 and 63")
        dac = analog.dac_figures(base_result=before)
    except (SpiceError, HostError, TrimError, ValueError, ImportError) as error:
        spice.fail(str(error))
    finally:
        if analog is not None:
            analog.close()

    # trim sequence
    print_readings("before", session.readings[0])
    print_readings("after", session.readings[1])
    for cycle, name, value in session.loads:
        print(f"  cycle {cycle:6d}: {name} = {value}")
    for name, value in zip(CODE_NAMES, session.final_codes):
        spice.figure(f"code_{name}", value, "{:d}")
    spice.figure("rail_hit", len(session.rail_hits), "{:d}")

    # figures before and after trim
    for name, value in raw.items():
        spice.figure(name, value, "{:.4f}")
    spice.figure("spacing_raw_signed_ps", before.spacing_err_ps, "{:.3f}")
    for name, value in trimmed.items():
        spice.figure(name, value, "{:.4f}")
    spice.figure("spacing_signed_ps", after.spacing_err_ps, "{:.3f}")
    for phase in (0, 90, 180, 270):
        spice.figure(f"mon_duty{phase}_pct", monitor.duty_pct[phase], "{:.4f}")
    spice.figure("mon_spacing_signed_ps", monitor.spacing_err_ps, "{:.3f}")
    for name, value in errors.items():
        spice.figure(name, value, "{:.4f}")

    for name, value in dac.items():
        spice.figure(name, value, "{:.3f}")

    # cost of the sample
    spice.figure("compare_cycles", session.compares, "{:d}")
    spice.figure("divider_transients_trim", trim_transients["divider"], "{:d}")
    spice.figure("code_sets", session.code_sets, "{:d}")
    spice.figure("logic_cycles", session.done_cycle, "{:d}")
    for kind in ("divider", "compare"):
        spice.figure(f"{kind}_transients", analog.transients[kind], "{:d}")
        spice.figure(f"{kind}_seconds", analog.seconds[kind], "{:.1f}")
        spice.figure(f"{kind}_transistors", analog.transistor_counts[kind], "{:d}")
    spice.figure("runtime_s", time.time() - started, "{:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
