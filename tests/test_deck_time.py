"""Deck run time"""

import subprocess
import sys
from pathlib import Path

import pytest

from measure.runlog import RunLogError, elapsed_s, log_path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "deck_time.py"), *args],
                          capture_output=True, text=True)


def test_last_summary_is_the_run_time():
    assert elapsed_s("Total elapsed time (seconds) = 2.5\nx\nTotal elapsed time (seconds) = 7.25\n") == 7.25
    done = run(str(CASES / "comparator_missing.log"))
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "runtime_s = 34.2"


def test_missing_or_garbled_time_fails():
    with pytest.raises(RunLogError, match="not a number"):
        elapsed_s("Total elapsed time (seconds) = 1.2.3\n")
    with pytest.raises(RunLogError, match="not a time"):
        elapsed_s("Total elapsed time (seconds) = -4\n")
    assert run(str(CASES / "comparator_no_time.log")).returncode != 0
    assert run(str(CASES / "no_such_log.log")).returncode != 0


def test_log_path_takes_the_argument_then_the_run_folder():
    assert log_path("a/run.log", {"SIGNOFF_DIR": "b"}) == Path("a/run.log")
    assert log_path(None, {"SIGNOFF_DIR": "b"}) == Path("b/run.log")
    with pytest.raises(RunLogError, match="SIGNOFF_DIR"):
        log_path(None, {})
