"""Logic bench's reset test and result reading"""

import shutil
import sys
from pathlib import Path

import pytest

from benches import logic

CASES = Path(__file__).parent / "cases"

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="iverilog or vvp missing")


def test_reset_count_read():
    assert logic.reset_unknowns((CASES / "logic_reset_good.log").read_text()) == 3


@pytest.mark.parametrize("name", ["logic_reset_missing.log", "logic_reset_twice.log", "logic_reset_garbled.log"])
def test_bad_reset_log_fails(name):
    with pytest.raises(logic.BenchError, match="reset_unknowns"):
        logic.reset_unknowns((CASES / name).read_text())


def test_passing_cases_read():
    assert logic.case_results(CASES / "logic_results_pass.xml", ("relock", "band_edge")) == {
        "relock": True, "band_edge": True}


def test_failure_and_error_count_as_misses():
    assert logic.case_results(CASES / "logic_results_failure.xml", ("band_edge", "relock")) == {
        "band_edge": True, "relock": False}
    assert logic.case_results(CASES / "logic_results_error.xml", ("band_edge", "relock")) == {
        "band_edge": False, "relock": True}


def test_case_without_result_fails():
    with pytest.raises(logic.BenchError, match="relock"):
        logic.case_results(CASES / "logic_results_missing.xml", ("band_edge", "relock"))


def test_garbled_or_absent_results_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.case_results(CASES / "logic_results_garbled.xml", ("band_edge",))
    with pytest.raises(logic.BenchError, match="no results file"):
        logic.case_results(tmp_path / "results.xml", ("band_edge",))


def test_missing_source_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "SOURCES", logic.SOURCES + (tmp_path / "absent.sv",))
    with pytest.raises(logic.BenchError, match="absent.sv"):
        logic.check_inputs()


def test_missing_parameter_set_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "PARAMETER_SETS", (tmp_path / "plant_nominal.toml",))
    with pytest.raises(logic.BenchError, match="plant_nominal.toml"):
        logic.check_inputs()


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda tool: None if tool == "iverilog" else "/usr/bin/" + tool)
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.check_inputs()


@needs_icarus
def test_reset_leaves_no_unknown_output(tmp_path):
    assert logic.run_reset_test(tmp_path) == 0


@needs_icarus
def test_reset_test_finds_an_unreset_register(tmp_path):
    # the register port's read data without its reset value
    sources = []
    for source in logic.SOURCES:
        copy = tmp_path / source.name
        text = source.read_text()
        if source.name == "registers.sv":
            assert "            read_data <= 8'h00;\n" in text
            text = text.replace("            read_data <= 8'h00;\n", "", 1)
        copy.write_text(text)
        sources.append(copy)
    assert logic.run_reset_test(tmp_path / "run", sources) == 8


@needs_icarus
def test_broken_source_fails(tmp_path):
    broken = tmp_path / "pll_logic.sv"
    broken.write_text("module pll_logic(input logic clk_ref\nendmodule\n")
    sources = [source for source in logic.SOURCES if source.name != "pll_logic.sv"] + [broken]
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run_reset_test(tmp_path / "run", sources)


def test_missing_cocotb_fails(monkeypatch):
    monkeypatch.setattr(logic, "PARAMETER_SETS", ())
    monkeypatch.setitem(sys.modules, "cocotb", None)
    with pytest.raises(logic.BenchError, match="cocotb"):
        logic.check_inputs()


def test_missing_model_fails(monkeypatch):
    monkeypatch.setattr(logic, "PARAMETER_SETS", ())
    monkeypatch.setitem(sys.modules, "model.plant", None)
    with pytest.raises(logic.BenchError, match="plant"):
        logic.check_inputs()
