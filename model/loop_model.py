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


def open_loop(frequency_hz, icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, divide):
    """G(j 2 pi f) of the charge-pump loop, from the reference phase to the divided phase.

    This is the continuous-time approximation of the sampled detector. It holds while the crossover is well below the
    reference rate, and a 3.1 MHz crossover is 1/80 of the 250 MHz reference.
    """
    s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
    c_total = c1_f + c2_f
    impedance = (1 + s * r_ohm * c1_f) / (s * c_total * (1 + s * r_ohm * c1_f * c2_f / c_total))
    return icp_a / (2 * np.pi) * impedance * 2 * np.pi * kvco_hz_per_v / s / divide


def falling_crossing(function, what):
    """The highest frequency in the search range at which function falls through zero."""
    grid = np.logspace(math.log10(LOWEST_HZ), math.log10(HIGHEST_HZ),
                       int(POINTS_PER_DECADE * math.log10(HIGHEST_HZ / LOWEST_HZ)) + 1)
    values = function(grid)
    if values[0] < 0 or values[-1] >= 0:
        raise LoopError(f"the {what} is not between {LOWEST_HZ:g} and {HIGHEST_HZ:g} Hz")
    last = np.nonzero(values >= 0)[0][-1]
    return brentq(function, grid[last], grid[last + 1], xtol=1e-9 * grid[last])


def loop_figures(icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, divide):
    """Crossover (Hz), phase margin (degrees) and closed-loop -3 dB bandwidth (Hz) of the reference-to-output phase
    transfer N G / (1 + G). C2 may be zero, which leaves the second-order loop."""
    inputs = {"icp_a": icp_a, "r_ohm": r_ohm, "c1_f": c1_f, "c2_f": c2_f, "kvco_hz_per_v": kvco_hz_per_v,
              "divide": divide}
    for name, value in inputs.items():
        try:
            value = float(value)
        except (TypeError, ValueError):
            raise LoopError(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "c2_f"):
            raise LoopError(f"{name} = {value!r} must be finite and positive")
        inputs[name] = value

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
