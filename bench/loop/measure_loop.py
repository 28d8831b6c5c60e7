"""Loop measurements"""

import math
from collections.abc import Mapping

import numpy as np

from bench.common import measure

FINAL_COUNT = 10


class LoopMeasureError(ValueError):
    pass


def finite_number(name, value):
    return measure.finite_number(name, value, LoopMeasureError)


def finite_sequence(name, values, minimum, keep=None):
    """The first keep values (all by default) as floats. A short, nested or non-finite sequence fails."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LoopMeasureError(f"{name} is not a sequence of numbers") from None
    if array.ndim != 1 or array.size < minimum:
        raise LoopMeasureError(f"{name} holds {array.size} values in {array.ndim} dimensions, {minimum} are needed")
    array = array[:keep]
    if not np.all(np.isfinite(array)):
        raise LoopMeasureError(f"{name} holds values that are not finite")
    return array


def least_margin(values, low, high=None):
    """Of figures keyed by N, the one nearest to or furthest beyond a limit, as (key, value).

    The margin is the distance to the nearer limit, negative outside. A limit of None is absent.
    """
    if not isinstance(values, Mapping) or not values:
        raise LoopMeasureError("no figures to choose from")
    if low is None and high is None:
        raise LoopMeasureError("at least one limit is needed")
    low = None if low is None else finite_number("low limit", low)
    high = None if high is None else finite_number("high limit", high)
    if low is not None and high is not None and low >= high:
        raise LoopMeasureError(f"low limit {low} is not below high limit {high}")
    figures = {key: finite_number(f"figure {key}", value) for key, value in values.items()}

    def margin(value):
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    key = min(figures, key=lambda key: margin(figures[key]))
    return key, figures[key]


def model_error_pct(model_errors, transistor_errors, cycles=100, model_final=None, transistor_final=None):
    """RMS of model minus transistors over RMS of the transistors, in percent, on the phase errors of the first cycles.

    Each sequence is taken about its own final value, the mean of its last 10 compared cycles unless one is given.
    """
    cycles = int(cycles)
    if cycles <= FINAL_COUNT:
        raise LoopMeasureError(f"{cycles} cycles leave no response beside the final value")
    model = finite_sequence("model phase errors", model_errors, cycles, keep=cycles)
    transistor = finite_sequence("transistor phase errors", transistor_errors, cycles, keep=cycles)

    # each about its own final value
    model = model - (np.mean(model[-FINAL_COUNT:]) if model_final is None else finite_number("model final", model_final))
    transistor = transistor - (np.mean(transistor[-FINAL_COUNT:]) if transistor_final is None
                               else finite_number("transistor final", transistor_final))

    response = math.sqrt(np.mean(transistor ** 2))
    if response == 0:
        raise LoopMeasureError("the transistor response is flat, so there is nothing to compare against")
    return 100 * math.sqrt(np.mean((model - transistor) ** 2)) / response


def lock_time(times, phase_errors, lock_rise_time, tolerance=20e-12):
    """The later of the lock flag's rise and the last time the phase error lies beyond tolerance of its final value.

    The final value is the mean of the last 10 errors, and a record whose excursions reach into them is too short.
    """
    if not finite_number("tolerance", tolerance) > 0:
        raise LoopMeasureError(f"tolerance {tolerance} must be positive")
    errors = finite_sequence("phase errors", phase_errors, FINAL_COUNT + 1)
    times = finite_sequence("times", times, errors.size)
    if times.size != errors.size or np.any(np.diff(times) <= 0):
        raise LoopMeasureError("times must increase and match the phase errors one for one")
    if lock_rise_time is None:
        raise LoopMeasureError("the lock flag never rose")
    lock_rise_time = finite_number("lock rise time", lock_rise_time)
    if lock_rise_time > times[-1]:
        raise LoopMeasureError(f"the lock flag rose at {lock_rise_time:g} s, after the record ends at {times[-1]:g} s")

    # last excursion from the final value
    final = np.mean(errors[-FINAL_COUNT:])
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size == 0:
        return lock_rise_time
    if outside[-1] >= errors.size - FINAL_COUNT:
        raise LoopMeasureError("the record ends before the phase error settles, so it has no final value")
    return max(lock_rise_time, float(times[outside[-1]]))


def largest_difference(first, second):
    """Largest magnitude of first minus second over two phase-error sequences, cycle for cycle.

    Both must hold the same cycles, so a run that ended early or lost a cycle fails rather than being compared short.
    """
    first = finite_sequence("first phase errors", first, 1)
    second = finite_sequence("second phase errors", second, 1)
    if first.size != second.size:
        raise LoopMeasureError(f"the sequences hold {first.size} and {second.size} cycles, the same are needed")
    return float(np.max(np.abs(first - second)))


def edges_outside(edges, windows, guard):
    """Edges that lie within guard of a window's ends or outside every window, windows given as (start, stop)."""
    guard = finite_number("guard", guard)
    if guard < 0:
        raise LoopMeasureError(f"guard {guard} is negative")
    edges = finite_sequence("edges", edges, 1)
    try:
        windows = np.asarray(windows, dtype=float).reshape(-1, 2)
    except (TypeError, ValueError):
        raise LoopMeasureError("windows are not pairs of numbers") from None
    if windows.shape[0] == 0 or not np.all(np.isfinite(windows)):
        raise LoopMeasureError("no finite windows")
    if np.any(windows[:, 1] <= windows[:, 0]) or np.any(windows[1:, 0] < windows[:-1, 1]):
        raise LoopMeasureError("windows must be ordered, each ending after it starts and before the next starts")
    position = np.searchsorted(windows[:, 0], edges, side="right") - 1
    inside = (position >= 0) & (edges >= windows[position, 0] + guard) & (edges <= windows[position, 1] - guard)
    return edges[~inside]


def group_powers(time, waves, groups, volts, start, stop):
    """Mean power of each block group over [start, stop], keyed as groups, from its source current supply_<group>.

    Each source carries the sign of the main supply's, negative while it delivers.
    """
    if not groups:
        raise LoopMeasureError("no block groups to measure")
    powers = {}
    for group in groups:
        name = f"supply_{group}"
        if name not in waves:
            raise LoopMeasureError(f"no supply current {name} for block group {group}")
        try:
            current = measure.checked_waveform(time, waves[name], name)[1]
            power = measure.average_power(time, current, volts, start, stop)
        except measure.WaveformError as error:
            raise LoopMeasureError(f"block group {group}: {error}") from None
        powers[group] = finite_number(f"power of {group}", power)
    return powers


def power_sum_error(total, powers, tolerance):
    """The block groups' powers summed, less the total, over the total. Beyond tolerance either way it fails."""
    total = finite_number("total power", total)
    tolerance = finite_number("tolerance", tolerance)
    if not total > 0:
        raise LoopMeasureError(f"total power {total:g} W is not positive")
    if not tolerance > 0:
        raise LoopMeasureError(f"tolerance {tolerance:g} is not positive")
    if not isinstance(powers, Mapping) or not powers:
        raise LoopMeasureError("no block group powers to sum")
    summed = sum(finite_number(f"power of {group}", power) for group, power in powers.items())
    error = summed / total - 1
    if not abs(error) <= tolerance:
        raise LoopMeasureError(f"the block groups' powers sum to {summed * 1e3:.4f} mW, {100 * error:+.3f} % off the "
                               f"total of {total * 1e3:.4f} mW, {100 * tolerance:.1f} % is the most")
    return error
