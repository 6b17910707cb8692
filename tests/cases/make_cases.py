#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_cases.py          writes the waveform files of tests/cases
# ---------------------------------------------------------------------------
import pathlib

import numpy

HERE = pathlib.Path(__file__).parent


def main():
    time = numpy.linspace(0, 20e-6, 1001)
    value = 1.0 + 0.1 * numpy.sin(2 * numpy.pi * 1e6 * time)
    lines = ["time v(out)"] + [f"{t:.9e} {v:.9e}" for t, v in zip(time, value)]

    cut = list(lines)
    cut[500] = cut[500].split()[0]
    interleaved = list(lines)
    interleaved[300] = "Warning: timestep too small"

    operating = [" a v(a) v(b)", " 1.0 1.0 0.5"]

    files = {
        "op_point.dat":    operating,
        "sine_1mhz.dat":   lines,
        "empty.dat":       lines[:1],
        "truncated.dat":   lines[:502],
        "garbled.dat":     cut,
        "interleaved.dat": interleaved,
    }
    for name, text in files.items():
        (HERE / name).write_text("\n".join(text) + "\n")


if __name__ == "__main__":
    main()
