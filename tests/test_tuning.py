"""Tuning table tests"""

from pathlib import Path

import numpy as np
import pytest

from measure.tuning import TuningError, TuningTable, read_table, write_table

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

def write_run(path, frequency_hz=1.6e9, divided_hz=0.8e9, supply_a=-3e-3, bias_a=-50e-6, stop_s=32e-9):
    time_s = np.arange(0, stop_s, 5e-12)
    tank = 0.5 * np.sin(2 * np.pi * frequency_hz * time_s)
    divided = 0.3 * np.sin(2 * np.pi * divided_hz * time_s + 0.3)
    columns = [time_s, 1.0 + tank / 2, 1.0 - tank / 2, np.full_like(time_s, supply_a),
               np.full_like(time_s, bias_a), 1.5 + divided / 2, 1.5 - divided / 2]
    header = "time v(outp) v(outn) i(vsup) i(vbias) v(divp) v(divn)"
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


def test_run_measure_known_answer(tmp_path):
    from benches.vco import measure_run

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
    from benches.vco import measure_run

    write_run(tmp_path / "run.txt", divided_hz=1.6e9)
    assert measure_run(tmp_path / "run.txt", 1.8, divider=True)[5] == pytest.approx(1.0, rel=1e-3)


def test_run_measure_of_a_dead_oscillator_fails(tmp_path):
    from benches.vco import measure_run
    from measure.edges import EdgeError

    print("no oscillation")
    write_run(tmp_path / "run.txt", frequency_hz=1e6)
    with pytest.raises(EdgeError):
        measure_run(tmp_path / "run.txt", 1.8)


def test_run_measure_of_a_missing_column_fails(tmp_path):
    from benches.vco import measure_run
    from measure.waveform import WaveformError

    write_run(tmp_path / "run.txt")
    with pytest.raises(WaveformError, match="no such file"):
        measure_run(tmp_path / "missing.txt", 1.8)
    lines = (tmp_path / "run.txt").read_text().splitlines()
    cut = [" ".join(line.split()[:4]) for line in lines]
    (tmp_path / "cut.txt").write_text("\n".join(cut) + "\n")
    with pytest.raises(WaveformError, match="i\\(vbias\\)"):
        measure_run(tmp_path / "cut.txt", 1.8)
