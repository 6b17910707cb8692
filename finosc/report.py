# ---------------------------------------------------------------------------
# report.py              figure printing and run-folder access
# ---------------------------------------------------------------------------
import math
import os
import pathlib
import re
import sys

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

TIMING = pathlib.Path(__file__).resolve().parent.parent / "benches" / "timing.sp"
SCALE  = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PARAM  = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)([fpnum]?)\s*$")


def timing(path=TIMING):
    """The .param lines of the shared timing deck, in seconds."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = PARAM.match(line.strip())
        if match:
            values[match.group(1)] = float(match.group(2)) * SCALE[match.group(3)]
    return values


_TIMES    = timing()
ENABLE    = _TIMES["ten"]
HIGH_FROM = _TIMES["high_from"]
HIGH_STOP = _TIMES["high_stop"]
LOW_FROM  = _TIMES["low_from"]
LOW_STOP  = _TIMES["low_stop"]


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
