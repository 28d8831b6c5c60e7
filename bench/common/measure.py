"""Waveform measurements"""

import math

import numpy as np

from model import edge_pairs


class WaveformError(ValueError):
    pass


def finite_number(name, value, error=ValueError):
    """value as a finite float, or error with the name."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise error(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{name} is not finite")
    return value


def load_columns(path, names):
    """Read an ngspice wrdata file whose columns are time, value pairs, one pair per name."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: cannot read waveform ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: expected {2 * len(names)} columns and 2 or more rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: waveform holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def checked_waveform(time, value, name="value"):
    """time and value as float arrays, equal in length, finite, with two points or more and time increasing."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise WaveformError(f"time and {name} must be equal arrays of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise WaveformError(f"the {name} waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time does not increase")
    return time, value


def rising_edges(time, value, threshold):
    """Times at which value crosses threshold upwards, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal arrays of two or more points")
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value, dtype=float), -threshold)


def frequency(time, value, threshold, skip=2):
    """Mean frequency over whole periods after the first skip rising edges."""
    edges = rising_edges(time, value, threshold)[skip:]
    if edges.size < 2:
        raise WaveformError(f"only {edges.size} rising edges after the first {skip}, no period to measure")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference_edges, feedback_edges):
    """Feedback minus reference edge time for each reference edge that has a feedback edge within half a period.

    Positive means the feedback lags the reference.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size < 2 or feedback_edges.size < 1:
        raise WaveformError("too few edges to pair")
    return edge_pairs.phase_errors(reference_edges, feedback_edges)


def lock_state(errors, window=50, final_count=10, tolerance=10e-12):
    """Lock: every error over the last window cycles lies within tolerance of the final value.

    The final value is the mean of the last final_count errors. Returns (locked, final, worst deviation).
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < window or window < final_count:
        raise WaveformError(f"{errors.size} phase errors, the lock window needs {window}")
    tail = errors[-window:]
    if np.any(np.isnan(tail)):
        return False, float("nan"), float("inf")
    final = float(np.mean(tail[-final_count:]))
    worst = float(np.max(np.abs(tail - final)))
    return worst <= tolerance, final, worst


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop]; ngspice's source current is negative when it delivers."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"power window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[inside], time[inside])
    return -volts * charge / (time[inside][-1] - time[inside][0])


def count_errors(reference_edges, feedback_edges, period):
    """Reference edges that do not have exactly one feedback edge within half a period, summed as |count - 1|."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size < 1:
        raise WaveformError("no reference edge to count against")
    return int(sum(abs(np.count_nonzero(np.abs(feedback_edges - edge) < 0.5 * period) - 1) for edge in reference_edges))
