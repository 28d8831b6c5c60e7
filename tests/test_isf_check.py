import math

import numpy as np
import pytest

from bench.common import measure
from bench.noise.isf_check import bspline_covariance, crossing_walk, predicted_diffusion, structure_slope

PERIOD = 250e-12


def test_interpolated_noise_covariance_holds_the_white_density():
    interval = 2.5e-12
    lag = np.linspace(-3 * interval, 3 * interval, 6001)
    area = np.trapezoid(bspline_covariance(lag, interval), lag)
    assert area == pytest.approx(interval, rel=1e-6)
    assert bspline_covariance(0.0, interval) == pytest.approx(2 / 3)
    assert bspline_covariance(2.5 * interval, interval) == 0


def test_flat_isf_diffuses_at_the_white_limit():
    exact, white = predicted_diffusion(np.arange(8) / 8, np.full(8, 3e13), PERIOD, 1e-6, 2.5e-12)
    assert white == pytest.approx(1e-12 * 2.5e-12 * 9e26, rel=1e-12)
    assert exact == pytest.approx(white, rel=1e-3)


def test_sharp_isf_diffuses_less_than_the_white_limit():
    sensitivity = np.where(np.arange(64) == 10, 1e14, 0.0)
    exact, white = predicted_diffusion(np.arange(64) / 64, sensitivity, PERIOD, 1e-6, 5e-12)
    assert exact < white


@pytest.mark.parametrize("step", [10e-15, 40e-15])
def test_walk_slope_gives_the_variance_a_period(step):
    walk = np.cumsum(np.random.default_rng(3).normal(0, step, 4000))
    walk += np.random.default_rng(4).normal(0, 0.5 * step, walk.size)
    slope = structure_slope(walk)
    print(f"{step * 1e15:.0f} fs a period: slope {math.sqrt(slope) * 1e15:.2f} fs")
    assert slope == pytest.approx(step ** 2, rel=0.15)


@pytest.mark.parametrize("walk", [np.zeros(10), np.full(100, math.nan), np.zeros((50, 2))])
def test_short_or_garbled_walk_fails(walk):
    with pytest.raises(measure.WaveformError):
        structure_slope(walk)


def test_walk_is_noisy_minus_clean_after_the_start():
    clean = 1e-9 + PERIOD * np.arange(20)
    noisy = clean.copy()
    noisy[10:] += 1e-15 * np.arange(10)
    walk = crossing_walk(clean, noisy, clean[10] - 1e-12)
    assert walk == pytest.approx(1e-15 * np.arange(10), abs=1e-21)


@pytest.mark.parametrize("case", ["before", "lost", "empty"])
def test_mismatched_runs_fail(case):
    clean = 1e-9 + PERIOD * np.arange(20)
    noisy = clean.copy()
    if case == "before":
        noisy[2] += 1e-13
    elif case == "lost":
        noisy = np.delete(noisy, 15)
    else:
        noisy = noisy[:5]
    with pytest.raises(measure.WaveformError):
        crossing_walk(clean, noisy, clean[10] - 1e-12)
