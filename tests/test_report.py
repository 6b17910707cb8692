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


def test_project_timing_orders_the_live_changes():
    times = report.timing()
    assert times["crest_look"] < times["up_switch"] < times["down_stop"] < times["up_stop"]
    assert times["step_high"] < times["step_high_stop"]
    assert times["step_low"] < times["step_low_stop"]


def test_whole_circuit_decks_take_no_literal_stop_time():
    decks = ["osc", "range", "headroom", "rangeswitch", "agcstep", "pushing"]
    for name in decks:
        text = (report.TIMING.parent / f"{name}.sp").read_text()
        assert ".include benches/timing.sp" in text, name
        for line in text.splitlines():
            if line.startswith("tran "):
                assert "$&" in line, (name, line)
