"""Linear loop model"""

import math
from collections import namedtuple

import numpy as np
from scipy.optimize import brentq

# Search no higher than half the 250 MHz reference, because a sampled detector gives no meaning to a figure above it.
LOWEST_HZ = 1e3
HIGHEST_HZ = 125e6
POINTS_PER_DECADE = 100

LoopFigures = namedtuple("LoopFigures", "crossover_hz phase_margin_deg bandwidth_hz")


class LoopError(ValueError):
    pass


def open_loop(frequency_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, divide, tracker_hz=0.0):
    """G(j 2 pi f) of the charge-pump loop, from the reference phase to the divided phase.

    This is the continuous-time approximation of the sampled detector. It holds while the crossover is well below the
    reference rate, and a 3.1 MHz crossover is 1/80 of the 250 MHz reference. A drift tracker with its crossover at
    tracker_hz makes it the dual-path loop G (1 + w_t / s).
    """
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    c_total = c1_f + c2_f
    impedance = (1 + s * r_ohm * c1_f) / (s * c_total * (1 + s * r_ohm * c1_f * c2_f / c_total))
    loop = icp_a / (2 * np.pi) * impedance * 2 * np.pi * kvco_hz_per_v / s / divide
    if tracker_hz:
        loop = loop * (1 + 2 * np.pi * tracker_hz / s)
    return loop


def tracker_crossover_hz(gm1_a_per_v, correction_a_per_v, c_drift_f, g_a_per_v):
    """f_t = w_t / 2 pi of the drift tracker, w_t = gm1'(0) Gc / (C_drift G), from the slopes of its two curves."""
    values = {"gm1_a_per_v": gm1_a_per_v, "correction_a_per_v": correction_a_per_v, "c_drift_f": c_drift_f,
              "g_a_per_v": g_a_per_v}
    for name, value in values.items():
        values[name] = positive_number(name, value)
    gain = values["gm1_a_per_v"] * values["correction_a_per_v"] / values["g_a_per_v"]
    return gain / values["c_drift_f"] / (2 * np.pi)


def curve_slope(grid, values, at):
    """Slope of a measured curve at a point: its segment's slope, or on an inner point the chord through the points
    either side of it."""
    grid, values = np.asarray(grid, dtype=float), np.asarray(values, dtype=float)
    if grid.ndim != 1 or grid.shape != values.shape or grid.size < 2 or not np.all(np.isfinite(grid)) \
            or not np.all(np.isfinite(values)) or np.any(np.diff(grid) <= 0):
        raise LoopError("a curve needs two or more finite points on a rising grid")
    if not grid[0] <= at <= grid[-1]:
        raise LoopError(f"{at!r} lies outside the curve's grid {grid[0]:g} to {grid[-1]:g}")
    node = np.nonzero(np.isclose(grid, at, rtol=0, atol=1e-12 * np.ptp(grid)))[0]
    if node.size and 0 < node[0] < grid.size - 1:
        low, high = node[0] - 1, node[0] + 1
    else:
        low = min(max(int(np.searchsorted(grid, at, side="right")) - 1, 0), grid.size - 2)
        high = low + 1
    return float((values[high] - values[low]) / (grid[high] - grid[low]))


def positive_number(name, value, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} = {value!r} is not a number") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise LoopError(f"{name} = {value!r} must be finite and positive")
    return value


def falling_crossing(function, what):
    """The highest frequency in the search range at which function falls through zero."""
    grid = np.logspace(math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ),
                       int(POINTS_PER_DECADE * math.log10(HIGHEST_HZ / LOWEST_HZ)) + 1)
    values = function(grid)
    if values[0] < 0 or values[-1] >= 0:
        raise LoopError(f"the {what} is not between {LOWEST_HZ:g} and {HIGHEST_HZ:g} Hz")
    last = np.nonzero(values >= 0)[0][-1]
    return brentq(function, grid[last], grid[last + 1], xtol=1e-9 * grid[last])


def loop_figures(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, divide, tracker_hz=0.0):
    """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz) of the reference-to-output phase
    transfer N G / (1 + G). C2 may be zero, which leaves the second-order loop, and tracker_hz zero, which leaves
    the loop without a drift tracker."""
    inputs = {"icp_a": icp_a, "r_ohm": r_ohm, "c1_f": c1_f, "c2_f": c2_f, "kvco_hz_per_v": kvco_hz_per_v,
              "divide": divide, "tracker_hz": tracker_hz}
    for name, value in inputs.items():
        inputs[name] = positive_number(name, value, zero=name in ("c2_f", "tracker_hz"))

    def gain(frequency):
        return open_loop(frequency, **inputs)

    # crossover and margin
    crossover = falling_crossing(lambda frequency: np.abs(gain(frequency)) - 1, "crossover")
    margin = math.degrees(np.angle(-gain(crossover)))

    # closed loop against its DC gain N
    def closed_loop(frequency):
        loop = gain(frequency)
        return np.abs(loop / (1 + loop)) - 1 / math.sqrt(2)

    bandwidth = falling_crossing(closed_loop, "closed-loop -3 dB point")
    return LoopFigures(float(crossover), margin, float(bandwidth))
