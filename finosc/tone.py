# ---------------------------------------------------------------------------
# tone.py                frequency, amplitude and THD of a free tone
# ---------------------------------------------------------------------------
import dataclasses

import numpy

HARMONICS      = 9
LEAST_CYCLES   = 8
LEAST_MV       = 5.0
GROWTH_LIMIT   = 0.05
COLLAPSE_RATIO = 0.5
SETTLE_BAND    = 0.10


class ToneError(Exception):
    """A tone that cannot be measured: lost, still moving, or squegging."""


@dataclasses.dataclass
class Tone:
    frequency: float
    amplitude: float
    offset:    float
    harmonics: list
    thd:       float
    ripple:    float
    envelope:  tuple

    def harmonic_pct(self, order):
        return 100 * self.harmonics[order - 1] / self.harmonics[0]


# ---------------------------------------------------------------------------
# Zero crossings and envelope
# ---------------------------------------------------------------------------

def rising_crossings(time, value, level):
    """Interpolated times at which the value rises through the level."""
    above = value >= level
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    share = (level - value[index]) / (value[index + 1] - value[index])
    crossings = time[index] + share * (time[index + 1] - time[index])
    if len(crossings) < 3:
        return crossings

    # Glitches near a slow crossing give a second edge within a fraction of a period.
    period = numpy.median(numpy.diff(crossings))
    kept = [crossings[0]]
    for moment in crossings[1:]:
        if moment - kept[-1] > 0.5 * period:
            kept.append(moment)
    return numpy.array(kept)


def cycle_envelope(time, value, crossings):
    """(centre time, half peak-to-peak) of every whole cycle between crossings."""
    centres, heights = [], []
    for start, stop in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time < stop)
        if numpy.count_nonzero(inside) < 4:
            raise ToneError("too few samples in a cycle to find its peaks")
        centres.append(0.5 * (start + stop))
        heights.append(0.5 * (value[inside].max() - value[inside].min()))
    return numpy.array(centres), numpy.array(heights)


def uniform(time, value, start, stop, points_per_cycle, frequency):
    count = int(max(256, points_per_cycle * frequency * (stop - start)))
    grid = numpy.linspace(start, stop, count, endpoint=False)
    return grid, numpy.interp(grid, time, value)


# ---------------------------------------------------------------------------
# Least-squares fit
# ---------------------------------------------------------------------------

def fit(grid, samples, frequency, harmonics=HARMONICS):
    """Offset and harmonic amplitudes of a least-squares sine series, with its residual."""
    phase = 2 * numpy.pi * frequency * (grid - grid[0])
    columns = [numpy.ones_like(grid)]
    for order in range(1, harmonics + 1):
        columns += [numpy.cos(order * phase), numpy.sin(order * phase)]
    basis = numpy.stack(columns, axis=1)
    weights, *_ = numpy.linalg.lstsq(basis, samples, rcond=None)
    residual = samples - basis @ weights
    amplitudes = [float(numpy.hypot(weights[2 * k - 1], weights[2 * k])) for k in range(1, harmonics + 1)]
    return float(weights[0]), amplitudes, float(numpy.sum(residual ** 2))


def refine(grid, samples, frequency):
    """Frequency that minimises the fit residual near the crossing estimate."""
    best, span = frequency, 2e-3 * frequency
    for _ in range(4):
        trials = numpy.linspace(best - span, best + span, 9)
        residuals = [fit(grid, samples, trial, 3)[2] for trial in trials]
        best = trials[int(numpy.argmin(residuals))]
        span /= 4
    return best


# ---------------------------------------------------------------------------
# Analysis
# ---------------------------------------------------------------------------

def analyse(time, value, start, stop):
    """Measure a free-running tone over the settled window [start, stop].

    Raises ToneError where the window holds no steady tone: too few cycles,
    an amplitude below the floor, an envelope still growing or decaying, or
    one that collapses and restarts.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise ToneError(f"the waveform does not cover the window {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    window_time, window_value = time[inside], value[inside]
    if len(window_time) < 16:
        raise ToneError("the window holds too few samples")

    level = 0.5 * (window_value.max() + window_value.min())
    crossings = rising_crossings(window_time, window_value, level)
    if len(crossings) < LEAST_CYCLES + 1:
        raise ToneError(f"tone lost: {max(len(crossings) - 1, 0)} whole cycles in the window, fewer than {LEAST_CYCLES}")
    centres, heights = cycle_envelope(window_time, window_value, crossings)
    if heights.mean() < LEAST_MV * 1e-3:
        raise ToneError(f"tone lost: {1e3 * heights.mean():.3g} mV peak in the window")

    before = numpy.maximum.accumulate(heights)
    after = numpy.maximum.accumulate(heights[::-1])[::-1]
    if numpy.any((heights < COLLAPSE_RATIO * before) & (after * COLLAPSE_RATIO > heights)):
        raise ToneError("squegging: the envelope collapses and recovers within the window")
    quarter = max(1, len(heights) // 4)
    early, late = heights[:quarter].mean(), heights[-quarter:].mean()
    if late > early * (1 + GROWTH_LIMIT):
        raise ToneError(f"still growing: the envelope rises {100 * (late / early - 1):.1f} % over the window")
    if late < early * (1 - GROWTH_LIMIT):
        raise ToneError(f"still decaying: the envelope falls {100 * (1 - late / early):.1f} % over the window")

    estimate = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    grid, samples = uniform(window_time, window_value, crossings[0], crossings[-1], 64, estimate)
    frequency = refine(grid, samples, estimate)
    offset, amplitudes, _ = fit(grid, samples, frequency)
    if amplitudes[0] <= 0:
        raise ToneError("the fit found no fundamental")
    thd = float(numpy.sqrt(numpy.sum(numpy.square(amplitudes[1:]))) / amplitudes[0])
    ripple = float((heights.max() - heights.min()) / heights.mean())
    return Tone(estimate, float(heights.mean()), offset, amplitudes, thd, ripple, (centres, heights))


def startup_time(time, value, enable, final, start=None):
    """Time from enable until the cycle envelope enters and stays within 10 % of final.

    The envelope is taken cycle by cycle from enable to the end of the record.
    An overshoot therefore counts as unsettled until it returns inside the band.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    after = time >= (enable if start is None else start)
    span_time, span_value = time[after], value[after]
    level = numpy.median(span_value)
    crossings = rising_crossings(span_time, span_value, level)
    if len(crossings) < 3:
        raise ToneError("no tone after enable")
    centres, heights = cycle_envelope(span_time, span_value, crossings)
    outside = numpy.nonzero(numpy.abs(heights - final) > SETTLE_BAND * final)[0]
    if len(outside) == len(heights) or (len(outside) and outside[-1] == len(heights) - 1):
        raise ToneError("the envelope never settles within 10 % of its final amplitude")
    settled = 0 if len(outside) == 0 else outside[-1] + 1
    return float(crossings[settled] - enable)


def growth_rate(time, value, start, final, offset):
    """E-folding rate of the envelope while the tone grows after start.

    The fit starts at the envelope's least cycle, which skips the wake-up
    transient of the output, and takes the cycles from there up to the first
    that reaches seven tenths of the final amplitude, on a log scale. Fewer
    than two such cycles raise ToneError.
    """
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    after = time >= start
    span_time, span_value = time[after], value[after]
    crossings = rising_crossings(span_time, span_value, offset)
    if len(crossings) < 3:
        raise ToneError("no tone after start")
    centres, heights = cycle_envelope(span_time, span_value, crossings)
    least = int(numpy.argmin(heights[: max(1, len(heights) // 2)]))
    reached = least + numpy.nonzero(heights[least:] >= 0.7 * final)[0]
    if len(reached) == 0:
        raise ToneError("the envelope never reaches seven tenths of its final amplitude")
    early = numpy.arange(least, reached[0])
    if len(early) < 2:
        raise ToneError("fewer than two growing cycles after start")
    return float(numpy.polyfit(centres[early], numpy.log(heights[early]), 1)[0])
