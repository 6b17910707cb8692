# ---------------------------------------------------------------------------
# report.py              figure printing and run-folder access
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import sys

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------
# These numbers must match the tran lines of the decks that write the files.

ENABLE     = 1e-6
HIGH_STOP  = 120e-6
HIGH_FROM  = 100e-6
LOW_STOP   = 320e-6
LOW_FROM   = 240e-6


def folder():
    """The run folder that signoff names, or the current one when run by hand."""
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def emit(name, value, digits=6):
    if value is None or not math.isfinite(value):
        raise ValueError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def fail(message):
    print(f"Error: {message}", file=sys.stderr)
    print(f"Error: {message}")
    sys.exit(1)
