import math

import numpy as np
import pytest

from bench.loop.measure_loop import (LoopMeasureError, edges_outside, group_powers, largest_difference, least_margin,
                                     lock_time, model_error_pct, power_sum_error)

REFERENCE_PERIOD = 4e-9


def phase_step_response(natural_hz, damping=0.7, step=400e-12, cycles=100):
    """Phase error of a second-order loop after a reference phase step, one value per reference cycle."""
    time = np.arange(cycles) * REFERENCE_PERIOD
    omega = 2 * math.pi * natural_hz
    ringing = omega * math.sqrt(1 - damping ** 2)
    return step * np.exp(-damping * omega * time) * (np.cos(ringing * time)
                                                     - damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * time))


def test_least_margin_takes_the_worse_violation_in_either_order():
    assert least_margin({12: 2.5, 18: 8.8}, 3, 8) == (18, 8.8)
    assert least_margin({18: 8.8, 12: 2.5}, 3, 8) == (18, 8.8)
    assert least_margin({12: 2.0, 18: 8.4}, 3, 8) == (12, 2.0)
    assert least_margin({18: 8.4, 12: 2.0}, 3, 8) == (12, 2.0)


def test_least_margin_with_all_inside_takes_the_nearest_limit():
    assert least_margin({12: 4.0, 14: 5.0, 16: 7.5, 18: 3.7}, 3, 8) == (16, 7.5)
    assert least_margin({12: 4.0, 14: 5.0, 16: 7.2, 18: 3.7}, 3, 8) == (18, 3.7)


def test_least_margin_with_one_limit():
    assert least_margin({12: 61.0, 14: 55.0, 16: 58.0}, 50) == (14, 55.0)
    assert least_margin({12: 61.0, 14: 47.0, 16: 58.0}, 50, None) == (14, 47.0)
    assert least_margin({16: 49.0, 18: 51.0}, None, 50) == (18, 51.0)


@pytest.mark.parametrize("values, low, high", [
    ({}, 3, 8), (None, 3, 8), ([4.0, 5.0], 3, 8), ({12: math.nan, 14: 5.0}, 3, 8), ({12: "fast"}, 3, 8),
    ({12: 4.0}, None, None), ({12: 4.0}, 8, 3), ({12: 4.0}, math.nan, 8)])
def test_least_margin_bad_input_fails(values, low, high):
    with pytest.raises(LoopMeasureError):
        least_margin(values, low, high)


def test_model_error_of_a_constant_shift_is_zero():
    transistor = phase_step_response(3e6)
    assert model_error_pct(transistor + 7e-12, transistor) == pytest.approx(0, abs=1e-9)


def test_model_error_of_a_faster_loop_is_about_twenty_percent():
    error = model_error_pct(phase_step_response(3.6e6), phase_step_response(3e6))
    print(f"natural frequency 1.2 times as high: {error:.2f} %")
    assert 15 < error < 25


def test_model_error_of_an_inverted_response_is_about_two_hundred_percent():
    transistor = phase_step_response(3e6)
    assert model_error_pct(-transistor, transistor) == pytest.approx(200, rel=1e-9)


def test_model_error_is_scaled_by_the_transistor_response():
    transistor = phase_step_response(3e6)
    assert model_error_pct(2 * transistor, transistor) == pytest.approx(100, rel=1e-9)
    assert model_error_pct(transistor, 2 * transistor) == pytest.approx(50, rel=1e-9)


def test_model_error_compares_only_the_first_cycles():
    transistor = np.concatenate([phase_step_response(3e6), np.full(150, 5e-9)])
    model = np.concatenate([phase_step_response(3e6), np.full(20, -5e-9)])
    assert model_error_pct(model, transistor) == pytest.approx(0, abs=1e-9)


def test_model_error_takes_a_given_final_value():
    transistor = phase_step_response(3e6)
    assert model_error_pct(transistor + 7e-12, transistor, model_final=7e-12, transistor_final=0) == \
        pytest.approx(0, abs=1e-9)
    assert model_error_pct(transistor, transistor, model_final=transistor[-1] + 50e-12) > 10


@pytest.mark.parametrize("model, transistor", [
    (phase_step_response(3e6, cycles=99), phase_step_response(3e6)),
    (phase_step_response(3e6), phase_step_response(3e6, cycles=60)),
    ([], phase_step_response(3e6)), (None, phase_step_response(3e6)),
    (np.where(np.arange(100) == 30, np.nan, phase_step_response(3e6)), phase_step_response(3e6)),
    (phase_step_response(3e6), np.zeros(100)),
    (np.tile(phase_step_response(3e6), (2, 1)), phase_step_response(3e6))])
def test_model_error_bad_input_fails(model, transistor):
    with pytest.raises(LoopMeasureError):
        model_error_pct(model, transistor)


def settling_record(excursion_cycle, cycles=250, final=8e-12):
    """Phase errors that settle to final, with one 30 ps excursion at excursion_cycle."""
    times = np.arange(cycles) * REFERENCE_PERIOD
    errors = final + 400e-12 * np.exp(-times / 100e-9)
    errors[excursion_cycle] += 30e-12
    return times, errors


def test_lock_time_follows_a_late_excursion():
    times, errors = settling_record(200)
    assert lock_time(times, errors, lock_rise_time=0.5e-6) == pytest.approx(times[200])


def test_lock_time_follows_the_flag_when_it_rises_last():
    times, errors = settling_record(100)
    assert lock_time(times, errors, lock_rise_time=0.9e-6) == pytest.approx(0.9e-6)


def test_lock_time_follows_the_settling_without_an_excursion():
    times = np.arange(250) * REFERENCE_PERIOD
    errors = 8e-12 + 400e-12 * np.exp(-times / 100e-9)
    settled = times[np.nonzero(400e-12 * np.exp(-times / 100e-9) > 20e-12)[0][-1]]
    assert lock_time(times, errors, lock_rise_time=0.1e-6) == pytest.approx(settled, rel=1e-3)
    assert lock_time(times, np.full(250, 8e-12), lock_rise_time=0.1e-6) == pytest.approx(0.1e-6)


def test_lock_time_fails_when_the_flag_never_rose():
    times, errors = settling_record(100)
    with pytest.raises(LoopMeasureError):
        lock_time(times, errors, lock_rise_time=None)
    with pytest.raises(LoopMeasureError):
        lock_time(times, errors, lock_rise_time=2e-6)


def test_lock_time_fails_when_the_record_ends_before_settling():
    times, errors = settling_record(245)
    with pytest.raises(LoopMeasureError):
        lock_time(times, errors, lock_rise_time=0.5e-6)
    with pytest.raises(LoopMeasureError):
        lock_time(times[:10], errors[:10], lock_rise_time=0)


@pytest.mark.parametrize("times, errors", [
    (np.arange(100) * REFERENCE_PERIOD, np.zeros(99)), (np.arange(99) * REFERENCE_PERIOD, np.zeros(100)),
    ([], []), (None, np.zeros(100)), (np.arange(100) * REFERENCE_PERIOD, None),
    (np.arange(100) * REFERENCE_PERIOD, np.where(np.arange(100) == 40, np.inf, 0.0)),
    (np.where(np.arange(100) == 40, np.nan, np.arange(100) * REFERENCE_PERIOD), np.zeros(100)),
    (np.arange(100)[::-1] * REFERENCE_PERIOD, np.zeros(100))])
def test_lock_time_bad_input_fails(times, errors):
    with pytest.raises(LoopMeasureError):
        lock_time(times, errors, lock_rise_time=0.1e-6)


def test_largest_difference_is_the_worst_cycle_in_either_order():
    capped = phase_step_response(3e6, cycles=110)
    moved = capped.copy()
    moved[6] += 0.8e-12
    moved[40] -= 1.3e-12
    moved[90] += 0.4e-12
    assert largest_difference(capped, moved) == pytest.approx(1.3e-12, rel=1e-9)
    assert largest_difference(moved, capped) == pytest.approx(1.3e-12, rel=1e-9)


def test_largest_difference_of_a_doubled_response_is_the_step():
    response = phase_step_response(3e6, cycles=110)
    assert largest_difference(2 * response, response) == pytest.approx(400e-12, rel=1e-6)


@pytest.mark.parametrize("first, second", [
    (np.zeros(110), np.zeros(109)), (np.zeros(100), np.zeros(110)),
    (np.zeros(110), np.where(np.arange(110) == 37, np.nan, 0.0)), (np.zeros(110), "garbled"), ([], [])])
def test_largest_difference_of_unequal_or_missing_cycles_fails(first, second):
    with pytest.raises(LoopMeasureError):
        largest_difference(first, second)


def test_edges_inside_their_windows_pass_and_others_are_named():
    windows = [(1.0e-9, 1.5e-9), (3.0e-9, 3.2e-9)]
    assert edges_outside([1.2e-9, 3.1e-9], windows, 50e-12).size == 0
    outside = edges_outside([0.9e-9, 1.2e-9, 1.47e-9, 2.0e-9, 3.02e-9, 3.1e-9, 3.3e-9], windows, 50e-12)
    assert outside == pytest.approx([0.9e-9, 1.47e-9, 2.0e-9, 3.02e-9, 3.3e-9])


@pytest.mark.parametrize("edges, windows, guard", [
    ([1e-9], [], 0.0), ([1e-9], [(2e-9, 1e-9)], 0.0), ([1e-9], [(0, 2e-9), (1e-9, 3e-9)], 0.0),
    ([1e-9], [(0, 2e-9)], -1e-12), ([math.nan], [(0, 2e-9)], 0.0), ([1e-9], [(0, math.inf)], 0.0)])
def test_edges_outside_bad_input_fails(edges, windows, guard):
    with pytest.raises(LoopMeasureError):
        edges_outside(edges, windows, guard)


def supply_record():
    """Three groups' source currents over 10 ns at 0.7 V, negative while delivering, with the window from 2 to 8 ns.

    ring draws 2 mA in the window and 5 mA outside it, pump a 1 mA square wave of half duty, and bias 0.5 mA
    into the supply.
    """
    time = np.linspace(0, 10e-9, 10001)
    inside = (time >= 2e-9) & (time <= 8e-9)
    square = np.where(np.floor(time / 1e-9) % 2 == 0, 1e-3, 0.0)
    waves = {"supply_ring": np.where(inside, -2e-3, -5e-3), "supply_pump": -square,
             "supply_bias": np.full(time.size, 0.5e-3)}
    return time, waves


def test_group_powers_average_each_source_over_the_window():
    time, waves = supply_record()
    powers = group_powers(time, waves, ("ring", "pump", "bias"), 0.7, 2e-9, 8e-9)
    print("group powers (mW): " + ", ".join(f"{group} {power * 1e3:.4f}" for group, power in powers.items()))
    assert list(powers) == ["ring", "pump", "bias"]
    assert powers["ring"] == pytest.approx(1.4e-3, rel=1e-9)
    assert powers["pump"] == pytest.approx(0.35e-3, rel=2e-3)
    assert powers["bias"] == pytest.approx(-0.35e-3, rel=1e-9)


def test_group_powers_take_the_groups_named_and_only_those():
    time, waves = supply_record()
    assert list(group_powers(time, waves, {"bias": (), "ring": ()}, 0.7, 2e-9, 8e-9)) == ["bias", "ring"]


@pytest.mark.parametrize("change", ["missing", "short", "nan", "window", "no groups"])
def test_group_powers_of_a_missing_or_garbled_wave_fail(change):
    time, waves = supply_record()
    groups, start, stop = ("ring", "pump", "bias"), 2e-9, 8e-9
    if change == "missing":
        del waves["supply_pump"]
    elif change == "short":
        waves["supply_pump"] = waves["supply_pump"][:-1]
    elif change == "nan":
        waves["supply_bias"][500] = np.nan
    elif change == "window":
        stop = 12e-9
    else:
        groups = ()
    with pytest.raises(LoopMeasureError):
        group_powers(time, waves, groups, 0.7, start, stop)


def test_power_sum_error_is_signed_and_relative_to_the_total():
    powers = {"ring": 3.0e-3, "bias": 2.0e-3, "pump": 1.0e-3}
    assert power_sum_error(6.0e-3, powers, 5e-3) == pytest.approx(0, abs=1e-12)
    assert power_sum_error(6.0e-3 / 1.004, powers, 5e-3) == pytest.approx(4e-3, rel=1e-6)
    assert power_sum_error(6.0e-3 / 0.996, powers, 5e-3) == pytest.approx(-4e-3, rel=1e-6)


@pytest.mark.parametrize("total, powers", [
    (6.0e-3 / 1.006, {"ring": 3.0e-3, "bias": 2.0e-3, "pump": 1.0e-3}),
    (6.0e-3 / 0.994, {"ring": 3.0e-3, "bias": 2.0e-3, "pump": 1.0e-3}),
    (6.0e-3, {"ring": 3.0e-3, "bias": 2.0e-3}), (12.0e-3, {"ring": 3.0e-3, "bias": 2.0e-3, "pump": 1.0e-3}),
    (6.0e-3, {"ring": 3.0e-3, "bias": 2.0e-3, "pump": -1.0e-3}),
    (6.0e-3, {"ring": 3.0e-3, "bias": math.nan, "pump": 1.0e-3}), (6.0e-3, {"ring": 3.0e-3, "bias": "high"}),
    (6.0e-3, {}), (6.0e-3, None), (math.nan, {"ring": 6.0e-3}), (0.0, {"ring": 0.0})])
def test_power_sum_beyond_tolerance_or_garbled_fails(total, powers):
    with pytest.raises(LoopMeasureError):
        power_sum_error(total, powers, 5e-3)
