"""Parallel device merge"""

from pathlib import Path

import pytest

from layout.merge_devices import NetlistError, main, merge

CASES = Path(__file__).parent / "cases"


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:], dict(word.split("=") for word in words if "=" in word))
    return found


def test_parallel_transistors_become_one():
    merged = devices(merge((CASES / "merge_parallel.spice").read_text()))
    nodes, params = merged["X1"]
    assert nodes[:5] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert float(params["m"]) == 4
    assert "X2" not in merged and "X3" not in merged


def test_swapped_drain_keeps_junction_totals():
    merged = devices(merge((CASES / "merge_parallel.spice").read_text()))
    _, params = merged["X1"]
    # drain sides: 0.1, 0.1 (X2 turned round) and 2 x 0.2, so 0.6 over four devices
    assert float(params["ad"]) == pytest.approx(0.15)
    assert float(params["as"]) == pytest.approx((0.3 + 0.3 + 0.4) / 4)
    assert float(params["pd"]) == pytest.approx(1.5)


def test_other_length_stays_apart():
    merged = devices(merge((CASES / "merge_parallel.spice").read_text()))
    nodes, params = merged["X4"]
    assert params["l"] == "0.5" and "m" not in params


def test_capacitor_plates_keep_their_order():
    merged = devices(merge((CASES / "merge_parallel.spice").read_text()))
    assert float(merged["X5"][1]["m"]) == 3
    assert merged["X7"][0][:2] == ["b", "a"] and "m" not in merged["X7"][1]
    assert "X6" not in merged and "X8" not in merged


def test_resistors_and_wiring_pass_through():
    text = merge((CASES / "merge_parallel.spice").read_text())
    merged = devices(text)
    assert "X9" in merged and "X10" in merged
    assert "C1 a b 1e-15" in text


def test_garbled_parameter_fails():
    with pytest.raises(NetlistError, match="line 3"):
        merge((CASES / "merge_garbled.spice").read_text())


def test_netlist_without_subcircuit_fails():
    with pytest.raises(NetlistError, match="subckt"):
        merge((CASES / "merge_no_subckt.spice").read_text())


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_target(tmp_path):
    target = tmp_path / "merged.spice"
    assert main([str(CASES / "merge_parallel.spice"), str(target)]) == 0
    assert target.read_text().startswith("* merge_parallel.spice with its parallel devices merged")
