import pytest

from rtl_runner import build, result, run_checked, windows
from search import TAPS, calibrate, trim_from_delta

STEP_HZ = 0.227e9
VDD = 0.70


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build("txclk_calibration_tb", tmp_path_factory.mktemp("calibration"))


def linear_oscillator(base, gain):
    return lambda band, tap: base + band * STEP_HZ + gain * (TAPS[tap] - TAPS["mid"]) * VDD


def run_case(image, base, divide, gain=2.2e9):
    log = run_checked(image, [f"+base_hz={base}", f"+step_hz={STEP_HZ}", f"+gain_hz_per_v={gain}",
                              f"+divide={divide}"])
    return result(log), windows(log), calibrate(linear_oscillator(base, gain), divide)


def gain_bands(log_windows):
    return [band for band, tap, cycles, _ in log_windows if cycles == 256 and tap == "low"]


def assert_matches_python(found, expected):
    # The RTL counts edges at any window phase, so each count may read one above the floor.
    assert found["band"] == expected["band"]
    assert found["fail"] == expected["fail"]
    assert abs(found["delta"] - expected["delta"]) <= 1
    if not found["fail"]:
        assert found["trim"] == trim_from_delta(found["delta"])


@pytest.mark.parametrize("divide", [12, 14, 16, 18])
def test_search_finds_the_python_band_at_every_divide(image, divide):
    found, log_windows, expected = run_case(image, 2.4e9, divide)
    assert_matches_python(found, expected)
    assert [cycles for _, tap, cycles, _ in log_windows if tap == "mid"] == [64] * 4
    assert all(count > 0 for *_, count in log_windows)


def test_search_keeps_bits_on_the_slow_side_of_the_count(image):
    found, log_windows, _ = run_case(image, 2.4e9, 16)
    trials = [(band, count) for band, tap, _, count in log_windows if tap == "mid"]
    assert trials == [(8, 67), (4, 53), (6, 60), (7, 64)]
    assert found["band"] == 7 and found["trim"] == 6


def test_band_zero_is_counted_in_its_own_window(image):
    found, log_windows, expected = run_case(image, 3.1e9, 12)
    assert_matches_python(found, expected)
    assert found["band"] == 0 and not found["fail"]
    assert (0, "mid", 64) in [(band, tap, cycles) for band, tap, cycles, _ in log_windows]


def test_fail_when_band_zero_is_too_fast_at_the_low_tap(image):
    found, log_windows, expected = run_case(image, 4.5e9, 12)
    assert_matches_python(found, expected)
    assert found["band"] == 0 and found["fail"]
    assert [count for band, tap, _, count in log_windows if tap == "low"][-1] > 256


def test_fail_when_band_fifteen_is_too_slow_at_the_high_tap(image):
    found, log_windows, expected = run_case(image, 0.5e9, 18)
    assert_matches_python(found, expected)
    assert found["band"] == 15 and found["fail"]
    assert [count for band, tap, _, count in log_windows if tap == "high"][-1] < 256


def test_band_fifteen_short_at_mid_but_long_at_high_passes(image):
    found, log_windows, expected = run_case(image, 4.5e9 - 15 * STEP_HZ - 0.05e9, 18)
    assert_matches_python(found, expected)
    assert found["band"] == 15 and not found["fail"]
    assert [count for band, tap, _, count in log_windows if band == 15 and tap == "mid"][-1] < 64


@pytest.mark.parametrize("base, move", [(2.0e9, +1), (2.17e9, -1)])
def test_target_in_the_outer_fifth_takes_the_next_band_once(image, base, move):
    found, log_windows, expected = run_case(image, base, 12, gain=0.9e9)
    assert_matches_python(found, expected)
    first, second = gain_bands(log_windows)
    assert second == first + move == found["band"]
