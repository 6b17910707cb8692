# ---------------------------------------------------------------------------
# test_report.py         shared bench timing
# ---------------------------------------------------------------------------
import pytest

from finosc import report


def test_timing_reads_scaled_params(tmp_path):
    deck = tmp_path / "timing.sp"
    deck.write_text("* timing\n.param ten = 1u\n.param stop = 2.5m\n.csparam stop = {stop}\n")
    assert report.timing(deck) == pytest.approx({"ten": 1e-6, "stop": 2.5e-3})


def test_project_timing_has_every_window():
    times = report.timing()
    assert times["high_from"] < times["high_stop"]
    assert times["low_from"] < times["low_stop"]
    assert times["ten"] < times["high_from"]
