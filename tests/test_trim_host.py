"""Trim host protocol tests against an edge model of the analog side"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches import trim
from measure.trim import PAIRS, PHASES, monitor_errors, phases_from_readings

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 2.5e-9
VDD = 1.8


def overlap(first, second, period):
    total = 0.0
    for shift in (-period, 0.0, period):
        total += max(0.0, min(first[1], second[1] + shift) - max(first[0], second[0] + shift))
    return total


class Result:
    pass


class StandIn:
    """Linear DAC edges and a comparator that decides on the ideal averages, for these tests only"""

    def __init__(self, rise_ps=None, fall_ps=None, step_ps=3.0, offset_v=0.010):
        self.rise_ps = {phase: 0.0 for phase in PHASES} | (rise_ps or {})
        self.fall_ps = {phase: 0.0 for phase in PHASES} | (fall_ps or {})
        self.duty = {0: 0.48, 90: 0.5, 180: 0.48, 270: 0.5}
        self.step_s = step_ps * 1e-12
        self.offset_v = offset_v
        self.codes = None
        self.transients = {"divider": 0, "compare": 0}
        self.seconds = {"divider": 0.0, "compare": 0.0}
        self.transistor_counts = {"divider": 0, "compare": 0}

    def set_codes(self, codes):
        codes = list(codes)
        if len(codes) != 8 or any(not 0 <= code <= 63 for code in codes):
            raise ValueError(f"codes {codes}")
        if codes != self.codes:
            self.codes = codes
            self.transients["divider"] += 1

    def high(self):
        """High interval of each phase at the present codes."""
        intervals = {}
        for index, phase in enumerate(PHASES):
            start = PERIOD * phase / 360
            rise = start + self.rise_ps[phase] * 1e-12 + (self.codes[2 * index] - 32) * self.step_s
            fall = (start + self.duty[phase] * PERIOD + self.fall_ps[phase] * 1e-12
                    + (self.codes[2 * index + 1] - 32) * self.step_s)
            intervals[phase] = (rise, fall)
        return intervals

    def phases(self):
        high = self.high()
        result = Result()
        result.period_s = PERIOD
        result.duty_pct = {phase: 100 * (high[phase][1] - high[phase][0]) / PERIOD for phase in PHASES}
        result.spacing_err_ps = (high[180][0] - high[0][0] - PERIOD / 2) * 1e12
        result.gap_ps = min(high[180][0] - high[0][1], PERIOD + high[0][0] - high[180][1]) * 1e12
        rises = [high[phase][0] for phase in PHASES] + [high[0][0] + PERIOD]
        result.quad_err_deg = {pair: ((rises[k + 1] - rises[k]) / PERIOD - 0.25) * 360 for k, pair in enumerate(PAIRS)}
        fractions = [result.duty_pct[phase] / 100 for phase in PHASES]
        for first, second in ((0, 90), (90, 180), (180, 270), (270, 0)):
            shared = overlap(high[first], high[second], PERIOD) / PERIOD
            fractions.append(fractions[PHASES.index(first)] + fractions[PHASES.index(second)] - 2 * shared)
        result.readings_ideal = fractions
        return result

    def compare(self, selp, seln, code):
        self.transients["compare"] += 1
        averages = self.phases().readings_ideal

        def level(select):
            value = averages[select >> 1]
            return value if select % 2 == 0 else 1.0 - value

        difference = VDD * (level(selp) - level(seln))
        reference = (2 * code - 511) / 512 * 0.25 * VDD
        above = difference + self.offset_v > reference
        return above, not above


@pytest.fixture(scope="module")
def host(tmp_path_factory):
    folder = tmp_path_factory.mktemp("trim_host")
    return folder, trim.compile_host(folder)


def run(host, analog, cycles=trim.CYCLE_LIMIT):
    folder, vvp = host
    return trim.run_host(["vvp", "-n", vvp, f"+cycles={cycles}"], analog, folder)


def test_trim_fixes_spacing_quadrature_and_duty(host):
    # 180 and 270 late by 15 ps as whole clocks, 90 rising 6 ps early, 0 falling 25 ps late
    analog = StandIn(rise_ps={90: -6.0, 180: 15.0, 270: 15.0}, fall_ps={0: 25.0, 180: 15.0, 270: 15.0})
    session = run(host, analog)
    codes = dict(zip(trim.CODE_NAMES, session.final_codes))
    assert codes == {"tr0": 32, "tf0": 24, "tr90": 34, "tf90": 32, "tr180": 27, "tf180": 27, "tr270": 27, "tf270": 32}
    assert session.compares == 358
    assert session.rail_hits == []

    analog.set_codes(session.final_codes)
    after = analog.phases()
    assert abs(after.spacing_err_ps) < 0.5
    assert after.duty_pct[0] == pytest.approx(48.0, abs=0.06)
    assert after.duty_pct[180] == pytest.approx(48.0, abs=0.06)
    assert max(abs(error) for error in after.quad_err_deg.values()) < 0.05

    errors = monitor_errors(phases_from_readings(session.readings[1], PERIOD), after)
    assert errors["mon_duty_err_pct"] < 0.03
    assert errors["mon_spacing_err_ps"] < 0.7
    assert errors["mon_quad_err_deg"] < 0.1


def test_readings_before_trim_show_the_errors(host):
    analog = StandIn(rise_ps={180: 15.0}, offset_v=-0.007)
    session = run(host, analog)
    before = phases_from_readings(session.readings[0], PERIOD)
    assert before.spacing_err_ps == pytest.approx(15.0, abs=0.7)
    assert before.duty_pct[180] == pytest.approx(47.4, abs=0.03)
    assert session.final_codes[4] == 27


def test_rail_is_reported(host):
    analog = StandIn(rise_ps={180: -150.0})
    session = run(host, analog)
    assert session.final_codes[4] == 63
    assert len(session.rail_hits) == 1


def test_code_sets_follow_the_sequence(host):
    analog = StandIn(rise_ps={180: 15.0})
    session = run(host, analog)
    assert session.code_sets == analog.transients["divider"]
    assert analog.transients["compare"] == session.compares


def test_no_done_within_the_count_fails(host):
    with pytest.raises(trim.HostError, match="without done"):
        run(host, StandIn(), cycles=3000)


def raw_host(host):
    folder, vvp = host
    return subprocess.Popen(["vvp", "-n", vvp], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)


@pytest.mark.parametrize("reply", ["2 0\n", "1 0 1\n", "10\n", "x y\n", ""])
def test_garbled_reply_stops_the_host(host, reply):
    process = raw_host(host)
    lines = []
    for _ in range(100):
        line = process.stdout.readline()
        lines.append(line)
        if line.startswith("compare"):
            break
    assert lines[-1].startswith("compare")
    process.stdin.write(reply)
    process.stdin.close()
    rest = process.stdout.read()
    assert process.wait() != 0
    assert "FATAL" in rest
    assert "done" not in rest


def fake(host, text, analog=None):
    folder, _ = host
    script = f"import sys; sys.stdout.write({text!r}); sys.stdout.flush(); sys.stdin.readline()"
    command = [sys.executable, "-c", script]
    return trim.run_host(command, analog or StandIn(), folder)


def test_early_exit_fails(host):
    with pytest.raises(trim.HostError, match="before done"):
        fake(host, "preset 7\ncompare 120 32 32 32 32 32 32 32 32 0 1 256\n")


def test_exit_status_after_done_is_checked(host):
    folder, _ = host
    done = "preset 7\nreading 10 0 " + "511 " * 8 + "\nreading 20 1 " + "511 " * 8 + "\ndone 30 " + "32 " * 8 + "\n"
    command = [sys.executable, "-c", f"import sys; sys.stdout.write({done!r}); sys.exit(3)"]
    with pytest.raises(trim.HostError, match="status 3"):
        trim.run_host(command, StandIn(), folder)


@pytest.mark.parametrize("line", [
    "compare 120 32 32 32 32 32 32 32 x 0 1 256\n",
    "compare 120 32 32 32 32 32 32 32 0 1 256\n",
    "compare 120 32 32 32 32 32 32 32 64 0 1 256\n",
    "compare 120 32 32 32 32 32 32 32 32 16 1 256\n",
    "compare 120 32 32 32 32 32 32 32 32 0 1 512\n",
    "reading 10 0 511 511 511 511 511 511 511 1023\n",
    "load 10 8 32\n",
    "load 10 -1 32\n",
    "hello\n",
    "\n",
])
def test_garbled_line_fails(line):
    with pytest.raises(trim.HostError):
        trim.parse_line(line)


def test_request_away_from_the_loads_fails(host):
    with pytest.raises(trim.HostError, match="the loads give"):
        fake(host, "preset 7\nload 8 4 16\ncompare 120 32 32 32 32 32 32 32 32 0 1 256\n")


def test_simulation_error_reaches_the_bench(host):
    class Failing(StandIn):
        def compare(self, selp, seln, code):
            raise trim.SpiceError("compare: ngspice failed")

    with pytest.raises(trim.SpiceError):
        run(host, Failing())


def test_host_parameters_are_those_of_pll_logic():
    logic = (ROOT / "rtl" / "pll_logic.sv").read_text()
    host_text = (ROOT / "tb" / "trim_host.sv").read_text()
    for name in ("SETTLE_CYCLES", "LADDER_CYCLES", "WAKE_CYCLES", "DUTY_TARGET", "HALF_STEP"):
        default = re.search(rf"parameter int {name} = (\d+)", logic).group(1)
        assert re.search(rf"localparam int {name} = (\d+);", host_text).group(1) == default, name


def test_code_order_is_that_of_the_logic():
    package = (ROOT / "rtl" / "pll_logic_pkg.sv").read_text()
    for index, name in enumerate(trim.CODE_NAMES):
        assert f"TRIM_{name.upper()} = 3'd{index};" in package


def test_sample_reads_before_and_after(host):
    folder, vvp = host
    analog = StandIn(rise_ps={180: 15.0})
    before, session, after = trim.trim_sample(analog, vvp, folder)
    assert before.spacing_err_ps == pytest.approx(15.0, abs=1e-9)
    assert analog.codes == list(session.final_codes)
    assert abs(after.spacing_err_ps) < 1.6


def test_bench_outside_signoff_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin:/usr/local/bin", "HOME": str(tmp_path)}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "runtime_s" not in done.stdout


def test_host_that_does_not_compile_fails(tmp_path, monkeypatch):
    broken = tmp_path / "trim_host.sv"
    broken.write_text("module trim_host;\n    logic clock\nendmodule\n")
    monkeypatch.setattr(trim, "SOURCES", trim.SOURCES[:-1] + (broken,))
    with pytest.raises(trim.SpiceError, match="iverilog failed"):
        trim.compile_host(tmp_path / "build")
