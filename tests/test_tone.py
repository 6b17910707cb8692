# ---------------------------------------------------------------------------
# test_tone.py           tone measurement on synthetic signals
# ---------------------------------------------------------------------------
import pathlib

import numpy
import pytest

from finosc import tone, wavefile

CASES = pathlib.Path(__file__).parent / "cases"


def uneven_time(stop, count, seed=7):
    steps = numpy.random.default_rng(seed).uniform(0.5, 1.5, count)
    return numpy.concatenate([[0.0], numpy.cumsum(steps)]) * stop / steps.sum()


def sine(time, frequency, amplitude, harmonics=(), offset=1.0, envelope=None):
    phase = 2 * numpy.pi * frequency * time
    scale = numpy.ones_like(time) if envelope is None else envelope(time)
    value = amplitude * numpy.sin(phase)
    for order, share in harmonics:
        value = value + share * amplitude * numpy.sin(order * phase + 0.3 * order)
    return offset + scale * value


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("frequency", [1.0e6, 0.25e6, 1.0123e6])
def test_frequency_from_crossings(frequency):
    time = uneven_time(60e-6, 40000)
    result = tone.analyse(time, sine(time, frequency, 0.1), 20e-6, 60e-6)
    assert result.frequency == pytest.approx(frequency, rel=2e-5)


def test_amplitude_is_peak_not_peak_to_peak():
    time = uneven_time(30e-6, 20000)
    result = tone.analyse(time, sine(time, 1e6, 0.1), 10e-6, 30e-6)
    assert result.amplitude == pytest.approx(0.100, rel=2e-3)
    assert result.offset == pytest.approx(1.0, abs=1e-5)


@pytest.mark.parametrize("second, third", [(0.01, 0.004), (0.004, 0.01)])
def test_harmonics_in_their_own_order(second, third):
    time = uneven_time(30e-6, 30000)
    result = tone.analyse(time, sine(time, 1e6, 0.1, [(2, second), (3, third)]), 10e-6, 30e-6)
    assert result.harmonic_pct(2) == pytest.approx(100 * second, rel=2e-2)
    assert result.harmonic_pct(3) == pytest.approx(100 * third, rel=2e-2)
    assert result.thd == pytest.approx(numpy.hypot(second, third), rel=2e-2)


def test_clean_tone_has_no_distortion():
    time = uneven_time(30e-6, 30000)
    result = tone.analyse(time, sine(time, 1e6, 0.1), 10e-6, 30e-6)
    assert result.thd < 1e-4


def test_inverted_tone_reads_the_same():
    time = uneven_time(30e-6, 30000)
    upright = tone.analyse(time, sine(time, 1e6, 0.1, [(3, 0.01)]), 10e-6, 30e-6)
    inverted = tone.analyse(time, 2.0 - sine(time, 1e6, 0.1, [(3, 0.01)]), 10e-6, 30e-6)
    assert inverted.frequency == pytest.approx(upright.frequency, rel=1e-5)
    assert inverted.thd == pytest.approx(upright.thd, rel=1e-2)


def test_ripple_of_a_modulated_envelope():
    time = uneven_time(40e-6, 40000)
    envelope = lambda t: 1 + 0.01 * numpy.sin(2 * numpy.pi * 0.1e6 * t)
    result = tone.analyse(time, sine(time, 1e6, 0.1, envelope=envelope), 10e-6, 40e-6)
    assert result.ripple == pytest.approx(0.02, abs=0.003)


@pytest.mark.parametrize("rise", [5e-6, 12e-6])
def test_startup_counts_from_enable(rise):
    time = uneven_time(100e-6, 100000)
    enable = 1e-6
    envelope = lambda t: numpy.where(t < enable, 0.0, 1 - numpy.exp(-(t - enable) / rise))
    value = sine(time, 1e6, 0.1, envelope=envelope)
    result = tone.analyse(time, value, 80e-6, 100e-6)
    measured = tone.startup_time(time, value, enable, result.amplitude)
    # 90 % is reached after rise ln 10; the cycle envelope moves in whole periods
    assert measured == pytest.approx(rise * numpy.log(10), abs=1.2e-6)


def test_startup_waits_for_an_overshoot_to_return():
    time = uneven_time(80e-6, 80000)
    enable = 1e-6
    envelope = lambda t: 1 + numpy.where(t < 30e-6, 0.5, 0.0)
    value = sine(time, 1e6, 0.1, envelope=envelope)
    result = tone.analyse(time, value, 50e-6, 80e-6)
    assert tone.startup_time(time, value, enable, result.amplitude) == pytest.approx(29e-6, abs=1.2e-6)


# ---------------------------------------------------------------------------
# Tones that must fail
# ---------------------------------------------------------------------------

def test_lost_tone_fails():
    time = uneven_time(30e-6, 20000)
    with pytest.raises(tone.ToneError, match="lost"):
        tone.analyse(time, numpy.full_like(time, 1.0), 10e-6, 30e-6)


def test_tiny_tone_fails():
    time = uneven_time(30e-6, 20000)
    with pytest.raises(tone.ToneError, match="lost"):
        tone.analyse(time, sine(time, 1e6, 1e-3), 10e-6, 30e-6)


def test_growing_tone_fails():
    time = uneven_time(40e-6, 40000)
    envelope = lambda t: numpy.exp(t / 40e-6)
    with pytest.raises(tone.ToneError, match="growing"):
        tone.analyse(time, sine(time, 1e6, 0.1, envelope=envelope), 10e-6, 40e-6)


def test_decaying_tone_fails():
    time = uneven_time(40e-6, 40000)
    envelope = lambda t: numpy.exp(-t / 40e-6)
    with pytest.raises(tone.ToneError, match="decaying"):
        tone.analyse(time, sine(time, 1e6, 0.1, envelope=envelope), 10e-6, 40e-6)


def test_squegging_tone_fails():
    time = uneven_time(60e-6, 60000)
    envelope = lambda t: 0.55 + 0.45 * numpy.cos(2 * numpy.pi * t / 40e-6)
    with pytest.raises(tone.ToneError, match="squegging"):
        tone.analyse(time, sine(time, 1e6, 0.1, envelope=envelope), 10e-6, 60e-6)


def test_window_beyond_the_record_fails():
    time = uneven_time(30e-6, 20000)
    with pytest.raises(tone.ToneError, match="cover"):
        tone.analyse(time, sine(time, 1e6, 0.1), 10e-6, 40e-6)


def test_unsettled_envelope_has_no_startup():
    time = uneven_time(40e-6, 40000)
    value = sine(time, 1e6, 0.1, envelope=lambda t: t / 40e-6)
    with pytest.raises(tone.ToneError, match="never settles"):
        tone.startup_time(time, value, 1e-6, 0.05)


# ---------------------------------------------------------------------------
# Waveform files
# ---------------------------------------------------------------------------

def test_clean_file_reads():
    wave = wavefile.read(CASES / "sine_1mhz.dat", ["time", "v(out)"], until=20e-6)
    result = tone.analyse(wave["time"], wave["v(out)"], 5e-6, 20e-6)
    assert result.frequency == pytest.approx(1e6, rel=1e-4)
    assert result.amplitude == pytest.approx(0.1, rel=1e-2)


@pytest.mark.parametrize("name, words", [
    ("empty.dat",       "empty"),
    ("truncated.dat",   "ends at"),
    ("garbled.dat",     "fields"),
    ("interleaved.dat", "fields|not numeric"),
    ("absent.dat",      "no such"),
])
def test_damaged_files_fail(name, words):
    with pytest.raises(wavefile.WaveformError, match=words):
        wavefile.read(CASES / name, ["time", "v(out)"], until=20e-6)


def test_missing_column_fails():
    with pytest.raises(wavefile.WaveformError, match="no column"):
        wavefile.read(CASES / "sine_1mhz.dat", ["time", "v(outq)"])


def test_operating_point_reads_by_name():
    values = wavefile.point(CASES / "op_point.dat", ["v(b)", "v(a)"])
    assert values == {"v(b)": 0.5, "v(a)": 1.0}


def test_waveform_is_no_operating_point():
    with pytest.raises(wavefile.WaveformError, match="one row"):
        wavefile.point(CASES / "sine_1mhz.dat", ["v(out)"])


# ---------------------------------------------------------------------------
# Growth at release
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("rate", [0.2e6, 0.4e6])
def test_growth_rate_of_a_known_envelope(rate):
    time = uneven_time(60e-6, 60000)
    start = 4e-6
    envelope = lambda t: numpy.minimum(0.1 * numpy.exp(rate * numpy.maximum(t - start, 0)), 1.0)
    value = sine(time, 1e6, 0.1, envelope=envelope)
    assert tone.growth_rate(time, value, start, 0.1, 1.0) == pytest.approx(rate, rel=0.05)


def test_growth_rate_of_a_steady_tone_fails():
    time = uneven_time(40e-6, 40000)
    value = sine(time, 1e6, 0.1)
    with pytest.raises(tone.ToneError, match="fewer than two"):
        tone.growth_rate(time, value, 1e-6, 0.1, 1.0)


def test_growth_rate_of_a_lost_tone_fails():
    time = uneven_time(40e-6, 40000)
    value = sine(time, 1e6, 0.01)
    with pytest.raises(tone.ToneError, match="never reaches"):
        tone.growth_rate(time, value, 1e-6, 0.1, 1.0)
