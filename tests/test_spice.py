"""ngspice runs of the command benches"""

import pytest

from benches import spice

GOOD = [
    "* divider",
    "v1 a 0 1.8",
    "r1 a b 1k",
    "r2 b 0 2k",
    ".control",
    "op",
    "echo half_v = $&v(b)",
    ".endc",
]


def test_run_returns_the_log_with_its_values(tmp_path):
    text = spice.run(GOOD, "good", tmp_path)
    assert spice.value(text, "half_v") == pytest.approx(1.2, rel=1e-6)
    assert (tmp_path / "good.log").is_file()


def test_run_fails_on_an_unknown_subcircuit(tmp_path):
    deck = GOOD[:3] + ["x1 b 0 nokit_cell"] + GOOD[3:]
    with pytest.raises(spice.SpiceError, match="ngspice failed"):
        spice.run(deck, "bad", tmp_path)


def test_run_fails_on_an_aborted_transient(tmp_path):
    deck = ["* two sources fight", "v1 a 0 1", "v2 a 0 2", "r1 a 0 1k", ".control",
            "tran 1n 10n", ".endc"]
    with pytest.raises(spice.SpiceError):
        spice.run(deck, "aborted", tmp_path)


def test_value_takes_the_last_and_needs_one():
    assert spice.value("x_v = 1\nx_v = 2.5e-3\n", "x_v") == pytest.approx(2.5e-3)
    with pytest.raises(spice.SpiceError, match="no value for y_v"):
        spice.value("x_v = 1\n", "y_v")
    with pytest.raises(spice.SpiceError):
        spice.value("x_v = garbled\n", "x_v")


def test_corner_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SpiceError, match="not started by signoff"):
        spice.corner()
