import math

import numpy as np
import pytest

from bench.oscillator.measure_window import (WindowMeasureError, control_voltage, hold_temperature, least_window_margin,
                                             tuning_voltage, window_margin_pct)

# a band near 4 GHz: 2.4 GHz/V at 0.35 V with a curvature of -1 GHz/V^2
CURVATURE = -1e9


def band(vctrl):
    return 3.9e9 + 2.4e9 * (vctrl - 0.35) + CURVATURE * (vctrl - 0.35) ** 2


def test_known_line_gives_its_crossing():
    print("a line from 3.0 to 3.2 GHz over 0.30 to 0.40 V, in both orders")
    assert control_voltage([0.30, 0.40], [3.0e9, 3.2e9], 3.05e9) == pytest.approx(0.325, abs=1e-9)
    assert control_voltage([0.40, 0.30], [3.2e9, 3.0e9], 3.15e9) == pytest.approx(0.375, abs=1e-9)


def test_known_curvature_gives_the_quadratic_crossing():
    print("a quadratic band solved with and without its curvature")
    answer = 0.37
    points = [0.33, 0.41]
    found = control_voltage(points, [band(v) for v in points], band(answer), CURVATURE)
    assert found == pytest.approx(answer, abs=1e-7)

    # a line through the same points misses by about the curvature's share
    assert abs(control_voltage(points, [band(v) for v in points], band(answer)) - answer) > 1e-4


def test_doubled_gain_halves_the_step():
    step = control_voltage([0.30, 0.40], [3.0e9, 3.4e9], 3.1e9) - 0.30
    assert step == pytest.approx(0.025, abs=1e-9)


@pytest.mark.parametrize("target", [2.99e9, 3.21e9])
def test_target_outside_the_points_fails(target):
    print(f"target {target / 1e9:.2f} GHz outside 3.0 to 3.2 GHz")
    with pytest.raises(WindowMeasureError, match="outside"):
        control_voltage([0.30, 0.40], [3.0e9, 3.2e9], target)


@pytest.mark.parametrize("vctrls, frequencies, target", [
    ([0.30], [3.0e9], 3.0e9), ([0.30, 0.40, 0.50], [3.0e9, 3.1e9, 3.2e9], 3.1e9), ([0.30, math.nan], [3.0e9, 3.2e9], 3.1e9),
    ([0.30, 0.40], [3.0e9, math.inf], 3.1e9), ([0.30, 0.30], [3.0e9, 3.2e9], 3.1e9), ([0.30, 0.40], [3.2e9, 3.0e9], 3.1e9),
    ([0.30, 0.40], [3.0e9, 3.2e9], "fast"), (None, [3.0e9, 3.2e9], 3.1e9), ([0.30, 0.40], [3.0e9, 3.2e9], math.nan)])
def test_garbled_points_fail(vctrls, frequencies, target):
    print(f"points {vctrls} V, {frequencies} Hz, target {target}")
    with pytest.raises(WindowMeasureError):
        control_voltage(vctrls, frequencies, target)


def test_tuning_voltage_inside_and_beyond_the_taps():
    taps = [0.203, 0.3255, 0.448]
    row = [band(v) for v in taps]
    assert tuning_voltage(taps, row, band(0.40)) == pytest.approx(0.40, abs=1e-9)
    gain = 2.4e9 + 2 * CURVATURE * (0.448 - 0.35)
    assert tuning_voltage(taps, row, row[2] + 0.01 * gain) == pytest.approx(0.458, abs=1e-9)
    with pytest.raises(WindowMeasureError):
        tuning_voltage(taps, [row[0], row[2], row[1]], band(0.40))
    with pytest.raises(WindowMeasureError):
        tuning_voltage(taps[:2], row[:2], band(0.30))


def test_window_margin_of_known_points():
    # window 0.203 to 0.448 V at 0.7 V
    assert window_margin_pct(0.3255, 0.7) == pytest.approx(50.0)
    assert window_margin_pct(0.2275, 0.7) == pytest.approx(10.0)
    assert window_margin_pct(0.4235, 0.7) == pytest.approx(10.0)
    assert window_margin_pct(0.4725, 0.7) == pytest.approx(-10.0)
    assert window_margin_pct(0.2275 * 0.735 / 0.7, 0.735) == pytest.approx(10.0)
    with pytest.raises(WindowMeasureError):
        window_margin_pct(0.3, 0.0)


def test_least_window_margin_in_either_order():
    print("two margins in both orders, then one of them negative")
    assert least_window_margin({(12, "0 C"): 31.0, (18, "50 C"): 12.5}) == ((18, "50 C"), 12.5)
    assert least_window_margin({(18, "50 C"): 12.5, (12, "0 C"): 31.0}) == ((18, "50 C"), 12.5)
    assert least_window_margin({16: -4.0, 14: 2.0}) == (16, -4.0)
    assert least_window_margin({14: 2.0, 16: -4.0}) == (16, -4.0)


@pytest.mark.parametrize("margins", [{}, None, [3.0, 4.0], {12: math.nan}, {12: "wide"}])
def test_garbled_margins_fail(margins):
    with pytest.raises(WindowMeasureError):
        least_window_margin(margins)


def test_hold_temperature_interpolates_the_first_crossing():
    print("margins crossing once, twice and never")
    assert hold_temperature([-40, 25, 125], [40.0, 20.0, -30.0]) == pytest.approx(65.0)
    assert hold_temperature([-40, 25, 75, 125], [40.0, -10.0, 20.0, -30.0]) == pytest.approx(12.0)
    assert hold_temperature([-40, 25, 125], [40.0, 20.0, 5.0]) is None


@pytest.mark.parametrize("temperatures, margins", [
    ([-40], [40.0]), ([-40, 25], [40.0]), ([25, -40], [40.0, 20.0]), ([-40, 25], [-1.0, 20.0]),
    ([-40, math.nan], [40.0, 20.0]), ([-40, 25], [40.0, "wide"])])
def test_garbled_hold_samples_fail(temperatures, margins):
    with pytest.raises(WindowMeasureError):
        hold_temperature(temperatures, margins)


def test_control_voltage_recovers_a_drifted_band():
    # the band 2 % slower, as a temperature step might leave it
    def drifted(vctrl):
        return 0.98 * band(vctrl)
    target = band(0.35)
    offset = np.roots([0.98 * CURVATURE, 0.98 * 2.4e9, 0.98 * 3.9e9 - target])
    answer = 0.35 + min(offset.real, key=abs)
    points = np.array([0.35, 0.39])
    assert control_voltage(points, drifted(points), target, 0.98 * CURVATURE) == pytest.approx(answer, abs=1e-7)
    assert answer > 0.38
