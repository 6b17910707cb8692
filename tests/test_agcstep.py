# ---------------------------------------------------------------------------
# test_agcstep.py        step response of a synthetic envelope
# ---------------------------------------------------------------------------
import numpy
import pytest

from finosc import post_agcstep, tone

STEP = 60e-6


def second_order(time, damping, natural=2 * numpy.pi / 20e-6):
    """Unit step response of a second-order system from t = 0."""
    time = numpy.maximum(time, 0.0)
    damped = natural * numpy.sqrt(1 - damping ** 2)
    decay = numpy.exp(-damping * natural * time)
    return 1 - decay * (numpy.cos(damped * time) + damping / numpy.sqrt(1 - damping ** 2) * numpy.sin(damped * time))


def ringing(damping, initial=0.084, final=0.100, period=0.2e-6, stop=200e-6):
    """Cycle centres and heights of an envelope that steps at STEP and rings."""
    centres = numpy.arange(0.5 * period, stop, period)
    heights = initial + (final - initial) * second_order(centres - STEP, damping)
    heights[centres < STEP] = initial
    return centres, heights


def overshoot_of(damping):
    return numpy.exp(-numpy.pi * damping / numpy.sqrt(1 - damping ** 2))


def settle_of(damping):
    """Last moment a dense response is more than a tenth of the step from its end."""
    time = numpy.arange(0, 50e-6, 1e-9)
    outside = numpy.nonzero(numpy.abs(second_order(time, damping) - 1) > 0.1)[0]
    return time[outside[-1]]


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

def test_clean_step_has_no_overshoot_and_settles_at_once():
    centres = numpy.arange(0.5e-6, 110e-6, 1e-6)
    heights = numpy.where(centres >= STEP, 0.100, 0.084)
    result = post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)
    assert result.overshoot == pytest.approx(0.0)
    assert result.settle == pytest.approx(0.5e-6)
    assert result.final - result.initial == pytest.approx(0.016)


@pytest.mark.parametrize("damping", [0.25, 0.45])
def test_overshoot_is_a_share_of_the_step(damping):
    centres, heights = ringing(damping)
    result = post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)
    assert result.overshoot == pytest.approx(overshoot_of(damping), abs=0.01)


@pytest.mark.parametrize("damping", [0.25, 0.45])
def test_settling_follows_the_last_cycle_outside_the_band(damping):
    centres, heights = ringing(damping)
    result = post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)
    assert result.settle == pytest.approx(settle_of(damping), abs=0.25e-6)


def test_downward_step_reads_its_undershoot_as_overshoot():
    centres, heights = ringing(0.35, initial=0.100, final=0.084)
    result = post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)
    assert result.final < result.initial
    assert result.overshoot == pytest.approx(overshoot_of(0.35), abs=0.01)


def test_envelope_of_a_sine_step():
    time = numpy.linspace(0, 110e-6, 110 * 200 + 1)
    amplitude = numpy.where(time >= STEP, 0.100, 0.084)
    value = 1.0 + amplitude * numpy.sin(2 * numpy.pi * 1e6 * time)
    centres, heights = post_agcstep.envelope(time, value, 40e-6)
    result = post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)
    assert result.final - result.initial == pytest.approx(0.016, rel=0.02)
    assert result.overshoot < 0.02
    assert result.settle < 1.5e-6


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------

def test_no_step_fails():
    centres = numpy.arange(0.5e-6, 110e-6, 1e-6)
    heights = numpy.full_like(centres, 0.1)
    with pytest.raises(tone.ToneError):
        post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)


def test_unsettled_envelope_fails():
    centres, heights = ringing(0.3)
    heights[-1] += 0.01
    with pytest.raises(tone.ToneError):
        post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)


def test_record_that_ends_at_the_step_fails():
    centres = numpy.arange(0.5e-6, 61e-6, 1e-6)
    heights = numpy.where(centres >= STEP, 0.100, 0.084)
    with pytest.raises(tone.ToneError):
        post_agcstep.response(centres, heights, STEP, 10e-6, 10e-6)


def test_flat_output_fails():
    time = numpy.linspace(0, 110e-6, 5000)
    with pytest.raises(tone.ToneError):
        post_agcstep.envelope(time, numpy.full_like(time, 1.0), 40e-6)
