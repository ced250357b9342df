"""Transistor counts of a netlist hierarchy"""

from pathlib import Path

import pytest

from measure.netlist import NetlistError, count_files, count_transistors, subcircuits

CASES = Path(__file__).parent / "cases"


def test_counts_through_levels():
    small = CASES / "netlist_small.sp"
    assert count_files([small], "inv") == 2
    assert count_files([small], "chain") == 6
    assert count_files([small], "top") == 9


def test_repeated_instance_counts_twice():
    text = (CASES / "netlist_small.sp").read_text() + "\n.subckt pair a y vdd vss\nx1 a b vdd vss chain\nx2 b y vdd vss chain\n.ends\n"
    assert count_transistors(subcircuits(text), "pair") == 12


def test_undefined_subcircuit_fails():
    text = ".subckt top a b\nx1 a b missing_cell\n.ends\n"
    with pytest.raises(NetlistError, match="missing_cell"):
        count_transistors(subcircuits(text), "top")


def test_unknown_top_fails():
    with pytest.raises(NetlistError, match="nokit_top"):
        count_files([CASES / "netlist_small.sp"], "nokit_top")


def test_self_instance_fails():
    text = ".subckt loop a b\nx1 a b loop\n.ends\n"
    with pytest.raises(NetlistError, match="itself"):
        count_transistors(subcircuits(text), "loop")


def test_garbled_hierarchy_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        subcircuits(".subckt open a b\nx1 a b sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(NetlistError, match="nested"):
        subcircuits(".subckt one a\n.subckt two b\n.ends\n.ends\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing netlist"):
        count_files([tmp_path / "absent.sp"], "top")
