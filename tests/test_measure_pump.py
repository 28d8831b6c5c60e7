import numpy as np
import pytest

from bench.common.measure import WaveformError
from bench.pump.measure_pump import (cycle_charges, dead_zone, echoed_values, kinked_zero, overlap, pulse_edges,
                                     settled_errors, time_on, worst_magnitude, zero_crossing)

ICP = 6e-6
PERIOD = 4e-9


def pump_charge(phase, up=ICP, dn=ICP, overlap_s=50e-12, dead=0.0):
    """Net charge of a tri-state pump whose pulses overlap by overlap_s, with an optional flat dead zone of
    half-width dead about the balance point. Positive phase means the feedback lags, so UP is the longer."""
    phase = np.asarray(phase, dtype=float)
    charge = up * (overlap_s + np.maximum(phase, 0)) - dn * (overlap_s + np.maximum(-phase, 0))
    if not dead:
        return charge
    balance = balance_of(up, dn, overlap_s)
    distance = phase - balance
    edge = pump_charge(balance + np.sign(distance) * dead, up, dn, overlap_s)
    return np.where(np.abs(distance) < dead, 0.0, charge - edge)


def balance_of(up, dn, overlap_s):
    offset = (up - dn) * overlap_s
    return -offset / dn if offset > 0 else -offset / up


def pulses(charges, first_edge=1.5e-9, width=40e-12, step=1e-12):
    """Current pulses of the given charges, one a cycle, on a fine time grid."""
    time = np.arange(0, first_edge + len(charges) * PERIOD, step)
    current = np.zeros_like(time)
    for cycle, charge in enumerate(charges):
        start = first_edge + cycle * PERIOD
        current[(time >= start) & (time < start + width)] += charge / width
    return time, current


def test_cycle_charges_recover_each_pulse():
    print("integrating three known pulses")
    time, current = pulses([10e-18, -4e-18, 25e-18])
    assert cycle_charges(time, current, 1.5e-9, PERIOD, 3, 0.5e-9) == pytest.approx([10e-18, -4e-18, 25e-18], rel=0.03)


def test_cycle_charges_count_the_idle_current_outside_the_window():
    print("counting 1 nA over the part of the period left out of a 2 ns window")
    time, current = pulses([10e-18, 10e-18])
    charges = cycle_charges(time, current, 1.5e-9, PERIOD, 2, 0.5e-9, window=2e-9, idle_current=1e-9)
    assert charges == pytest.approx([12e-18, 12e-18], rel=0.03)


def test_cycle_charges_fail_on_a_short_or_garbled_run():
    print("checking that a run too short for its cycles, or with a NaN, fails")
    time, current = pulses([10e-18, 10e-18])
    with pytest.raises(WaveformError):
        cycle_charges(time, current, 1.5e-9, PERIOD, 3, 0.5e-9)
    current[100] = np.nan
    with pytest.raises(WaveformError):
        cycle_charges(time, current, 1.5e-9, PERIOD, 2, 0.5e-9)


def test_linear_pump_has_no_dead_zone_beyond_the_sample_spacing():
    print("dead zone of a linear pump sampled every 0.5 ps")
    phases = np.arange(-2.25e-12, 2.3e-12, 0.5e-12)
    span, balance, _, _ = dead_zone(phases, pump_charge(phases), ICP)
    assert balance == pytest.approx(0, abs=1e-15)
    assert span == pytest.approx(0.25e-12, rel=0.05)


def test_dead_zone_of_known_width_and_side():
    print("a flat dead zone of 1 ps half-width reads 4.3 ps by the half-gain rule, about an offset balance")
    phases = np.arange(-8e-12, 8.01e-12, 0.25e-12)
    charge = pump_charge(phases, up=1.06 * ICP, dn=0.94 * ICP, dead=1e-12)
    span, balance, below, above = dead_zone(phases, charge, ICP)
    assert balance == pytest.approx(balance_of(1.06 * ICP, 0.94 * ICP, 50e-12), abs=0.05e-12)
    assert balance == pytest.approx(-6.38e-12, abs=0.05e-12)
    assert span == pytest.approx(2 * 1e-12 * 0.94 / 0.44, rel=0.1)
    assert below < balance < above


def test_dead_zone_past_the_samples_gives_its_lower_bound():
    print("a dead zone wider than the sweep reads the sweep's extent")
    phases = np.arange(-1e-12, 1.01e-12, 0.5e-12)
    span, _, _, _ = dead_zone(phases, pump_charge(phases, dead=3e-12), ICP)
    assert span >= 2e-12


def test_dead_zone_needs_a_sign_change_and_a_current():
    phases = np.arange(1e-12, 4e-12, 1e-12)
    with pytest.raises(WaveformError):
        dead_zone(phases, pump_charge(phases), ICP)
    with pytest.raises(WaveformError):
        dead_zone(phases - 2e-12, pump_charge(phases - 2e-12), 0.0)


def test_crossing_and_kinked_zero_agree():
    print("the zero of a densely sampled curve matches the kinked zero of the samples at 2 ps either side")
    phases = np.arange(-6e-12, 6.1e-12, 1e-12)
    charge = pump_charge(phases, up=0.95 * ICP)
    kinked = kinked_zero(-2e-12, charge[4], 2e-12, charge[8], 0.95 * ICP, ICP)
    assert zero_crossing(phases, charge) == pytest.approx(kinked, rel=0.01)
    assert kinked == pytest.approx(0.05 * 50e-12 / 0.95, rel=1e-6)


def test_overlap_of_two_known_pulses():
    print("up from 100 to 160 ps and dn from 110 to 160 ps overlap by 50 ps")
    time = np.arange(0, 400e-12, 0.1e-12)
    up = np.where((time > 100e-12) & (time < 160e-12), 0.7, 0.0)
    dn = np.where((time > 110e-12) & (time < 160e-12), 0.7, 0.0)
    assert overlap(time, up, dn, 0.35, 0, 300e-12) == pytest.approx(50e-12, abs=0.3e-12)
    assert overlap(time, dn, up, 0.35, 0, 300e-12) == pytest.approx(50e-12, abs=0.3e-12)
    with pytest.raises(WaveformError):
        overlap(time, up, dn, 0.35, 120e-12, 300e-12)


def test_worst_magnitude_in_both_orders():
    assert worst_magnitude([3e-12, -12e-12, 7e-12]) == (1, -12e-12)
    assert worst_magnitude([7e-12, -12e-12, 3e-12]) == (1, -12e-12)
    assert worst_magnitude([-2e-9, 5e-9]) == (1, 5e-9)
    assert worst_magnitude([5e-9, -2e-9]) == (0, 5e-9)
    with pytest.raises(WaveformError):
        worst_magnitude([])
    with pytest.raises(WaveformError):
        worst_magnitude([1.0, np.nan])


def test_echoed_values_fail_when_missing_or_garbled():
    log = "Note: something\nidle_current low -2.58E-10\nidle_current mid -4.31E-10\nidle_current high -6.27E-10\n"
    assert echoed_values(log, "idle_current", 3) == {"low": -2.58e-10, "mid": -4.31e-10, "high": -6.27e-10}
    with pytest.raises(WaveformError):
        echoed_values(log, "idle_current", 4)
    with pytest.raises(WaveformError):
        echoed_values(log + "idle_current low nan-ish\n", "idle_current", 3)
    with pytest.raises(WaveformError):
        echoed_values(log.replace("-4.31E-10", ""), "idle_current", 3)


def test_kinked_zero_takes_the_current_of_the_longer_pulse():
    print("UP 12 % above DN: the kinked zero lands on the exact balance where a straight secant falls short")
    up, dn = 1.06 * ICP, 0.94 * ICP
    low, high = (pump_charge(phase, up=up, dn=dn, overlap_s=250e-12) for phase in (-2e-12, 2e-12))
    exact = balance_of(up, dn, 250e-12)
    assert exact == pytest.approx(-31.9e-12, rel=0.01)
    assert kinked_zero(-2e-12, low, 2e-12, high, up, dn) == pytest.approx(exact, rel=1e-6)
    straight = -2e-12 - low * 4e-12 / (high - low)
    assert abs(straight - exact) > 1.5e-12


def test_kinked_zero_sign_and_overlap():
    print("swapping UP and DN flips the kinked zero, and doubling the overlap doubles it")
    zeros = {}
    for name, up, dn, overlap_s in (("up", 1.04 * ICP, ICP, 50e-12), ("dn", ICP, 1.04 * ICP, 50e-12),
                                    ("long", 1.04 * ICP, ICP, 100e-12)):
        low, high = (pump_charge(phase, up=up, dn=dn, overlap_s=overlap_s) for phase in (-2e-12, 2e-12))
        zeros[name] = kinked_zero(-2e-12, low, 2e-12, high, up, dn)
    assert zeros["up"] == pytest.approx(-0.04 * 50e-12, rel=1e-6)
    assert zeros["dn"] == pytest.approx(0.04 * 50e-12 / 1.0, rel=1e-6)
    assert zeros["long"] == pytest.approx(2 * zeros["up"], rel=1e-6)


def test_kinked_zero_rejects_bad_inputs():
    with pytest.raises(WaveformError):
        kinked_zero(1e-12, 0.0, 2e-12, 1e-18, ICP, ICP)
    with pytest.raises(WaveformError):
        kinked_zero(-2e-12, 1e-18, 2e-12, -1e-18, ICP, ICP)
    with pytest.raises(WaveformError):
        kinked_zero(-2e-12, -1e-18, 2e-12, 1e-18, 0.0, ICP)
    with pytest.raises(WaveformError):
        kinked_zero(-2e-12, np.nan, 2e-12, 1e-18, ICP, ICP)


def force_steps(targets, changes, tau, start, step=0.5e-9, stop=None):
    """A voltage that starts at start and relaxes with time constant tau toward each target from its change on."""
    stop = stop if stop is not None else changes[-1] + 64e-9
    time = np.arange(0, stop + step / 2, step)
    value = np.full_like(time, start)
    level = start
    for index, (change, target) in enumerate(zip(changes, targets)):
        end = changes[index + 1] if index + 1 < len(changes) else np.inf
        inside = (time >= change) & (time < end)
        level_at_change = level
        value[inside] = target + (level_at_change - target) * np.exp(-(time[inside] - change) / tau)
        level = target + (level_at_change - target) * np.exp(-(min(end, time[-1]) - change) / tau)
    return time, value


def test_settled_errors_of_known_steps():
    print("three steps with a 15 ns time constant, read 50 ns after each")
    changes, targets = [10e-9, 74e-9, 138e-9], [0.20, 0.45, 0.33]
    time, value = force_steps(targets, changes, 15e-9, 0.45)
    errors = settled_errors(time, value, changes, targets, 50e-9)
    decay = np.exp(-50 / 15)
    first = (0.45 - 0.20) * decay
    second = (0.20 + first * np.exp(-14 / 15) - 0.45) * decay
    assert errors[0] == pytest.approx(first, rel=0.01)
    assert errors[1] == pytest.approx(second, rel=0.01)
    assert errors[0] > 0 > errors[1]
    slower = settled_errors(*force_steps(targets, changes, 30e-9, 0.45), changes, targets, 50e-9)
    assert abs(slower[0]) > 5 * abs(errors[0])


def test_settled_errors_fail_on_a_short_or_garbled_run():
    print("checking that a wait past the run, a NaN or a missing target fails")
    changes, targets = [10e-9, 74e-9], [0.20, 0.45]
    time, value = force_steps(targets, changes, 15e-9, 0.45)
    with pytest.raises(WaveformError):
        settled_errors(time, value, changes, targets, 70e-9)
    with pytest.raises(WaveformError):
        settled_errors(time, value, changes, targets[:1], 50e-9)
    value[10] = np.nan
    with pytest.raises(WaveformError):
        settled_errors(time, value, changes, targets, 50e-9)


def trapezoid(time, leading, trailing, edge, level):
    """A pulse of level that ramps up over edge from leading and down over edge from trailing."""
    rise = np.clip((time - leading) / edge, 0, 1)
    fall = np.clip((time - trailing) / edge, 0, 1)
    return level * (rise - fall)


def test_pulse_edges_of_a_known_pulse_either_polarity():
    print("a 0.7 V pulse 60 ps wide at half swing, read high and then inverted and read low")
    time = np.arange(0, 400e-12, 0.7e-12)
    wave = trapezoid(time, 100e-12, 160e-12, 20e-12, 0.7)
    leading, trailing = pulse_edges(time, wave, 0.35, 0, 350e-12)
    assert (leading, trailing) == pytest.approx((110e-12, 170e-12), abs=0.05e-12)
    leading, trailing = pulse_edges(time, 0.7 - wave, 0.35, 0, 350e-12, active_low=True)
    assert trailing - leading == pytest.approx(60e-12, abs=0.05e-12)
    wide = trapezoid(time, 100e-12, 220e-12, 20e-12, 0.7)
    assert np.diff(pulse_edges(time, wide, 0.35, 0, 350e-12))[0] == pytest.approx(120e-12, abs=0.05e-12)


def test_pulse_edges_fail_on_swapped_polarity_cut_or_double_pulses():
    print("an active-low pulse read as active high, a window that cuts the pulse and two pulses must fail")
    time = np.arange(0, 400e-12, 0.7e-12)
    wave = trapezoid(time, 100e-12, 160e-12, 20e-12, 0.7)
    with pytest.raises(WaveformError, match="active at an end"):
        pulse_edges(time, 0.7 - wave, 0.35, 0, 350e-12)
    with pytest.raises(WaveformError, match="active at an end"):
        pulse_edges(time, wave, 0.35, 120e-12, 350e-12)
    double = wave + trapezoid(time, 250e-12, 300e-12, 20e-12, 0.7)
    with pytest.raises(WaveformError, match="4 times"):
        pulse_edges(time, double, 0.35, 0, 390e-12)
    with pytest.raises(WaveformError, match="0 times"):
        pulse_edges(time, np.zeros_like(time), 0.35, 0, 350e-12)


def test_pulse_edges_fail_on_a_missing_or_garbled_wave():
    print("an empty wave, a NaN, unequal arrays and a window past the run must fail")
    time = np.arange(0, 400e-12, 0.7e-12)
    wave = trapezoid(time, 100e-12, 160e-12, 20e-12, 0.7)
    with pytest.raises(WaveformError):
        pulse_edges([], [], 0.35, 0, 350e-12)
    garbled = wave.copy()
    garbled[200] = np.nan
    with pytest.raises(WaveformError):
        pulse_edges(time, garbled, 0.35, 0, 350e-12)
    with pytest.raises(WaveformError):
        pulse_edges(time, wave[:-1], 0.35, 0, 350e-12)
    with pytest.raises(WaveformError, match="outside the run"):
        pulse_edges(time, wave, 0.35, 0, 500e-12)


def branch_current(time, settled, leading, trailing, overshoot=1.0, decay=10e-12):
    """A branch current that jumps to (1 + overshoot) times settled at leading, decays towards settled and stops
    at trailing."""
    on = (time >= leading) & (time < trailing)
    return np.where(on, settled * (1 + overshoot * np.exp(-(time - leading) / decay)), 0.0)


def test_time_on_of_a_decaying_overshoot():
    print("an overshoot of 1 decaying over 10 ps enters the 5 % band 30 ps into a 100 ps pulse")
    time = np.arange(0, 400e-12, 0.5e-12)
    for settled in (6e-6, -6e-6):
        current = branch_current(time, settled, 100e-12, 200e-12)
        expected = 100e-12 - 10e-12 * np.log(1 / 0.05)
        assert time_on(time, current, settled, 0, 350e-12, 0.05) == pytest.approx(expected, abs=0.6e-12)
    short = branch_current(time, 6e-6, 100e-12, 125e-12)
    assert time_on(time, short, 6e-6, 0, 350e-12, 0.05) == 0
    halved = branch_current(time, 3e-6, 100e-12, 200e-12, overshoot=0)
    assert time_on(time, halved, 6e-6, 0, 350e-12, 0.05) == 0
    passing = branch_current(time, 3e-6, 100e-12, 200e-12)
    assert time_on(time, passing, 6e-6, 0, 350e-12, 0.05) < 2e-12


def test_time_on_reads_a_swapped_sign_as_off_and_fails_on_garbage():
    print("a branch current of the wrong sign is never on, and a NaN, a zero rest current or a bad band fail")
    time = np.arange(0, 400e-12, 0.5e-12)
    current = branch_current(time, 6e-6, 100e-12, 200e-12)
    assert time_on(time, -current, 6e-6, 0, 350e-12, 0.05) == 0
    for settled, tolerance in ((0.0, 0.05), (np.nan, 0.05), (6e-6, 0.0), (6e-6, 1.5)):
        with pytest.raises(WaveformError):
            time_on(time, current, settled, 0, 350e-12, tolerance)
    current[300] = np.nan
    with pytest.raises(WaveformError):
        time_on(time, current, 6e-6, 0, 350e-12, 0.05)
