# ---------------------------------------------------------------------------
# test_pushing.py        supply pushing arithmetic
# ---------------------------------------------------------------------------
import pytest

from finosc.post_pushing import pushing


def test_rising_tone_pushes_positive():
    assert pushing(0.988e6, 1.030e6) == pytest.approx(11.57, abs=0.01)


def test_flat_tone_has_no_pushing():
    assert pushing(1e6, 1e6) == 0


def test_falling_tone_pushes_negative():
    assert pushing(1.030e6, 0.988e6) < 0
