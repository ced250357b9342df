"""Run time of a deck bench"""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.runlog import RunLogError, elapsed_s, log_path  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", help="ngspice log of the deck (default: run.log in $SIGNOFF_DIR)")
    options = parser.parse_args(argv)

    # read the last rusage summary
    try:
        path = log_path(options.log, os.environ)
        seconds = elapsed_s(path.read_text(errors="replace"))
    except (RunLogError, OSError) as error:
        sys.exit(f"deck_time: {error}")
    print(f"runtime_s = {seconds:.1f}")


if __name__ == "__main__":
    main()
