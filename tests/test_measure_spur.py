import math

import numpy as np
import pytest

from bench.common.measure import WaveformError
from bench.model.measure_spur import highest_spur, reference_spur, ripple_amplitudes, spur_level

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
KVCO = 2.4e9
RIPPLE = 0.5e-3
LEVEL = 0.42
START = 3.3e-9
PERIODS = 20


def uneven_grid(stop, mean_step=50e-12, begin=0.0, seed=5):
    """Time points with steps from a fifth to nearly twice the mean, as a transient writes them."""
    steps = mean_step * np.random.default_rng(seed).uniform(0.2, 1.8, int(2 * (stop - begin) / mean_step))
    time = begin + np.concatenate([[0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def ripple(time, harmonic=1, phase=0.0, amplitude=RIPPLE):
    return LEVEL + amplitude * np.cos(2 * math.pi * harmonic * REFERENCE_HZ * time + phase)


def test_ripple_at_the_reference_gives_its_amplitude_and_spur():
    time = uneven_grid(START + (PERIODS + 2) * PERIOD)
    spur = reference_spur(time, ripple(time), REFERENCE_HZ, START, PERIODS, KVCO)
    expected = 20 * math.log10(KVCO * RIPPLE / (2 * REFERENCE_HZ))
    print(f"amplitudes {spur.amplitudes_v * 1e3} mV, spur {spur.level_dbc:.3f} dBc, expected {expected:.3f} dBc")
    assert spur.amplitudes_v[0] == pytest.approx(RIPPLE, rel=0.01)
    assert np.all(spur.amplitudes_v[1:] < 0.01 * RIPPLE)
    assert spur.harmonic == 1
    assert spur.level_dbc == pytest.approx(expected, abs=0.09)
    assert spur_level([RIPPLE], KVCO, REFERENCE_HZ) == (pytest.approx(expected, abs=1e-12), 1)


def test_ripple_at_twice_the_reference_lands_in_the_second_harmonic():
    time = uneven_grid(START + (PERIODS + 2) * PERIOD)
    spur = reference_spur(time, ripple(time, harmonic=2), REFERENCE_HZ, START, PERIODS, KVCO)
    print(f"amplitudes {spur.amplitudes_v * 1e3} mV, spur {spur.level_dbc:.3f} dBc at harmonic {spur.harmonic}")
    assert spur.amplitudes_v[1] == pytest.approx(RIPPLE, rel=0.01)
    assert spur.amplitudes_v[0] < 0.01 * RIPPLE and spur.amplitudes_v[2] < 0.01 * RIPPLE
    assert spur.harmonic == 2
    assert spur.level_dbc == pytest.approx(20 * math.log10(KVCO * RIPPLE / (2 * 2 * REFERENCE_HZ)), abs=0.09)


def test_phase_of_the_ripple_does_not_change_its_amplitude():
    time = uneven_grid(START + (PERIODS + 2) * PERIOD, seed=11)
    for phase in (0.0, 0.7, math.pi / 2, 2.9):
        amplitudes = ripple_amplitudes(time, ripple(time, phase=phase), REFERENCE_HZ, START, PERIODS)
        print(f"phase {phase:.2f} rad: {amplitudes[0] * 1e3:.5f} mV")
        assert amplitudes[0] == pytest.approx(RIPPLE, rel=0.01)


def test_worst_spur_is_picked_in_either_order():
    # 1.5 mV at 2 f_ref is the smaller index, 3 mV the larger
    assert spur_level([1e-3, 1.5e-3], KVCO, REFERENCE_HZ)[1] == 1
    assert spur_level([1e-3, 3e-3], KVCO, REFERENCE_HZ)[1] == 2
    assert spur_level([1.5e-3, 1e-3, 0.0], KVCO, REFERENCE_HZ)[1] == 1
    assert spur_level([0.0, 1e-3, 3.3e-3], KVCO, REFERENCE_HZ) == \
        (pytest.approx(20 * math.log10(KVCO * 3.3e-3 / (2 * 3 * REFERENCE_HZ))), 3)


def test_flat_control_voltage_has_no_spur():
    time = uneven_grid(START + (PERIODS + 2) * PERIOD)
    spur = reference_spur(time, np.full_like(time, LEVEL), REFERENCE_HZ, START, PERIODS, KVCO)
    assert np.all(spur.amplitudes_v < 1e-12)
    assert spur_level([0.0, 0.0], KVCO, REFERENCE_HZ) == (-math.inf, 1)


def test_window_outside_the_run_fails():
    short = uneven_grid(START + PERIODS * PERIOD - 1e-9)
    with pytest.raises(WaveformError):
        ripple_amplitudes(short, ripple(short), REFERENCE_HZ, START, PERIODS)
    late = uneven_grid(START + (PERIODS + 2) * PERIOD, begin=START + 1e-9)
    with pytest.raises(WaveformError):
        ripple_amplitudes(late, ripple(late), REFERENCE_HZ, START, PERIODS)


def test_bad_waveform_fails():
    time = uneven_grid(START + (PERIODS + 2) * PERIOD)
    vctrl = ripple(time)
    broken = [(np.where(np.arange(time.size) == 300, np.nan, time), vctrl),
              (time, np.where(np.arange(time.size) == 300, np.inf, vctrl)),
              (np.concatenate([time[:300], time[301:302], time[300:301], time[302:]]), vctrl),
              (time[::-1], vctrl), (time, vctrl[:-1]), (time[:1], vctrl[:1])]
    for bad_time, bad_vctrl in broken:
        with pytest.raises(WaveformError):
            ripple_amplitudes(bad_time, bad_vctrl, REFERENCE_HZ, START, PERIODS)


@pytest.mark.parametrize("reference_hz, periods, kvco", [
    (0.0, PERIODS, KVCO), (-REFERENCE_HZ, PERIODS, KVCO), (math.nan, PERIODS, KVCO),
    (REFERENCE_HZ, 0, KVCO), (REFERENCE_HZ, 2.5, KVCO), (REFERENCE_HZ, PERIODS, 0.0), (REFERENCE_HZ, PERIODS, -KVCO)])
def test_bad_gain_frequency_or_periods_fail(reference_hz, periods, kvco):
    time = uneven_grid(START + (PERIODS + 2) * PERIOD)
    with pytest.raises(WaveformError):
        reference_spur(time, ripple(time), reference_hz, START, periods, kvco)


def test_drift_is_taken_off_only_when_asked():
    time = uneven_grid(START + (PERIODS + 2) * PERIOD)
    ramp = 2e-3 * (time - START) / (PERIODS * PERIOD)
    kept = ripple_amplitudes(time, ripple(time) + ramp, REFERENCE_HZ, START, PERIODS)
    taken = ripple_amplitudes(time, ripple(time) + ramp, REFERENCE_HZ, START, PERIODS, drift=True)
    print(f"with a 2 mV ramp: {kept[0] * 1e3:.4f} mV kept, {taken[0] * 1e3:.4f} mV taken off")
    assert taken[0] == pytest.approx(RIPPLE, rel=0.01)
    assert np.all(taken[1:] < 0.01 * RIPPLE)
    assert abs(kept[0] - RIPPLE) > 0.02 * RIPPLE
    flat = ripple_amplitudes(time, ripple(time), REFERENCE_HZ, START, PERIODS, drift=True)
    assert flat[0] == pytest.approx(RIPPLE, rel=0.01)
    with pytest.raises(WaveformError):
        ripple_amplitudes(time, ripple(time), REFERENCE_HZ, START, 1, drift=True)


def test_highest_spur_is_picked_in_either_order():
    assert highest_spur({12: -90.5, 18: -86.1}) == (18, -86.1)
    assert highest_spur({12: -86.1, 18: -90.5}) == (12, -86.1)
    assert highest_spur({12: -math.inf, 14: -95.0}) == (14, -95.0)
    for levels in ({}, {12: math.nan}, {12: math.inf, 14: -90.0}):
        with pytest.raises(WaveformError):
            highest_spur(levels)
