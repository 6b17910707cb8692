# ---------------------------------------------------------------------------
# test_trim.py           trim search on synthetic f(code)
# ---------------------------------------------------------------------------
import pytest

from finosc import trim


def law(scale, offset=110, alpha=0.75):
    """f(code) of the squared DAC, scaled so that code 55 gives scale MHz."""
    return lambda code: scale * 1e6 * ((offset + code) / (offset + 55)) ** alpha


@pytest.mark.parametrize("scale, expected", [(1.0, 55), (0.80, 113), (1.30, 5)])
def test_search_finds_the_nearest_code(scale, expected):
    curve = law(scale)
    found = trim.search(curve)
    best = min(range(128), key=lambda code: abs(curve(code) - 1e6))
    assert found.code == best
    assert abs(found.code - expected) <= 1
    assert abs(found.error_pct) < 0.4
    assert len(found.measured) <= 12


def test_near_linear_law_takes_few_runs_in_batches():
    curve = law(1.0, alpha=1.0)
    batches = []

    def batch(codes):
        batches.append(list(codes))
        return [curve(code) for code in codes]

    found = trim.search(curve, batch=batch)
    assert found.code == 55
    assert batches[0] == [0, 127]
    assert len(batches) <= 3
    assert len(found.measured) <= 7


def test_error_sign_follows_frequency():
    found = trim.search(lambda code: 1e6 * (1 + (code - 60.3) * 0.006))
    assert found.code == 60
    assert found.error_pct == pytest.approx(-0.18, abs=1e-6)
    found = trim.search(lambda code: 1e6 * (1 + (code - 59.7) * 0.006))
    assert found.code == 60
    assert found.error_pct == pytest.approx(0.18, abs=1e-6)


def test_target_beyond_last_code_fails():
    with pytest.raises(trim.TrimRangeError, match="code 127"):
        trim.search(law(0.70))


def test_target_beyond_first_code_fails():
    with pytest.raises(trim.TrimRangeError, match="code 0"):
        trim.search(law(1.40))


def test_a_step_backwards_near_the_target():
    def curve(code):
        frequency = 1e6 * (1 + (code - 64) * 0.005)
        # code 64's step is lost, so 63 and 64 fall on each side of it
        return frequency + (0.006e6 if code == 63 else 0.0)
    found = trim.search(curve)
    assert found.code in (63, 64)
    assert abs(found.error_pct) <= 0.6


# ---------------------------------------------------------------------------
# Worst of the checked temperatures
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("values, expected", [([93.0, 104.0], 93.0), ([104.0, 93.0], 93.0),
                                              ([108.0, 95.0], 108.0), ([95.0, 108.0], 108.0)])
def test_farthest_amplitude_in_both_orders(values, expected):
    assert trim.farthest(values, 100) == expected


@pytest.mark.parametrize("values, expected", [([0.2440, 0.2530], 0.2440), ([0.2530, 0.2440], 0.2440),
                                              ([0.2560, 0.2470], 0.2560), ([0.2470, 0.2560], 0.2560)])
def test_farthest_ratio_in_both_orders(values, expected):
    assert trim.farthest(values, 0.25) == expected


@pytest.mark.parametrize("values", [[1.2, 2.7], [2.7, 1.2]])
def test_largest_thd_in_both_orders(values):
    assert trim.largest(values) == 2.7


def test_checked_temperatures():
    assert trim.checked_temperatures(27) == [27]
    assert trim.checked_temperatures(85) == [27, 85]
    assert trim.checked_temperatures(-40) == [-40, 27]


# ---------------------------------------------------------------------------
# Runs side by side
# ---------------------------------------------------------------------------

def test_together_keeps_the_order_of_calls():
    assert trim.together([(pow, 2, 3), (pow, 3, 2), (abs, -4)]) == [8, 9, 4]


def test_together_raises_a_failed_run():
    def lost(code):
        raise trim.tone.ToneError(f"no tone at code {code}")

    with pytest.raises(trim.tone.ToneError):
        trim.together([(abs, -1), (lost, 5)])
