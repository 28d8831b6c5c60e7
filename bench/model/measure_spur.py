"""Reference spur measurements"""

import math
from typing import NamedTuple

import numpy as np

from bench.common.measure import WaveformError, checked_waveform

HARMONICS = 3

# Allow a part per million of a period at either end of the window, so a window that ends on the run's
# last point is not refused over rounding.
END_SLACK = 1e-6


class Spur(NamedTuple):
    level_dbc: float
    harmonic: int
    amplitudes_v: np.ndarray


def positive_number(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise WaveformError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise WaveformError(f"{name} = {value!r} must be positive and finite")
    return value


def whole_count(name, value):
    try:
        count = int(value)
    except (TypeError, ValueError, OverflowError):
        raise WaveformError(f"{name} = {value!r} is not a whole number") from None
    if count != value or count < 1:
        raise WaveformError(f"{name} = {value!r} must be a whole number of one or more")
    return count


def ripple_amplitudes(time, vctrl, reference_hz, start, periods, harmonics=HARMONICS, drift=False):
    """Peak amplitude of vctrl at each of the first harmonics of the reference, over whole periods from start.

    The waveform is taken as the straight lines between its points, as ngspice interpolates it, and each
    segment is integrated exactly against exp(-j 2 pi k f_ref t). The DC level then drops out of every
    harmonic on any grid. A trapezoid rule on the product leaks the few hundred mV of vctrl into a ripple
    of a fraction of a mV. With drift, the straight line through the means of the first and last period is
    taken off first, because a slow drift of vctrl from a residual net charge is no ripple, and over whole
    periods a ramp still has a component at every harmonic.
    """
    reference_hz = positive_number("reference frequency", reference_hz)
    periods = whole_count("periods", periods)
    harmonics = whole_count("harmonics", harmonics)
    time, vctrl = checked_waveform(time, vctrl, "vctrl")

    # window of whole periods
    try:
        start = float(start)
    except (TypeError, ValueError):
        raise WaveformError(f"start = {start!r} is not a number") from None
    period = 1 / reference_hz
    window = periods * period
    stop = start + window
    slack = END_SLACK * period
    if not (time[0] - slack <= start and stop <= time[-1] + slack):
        raise WaveformError(f"{periods} periods from {start:g} s end at {stop:g} s, "
                            f"outside the run from {time[0]:g} to {time[-1]:g} s")

    # points of the window, counted from its start
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, vctrl)
    offset = points - start

    # take off a drift
    if drift:
        if periods < 2:
            raise WaveformError("a drift needs two periods or more to be taken off")
        means = [period_mean(offset, values, number * period, period) for number in (0, periods - 1)]
        values = values - (means[1] - means[0]) / ((periods - 1) * period) * offset
    slope = np.diff(values) / np.diff(offset)

    # exact integral of each straight segment
    amplitudes = []
    for harmonic in range(1, harmonics + 1):
        omega = 2 * math.pi * harmonic * reference_hz
        turn = np.exp(-1j * omega * offset)
        integral = (1j / omega) * (values[-1] * turn[-1] - values[0] * turn[0]) \
            + np.sum(slope * np.diff(turn)) / omega ** 2
        amplitudes.append(2 * abs(integral) / window)
    return np.array(amplitudes)


def period_mean(offset, values, begin, length):
    """Mean of a straight-line waveform from begin over length, exact on any grid."""
    inside = (offset > begin) & (offset < begin + length)
    points = np.concatenate([[begin], offset[inside], [begin + length]])
    levels = np.interp(points, offset, values)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1])) / (2 * length))


def spur_level(amplitudes, kvco_hz_per_v, reference_hz):
    """Worst narrowband FM sideband from ripple amplitudes at 1, 2, ... times f_ref, as (dBc, harmonic).

    A ripple A_k at k f_ref gives a modulation index beta_k = Kvco A_k / (k f_ref) and sidebands of
    beta_k / 2 at plus and minus k f_ref. A flat vctrl gives minus infinity.
    """
    kvco_hz_per_v = positive_number("oscillator gain", kvco_hz_per_v)
    reference_hz = positive_number("reference frequency", reference_hz)
    try:
        amplitudes = np.asarray(amplitudes, dtype=float)
    except (TypeError, ValueError):
        raise WaveformError("ripple amplitudes are not a sequence of numbers") from None
    if amplitudes.ndim != 1 or amplitudes.size < 1:
        raise WaveformError("ripple amplitudes must be a list of one or more values")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes < 0):
        raise WaveformError("ripple amplitudes must be finite and not negative")

    harmonics = np.arange(1, amplitudes.size + 1)
    index = kvco_hz_per_v * amplitudes / (harmonics * reference_hz)
    worst = int(np.argmax(index))
    level = 20 * math.log10(index[worst] / 2) if index[worst] > 0 else -math.inf
    return level, worst + 1


def reference_spur(time, vctrl, reference_hz, start, periods, kvco_hz_per_v, harmonics=HARMONICS, drift=False):
    """Worst reference spur from a vctrl waveform in lock, with the ripple amplitudes behind it."""
    amplitudes = ripple_amplitudes(time, vctrl, reference_hz, start, periods, harmonics, drift)
    level, harmonic = spur_level(amplitudes, kvco_hz_per_v, reference_hz)
    return Spur(level, harmonic, amplitudes)


def highest_spur(levels):
    """The key and level of the highest spur in {key: level in dBc}."""
    if not levels:
        raise WaveformError("no spur levels to pick from")
    values = {key: float(level) for key, level in levels.items()}
    if any(math.isnan(level) or level == math.inf for level in values.values()):
        raise WaveformError("a spur level is not a number or is infinite")
    key = max(values, key=values.get)
    return key, values[key]
