"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from measure.edges import crossings
from measure.waveform import WaveformError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_names_and_values():
    wave = read_wrdata(CASES / "wave_good.txt")
    assert wave.names == ["time", "v(ref)", "v(xdut.fb)", "i(vdd)"]
    assert len(wave) == 4
    assert wave.time == pytest.approx([0.0, 1e-10, 2.5e-10, 4e-10])
    assert wave["v(ref)"] == pytest.approx([0.0, 0.9, 1.8, 1.8])
    assert wave["i(vdd)"][-1] == pytest.approx(-4e-3)


def test_lookup_without_voltage_and_in_any_case():
    wave = read_wrdata(CASES / "wave_good.txt")
    assert wave["xdut.fb"] is wave["v(xdut.fb)"]
    assert wave["XDUT.FB"] is wave["v(xdut.fb)"]
    assert wave["ref"] is wave["v(ref)"]
    assert "fb" not in wave
    assert "xdut.fb" in wave


def test_missing_vector_is_named():
    wave = read_wrdata(CASES / "wave_good.txt")
    with pytest.raises(WaveformError, match=r"no vector 'v\(fb\)'.*line 1"):
        wave["v(fb)"]
    with pytest.raises(WaveformError, match="outp"):
        read_wrdata(CASES / "wave_good.txt", require=["ref", "outp"])


@pytest.mark.parametrize(
    "name, message",
    [
        ("wave_absent.txt", "no such file"),
        ("wave_empty.txt", "empty file"),
        ("wave_blank.txt", "empty file"),
        ("wave_no_header.txt", "line 1: no header"),
        ("wave_header_only.txt", "no data rows"),
        ("wave_text_value.txt", "line 4: 'garbage' is not a number"),
        ("wave_short_row.txt", "line 4: 2 values where the header names 3"),
        ("wave_missing_column.txt", "line 2: 2 values where the header names 3"),
        ("wave_time_backwards.txt", "line 4: time .* does not increase"),
        ("wave_time_repeated.txt", "line 4: time .* does not increase"),
        ("wave_nan.txt", r"line 4: v\(fb\) is nan"),
        ("wave_no_singlescale.txt", "repeated .*wr_singlescale"),
        ("wave_not_time.txt", "not time"),
    ],
)
def test_bad_file_raises_with_file_and_line(name, message):
    with pytest.raises(WaveformError, match=message) as caught:
        read_wrdata(CASES / name)
    assert name in str(caught.value)
    assert isinstance(caught.value, ValueError)


def test_long_table_round_trip(tmp_path):
    generator = np.random.default_rng(7)
    time = np.cumsum(generator.uniform(1e-13, 2e-12, 300_000))
    ref = 0.9 + 0.9 * np.sin(2 * np.pi * 50e6 * time)
    outp = generator.normal(0.0, 0.3, len(time))
    path = tmp_path / "wave_long.txt"
    with path.open("w") as handle:
        handle.write(" time            v(ref)          v(outp)        \n")
        np.savetxt(handle, np.column_stack([time, ref, outp]), fmt=" %.8e")
    wave = read_wrdata(path)
    assert len(wave) == 300_000
    assert np.allclose(wave.time, time, rtol=1e-8, atol=0)
    assert np.allclose(wave["outp"], outp, rtol=1e-7, atol=1e-15)
    assert wave["ref"][-1] == pytest.approx(ref[-1], rel=1e-7)


def test_reads_real_ngspice_output():
    wave = read_wrdata(CASES / "wave_sky130_inverters.txt", require=["ref", "outp", "outn", "r5"])
    assert wave.names == ["time", "v(ref)", "v(outp)", "v(outn)", "v(r5)"]
    assert len(wave) == 120
    assert wave.time[0] == pytest.approx(1.5605e-9)
    assert wave.time[-1] == pytest.approx(1.6795e-9)

    # check outn falls one inverter delay before outp rises
    fall = crossings(wave.time, wave["outn"], 0.9, "falling")
    rise = crossings(wave.time, wave["outp"], 0.9, "rising")
    assert len(fall) == 1 and len(rise) == 1
    delay = rise[0] - fall[0]
    assert 20e-12 < delay < 200e-12
