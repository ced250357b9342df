"""Synthesis check of the logic"""

import shutil
import subprocess

import pytest

from benches import logic

needs_yosys = pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys missing")


@needs_yosys
def test_synthesis_has_no_latch_or_undriven_net(tmp_path):
    sources = " ".join(str(source) for source in logic.SOURCES)
    script = (f"read_slang {sources} --top pll_logic; proc; "
              "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr; "
              "synth -top pll_logic; check -assert; "
              "select -assert-none t:$_DLATCH_*; stat")
    done = subprocess.run(["yosys", "-q", "-l", str(tmp_path / "yosys.log"), "-p", script],
                          capture_output=True, text=True)
    log = (tmp_path / "yosys.log").read_text() if (tmp_path / "yosys.log").exists() else ""
    print(log[-2000:])
    assert done.returncode == 0, done.stdout + done.stderr

    # Yosys's own warnings and the SystemVerilog front end's; ABC's notes on its internal
    # network are not about the design
    assert "Build succeeded: 0 errors, 0 warnings" in log
    assert not [line for line in log.splitlines() if line.startswith("Warning:")]
