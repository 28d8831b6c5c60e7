"""Control window measures"""

from collections.abc import Mapping

import numpy as np

from bench.common import measure

WINDOW_LOW = 0.29
WINDOW_HIGH = 0.64


class WindowMeasureError(ValueError):
    pass


def finite_array(name, values, size):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise WindowMeasureError(f"{name} is not a sequence of numbers") from None
    if array.shape != (size,):
        raise WindowMeasureError(f"{name} has shape {array.shape}, {size} values are needed")
    if not np.all(np.isfinite(array)):
        raise WindowMeasureError(f"{name} holds values that are not finite")
    return array


def finite_number(name, value):
    return measure.finite_number(name, value, WindowMeasureError)


def control_voltage(vctrls, frequencies, target, curvature=0.0):
    """Control voltage at which a band gives target, from two points and the band's curvature in Hz/V^2.

    The tuning through the two points is taken as curvature v^2 + b v + c. The target must lie between the
    points' frequencies, so the answer lies between their voltages.
    """
    vctrls = finite_array("control voltages", vctrls, 2)
    frequencies = finite_array("frequencies", frequencies, 2)
    target = finite_number("target", target)
    curvature = finite_number("curvature", curvature)
    if vctrls[0] == vctrls[1]:
        raise WindowMeasureError("the two points share one control voltage")
    order = np.argsort(vctrls)
    vctrls, frequencies = vctrls[order], frequencies[order]
    if not frequencies[1] > frequencies[0]:
        raise WindowMeasureError("the band does not tune upwards between the points")
    if not frequencies[0] <= target <= frequencies[1]:
        raise WindowMeasureError(f"the target {target / 1e9:.4f} GHz lies outside the points' "
                                 f"{frequencies[0] / 1e9:.4f} to {frequencies[1] / 1e9:.4f} GHz")

    # line through the points once the known curvature is taken off
    reduced = frequencies - curvature * vctrls ** 2
    slope = (reduced[1] - reduced[0]) / (vctrls[1] - vctrls[0])
    offset = reduced[0] - slope * vctrls[0] - target
    if curvature == 0:
        return float(-offset / slope)
    roots = np.roots([curvature, slope, offset])
    span = vctrls[1] - vctrls[0]
    inside = [root.real for root in roots if abs(root.imag) <= 1e-9 * span
              and vctrls[0] - 1e-9 * span <= root.real <= vctrls[1] + 1e-9 * span]
    if len(inside) != 1:
        raise WindowMeasureError("the curvature gives no single crossing between the points")
    return float(np.clip(inside[0], vctrls[0], vctrls[1]))


def tuning_voltage(taps, row, target):
    """Control voltage at which a band's quadratic through its three taps gives target.

    Beyond the outer taps the tuning continues along its tangent there, as in the model, so a target out of
    the taps' reach gives a voltage outside them.
    """
    taps = finite_array("taps", taps, 3)
    row = finite_array("band frequencies", row, 3)
    target = finite_number("target", target)
    if not np.all(np.diff(taps) > 0):
        raise WindowMeasureError("the taps do not rise")
    if not np.all(np.diff(row) > 0):
        raise WindowMeasureError("the band does not tune upwards over its taps")
    fit = np.polyfit(taps, row, 2)
    slope = np.polyder(fit)
    if target < row[0] or target > row[2]:
        end = 0 if target < row[0] else 2
        gain = np.polyval(slope, taps[end])
        if not gain > 0:
            raise WindowMeasureError("the band's tangent at its outer tap does not rise")
        return float(taps[end] + (target - row[end]) / gain)
    roots = np.roots(fit - np.array([0, 0, target]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-12 and taps[0] <= root.real <= taps[2]
              and np.polyval(slope, root.real) > 0]
    if len(inside) != 1:
        raise WindowMeasureError("the band's quadratic does not cross the target once over its taps")
    return float(inside[0])


def window_margin_pct(vctrl, vdd):
    """Distance of vctrl to the nearer end of the control window, in percent of its width, negative outside."""
    vctrl = finite_number("vctrl", vctrl)
    vdd = finite_number("vdd", vdd)
    if not vdd > 0:
        raise WindowMeasureError(f"vdd {vdd} V is not positive")
    low, high = WINDOW_LOW * vdd, WINDOW_HIGH * vdd
    return 100 * min(vctrl - low, high - vctrl) / (high - low)


def least_window_margin(margins):
    """Of window margins keyed by case, the smallest, as (key, margin)."""
    if not isinstance(margins, Mapping) or not margins:
        raise WindowMeasureError("no window margins to choose from")
    figures = {key: finite_number(f"margin {key}", value) for key, value in margins.items()}
    key = min(figures, key=figures.get)
    return key, figures[key]


def hold_temperature(temperatures, margins):
    """Temperature at which the window margin first reaches zero on the way up, or None if it never does.

    The first sample is the calibration's, where the target must lie inside the window. Between samples the
    margin is interpolated linearly.
    """
    try:
        temperatures = np.asarray(temperatures, dtype=float)
        margins = np.asarray(margins, dtype=float)
    except (TypeError, ValueError):
        raise WindowMeasureError("temperatures and margins must be numbers") from None
    if temperatures.ndim != 1 or temperatures.shape != margins.shape or temperatures.size < 2:
        raise WindowMeasureError("temperatures and margins must be equal sequences of two or more values")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(margins))):
        raise WindowMeasureError("temperatures or margins hold values that are not finite")
    if not np.all(np.diff(temperatures) > 0):
        raise WindowMeasureError("temperatures do not rise")
    if not margins[0] > 0:
        raise WindowMeasureError(f"the target lies outside the window at the calibration ({margins[0]:.2f} %)")
    outside = np.nonzero(margins <= 0)[0]
    if outside.size == 0:
        return None
    last = outside[0]
    before, after = temperatures[last - 1], temperatures[last]
    share = margins[last - 1] / (margins[last - 1] - margins[last])
    return float(before + share * (after - before))
