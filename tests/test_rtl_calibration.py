import pytest

from bench.common.search import TAPS, calibrate, trim_from_delta
from rtl_runner import build, result, run_checked, windows

VDD = 0.70
RING_A = 2.6e-3

# The fit of the tt tuning table puts 4.086 GHz at 2.6 mA. The typical ring runs 0.4 % below it, in the middle of
# the span from 4.049 to 4.088 GHz in which every read of every count gives one band at each N. At the fit itself
# band 8 at N = 18 counts 64.95 in the search, 0.05 short of where a read of 66 can take band 7.
TYPICAL = {"ring_hz": 4.07e9, "exponent": 0.783, "unit_a": 221.6e-6, "gain_a_per_v": 2.4e-3}
WEAK_TUNING = {"gain_a_per_v": 0.8e-3}


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build("txclk_calibration_tb", tmp_path_factory.mktemp("calibration"))


def unit_law_oscillator(ring_hz, exponent, unit_a, gain_a_per_v):
    """The testbench's ring, isum = (2 + band) x unit_a + gain_a_per_v x vctrl at
    ring_hz x (isum / RING_A)^exponent."""
    def frequency(band, tap):
        isum = (2 + band) * unit_a + gain_a_per_v * TAPS[tap] * VDD
        return ring_hz * (isum / RING_A) ** exponent
    return frequency


def run_case(image, divide, **ring):
    ring = {**TYPICAL, **ring}
    log = run_checked(image, [f"+ring_hz={ring['ring_hz']}", f"+exponent={ring['exponent']}",
                              f"+unit_ua={ring['unit_a'] * 1e6}", f"+gain_ua_per_v={ring['gain_a_per_v'] * 1e6}",
                              f"+divide={divide}"])
    return result(log), windows(log), calibrate(unit_law_oscillator(**ring), divide)


def gain_bands(log_windows):
    return [band for band, tap, cycles, _ in log_windows if cycles == 256 and tap == "low"]


def assert_matches_python(found, expected):
    # The RTL counts edges at any window phase, so each count may read one above the floor.
    assert found["band"] == expected["band"]
    assert found["fail"] == expected["fail"]
    assert abs(found["delta"] - expected["delta"]) <= 1
    if not found["fail"]:
        assert found["trim"] == trim_from_delta(found["delta"])


@pytest.mark.parametrize("divide, band", [(12, 2), (14, 4), (16, 6), (18, 8)])
def test_search_finds_the_python_band_at_every_divide(image, divide, band):
    found, log_windows, expected = run_case(image, divide)
    assert_matches_python(found, expected)
    assert found["band"] == band and 2 <= found["trim"] <= 9
    assert [cycles for _, tap, cycles, _ in log_windows if tap == "mid"] == [64] * 4
    assert all(count > 0 for *_, count in log_windows)


def test_search_keeps_bits_on_the_slow_side_of_the_count(image):
    found, log_windows, _ = run_case(image, 14)
    # The trials count about 83.2, 63.2, 73.4 and 68.4, so bands 8, 6 and 5 are too fast and dropped.
    trials = [(band, count) for band, tap, _, count in log_windows if tap == "mid"]
    assert [band for band, _ in trials] == [8, 4, 6, 5]
    assert [count <= 64 for _, count in trials] == [False, True, False, False]
    assert found["band"] == 4 and found["trim"] == 5


def test_band_zero_is_counted_in_its_own_window(image):
    found, log_windows, expected = run_case(image, 12, ring_hz=5.9e9)
    assert_matches_python(found, expected)
    assert found["band"] == 0 and not found["fail"]
    assert (0, "mid", 64) in [(band, tap, cycles) for band, tap, cycles, _ in log_windows]


def test_fail_when_band_zero_is_too_fast_at_the_low_tap(image):
    found, log_windows, expected = run_case(image, 12, ring_hz=8.1e9)
    assert_matches_python(found, expected)
    assert found["band"] == 0 and found["fail"]
    assert [count for band, tap, _, count in log_windows if tap == "low"][-1] > 256


def test_fail_when_band_fifteen_is_too_slow_at_the_high_tap(image):
    found, log_windows, expected = run_case(image, 18, ring_hz=2.6e9)
    assert_matches_python(found, expected)
    assert found["band"] == 15 and found["fail"]
    assert [count for band, tap, _, count in log_windows if tap == "high"][-1] < 256


def test_band_fifteen_short_at_mid_but_long_at_high_passes(image):
    found, log_windows, expected = run_case(image, 18, ring_hz=2.81e9)
    assert_matches_python(found, expected)
    assert found["band"] == 15 and not found["fail"]
    assert [count for band, tap, _, count in log_windows if band == 15 and tap == "mid"][-1] < 64


@pytest.mark.parametrize("ring_hz, move", [(4.75e9, +1), (5.2e9, -1)])
def test_target_in_the_outer_fifth_takes_the_next_band_once(image, ring_hz, move):
    found, log_windows, expected = run_case(image, 12, ring_hz=ring_hz, **WEAK_TUNING)
    assert_matches_python(found, expected)
    first, second = gain_bands(log_windows)
    assert second == first + move == found["band"]
