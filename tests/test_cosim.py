"""Acquisition logic through d_cosim"""

import shutil

import pytest

from benches import cosim, spice

NETS = {"clk": "clk", "reset_n": "rst", "go": "go", "lock_err": "err",
        "preset": "pre", "locked": "lock", "lost": "lost", "timeout": "tout"}

needs_tools = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("ngspice") is None,
                                 reason="iverilog or ngspice missing")


def deck(vvp, error_wave):
    return [
        "* acquisition logic test",
        ".param vdd=1.8",
        "* A controlled source stands in for the kit buffer, because this test loads no kit.",
        ".subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x",
        "ebuf x vgnd a vgnd 1",
        ".ends",
        "vdd vdd 0 {vdd}",
        "vclk clk 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)",
        "vrst rst 0 pwl(0 0 5n 0 5.1n {vdd})",
        "vgo go 0 pwl(0 0 100n 0 100.1n {vdd})",
        f"verr err 0 pwl({error_wave})",
        *cosim.acquire_lines(vvp, NETS),
        "rpre pre 0 1meg",
        ".control",
        "tran 100p 2300n",
        "meas tran release when v(pre)=0.9 fall=1",
        "meas tran lock_at when v(lock)=0.9 rise=1",
        "meas tran lost_at when v(lost)=0.9 rise=1",
        ".endc",
    ]


@needs_tools
def test_preset_release_lock_and_loss(tmp_path):
    vvp = cosim.compile_logic(tmp_path)
    # clean from 300 ns, four wide cycles from 2 us
    text = spice.run(deck(vvp, "0 1.8 300n 1.8 300.1n 0 2000n 0 2000.1n 1.8"), "acquire", tmp_path)
    print("release, lock and loss:", spice.value(text, "release"), spice.value(text, "lock_at"),
          spice.value(text, "lost_at"))

    # release on the first clock edge with go high
    assert spice.value(text, "release") == pytest.approx(110e-9, abs=0.5e-9)

    # lock after 64 clean samples from 310 ns
    assert spice.value(text, "lock_at") == pytest.approx(310e-9 + 63 * 20e-9, abs=0.5e-9)

    # loss after the fourth wide sample from 2010 ns
    assert spice.value(text, "lost_at") == pytest.approx(2010e-9 + 3 * 20e-9, abs=0.5e-9)


@needs_tools
def test_one_wide_cycle_restarts_the_count(tmp_path):
    vvp = cosim.compile_logic(tmp_path)
    text = spice.run(deck(vvp, "0 1.8 300n 1.8 300.1n 0 905n 0 905.1n 1.8 915n 1.8 915.1n 0"),
                     "restart", tmp_path)
    assert spice.value(text, "lock_at") == pytest.approx(930e-9 + 63 * 20e-9, abs=0.5e-9)


def test_missing_source_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="missing RTL source"):
        cosim.compile_logic(tmp_path, sources=(tmp_path / "nothing.sv",))


@needs_tools
def test_broken_source_fails(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module acquire(input logic clk\nendmodule\n")
    with pytest.raises(spice.SpiceError, match="iverilog failed"):
        cosim.compile_logic(tmp_path, sources=(source,))


def test_unwired_port_fails():
    nets = dict(NETS)
    del nets["lock_err"]
    with pytest.raises(spice.SpiceError, match="lock_err"):
        cosim.acquire_lines("acquire.vvp", nets)
