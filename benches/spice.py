"""ngspice runs for the command benches"""

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# ngspice prints these on a failed run, often with exit code 0. A singular matrix during
# gmin or source stepping is only a warning when the stepping then completes.
FATAL = re.compile(
    r"(fatal error|simulation\(s\) aborted|timestep too small|op failed"
    r"|could not find a valid modelname|unknown subckt|no such vector"
    r"|error on line|undefined parameter)",
    re.IGNORECASE,
)


class SpiceError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    seed: str


def log(message):
    print(f"[{time.strftime('%H:%M:%S')}] {message}", flush=True)


def corner():
    """The corner that signoff asked for, from its environment."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SpiceError("not started by signoff: " + ", ".join(missing) + " unset")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise SpiceError(f"missing file {path}")
    return Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ.get("SIGNOFF_PROCESS", ""),
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=header,
        netlist=netlist,
        folder=Path(os.environ["SIGNOFF_DIR"]),
        seed=os.environ.get("SIGNOFF_SEED", ""),
    )


def preamble(where):
    """Deck lines that load the corner's models and the cells under test."""
    return [f".include {where.header}", f".include {where.netlist}"]


def run(deck, name, folder, timeout_s=3600):
    """Write DECK (a list of lines, title first) as NAME.sp in FOLDER and run ngspice on one thread.

    Returns the log text. Raises SpiceError when ngspice fails or reports an error.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n.end\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    started = time.time()
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout_s,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"{name}: ngspice ran past {timeout_s} s") from error
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    bad = FATAL.search(text)
    if done.returncode != 0 or bad:
        reason = bad.group(0) if bad else f"exit code {done.returncode}"
        raise SpiceError(f"{name}: ngspice failed ({reason}); see {folder / (name + '.log')}")
    log(f"{name}: ngspice done in {time.time() - started:.1f} s")
    return text


def value(text, key):
    """The number that a deck printed as 'key = number'."""
    found = re.findall(rf"^\s*{re.escape(key)}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
    if not found:
        raise SpiceError(f"the run printed no value for {key}")
    return float(found[-1])


def analysis_seconds(log_text):
    found = re.findall(r"^\s*Transient analysis time\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE)
    if not found:
        raise SpiceError("the run log holds no transient analysis time")
    return float(found[-1])


def figure(name, number, fmt="{:.6g}"):
    """Print one figure for signoff."""
    print(f"{name} = {fmt.format(number)}", flush=True)


def fail(message):
    print(f"error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)
