import pytest

from bench.common.search import TAPS, calibrate, trim_from_delta, window_count


def unit_law_oscillator(ring_hz=4.086e9, exponent=0.783, unit_a=221.6e-6, gain_a_per_v=2.4e-3, vdd=0.7):
    """isum = (2 + band) x unit_a + gain_a_per_v x vctrl, and the ring at ring_hz x (isum / 2.6 mA)^exponent."""
    def frequency(band, tap):
        isum = (2 + band) * unit_a + gain_a_per_v * TAPS[tap] * vdd
        return ring_hz * (isum / 2.6e-3) ** exponent
    return frequency


def test_window_count_floors_the_divided_edges():
    assert window_count(4.0e9, 16, 64) == 64
    assert window_count(3.99e9, 16, 64) == 63
    assert window_count(4.0e9, 16, 256) == 256


def test_search_finds_the_band_nearest_the_target():
    result = calibrate(unit_law_oscillator(), 16)
    assert result["band"] == 6 and not result["fail"]
    assert result["low_count"] < 256 < result["high_count"]
    assert result["delta"] == 46 and result["trim"] == 6


def test_search_follows_the_divide_ratio():
    bands = [calibrate(unit_law_oscillator(), divide)["band"] for divide in (12, 14, 16, 18)]
    assert bands == [2, 4, 6, 8]


def test_band_zero_is_counted_when_every_bit_drops():
    oscillator = unit_law_oscillator(ring_hz=5.9e9)
    result = calibrate(oscillator, 12)
    assert result["band"] == 0
    assert (0, "mid", 64, window_count(oscillator(0, "mid"), 12, 64)) in result["counts"]
    assert not result["fail"]


def test_fail_when_band_zero_is_too_fast_at_the_low_tap():
    result = calibrate(unit_law_oscillator(ring_hz=8.1e9), 12)
    assert result["band"] == 0 and result["fail"]


def test_fail_when_band_fifteen_is_too_slow_at_the_high_tap():
    result = calibrate(unit_law_oscillator(ring_hz=2.6e9), 18)
    assert result["band"] == 15 and result["fail"]


def test_band_fifteen_short_at_mid_but_long_at_high_locks():
    oscillator = unit_law_oscillator(ring_hz=2.81e9)
    result = calibrate(oscillator, 18)
    assert window_count(oscillator(15, "mid"), 18, 64) < 64
    assert result["band"] == 15 and not result["fail"]


@pytest.mark.parametrize("ring_hz, bands", [(4.75e9, [3, 4]), (5.2e9, [3, 2])])
def test_target_in_the_outer_fifth_moves_one_band_toward_it(ring_hz, bands):
    # With a third of the usual tuning the window is narrower than a band step, so the band
    # nearest at the middle tap can leave the target in the outer fifth.
    oscillator = unit_law_oscillator(ring_hz=ring_hz, gain_a_per_v=0.8e-3)
    result = calibrate(oscillator, 12)
    counted = [band for band, tap, cycles, _ in result["counts"] if cycles == 256 and tap == "low"]
    assert counted == bands and result["band"] == bands[-1]


def test_gain_counts_of_the_typical_ring_take_the_middle_trim_codes():
    trims = [calibrate(unit_law_oscillator(), divide)["trim"] for divide in (12, 14, 16, 18)]
    assert trims == [3, 4, 6, 8]


def test_trim_falls_as_the_gain_count_rises():
    assert trim_from_delta(43) > trim_from_delta(51) > trim_from_delta(75)
    assert trim_from_delta(51) == 5
    assert trim_from_delta(25) == 15 and trim_from_delta(26) == 14
    assert trim_from_delta(105) == 1 and trim_from_delta(106) == 0 and trim_from_delta(500) == 0


def test_trim_for_no_gain_is_the_largest_current():
    assert trim_from_delta(0) == 15
