import math

import numpy as np
import pytest

from bench.common.measure import WaveformError
from bench.duty.measure_duty import duty_from_file, duty_pct, seed_spread
from bench.loop.measure_loop import LoopMeasureError

VDD = 0.7


def clock(period, high_fraction, rise, fall, cycles, shape="linear", mean_step=None, seed=3):
    """A clock on an uneven grid, with cycles + 1 rising crossings of VDD / 2 at whole periods from zero.

    Each edge spans rise or fall from rail to rail and is centred on its crossing, so the high time at VDD / 2
    is high_fraction * period whatever the edges.
    """
    mean_step = mean_step or min(rise, fall) / 10
    count = int(2 * (cycles + 1) * period / mean_step)
    steps = mean_step * np.random.default_rng(seed).uniform(0.2, 1.8, count)
    time = -0.5 * period + np.concatenate([[0], np.cumsum(steps)])
    time = time[time < (cycles + 0.5) * period]

    # phase from just before the rising edge
    phase = np.mod(time + rise / 2, period) - rise / 2
    fall_at = high_fraction * period
    ramp = (lambda x: x) if shape == "linear" else (lambda x: 0.5 - 0.5 * np.cos(math.pi * x))
    rising = ramp(np.clip(phase / rise + 0.5, 0, 1))
    falling = 1 - ramp(np.clip((phase - fall_at) / fall + 0.5, 0, 1))
    level = np.select([phase < rise / 2, phase < fall_at - fall / 2, phase < fall_at + fall / 2],
                      [rising, 1.0, falling], 0.0)
    return time, VDD * level


def test_trapezoid_at_forty_percent():
    time, value = clock(1e-9, 0.40, 30e-12, 30e-12, 12)
    duty = duty_pct(time, value, VDD / 2)
    print(f"trapezoid at 40 %: {duty:.4f} %")
    assert duty == pytest.approx(40, rel=1e-3)


def test_inverse_trapezoid_at_sixty_percent():
    time, value = clock(1e-9, 0.40, 30e-12, 30e-12, 12)
    duty = duty_pct(time, VDD - value, VDD / 2)
    print(f"inverse trapezoid: {duty:.4f} %")
    assert duty == pytest.approx(60, rel=1e-3)


def test_four_gigahertz_with_slow_unequal_edges():
    for shape in ("linear", "cosine"):
        time, value = clock(250e-12, 0.47, 90e-12, 55e-12, 40, shape=shape, mean_step=2e-12)
        duty = duty_pct(time, value, VDD / 2)
        print(f"4 GHz, {shape} edges of 90 and 55 ps: {duty:.4f} %")
        assert duty == pytest.approx(47, rel=1e-3)


def test_duty_from_a_wrdata_file(tmp_path):
    time, value = clock(1e-9, 0.40, 30e-12, 30e-12, 12)
    path = tmp_path / "duty.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert duty_from_file(path, "out", VDD / 2) == pytest.approx(40, rel=1e-3)


def test_least_margin_seed_in_either_order():
    # 47.5 % lies 0.5 % outside, 52.3 % only 0.3 %
    assert seed_spread({1: 47.5, 2: 52.3})[:2] == (1, 47.5)
    assert seed_spread({1: 52.3, 2: 47.5})[:2] == (2, 47.5)
    assert seed_spread({1: 47.8, 2: 52.3})[:2] == (2, 52.3)
    assert seed_spread({1: 52.3, 2: 47.8})[:2] == (1, 52.3)
    assert seed_spread({1: 49.5, 2: 50.1, 3: 51.2})[:2] == (3, 51.2)


def test_every_seed_is_logged():
    duties = {seed: 50 + 0.1 * (seed - 10) for seed in range(20)}
    spread = seed_spread(duties)
    print("\n".join(spread.log))
    assert spread.seed == 0 and spread.duty_pct == pytest.approx(49.0)
    assert len(spread.log) == 20
    assert all(line.startswith(f"seed {seed}: ") for seed, line in zip(range(20), spread.log))


@pytest.mark.parametrize("duties", [{}, None, [49.0, 51.0], {1: math.nan}, {1: "high"}])
def test_bad_seed_figures_fail(duties):
    with pytest.raises(LoopMeasureError):
        seed_spread(duties)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        duty_from_file(tmp_path / "absent.txt", "out", VDD / 2)
    path = tmp_path / "duty.txt"
    path.write_text("0 0\n1e-12 nan\n2e-12 0.7\n")
    with pytest.raises(WaveformError):
        duty_from_file(path, "out", VDD / 2)


def test_too_few_edges_fail():
    time, value = clock(1e-9, 0.40, 30e-12, 30e-12, 2)
    with pytest.raises(WaveformError):
        duty_pct(time, value, VDD / 2, skip=2)
    with pytest.raises(WaveformError):
        duty_pct(time, np.full_like(time, VDD), VDD / 2)


def test_glitch_in_a_period_fails():
    time, value = clock(1e-9, 0.40, 30e-12, 30e-12, 12)
    glitch = (time > 5.2e-9) & (time < 5.25e-9)
    with pytest.raises(WaveformError):
        duty_pct(time, np.where(glitch, 0.0, value), VDD / 2)


def test_runt_down_to_the_threshold_fails():
    value = np.array([0, VDD, VDD, VDD, 0, 0] * 3 + [0, VDD])
    time = np.arange(value.size) * 0.1e-9
    assert duty_pct(time, value, VDD / 2, skip=0) == pytest.approx(50)
    value[8] = VDD / 2
    with pytest.raises(WaveformError):
        duty_pct(time, value, VDD / 2, skip=0)


def test_bad_arrays_fail():
    time, value = clock(1e-9, 0.40, 30e-12, 30e-12, 12)
    marked = np.arange(time.size) == 500
    for bad_time, bad_value in [(np.where(marked, np.nan, time), value), (time, np.where(marked, np.inf, value)),
                                (time[::-1], value), (time, value[:-1])]:
        with pytest.raises(WaveformError):
            duty_pct(bad_time, bad_value, VDD / 2)
    for threshold, skip in [(math.nan, 2), (VDD / 2, -1), (VDD / 2, 1.5)]:
        with pytest.raises(WaveformError):
            duty_pct(time, value, threshold, skip)
