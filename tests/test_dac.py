# ---------------------------------------------------------------------------
# test_dac.py            describing-function gm2 and trim steps
# ---------------------------------------------------------------------------
import numpy
import pytest

from finosc import post_dac


def test_linear_curve_gives_its_slope():
    drive = numpy.linspace(0.85, 1.15, 301)
    assert post_dac.describing_gm(drive, 60e-6 * (drive - 1.0)) == pytest.approx(60e-6, rel=1e-4)


def test_cubic_compression_lowers_the_fundamental():
    drive = numpy.linspace(0.85, 1.15, 3001)
    offset = drive - 1.0
    # i = g (x - x^3 / (3 a^2)) has fundamental g A (1 - A^2 / (4 a^2)) at amplitude A
    slope, scale = 60e-6, 0.2
    current = slope * (offset - offset ** 3 / (3 * scale ** 2))
    expected = slope * (1 - 0.1 ** 2 / (4 * scale ** 2))
    assert post_dac.describing_gm(drive, current) == pytest.approx(expected, rel=1e-4)


def test_falling_slope_reads_as_its_size():
    drive = numpy.linspace(0.85, 1.15, 301)
    assert post_dac.describing_gm(drive, -30e-6 * (drive - 1.0)) == pytest.approx(30e-6, rel=1e-4)


def test_drive_short_of_the_sine_fails():
    drive = numpy.linspace(0.95, 1.15, 301)
    with pytest.raises(post_dac.TransferError, match="cover"):
        post_dac.describing_gm(drive, drive)


def test_drive_that_turns_back_fails():
    drive = numpy.concatenate([numpy.linspace(0.85, 1.15, 100), numpy.linspace(1.15, 0.85, 100)])
    with pytest.raises(post_dac.TransferError, match="rise"):
        post_dac.describing_gm(drive, drive)


@pytest.mark.parametrize("first, second", [(1.0, 1.01), (1.01, 1.0)])
def test_steps_follow_the_square_root(first, second):
    frequency, steps = post_dac.frequency_steps([first, second])
    assert steps[0] == pytest.approx(100 * (numpy.sqrt(second / first) - 1), rel=1e-9)
    assert frequency[1] / frequency[0] == pytest.approx(numpy.sqrt(second / first))


def test_missing_gm_fails():
    with pytest.raises(post_dac.TransferError, match="not positive"):
        post_dac.frequency_steps([1e-5, 0.0, 2e-5])
