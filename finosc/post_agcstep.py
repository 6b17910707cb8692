# ---------------------------------------------------------------------------
# post_agcstep.py        overshoot and settling after a target step
# ---------------------------------------------------------------------------
import dataclasses

import numpy

from finosc import report, tone, wavefile

# ---------------------------------------------------------------------------
# Bench timing
# ---------------------------------------------------------------------------

TIMES = report.timing()
RUNS  = {
    "high": {"step": TIMES["step_high"], "stop": TIMES["step_high_stop"], "before": 10e-6, "after": 10e-6},
    "low":  {"step": TIMES["step_low"],  "stop": TIMES["step_low_stop"],  "before": 40e-6, "after": 40e-6},
}
CODES       = (0, 127)
SETTLE_BAND = 0.10
LEAST_STEP  = 0.05


@dataclasses.dataclass
class Step:
    initial:   float
    final:     float
    overshoot: float
    settle:    float


def envelope(time, value, start):
    """(centre time, half peak-to-peak) of every whole cycle after start."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    after = time >= start
    span_time, span_value = time[after], value[after]
    crossings = tone.rising_crossings(span_time, span_value, numpy.median(span_value))
    if len(crossings) < 3:
        raise tone.ToneError("no tone to follow")
    return tone.cycle_envelope(span_time, span_value, crossings)


def response(centres, heights, step, before, after):
    """Overshoot (share of the step) and settling time of an envelope step.

    The initial level is the mean envelope over `before` ahead of the step and
    the final level the mean over the last `after`. Settling ends at the
    cycle after which the envelope stays within a tenth of the step of the
    final level.
    """
    centres, heights = numpy.asarray(centres, float), numpy.asarray(heights, float)
    ahead = (centres >= step - before) & (centres < step)
    late = centres >= centres[-1] - after
    if numpy.count_nonzero(ahead) < 2 or numpy.count_nonzero(late) < 2:
        raise tone.ToneError("too few cycles before the step or at the end")
    initial, final = heights[ahead].mean(), heights[late].mean()
    size = final - initial
    if abs(size) < LEAST_STEP * abs(initial):
        raise tone.ToneError(f"the envelope moved {1e3 * size:.3g} mV, too little for a step")

    following = centres >= step
    excursion = (heights[following] - final) * numpy.sign(size)
    overshoot = max(0.0, float(excursion.max()) / abs(size))

    times, levels = centres[following], heights[following]
    outside = numpy.nonzero(numpy.abs(levels - final) > SETTLE_BAND * abs(size))[0]
    if len(outside) and outside[-1] >= len(levels) - 1:
        raise tone.ToneError("the envelope has not settled by the end of the run")
    settled = times[0] if len(outside) == 0 else times[outside[-1] + 1]
    return Step(float(initial), float(final), overshoot, float(settled - step))


def measure(folder, band, code):
    run = RUNS[band]
    wave = wavefile.read(folder / f"step_{band}_{code}.dat", ["time", "v(out)"], until=run["stop"])
    centres, heights = envelope(wave["time"], wave["v(out)"], run["step"] - 2 * run["before"])
    return response(centres, heights, run["step"], run["before"], run["after"])


def main():
    folder = report.folder()
    results = {}
    try:
        for band in RUNS:
            for code in CODES:
                results[band, code] = measure(folder, band, code)
    except (wavefile.WaveformError, tone.ToneError) as error:
        report.fail(f"agcstep: {error}")

    for (band, code), result in results.items():
        report.emit(f"overshoot_{band}_{code}_pct", 100 * result.overshoot)
        report.emit(f"settle_{band}_{code}_us",     1e6 * result.settle)
        report.emit(f"step_{band}_{code}_mv",       1e3 * (result.final - result.initial))
    for band in RUNS:
        report.emit(f"overshoot_{band}_pct", 100 * max(results[band, code].overshoot for code in CODES))
        report.emit(f"settle_{band}_us",     1e6 * max(results[band, code].settle for code in CODES))


if __name__ == "__main__":
    main()
