# ---------------------------------------------------------------------------
# wavefile.py            reader for ngspice wrdata tables
# ---------------------------------------------------------------------------
import math
import pathlib

import numpy


class WaveformError(Exception):
    """A waveform file that is missing, empty, truncated or garbled."""


def table(path, names):
    """Header and rows of a wrdata file, each row complete and finite."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: empty waveform file")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in {' '.join(header)}")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise WaveformError(f"{path}: line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveformError(f"{path}: line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}: line {number} holds a value that is not finite")
        rows.append(values)
    return header, numpy.array(rows)


def point(path, names):
    """Values of an operating point written by wrdata, by name."""
    header, rows = table(path, names)
    if len(rows) != 1:
        raise WaveformError(f"{path}: an operating point has one row, not {len(rows)}")
    return {name: float(rows[0, header.index(name.lower())]) for name in names}


def read(path, names, until=None):
    """Columns of a table written with wr_singlescale and wr_vecnames, by name.

    Every named column must be present, every row complete and finite, time
    strictly rising, and the last sample at or after `until` when given.
    """
    header, rows = table(path, names)
    time = rows[:, 0]
    if len(time) < 3 or numpy.any(numpy.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not rise through the file")
    if until is not None and time[-1] < until * (1 - 1e-6):
        raise WaveformError(f"{path}: waveform ends at {time[-1]:.4g} s, before {until:.4g} s")
    return {name: rows[:, header.index(name.lower())] for name in names}
