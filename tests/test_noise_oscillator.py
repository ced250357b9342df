"""Oscillator bias structure and sensitivity tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from measure import noise
from measure.netlist import subcircuits
from measure.noise import NoiseError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


def close(value, rel=1e-9):
    """pytest.approx without its absolute floor, which would hide the small numbers here."""
    return pytest.approx(value, rel=rel, abs=0)


def structure(path, cell="osc"):
    print(f"reading {path.name}")
    text = path.read_text()
    ports = re.search(rf"^\.subckt {cell} (.*)$", text, re.MULTILINE).group(1).split()
    return noise.oscillator_bias(noise.cell_devices(subcircuits(text)[cell]), ports)


# structure of the cell

def test_filtered_tail_gate_and_levels():
    found = structure(CASES / "oscillator_filtered.sp")
    print(found)
    assert found.core == ["xn1", "xn2", "xp1", "xp2"]
    assert (found.tail_node, found.tail_source, found.tail_gate) == ("tail", "xsink", "gate")
    assert found.bias_input == "ibias_in"
    assert sorted(found.filter_resistors) == ["xr1", "xr2"]
    assert found.switches == ["xshort"]
    assert found.levels == {"high": ["gb"], "low": ["ga"]}


def test_tail_gate_on_the_port_has_no_filter():
    found = structure(CASES / "oscillator_direct.sp")
    assert found.tail_gate == found.bias_input == "ibias"
    assert found.filter_resistors == [] and found.switches == []
    assert found.levels == {"low": ["ga", "gb"]}


def test_the_oscillator_cell():
    found = structure(ROOT / "circuits" / "vco.sp", "vco")
    print(found)
    assert (found.tail_node, found.tail_source) == ("tail", "xmtail")
    assert found.tail_gate != found.bias_input
    assert found.bias_input == "ibias_in"
    assert len(found.filter_resistors) == 1
    assert len(found.switches) == 2
    assert len(found.levels) == 2 and all(len(gates) == 2 for gates in found.levels.values())


@pytest.mark.parametrize(
    "name, message",
    [
        ("oscillator_no_tail.sp", "expected one tail source with its drain on tail, found 0"),
        ("oscillator_floating_gate.sp", "the tail gate gate reaches 0 input ports through resistors"),
        ("oscillator_unbiased_varactor.sp", "varactor xva: its gate ga meets 0 resistors, not one"),
        ("oscillator_port_level.sp", "varactor xva: its gate is biased from the port vdd"),
        ("netlist_small.sp", "no port outn"),
    ],
)
def test_cells_without_the_structure_fail(name, message):
    text = (CASES / name).read_text()
    cell = "osc" if "osc" in subcircuits(text) else "top"
    with pytest.raises(NoiseError, match=re.escape(message)):
        structure(CASES / name, cell)


def test_a_broken_pair_fails():
    devices = noise.cell_devices(subcircuits((CASES / "oscillator_filtered.sp").read_text())["osc"])
    devices = [device for device in devices if device.name != "xn2"]
    with pytest.raises(NoiseError, match="expected two cross-coupled pairs on one tail node, found 3"):
        noise.oscillator_bias(devices, ["outp", "outn", "vtune", "ibias_in", "vdd", "vss"])


def test_garbled_instance_fails():
    with pytest.raises(NoiseError, match="xbad has fewer than two terminals"):
        noise.cell_devices([["xbad", "sky130_fd_pr__nfet_01v8", "w=1"]])


# sensitivities

def test_gate_weights_share_each_level():
    weights = noise.gate_weights({"high": ["gbn", "gbp"], "low": ["gan", "gap"]},
                                 {"high": -12e6, "low": -30e6})
    print(weights)
    assert weights == {"gbn": close(-6e6), "gbp": close(-6e6), "gan": close(-15e6), "gap": close(-15e6)}
    assert sum(weights.values()) == close(-42e6)
    with pytest.raises(NoiseError, match="no sensitivity for the level low"):
        noise.gate_weights({"low": ["gap"]}, {"high": 1.0})


def test_slope_keeps_its_sign():
    assert noise.slope(1.6e9, 1.6e9 - 0.5e6, 0.025) == close(-20e6)
    assert noise.slope(1.6e9, 1.6e9 + 0.5e6, 0.025) == close(20e6)
    assert noise.slope(1.6e9 + 0.5e6, 1.6e9, -0.025) == close(20e6)
    with pytest.raises(NoiseError, match="nonzero"):
        noise.slope(1.0, 2.0, 0.0)
    with pytest.raises(NoiseError, match="finite"):
        noise.slope(np.nan, 2.0, 0.1)


def test_corner_from_one_point():
    for corner in (10e3, 20e3):
        transfer = 1 / (1 + 1j * 1e6 / corner)
        assert noise.first_order_corner(1e6, transfer) == close(corner)
    assert noise.first_order_corner(1e6, 1 / np.sqrt(2)) == close(1e6)
    for gain in (1.0, 1.2, 0.0):
        with pytest.raises(NoiseError, match="no first-order low pass"):
            noise.first_order_corner(1e6, gain)


def test_phase_rate_from_frequency_noise():
    # 100 Hz^2/Hz of white frequency noise is 1e-10 rad^2/Hz of phase at 1 MHz.
    rate = noise.phase_rate([100.0])
    phase = rate / (2 * np.pi * 1e6) ** 2
    assert phase[0] == close(1e-10)
    assert phase[0] != close(2e-10, rel=0.1)


# copies that silence one source each

def test_nested_copies_give_each_share():
    frequency = np.array([1e3, 1e5, 1e7])
    offsets = np.array([1e4, 1e6])
    own = np.array([1e-20, 1e-22, 1e-24])
    first = np.array([4e-20, 4e-22, 4e-24])
    second = np.array([3e-21, 2e-22, 0.0])
    shares = noise.nested_shares(frequency, [own + first + second, own + second, own], offsets)
    assert shares[0] == close(noise.log_interpolate(frequency, first, offsets), rel=1e-6)
    assert shares[1] == close(noise.log_interpolate(frequency, second, offsets), rel=1e-6)
    assert shares[1][1] < shares[1][0]
    with pytest.raises(NoiseError, match="copy 1 holds .* more than copy 0"):
        noise.nested_shares(frequency, [own, own + first], offsets)


def test_rounding_below_the_tolerance_counts_as_zero():
    frequency = np.array([1e3, 1e7])
    copy = np.array([1e-20, 1e-22])
    shares = noise.nested_shares(frequency, [copy, copy * 1.001], [1e4])
    assert shares[0] == close([0.0])
    with pytest.raises(NoiseError, match="two or more copies"):
        noise.nested_shares(frequency, [copy], [1e4])
