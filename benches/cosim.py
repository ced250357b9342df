"""Logic in the loop through d_cosim"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

from benches.spice import SpiceError  # noqa: E402

ACQUIRE_SOURCES = (ROOT / "rtl" / "acquire.sv",)
ACQUIRE_INPUTS = ("clk", "reset_n", "go", "lock_err")
ACQUIRE_OUTPUTS = ("preset", "locked", "lost", "timeout")


def compile_logic(folder, top="acquire", sources=ACQUIRE_SOURCES):
    """Compile the RTL for Icarus into FOLDER and return the name of the vvp file there."""
    if shutil.which("iverilog") is None:
        raise SpiceError("iverilog is not on PATH")
    for source in sources:
        if not Path(source).is_file():
            raise SpiceError(f"missing RTL source {source}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{top}.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", name, *[str(source) for source in sources]],
        cwd=folder, capture_output=True, text=True,
    )
    if done.returncode != 0 or not (folder / name).is_file():
        raise SpiceError(f"iverilog failed on {top}: {(done.stdout + done.stderr).strip()}")
    return name


def acquire_lines(vvp, nets, vdd_net="vdd", vss_net="0", prefix="logic"):
    """Deck lines that run the acquisition logic from VVP between analog nets.

    NETS maps each input and output of the acquire module to an analog net. preset enters the
    IP through a kit buffer, as every logic output does, so its net is the buffer's output and
    the bridge drives NETS['preset'] + '_logic' ahead of it.
    """
    missing = [port for port in ACQUIRE_INPUTS + ACQUIRE_OUTPUTS if port not in nets]
    if missing:
        raise SpiceError("acquire logic ports without a net: " + ", ".join(missing))
    inputs = [nets[port] for port in ACQUIRE_INPUTS]
    outputs = [nets[port] for port in ACQUIRE_OUTPUTS]
    driven = [f"{net}_logic" if port == "preset" else net for port, net in zip(ACQUIRE_OUTPUTS, outputs)]
    digital_in = [f"{prefix}_in_{port}" for port in ACQUIRE_INPUTS]
    digital_out = [f"{prefix}_out_{port}" for port in ACQUIRE_OUTPUTS]
    return [
        "* acquisition logic from the RTL in Icarus",
        "* The bridges and d_cosim default to 1 ns delays, so each is set to a few ps.",
        f"a{prefix}_in [{' '.join(inputs)}] [{' '.join(digital_in)}] {prefix}_in_bridge",
        f".model {prefix}_in_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p",
        f"a{prefix} [{' '.join(digital_in)}] [{' '.join(digital_out)}] {prefix}_rtl",
        f'.model {prefix}_rtl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p',
        f"a{prefix}_out [{' '.join(digital_out)}] [{' '.join(driven)}] {prefix}_out_bridge",
        f".model {prefix}_out_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p",
        f"x{prefix}_buffer {nets['preset']}_logic {vss_net} {vss_net} {vdd_net} {vdd_net} {nets['preset']} "
        "sky130_fd_sc_hd__buf_2",
    ]
