import pytest

from search import TAPS, calibrate, trim_from_delta, window_count


def linear_oscillator(base=2.4e9, step=0.227e9, gain=2.2e9, vdd=0.7):
    return lambda band, tap: base + band * step + gain * (TAPS[tap] - TAPS["mid"]) * vdd


def test_window_count_floors_the_divided_edges():
    assert window_count(4.0e9, 16, 64) == 64
    assert window_count(3.99e9, 16, 64) == 63
    assert window_count(4.0e9, 16, 256) == 256


def test_search_finds_the_band_nearest_the_target():
    result = calibrate(linear_oscillator(), 16)
    assert result["band"] == 7 and not result["fail"]
    assert result["low_count"] < 256 < result["high_count"]


def test_search_follows_the_divide_ratio():
    assert calibrate(linear_oscillator(), 12)["band"] < calibrate(linear_oscillator(), 18)["band"]


def test_band_zero_is_counted_when_every_bit_drops():
    result = calibrate(linear_oscillator(base=3.1e9), 12)
    assert result["band"] == 0
    assert (0, "mid", 64, window_count(3.1e9, 12, 64)) in result["counts"]
    assert not result["fail"]


def test_fail_when_band_zero_is_too_fast_at_the_low_tap():
    assert calibrate(linear_oscillator(base=4.5e9), 12)["fail"]


def test_fail_when_band_fifteen_is_too_slow_at_the_high_tap():
    result = calibrate(linear_oscillator(base=0.5e9), 18)
    assert result["band"] == 15 and result["fail"]


def test_band_fifteen_short_at_mid_but_long_at_high_locks():
    oscillator = linear_oscillator(base=4.5e9 - 15 * 0.227e9 - 0.05e9)
    result = calibrate(oscillator, 18)
    assert result["band"] == 15 and not result["fail"]


def test_target_in_the_outer_fifth_moves_one_band_toward_it():
    # this band meets the target just above its low tap, so the band below takes it nearer the middle
    oscillator = linear_oscillator(base=2.4e9 + 0.1e9)
    first = [band for band, tap, cycles, _ in calibrate(oscillator, 16)["counts"] if cycles == 256]
    assert len(first) in (2, 4)


def test_trim_falls_as_the_gain_count_rises():
    assert trim_from_delta(60) > trim_from_delta(112) > trim_from_delta(134)
    assert trim_from_delta(112) == 5
    assert trim_from_delta(20) == 15 and trim_from_delta(500) == 0


def test_trim_for_no_gain_is_the_largest_current():
    assert trim_from_delta(0) == 15
