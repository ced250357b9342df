"""Run time of an ngspice log"""

import re
from pathlib import Path

ELAPSED = re.compile(r"^\s*Total elapsed time \(seconds\)\s*=\s*(\S+)", re.MULTILINE)


class RunLogError(ValueError):
    pass


def elapsed_s(text):
    """Wall time of the ngspice run, from the last summary that rusage printed."""
    found = ELAPSED.findall(text)
    if not found:
        raise RunLogError("the run log holds no elapsed time")
    try:
        seconds = float(found[-1])
    except ValueError:
        raise RunLogError(f"elapsed time {found[-1]!r} is not a number") from None
    if not seconds >= 0:
        raise RunLogError(f"elapsed time {found[-1]!r} is not a time")
    return seconds


def log_path(argument, environment):
    """The log named on the command line, or run.log in signoff's run folder."""
    if argument:
        return Path(argument)
    if environment.get("SIGNOFF_DIR"):
        return Path(environment["SIGNOFF_DIR"]) / "run.log"
    raise RunLogError("no log given and SIGNOFF_DIR unset")
