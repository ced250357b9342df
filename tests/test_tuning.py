"""Tuning table tests"""

from pathlib import Path

import numpy as np
import pytest

from measure.netlist import subcircuits
from measure.tuning import (
    TuningError,
    TuningTable,
    cross_coupled,
    devices,
    largest_stress,
    read_admittance,
    read_table,
    slope,
    startup_margin,
    startup_time,
    stress_pairs,
    window_swing,
    write_table,
)

CASES = Path(__file__).parent / "cases"
VOLTAGES = [0.35, 0.6, 0.85, 1.1, 1.35]


def linear_table(kvco_hz_v=32e6, step=0.01, bands=16, top_hz=1.73e9):
    """Bands a relative step apart at the centre, each a line of slope kvco."""
    centre = top_hz * (1 - step) ** np.arange(bands)
    voltages = np.array(VOLTAGES)
    return TuningTable(voltages, centre[:, None] + kvco_hz_v * (voltages - 0.85)[None, :])


# known answers

def test_reads_the_small_table():
    print("reading tuning_good.txt")
    table = read_table(CASES / "tuning_good.txt")
    assert list(table.bands) == [0, 1, 2]
    assert table.fmin_hz() == pytest.approx(1.662e9)
    assert table.fmax_hz() == pytest.approx(1.732e9)
    assert table.overlaps_hz() == pytest.approx([12e6, 10e6])
    assert table.min_overlap_hz() == pytest.approx(10e6)
    assert table.kvco_hz_v(1, 0.85) == pytest.approx(32e6)


def test_linear_table_gives_its_own_gain_and_step():
    print("linear table, 32 MHz/V and 1 % steps")
    table = linear_table()
    assert table.kvco_hz_v(7, 0.85) == pytest.approx(32e6, rel=1e-9)
    assert table.segment_kvco_hz_v(7, 0.55, 1.15) == pytest.approx([32e6, 32e6], rel=1e-9)
    step = table.band_step(7, 0.85)
    assert step == pytest.approx(0.01 * (1 + 1 / 0.99) / 2, rel=1e-9)
    assert table.fmax_hz() == pytest.approx(1.73e9 + 32e6 * 0.5)
    assert table.fmin_hz() == pytest.approx(1.73e9 * 0.99 ** 15 - 32e6 * 0.5)


def test_gain_catches_a_factor_of_two():
    print("gain at 32 and 64 MHz/V")
    assert linear_table(32e6).kvco_hz_v(5, 0.85) == pytest.approx(32e6, rel=0.01)
    assert linear_table(64e6).kvco_hz_v(5, 0.85) == pytest.approx(64e6, rel=0.01)
    assert linear_table(64e6).kvco_hz_v(5, 0.85) != pytest.approx(32e6, rel=0.3)


def test_central_difference_is_exact_on_a_parabola():
    print("parabola, slope 2 a v")
    voltages = np.array(VOLTAGES)
    row = 1.6e9 + 20e6 * voltages ** 2
    table = TuningTable(voltages, [row])
    assert table.kvco_hz_v(0, 0.85) == pytest.approx(2 * 20e6 * 0.85, rel=1e-9)
    # between grid points the segment's own slope is used
    assert table.kvco_hz_v(0, 0.7) == pytest.approx(20e6 * (0.85 + 0.6), rel=1e-9)
    # at the ends, a one-sided difference
    assert table.kvco_hz_v(0, 1.35) == pytest.approx(20e6 * (1.35 + 1.1), rel=1e-9)


def test_overlap_is_top_of_slower_minus_bottom_of_faster():
    print("two bands, 10 MHz overlap, then a 10 MHz gap")
    voltages = [0.35, 0.85, 1.35]
    overlapping = TuningTable(voltages, [[1.60e9, 1.62e9, 1.64e9], [1.58e9, 1.60e9, 1.61e9]])
    assert overlapping.min_overlap_hz() == pytest.approx(10e6)
    gap = TuningTable(voltages, [[1.60e9, 1.62e9, 1.64e9], [1.57e9, 1.58e9, 1.59e9]])
    assert gap.min_overlap_hz() == pytest.approx(-10e6)


# worst of unequal values, in both orders

@pytest.mark.parametrize("narrow_pair", [0, 13])
def test_smallest_overlap_is_found_wherever_it_is(narrow_pair):
    print(f"narrow overlap between bands {narrow_pair} and {narrow_pair + 1}")
    voltages = np.array([0.35, 0.85, 1.35])
    centres = 1.73e9 - 16e6 * np.arange(15)
    centres[narrow_pair + 1:] -= 10e6
    rows = centres[:, None] + 32e6 * (voltages - 0.85)[None, :]
    table = TuningTable(voltages, rows)
    overlaps = table.overlaps_hz()
    assert int(np.argmin(overlaps)) == narrow_pair
    assert table.min_overlap_hz() == pytest.approx(32e6 - 16e6 - 10e6)


@pytest.mark.parametrize("target_hz, band", [(1.5945e9, 0), (1.5915e9, 1)])
def test_preset_picks_the_nearer_band_either_way(target_hz, band):
    print(f"target {target_hz / 1e9} GHz between bands 0 and 1")
    voltages = [0.35, 0.85, 1.35]
    table = TuningTable(voltages, [[1.585e9, 1.601e9, 1.617e9], [1.569e9, 1.585e9, 1.601e9]])
    preset = table.preset(target_hz, 0.85)
    assert preset.band == band
    row = table.table[band]
    assert preset.vtune_v == pytest.approx(np.interp(target_hz, row, voltages), rel=1e-12)
    assert table.frequency_hz(band, preset.vtune_v) == pytest.approx(target_hz, rel=1e-9)


def test_preset_voltage_known_answer():
    print("preset on a 32 MHz/V line")
    table = linear_table(top_hz=1.7e9)
    preset = table.preset(1.6e9, 0.85)
    at_centre = 1.7e9 * 0.99 ** preset.band
    assert abs(at_centre - 1.6e9) < 0.006 * 1.6e9
    assert preset.vtune_v == pytest.approx(0.85 + (1.6e9 - at_centre) / 32e6, rel=1e-9)


# wrong direction and order

def test_frequency_falling_with_control_fails():
    print("frequency falling with vtune")
    voltages = np.array(VOLTAGES)
    with pytest.raises(TuningError, match="does not rise"):
        TuningTable(voltages, [1.6e9 - 32e6 * (voltages - 0.85)])


def test_swapped_bands_fail():
    print("band 1 faster than band 0")
    voltages = [0.35, 0.85, 1.35]
    with pytest.raises(TuningError, match="band 1 is not slower than band 0"):
        TuningTable(voltages, [[1.58e9, 1.60e9, 1.61e9], [1.60e9, 1.62e9, 1.64e9]])


def test_preset_outside_its_band_fails():
    print("target beyond the only band")
    table = TuningTable([0.35, 0.85, 1.35], [[1.58e9, 1.59e9, 1.595e9]])
    with pytest.raises(TuningError, match="outside band 0"):
        table.preset(1.6e9, 0.85)


def test_voltage_outside_the_table_fails():
    table = linear_table()
    with pytest.raises(TuningError, match="outside"):
        table.kvco_hz_v(3, 1.5)
    with pytest.raises(TuningError, match="not in the table"):
        table.kvco_hz_v(16, 0.85)


def test_overlap_of_codes_with_a_gap_fails():
    print("bands 0, 7, 15 are not adjacent")
    voltages = [0.35, 0.85, 1.35]
    table = TuningTable(voltages, [[1.70e9, 1.71e9, 1.72e9], [1.60e9, 1.61e9, 1.62e9],
                                   [1.50e9, 1.51e9, 1.52e9]], bands=[0, 7, 15])
    with pytest.raises(TuningError, match="consecutive"):
        table.overlaps_hz()
    with pytest.raises(TuningError, match="needs code 6 or 8"):
        table.band_step(7, 0.85)


# missing and garbled input

@pytest.mark.parametrize("rows", [
    [[1.6e9, np.nan, 1.62e9]],
    [[1.6e9, 0.0, 1.62e9]],
    [[1.6e9, 1.61e9]],
    [],
])
def test_bad_tables_fail(rows):
    print(f"bad table {rows}")
    with pytest.raises(TuningError):
        TuningTable([0.35, 0.85, 1.35], rows)


def test_voltages_out_of_order_fail():
    with pytest.raises(TuningError, match="do not increase"):
        TuningTable([0.35, 1.35, 0.85], [[1.6e9, 1.61e9, 1.62e9]])


@pytest.mark.parametrize("name, message", [
    ("tuning_garbled.txt", "line 3"),
    ("tuning_short_row.txt", "line 3: 3 fields"),
    ("tuning_no_header.txt", "line 1"),
    ("tuning_header_only.txt", "no band rows"),
    ("tuning_empty.txt", "empty"),
    ("tuning_nan.txt", "NaN"),
    ("tuning_missing.txt", "No such file"),
])
def test_bad_files_fail_with_a_clear_error(name, message):
    print(f"reading {name}")
    with pytest.raises(TuningError, match=message):
        read_table(CASES / name)


def test_written_table_reads_back(tmp_path):
    table = linear_table()
    write_table(tmp_path / "table.txt", table)
    again = read_table(tmp_path / "table.txt")
    assert np.allclose(again.table, table.table, rtol=1e-6)
    assert np.allclose(again.voltages, table.voltages)


# one run's waveform, as the oscillator bench measures it

def write_run(path, frequency_hz=1.6e9, divided_hz=0.8e9, supply_a=-3e-3, bias_a=-50e-6, stop_s=40e-9):
    time_s = np.arange(0, stop_s, 5e-12)
    tank = 0.5 * np.sin(2 * np.pi * frequency_hz * time_s)
    divided = 0.3 * np.sin(2 * np.pi * divided_hz * time_s + 0.3)
    columns = [time_s, 1.0 + tank / 2, 1.0 - tank / 2, np.full_like(time_s, supply_a),
               np.full_like(time_s, bias_a), 1.5 + divided / 2, 1.5 - divided / 2]
    header = "time v(outp) v(outn) i(vsup) i(vbias) v(divp) v(divn)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_run_measure_known_answer(tmp_path):
    from benches.oscillator import measure_run

    print("1.6 GHz tank, 3.05 mA, divider at half rate")
    write_run(tmp_path / "run.txt")
    frequency, power, swing, common_mode, drift, ratio = measure_run(tmp_path / "run.txt", 1.8, divider=True)
    assert frequency == pytest.approx(1.6e9, rel=1e-4)
    assert power == pytest.approx(1.8 * 3.05e-3, rel=1e-3)
    assert swing == pytest.approx(0.5, rel=0.01)
    assert common_mode == pytest.approx(1.0, abs=1e-3)
    assert abs(drift) < 1e-4
    assert ratio == pytest.approx(2.0, rel=1e-3)


def test_run_measure_flags_a_divider_at_the_tank_rate(tmp_path):
    from benches.oscillator import measure_run

    write_run(tmp_path / "run.txt", divided_hz=1.6e9)
    assert measure_run(tmp_path / "run.txt", 1.8, divider=True)[5] == pytest.approx(1.0, rel=1e-3)


def test_run_measure_of_a_dead_oscillator_fails(tmp_path):
    from benches.oscillator import measure_run
    from measure.edges import EdgeError

    print("no oscillation")
    write_run(tmp_path / "run.txt", frequency_hz=1e6)
    with pytest.raises(EdgeError):
        measure_run(tmp_path / "run.txt", 1.8)


def test_run_measure_of_a_missing_column_fails(tmp_path):
    from benches.oscillator import measure_run
    from measure.waveform import WaveformError

    write_run(tmp_path / "run.txt")
    with pytest.raises(WaveformError, match="no such file"):
        measure_run(tmp_path / "missing.txt", 1.8)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:4]) for line in lines]
    (tmp_path / "cut.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(WaveformError, match="i\\(vbias\\)"):
        measure_run(tmp_path / "cut.txt", 1.8)


# devices of a cell and their nets

def cell_devices():
    return devices(subcircuits((CASES / "tuning_cell.sp").read_text())["cell"])


def test_devices_keep_their_nets_in_order():
    print("reading tuning_cell.sp")
    found = {device.name: device for device in cell_devices()}
    assert found["xmn1"].nets == ("outp", "outn", "tail", "vss")
    assert found["xmn1"].model == "sky130_fd_pr__nfet_01v8_lvt"
    assert found["xvar"].nets == ("outp", "vt", "vss")
    assert found["xcap"].nets == ("outp", "outn")


def test_cross_coupled_pairs_are_found_by_their_nets():
    print("two pairs, a tail and a diode that are not cross-coupled")
    assert sorted(device.name for device in cross_coupled(cell_devices())) == ["xmn1", "xmn2", "xmp1", "xmp2"]


def test_a_missing_pair_fails():
    print("one device of a pair left")
    found = [device for device in cell_devices() if device.name not in ("xmn2", "xmp1", "xmp2")]
    with pytest.raises(TuningError, match="cross-coupled"):
        cross_coupled(found)
    with pytest.raises(TuningError, match="cross-coupled"):
        cross_coupled([])


def test_stress_pairs_cover_thin_oxide_only():
    print("four pairs a thin-oxide MOSFET, one a varactor, none for thick oxide, MIM or resistor")
    pairs = stress_pairs(cell_devices())
    names = [pair[0] for pair in pairs]
    assert names.count("xmn1") == 4 and names.count("xmtail") == 4 and names.count("xvar") == 1
    assert "xmthick" not in names and "xcap" not in names and "xres" not in names
    assert ("xmp1", "gate-drain", "outn", "outp") in pairs
    assert ("xmp1", "gate-bulk", "outn", "vdd") in pairs
    assert ("xmtail", "drain-source", "tail", "vss") in pairs
    assert ("xvar", "gate-well", "outp", "vt") in pairs
    with pytest.raises(TuningError, match="no thin-oxide"):
        stress_pairs([device for device in cell_devices() if device.name in ("xcap", "xres", "xmthick")])


# largest voltage across a device

def stress_traces(swing_v=0.8, gate_v=1.8):
    time_s = np.linspace(0, 2e-9, 2001)
    wave = swing_v * np.sin(2 * np.pi * 1.6e9 * time_s)
    return {"outp": 1.0 + wave, "outn": 1.0 - wave, "gate": np.full_like(time_s, gate_v),
            "vss": np.zeros_like(time_s), "vdd": np.full_like(time_s, 1.8)}


def test_stress_known_answer():
    print("outp against outn, 0.8 V peak each side")
    pairs = [("xa", "gate-drain", "outp", "outn")]
    worst = largest_stress(stress_traces(), pairs)
    assert worst.volts == pytest.approx(1.6, rel=1e-3)
    assert (worst.device, worst.pair) == ("xa", "gate-drain")


@pytest.mark.parametrize("order", [1, -1])
def test_stress_picks_the_larger_in_either_order(order):
    print(f"a 1.6 V pair and a 2.0 V pair, order {order}")
    pairs = [("xa", "gate-drain", "outp", "outn"), ("xb", "gate-bulk", "gate", "vss")][::order]
    worst = largest_stress(stress_traces(gate_v=2.0), pairs)
    assert worst.device == "xb" and worst.volts == pytest.approx(2.0)


def test_stress_counts_negative_voltages():
    print("gate at 0 V against a drain at 1.8 V")
    worst = largest_stress(stress_traces(gate_v=0.0), [("xa", "gate-source", "gate", "vdd")])
    assert worst.volts == pytest.approx(1.8)


def test_stress_without_a_trace_fails():
    with pytest.raises(TuningError, match="no trace for net tail"):
        largest_stress(stress_traces(), [("xa", "drain-source", "tail", "vss")])
    broken = stress_traces()
    broken["outp"][5] = np.nan
    with pytest.raises(TuningError, match="non-finite"):
        largest_stress(broken, [("xa", "gate-drain", "outp", "outn")])


# start-up margin

def admittance(negative_s=16e-3, loss_s=8e-3, inductance_h=2.4e-9, capacitance_f=4.7e-12):
    frequency = np.linspace(1.2e9, 1.8e9, 601)
    omega = 2 * np.pi * frequency
    susceptance = omega * capacitance_f - 1 / (omega * inductance_h)
    return frequency, np.full_like(frequency, loss_s - negative_s), susceptance


def test_margin_known_answer():
    print("16 mS of pairs against 8 mS of loss")
    gm = [20e-3, 20e-3, 12e-3, 12e-3]
    found = startup_margin(gm, *admittance())
    assert found.negative_s == pytest.approx(16e-3)
    assert found.loss_s == pytest.approx(8e-3)
    assert found.value == pytest.approx(2.0)
    assert found.resonance_hz == pytest.approx(1 / (2 * np.pi * np.sqrt(2.4e-9 * 4.7e-12)), rel=1e-4)


def test_margin_catches_a_factor_of_two():
    print("pairs giving 32 mS where 16 mS is assumed")
    found = startup_margin([40e-3, 40e-3, 24e-3, 24e-3], *admittance(negative_s=32e-3))
    assert found.value == pytest.approx(4.0)
    assert startup_margin([20e-3, 20e-3, 12e-3, 12e-3], *admittance(loss_s=16e-3)).value == pytest.approx(1.0)


def test_margin_bad_input_fails():
    frequency, conductance, susceptance = admittance()
    with pytest.raises(TuningError, match="pairs"):
        startup_margin([20e-3, 20e-3, 12e-3], frequency, conductance, susceptance)
    with pytest.raises(TuningError, match="no resonance"):
        startup_margin([20e-3, 20e-3], frequency, conductance, -susceptance)
    with pytest.raises(TuningError, match="not positive"):
        startup_margin([20e-3, 20e-3], frequency, conductance - 1e-2, susceptance)
    with pytest.raises(TuningError, match="one length"):
        startup_margin([20e-3, 20e-3], frequency, conductance[:-1], susceptance)


def test_admittance_file_reads():
    print("reading tuning_admittance_good.txt")
    frequency, conductance, susceptance = read_admittance(CASES / "tuning_admittance_good.txt")
    assert len(frequency) == 9 and frequency[0] == pytest.approx(1.2e9)
    assert conductance == pytest.approx(np.full(9, -8e-3))
    found = startup_margin([20e-3, 20e-3, 12e-3, 12e-3], frequency, conductance, susceptance)
    assert found.value == pytest.approx(2.0)
    assert 1.45e9 < found.resonance_hz < 1.5e9


@pytest.mark.parametrize("name, message", [
    ("tuning_admittance_garbled.txt", "line 5"),
    ("tuning_admittance_short_row.txt", "line 4: 2 fields"),
    ("tuning_admittance_header.txt", "line 1"),
    ("tuning_admittance_backwards.txt", "do not increase"),
    ("tuning_empty.txt", "empty"),
    ("tuning_admittance_missing.txt", "No such file"),
])
def test_bad_admittance_files_fail(name, message):
    print(f"reading {name}")
    with pytest.raises(TuningError, match=message):
        read_admittance(CASES / name)


# start-up swing and time

def growing(final_v=0.6, rise_s=10e-9, frequency_hz=1.5e9, stop_s=100e-9):
    time_s = np.arange(0, stop_s, 5e-12)
    envelope = final_v * (1 - np.exp(-time_s / rise_s))
    return time_s, envelope * np.sin(2 * np.pi * frequency_hz * time_s)


def test_window_swing_known_answer():
    print("0.6 V sine")
    time_s = np.arange(0, 10e-9, 5e-12)
    wave = 0.6 * np.sin(2 * np.pi * 1.5e9 * time_s)
    assert window_swing(time_s, wave, 2e-9, 8e-9) == pytest.approx(0.6, rel=1e-3)
    assert window_swing(time_s, 2 * wave, 2e-9, 8e-9) == pytest.approx(1.2, rel=1e-3)
    with pytest.raises(TuningError, match="fewer than two samples"):
        window_swing(time_s, wave, 20e-9, 30e-9)


def test_startup_time_known_answer():
    print("envelope rising with a 10 ns time constant")
    time_s, wave = growing()
    reached = startup_time(time_s, wave, 1 / 1.5e9, 0.6, 0.9)
    assert reached == pytest.approx(10e-9 * np.log(10), abs=1 / 1.5e9)
    slower = startup_time(*growing(rise_s=20e-9), 1 / 1.5e9, 0.6, 0.9)
    assert slower == pytest.approx(2 * reached, abs=1 / 1.5e9)


def test_startup_time_of_a_dead_oscillator_is_none():
    print("swing that stays at a tenth")
    time_s, wave = growing(final_v=0.06)
    assert startup_time(time_s, wave, 1 / 1.5e9, 0.6, 0.9) is None
    with pytest.raises(TuningError, match="positive"):
        startup_time(time_s, wave, 0.0, 0.6)


# pushing

def test_slope_known_answer_and_sign():
    print("-41 MHz/V either way round, +20 MHz/V")
    assert slope(-0.05, 1.60205e9, 0.05, 1.59795e9) == pytest.approx(-41e6)
    assert slope(0.05, 1.59795e9, -0.05, 1.60205e9) == pytest.approx(-41e6)
    assert slope(-0.05, 1.599e9, 0.05, 1.601e9) == pytest.approx(20e6)
    with pytest.raises(TuningError, match="both points"):
        slope(0.05, 1.6e9, 0.05, 1.61e9)
    with pytest.raises(TuningError, match="not finite"):
        slope(0.0, np.nan, 0.05, 1.6e9)


def test_bias_current_known_answer(tmp_path):
    from benches.vco import bias_current
    from measure.waveform import WaveformError

    print("50 uA and 100 uA drawn from the bias supply")
    write_run(tmp_path / "run.txt", bias_a=-50e-6)
    assert bias_current(tmp_path / "run.txt") == pytest.approx(50e-6, rel=1e-3)
    write_run(tmp_path / "double.txt", bias_a=-100e-6)
    assert bias_current(tmp_path / "double.txt") == pytest.approx(100e-6, rel=1e-3)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:4]) for line in lines]
    (tmp_path / "cut.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(WaveformError, match="i\\(vbias\\)"):
        bias_current(tmp_path / "cut.txt")
