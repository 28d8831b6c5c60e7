"""Duty cycle measurements"""

import math
from typing import NamedTuple

import numpy as np

from bench.common.measure import WaveformError, checked_waveform, falling_edges, load_columns, rising_edges
from bench.loop.measure_loop import least_margin

DUTY_LIMITS = (48.0, 52.0)

# Refuse a period more than a fifth off the median. A glitch or a runt pulse splits a period in two, and
# each half still holds one falling edge.
PERIOD_SPREAD = 0.2


class SeedSpread(NamedTuple):
    seed: object
    duty_pct: float
    log: list


def duty_pct(time, value, threshold, skip=2):
    """High time over period at threshold, in percent, over the whole periods after the first skip rising edges.

    A period runs from one rising crossing to the next and is high up to the falling crossing between them.
    """
    time, value = checked_waveform(time, value, "clock")
    if not math.isfinite(threshold):
        raise WaveformError(f"threshold {threshold!r} is not finite")
    if int(skip) != skip or skip < 0:
        raise WaveformError(f"skip = {skip!r} must be a whole number of edges")

    # whole periods after the skipped edges
    rising = rising_edges(time, value, threshold)[int(skip):]
    if rising.size < 2:
        raise WaveformError(f"only {rising.size} rising edges after the first {skip}, no period to measure")
    falling = falling_edges(time, value, threshold)

    # steady periods
    periods = np.diff(rising)
    median = np.median(periods)
    if np.any(np.abs(periods - median) > PERIOD_SPREAD * median):
        cycle = int(np.argmax(np.abs(periods - median)))
        raise WaveformError(f"the period from {rising[cycle]:g} s lasts {periods[cycle]:g} s "
                            f"against a median of {median:g} s")

    # exactly one fall in every period
    first = np.searchsorted(falling, rising[:-1])
    counts = np.searchsorted(falling, rising[1:]) - first
    if np.any(counts != 1):
        cycle = int(np.nonzero(counts != 1)[0][0])
        raise WaveformError(f"the period from {rising[cycle]:g} s holds {counts[cycle]} falling edges, not one")

    high = falling[first] - rising[:-1]
    return float(100 * np.sum(high) / (rising[-1] - rising[0]))


def duty_from_file(path, name, threshold, skip=2):
    """Duty cycle of one clock in an ngspice wrdata file."""
    time, columns = load_columns(path, [name])
    return duty_pct(time, columns[name], threshold, skip)


def seed_spread(duty_by_seed, limits=DUTY_LIMITS):
    """The seed whose duty cycle has the least margin to either limit, with a log line for every seed."""
    seed, worst = least_margin(duty_by_seed, *limits)
    log = [f"seed {key}: duty {float(value):.3f} %" for key, value in duty_by_seed.items()]
    return SeedSpread(seed, worst, log)
