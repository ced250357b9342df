"""Trim bench analog side: edges, readings, run files and inputs"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from benches import trim_analog as analog
from benches.spice import SpiceError
from measure.phases import PhaseError, high_fraction

CASES = Path(__file__).parent / "cases"
PERIOD = 2.5e-9
VDD = 1.8
EDGE = 40e-12
STEP = PERIOD / 200
CYCLES = 12


def clock_edges(delay_ps=None, duty=None, cycles=CYCLES):
    """Rising and falling edges of the four phases, each rising edge late by delay_ps[phase]."""
    delay_ps = {0: 0.0, 90: 0.0, 180: 0.0, 270: 0.0} | (delay_ps or {})
    duty = {0: 0.48, 90: 0.5, 180: 0.48, 270: 0.5} | (duty or {})
    edges = {}
    for phase in analog.PHASES:
        rises = PERIOD * (np.arange(cycles) + 0.2 + phase / 360) + delay_ps[phase] * 1e-12
        edges[phase] = (rises, rises + duty[phase] * PERIOD)
    return edges


def trace(time_s, rising, falling, low=0.0, high=VDD):
    """A clock with straight edges of EDGE that cross the middle at the given times."""
    level = np.full(len(time_s), low)
    for rise, fall in zip(rising, falling):
        level = np.maximum(level, low + (high - low) * np.clip(
            np.minimum((time_s - rise) / EDGE + 0.5, (fall - time_s) / EDGE + 0.5), 0, 1))
    return level


def write_run(folder, edges, swap=False):
    """A divider run's wrdata table and final state, as ngspice writes them."""
    time_s = np.arange(0, (CYCLES - 0.5) * PERIOD, STEP)
    columns = {}
    names = dict(analog.CLOCKS)
    if swap:
        names[0], names[180] = names[180], names[0]
    for phase, name in names.items():
        columns[name] = trace(time_s, *edges[phase])
    for phase in analog.PHASES:
        columns[f"tap{phase}"] = columns[f"clk{phase}"]
        columns[f"tap{phase}b"] = VDD - columns[f"clk{phase}"]
    for channel, node in analog.AVERAGERS.items():
        level = 0.3 + 0.01 * len(channel)
        columns[f"xmon.{node}"] = trace(time_s, *edges[0], low=level - 0.1, high=level + 0.1)
        columns[f"xmon.{channel}_mid"] = np.full(len(time_s), level) + 1e-4 * np.sin(2 * np.pi * time_s / PERIOD)
        columns[f"xmon.{channel}"] = np.full(len(time_s), level)
    header = "time " + " ".join(f"v({name})" for name in columns)
    rows = np.column_stack([time_s] + list(columns.values()))
    data = Path(folder) / "run.txt"
    np.savetxt(data, rows, header=header, comments="", fmt="%.12e")
    state = Path(folder) / "run.ic"
    state.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n.ic v(xqdiv.ip) = 1.71\n"
                     ".ic v(xmon.duty0_mid) = 0.9\n")
    return data, state


def xor_share(first, second):
    """High share of the XOR of two ideal clocks whose pulses overlap once a cycle."""
    rise_a, fall_a = first
    rise_b, fall_b = second
    return float(np.mean(np.abs(rise_b[:4] - rise_a[:4]) + np.abs(fall_b[:4] - fall_a[:4])) / PERIOD)


def test_readings_of_known_edges(tmp_path):
    edges = clock_edges(delay_ps={90: -3.0, 180: 7.0}, duty={180: 0.475, 270: 0.51})
    data, state = write_run(tmp_path, edges)
    run = analog.read_divider(data, state, (32,) * 8, {"xmon.duty0_mid": 0.9}, VDD)
    result = run.result
    assert result.period_s == pytest.approx(PERIOD, rel=1e-6)
    assert result.duty_pct[0] == pytest.approx(48.0, abs=0.01)
    assert result.duty_pct[180] == pytest.approx(47.5, abs=0.01)
    assert result.duty_pct[270] == pytest.approx(51.0, abs=0.01)
    assert result.spacing_err_ps == pytest.approx(7.0, abs=0.05)
    assert result.gap_ps == pytest.approx(min(0.02 * 2500 + 7.0, 0.025 * 2500 - 7.0), abs=0.05)
    assert result.quad_err_deg["0-90"] == pytest.approx(-3.0 * 360 / 2500, abs=0.005)
    assert result.quad_err_deg["90-180"] == pytest.approx(10.0 * 360 / 2500, abs=0.005)
    assert result.quad_err_deg["180-270"] == pytest.approx(-7.0 * 360 / 2500, abs=0.005)
    assert result.quad_err_deg["270-0"] == pytest.approx(0.0, abs=0.005)

    # readings are shares of a period, in READ_* order
    expected = [0.48, 0.5, 0.475, 0.51]
    for first, second in analog.PAIRS:
        expected.append(xor_share(edges[first], edges[second]) if first != 270 else
                        xor_share(edges[270], (edges[0][0] + PERIOD, edges[0][1] + PERIOD)))
    assert result.readings_ideal == pytest.approx(expected, abs=2e-5)
    assert result.readings_ideal[4] == pytest.approx(0.5 - 6e-12 / PERIOD + 0.02, abs=2e-5)
    assert result.readings_ideal[5] == pytest.approx(0.5 + 20e-12 / PERIOD - 0.025, abs=2e-5)


def test_swapped_phases_fail(tmp_path):
    data, state = write_run(tmp_path, clock_edges(delay_ps={180: 7.0}), swap=True)
    with pytest.raises(SpiceError, match="phase"):
        analog.read_divider(data, state, (32,) * 8, {}, VDD)


def test_late_phase_180_against_early(tmp_path):
    early, late = tmp_path / "early", tmp_path / "late"
    early.mkdir()
    late.mkdir()
    before = analog.read_divider(*write_run(early, clock_edges(delay_ps={180: -7.0})), (32,) * 8, {}, VDD)
    after = analog.read_divider(*write_run(late, clock_edges(delay_ps={180: 7.0})), (32,) * 8, {}, VDD)
    assert before.result.spacing_err_ps == pytest.approx(-7.0, abs=0.05)
    assert after.result.spacing_err_ps == pytest.approx(7.0, abs=0.05)
    assert before.result.gap_ps == pytest.approx(50.0 - 7.0, abs=0.05)
    assert after.result.gap_ps == pytest.approx(50.0 - 7.0, abs=0.05)


@pytest.mark.parametrize("phase", analog.PHASES)
def test_inverted_clock_fails(tmp_path, phase):
    edges = clock_edges()
    rising, falling = edges[phase]
    edges[phase] = (falling[:-1], rising[1:])
    with pytest.raises(SpiceError, match="phase"):
        analog.read_divider(*write_run(tmp_path, edges), (32,) * 8, {}, VDD)


def test_means_ripple_replay_and_state(tmp_path):
    data, state = write_run(tmp_path, clock_edges())
    run = analog.read_divider(data, state, (32,) * 8, {"xmon.duty0_mid": 0.9}, VDD)
    for channel in analog.AVERAGERS:
        level = 0.3 + 0.01 * len(channel)
        assert run.means[channel] == pytest.approx(level - 0.1 + 0.2 * 0.48, abs=2e-5)
        assert run.section_means[channel] == pytest.approx(level, abs=1e-6)
        assert abs(run.ripple["end_mid"][channel]) <= 1.01e-4
        assert abs(run.ripple["replay_out"][channel]) < 1e-9

    # one period closed on its first value
    times, values = run.replay["tap0"]
    assert times[0] == 0.0 and times[-1] == pytest.approx(PERIOD, rel=1e-6)
    assert values[-1] == values[0]
    assert len(times) < 40

    # averager nodes are left out of the carried state
    assert run.state == [".ic v(vdd)=1.8", ".ic v(xqdiv.ip)=1.71"]


def test_flat_clock_fails(tmp_path):
    edges = clock_edges()
    data, state = write_run(tmp_path, edges)
    text = data.read_text().splitlines()
    names = text[0].split()
    column = names.index("v(clk90)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.0"
    data.write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(SpiceError, match="phase 90"):
        analog.read_divider(data, state, (32,) * 8, {}, VDD)


@pytest.mark.parametrize("case", ["wave_text_value.txt", "wave_nan.txt", "wave_empty.txt", "wave_short_row.txt"])
def test_garbled_run_table_fails(tmp_path, case):
    _, state = write_run(tmp_path, clock_edges())
    data = tmp_path / "broken.txt"
    shutil.copy(CASES / case, data)
    with pytest.raises(SpiceError):
        analog.read_divider(data, state, (32,) * 8, {}, VDD)


def test_missing_run_table_fails(tmp_path):
    _, state = write_run(tmp_path, clock_edges())
    with pytest.raises(SpiceError, match="no such file"):
        analog.read_divider(tmp_path / "absent.txt", state, (32,) * 8, {}, VDD)


@pytest.mark.parametrize("case, message", [
    ("trim_state_garbled.ic", "unreadable line"),
    ("trim_state_empty.ic", "no node voltages"),
    ("trim_state_absent.ic", "no final state"),
])
def test_bad_final_state_fails(case, message):
    with pytest.raises(SpiceError, match=message):
        analog.read_state(CASES / case, set())


def test_printed_values():
    text = (CASES / "trim_pipe_good.log").read_text()
    assert analog.printed(text, "final_outp") == pytest.approx(1.71)
    assert analog.printed(text, "final_outn") == pytest.approx(2.96e-3)
    with pytest.raises(SpiceError, match="drift_in"):
        analog.printed((CASES / "trim_pipe_no_value.log").read_text(), "drift_in")


def test_pipe_reports_an_ngspice_error(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / "rc.sp").write_text("rc\nv1 a 0 1\nr1 a b 1k\nc1 b 0 1p\n.end\n")
    pipe = analog.Pipe(tmp_path / "rc.sp", tmp_path, timeout_s=60)
    try:
        text = pipe.command(["op", "print v(b)"])
        assert analog.printed(text, "v(b)") == pytest.approx(1.0)
        with pytest.raises(SpiceError):
            pipe.command(["print v(nowhere)"])
        with pytest.raises(SpiceError, match="ended"):
            pipe.command(["quit"])
    finally:
        pipe.close()


@pytest.mark.parametrize("codes", [
    [32] * 7, [32] * 9, [32] * 7 + [64], [-1] + [32] * 7, [32] * 7 + [3.0], [True] + [32] * 7, None,
])
def test_codes_out_of_range(codes):
    with pytest.raises(ValueError):
        analog.check_codes(codes)


def test_set_codes_and_compare_check_their_inputs():
    bench = object.__new__(analog.TrimAnalog)
    bench.last = None
    with pytest.raises(ValueError):
        bench.set_codes([32] * 7 + [64])
    for selp, seln, code in [(16, 1, 256), (0, -1, 256), (0, 1, 512), (0, 1, 2.0), (2, 1, 256)]:
        with pytest.raises(ValueError):
            bench.compare(selp, seln, code)
    with pytest.raises(SpiceError, match="set_codes"):
        bench.phases()


def test_code_pins():
    ports = analog.trim_ports((1, 62, 32, 32, 32, 32, 32, 0))
    assert len(ports) == 48
    assert ports[:6] == ["hi0", "lo0", "lo0", "lo0", "lo0", "lo0"]
    assert ports[6:12] == ["lo0", "hi0", "hi0", "hi0", "hi0", "hi0"]
    assert ports[12:18] == ["lo90"] * 5 + ["hi90"]
    assert ports[42:] == ["lo270"] * 6


def test_xor_share_in_both_orders():
    edges = clock_edges(delay_ps={90: 12.0})
    forward = high_fraction(edges[0], PERIOD, 5 * PERIOD, edges[90])
    backward = high_fraction(edges[90], PERIOD, 5 * PERIOD, edges[0])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(0.5 + 24e-12 / PERIOD + 0.02, abs=1e-9)
    assert high_fraction(edges[0], PERIOD, 5 * PERIOD) == pytest.approx(0.48, abs=1e-9)
    with pytest.raises(PhaseError):
        high_fraction(edges[0], 2 * PERIOD, PERIOD)
    with pytest.raises(PhaseError, match="no edge before"):
        high_fraction(edges[0], 0.0, PERIOD)


def test_loading_slopes():
    first = {name: (0.80, 0.810) for name in analog.AVERAGERS}
    second = {name: (0.83, 0.8115) for name in analog.AVERAGERS}
    second["duty0"] = (0.8001, 0.8101)
    slopes = analog.loading_slopes(first, second)
    assert slopes["duty0b"] == pytest.approx(0.05)
    assert slopes["duty0"] == pytest.approx(0.05)
    with pytest.raises(SpiceError):
        analog.loading_slopes(first, first)


class FakeRuns:
    """Stands in for the divider runs: the phase 0 edges move 2 ps a code of tr0 and 1.5 ps of tf0."""

    def __init__(self):
        self.codes = None
        self.calls = []

    def set_codes(self, codes, refine=True):
        self.codes = list(codes)
        self.calls.append((list(codes), refine))

    def phases(self):
        rise_ps = 2.0 * (self.codes[0] - 32)
        fall_ps = 1.5 * (self.codes[1] - 32)
        return analog.PhaseResult(
            duty_pct={0: 48.0 + 100 * (fall_ps - rise_ps) / 2500, 90: 50.0, 180: 48.0, 270: 50.0},
            spacing_err_ps=-rise_ps, gap_ps=50.0, quad_err_deg={}, period_s=PERIOD, edges={}, readings_ideal=[],
        )


def test_dac_step_and_span():
    fake = FakeRuns()
    figures = analog.TrimAnalog.dac_figures(fake)
    assert figures["dac_step_rise_ps"] == pytest.approx(2.0)
    assert figures["dac_step_fall_ps"] == pytest.approx(1.5)
    assert figures["dac_span_rise_ps"] == pytest.approx(62.0)
    assert figures["dac_span_fall_ps"] == pytest.approx(46.5)
    assert figures["dac_sign_rise"] == 1.0
    assert figures["dac_sign_fall"] == 1.0
    assert len(fake.calls) == 5
    assert not any(refine for _, refine in fake.calls)


def test_dac_figures_take_a_given_mid_code_run():
    fake = FakeRuns()
    fake.codes = [32] * 8
    mid = fake.phases()
    fake.codes = [10] * 8
    figures = analog.TrimAnalog.dac_figures(fake, base_result=mid)
    assert [codes[:2] for codes, _ in fake.calls] == [[0, 32], [63, 32], [32, 0], [32, 63]]
    assert figures["dac_span_rise_ps"] == pytest.approx(62.0)
    assert figures["dac_span_fall_ps"] == pytest.approx(46.5)


def test_large_averager_move_runs_the_codes_again():
    bench = object.__new__(analog.TrimAnalog)
    bench.slopes = {name: 0.0 for name in analog.AVERAGERS}
    bench.steady = {name: 0.9 for name in analog.AVERAGERS}
    calls = []

    def divider(codes, averages, state, cycles):
        calls.append(averages["xmon.duty0_mid"])
        level = 0.92 if len(calls) == 1 else 0.921
        return analog.DividerRun(codes=codes, result=None, means={name: level for name in analog.AVERAGERS},
                                 section_means={name: averages[f"xmon.{name}_mid"] for name in analog.AVERAGERS},
                                 ripple={key: {} for key in ("end_mid", "end_out")}, replay={}, state=[],
                                 end_s=0.0, seconds=0.0)

    bench._divider = divider
    bench.last = divider((32,) * 8, analog.averager_nodes(bench.steady, {}, {}), [], 0)
    calls.clear()
    bench.set_codes([33] + [32] * 7)
    assert calls == pytest.approx([0.9, 0.92])
    assert bench.steady["duty0"] == pytest.approx(0.921)
    calls.clear()
    bench.set_codes([34] + [32] * 7)
    assert calls == pytest.approx([0.921])
    bench.set_codes([34] + [32] * 7)
    assert len(calls) == 1


def test_carried_state_leaves_out_names_ic_cannot_take():
    state = [".ic v(xqdiv.r180_4)=1.28", ".ic v(xqdiv.x180)=0.9", ".ic v(xqdiv.a_12_3#)=0.5"]
    assert analog.carried_state(state) == state[:2]
