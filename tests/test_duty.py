import math

import numpy as np
import pytest

from bench.common.measure import WaveformError
from bench.common.spice_run import SimulationError
from bench.duty.duty import harmonic_series, probe_figures, ring_period, settled_duty

PERIOD = 250e-12
VDD = 0.7


def uneven_time(stop, mean_step, seed=5):
    steps = mean_step * np.random.default_rng(seed).uniform(0.3, 1.7, int(2 * stop / mean_step))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time < stop]


def ring_nodes(time, amplitude=lambda time: 0.16, period=PERIOD):
    """Ring-like nodes about 0.52 V with a third harmonic, clkp - clkn rising through zero at whole periods."""
    phase = 2 * np.pi * time / period
    swing = amplitude(time) * (np.sin(phase) + 0.1 * np.sin(3 * phase))
    return 0.52 + swing, 0.52 - swing


def clock(time, period, high):
    """A clock with 10 ps linear edges centred on its VDD / 2 crossings, high for high(start of the period) of each."""
    start = np.floor(time / period) * period
    phase = time - start
    edge = 10e-12
    rise = np.clip((phase + edge / 2) / edge, 0, 1)
    fall = np.clip((high(start) * period - phase + edge / 2) / edge, 0, 1)
    after = np.clip((phase - period + edge / 2) / edge, 0, 1)
    return VDD * np.maximum(np.minimum(rise, fall), after)


def test_ring_period_known_answer():
    time = uneven_time(7 * PERIOD, 1.25e-12)
    clkp, clkn = ring_nodes(time)
    period, p, n = ring_period(time, clkp, clkn, samples=200)
    print(f"ring period {period * 1e12:.4f} ps, first sample {p[0] - n[0]:+.2e} V")
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert p.size == n.size == 200
    assert abs(p[0] - n[0]) < 1e-3
    assert p[1] - n[1] > 0 and p[100] - n[100] < p[50] - n[50]
    assert np.max(np.abs(p - (0.52 + 0.16 * (np.sin(2 * np.pi * np.arange(200) / 200)
                                              + 0.1 * np.sin(6 * np.pi * np.arange(200) / 200))))) < 1e-3


def test_unsettled_ring_fails():
    time = uneven_time(7 * PERIOD, 1.25e-12)
    with pytest.raises(WaveformError, match="moves"):
        ring_period(time, *ring_nodes(time, amplitude=lambda time: 0.16 * (1 + time / (20 * PERIOD))))
    chirped = time + 0.002 * time ** 2 / PERIOD
    with pytest.raises(WaveformError, match="periods last"):
        ring_period(time, *ring_nodes(chirped))


def test_short_or_garbled_ring_fails():
    time = uneven_time(1.5 * PERIOD, 1.25e-12)
    with pytest.raises(WaveformError):
        ring_period(time, *ring_nodes(time))
    time = uneven_time(7 * PERIOD, 1.25e-12)
    clkp, clkn = ring_nodes(time)
    with pytest.raises(WaveformError):
        ring_period(time, np.where(np.arange(time.size) == 300, np.nan, clkp), clkn)
    with pytest.raises(WaveformError):
        ring_period(time, clkp, clkn[:-1])
    with pytest.raises(WaveformError):
        ring_period(time, np.full_like(clkp, 0.52), np.full_like(clkn, 0.52))


def evaluate(expression, time):
    return eval(expression, {"cos": np.cos, "min": np.minimum}, {"time": time})


def test_series_repeats_the_period():
    samples = 200
    phase = 2 * np.pi * np.arange(samples) / samples
    wave = 0.5 + 0.16 * np.cos(phase - 1.2) + 0.02 * np.cos(3 * phase + 0.7) - 0.004 * np.sin(5 * phase)
    expression = harmonic_series(wave, PERIOD)
    time = np.arange(3 * samples) * PERIOD / samples
    again = evaluate(expression, time)
    print(f"series misses by {np.max(np.abs(again - np.tile(wave, 3))) * 1e6:.3f} uV over three periods")
    assert np.max(np.abs(again - np.tile(wave, 3))) < 1e-6


def test_series_ramps_in_from_the_mean():
    samples = 200
    phase = 2 * np.pi * np.arange(samples) / samples
    wave = 0.5 + 0.16 * np.sin(phase) + 0.01 * np.sin(2 * phase)
    expression = harmonic_series(wave, PERIOD, ramp=PERIOD)
    assert evaluate(expression, np.array([0.0]))[0] == pytest.approx(0.5, abs=1e-6)
    half = evaluate(expression, np.array([PERIOD / 4]))[0]
    assert half == pytest.approx(0.5 + 0.25 * 0.16, abs=1e-6)
    time = PERIOD + np.arange(samples) * PERIOD / samples
    assert np.max(np.abs(evaluate(expression, time) - wave)) < 1e-6


def test_series_that_misses_the_period_fails():
    phase = 2 * np.pi * np.arange(200) / 200
    harmonic_series(0.5 + 0.16 * np.sin(phase) + 0.0003 * np.sin(17 * phase), PERIOD)
    with pytest.raises(WaveformError, match="harmonics miss"):
        harmonic_series(0.5 + 0.16 * np.sin(phase) + 0.001 * np.sin(17 * phase), PERIOD)
    square = np.where(np.arange(200) < 100, 0.7, 0.3)
    with pytest.raises(WaveformError, match="harmonics miss"):
        harmonic_series(square, PERIOD)
    with pytest.raises(WaveformError):
        harmonic_series(np.linspace(0, 1, 20), PERIOD)
    with pytest.raises(WaveformError):
        harmonic_series(np.where(np.arange(200) == 3, np.inf, 0.5), PERIOD)
    with pytest.raises(WaveformError):
        harmonic_series(np.full(200, 0.5), -PERIOD)


def test_settled_duty_counts_after_the_start():
    time = uneven_time(30 * PERIOD, 1e-12)
    value = clock(time, PERIOD, lambda start: np.where(start < 10 * PERIOD, 0.40, 0.47))
    whole, first, second = settled_duty(time, value, VDD / 2, 12 * PERIOD, 10)
    print(f"settled duty {whole:.4f} %, halves {first:.4f} and {second:.4f} %")
    assert whole == pytest.approx(47, abs=1e-3)
    assert first == pytest.approx(47, abs=1e-3) and second == pytest.approx(47, abs=1e-3)
    assert settled_duty(time, value, VDD / 2, 0.5 * PERIOD, 10)[0] < 45


def test_settled_duty_halves_show_a_drift():
    time = uneven_time(30 * PERIOD, 1e-12)
    rising = clock(time, PERIOD, lambda start: 0.46 + 0.002 * np.round(start / PERIOD))
    whole, first, second = settled_duty(time, rising, VDD / 2, 10.5 * PERIOD, 10)
    assert first == pytest.approx(100 * (0.46 + 0.002 * 13), abs=1e-3)
    assert second == pytest.approx(100 * (0.46 + 0.002 * 18), abs=1e-3)
    assert whole == pytest.approx(0.5 * (first + second), abs=1e-3)
    falling = clock(time, PERIOD, lambda start: 0.54 - 0.002 * np.round(start / PERIOD))
    _, first, second = settled_duty(time, falling, VDD / 2, 10.5 * PERIOD, 10)
    assert first - second == pytest.approx(1.0, abs=1e-3)


def test_settled_duty_without_enough_periods_fails():
    time = uneven_time(30 * PERIOD, 1e-12)
    value = clock(time, PERIOD, lambda start: np.full_like(start, 0.5))
    with pytest.raises(WaveformError):
        settled_duty(time, value, VDD / 2, 22 * PERIOD, 10)
    for periods in (1, 2.5):
        with pytest.raises(WaveformError):
            settled_duty(time, value, VDD / 2, 0, periods)
    with pytest.raises(WaveformError):
        settled_duty(time[::-1], value, VDD / 2, 0, 10)


LOG = """tail_mean           =  3.135138e-01 from=  5.000000e-10 to=  1.750000e-09
ring_bias 0.313514 0.359524 0.524397
transfer_function = 2.802506e+03
output_impedance_at_v(probe_outp) = 2.802506e+03
"""


def test_probe_figures_from_the_log():
    figures = probe_figures(LOG)
    assert figures == {"vtail_v": 0.313514, "vbp_v": 0.359524, "level_v": 0.524397, "rsource_ohm": 2802.506}


@pytest.mark.parametrize("log", [
    "",
    LOG.replace("ring_bias", "ring bias"),
    LOG.replace("output_impedance_at_v(probe_outp) = 2.802506e+03\n", ""),
    LOG + LOG,
    LOG.replace("0.359524", "nan"),
    LOG.replace("0.313514", "0.31x"),
    LOG.replace("2.802506e+03\n", "-2.802506e+03\n"),
])
def test_missing_or_garbled_probe_lines_fail(log):
    with pytest.raises(SimulationError):
        probe_figures(log)
    assert math.isfinite(probe_figures(LOG)["rsource_ohm"])
