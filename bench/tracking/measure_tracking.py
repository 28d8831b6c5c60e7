"""Tracking measures"""

import math
from collections.abc import Mapping

import numpy as np

from bench.common import measure
from bench.oscillator.measure_window import WINDOW_HIGH, WINDOW_LOW
from model import run_model

WATCH_FIELDS = ("time_s", "weight", "vctrl_v", "vdrift_v", "correction_a", "phase_error_s", "vctrl_low_v",
                "vctrl_high_v", "lock_low")


class TrackingMeasureError(ValueError):
    pass


def finite_number(name, value):
    return measure.finite_number(name, value, TrackingMeasureError)


def checked_curve(grid, values, name):
    """grid and values as float arrays of two or more finite points on a strictly rising grid."""
    try:
        grid, values = np.asarray(grid, dtype=float), np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TrackingMeasureError(f"the {name} curve is not numbers") from None
    if grid.ndim != 1 or grid.shape != values.shape or grid.size < 2:
        raise TrackingMeasureError(f"the {name} curve needs equal arrays of two or more points")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(values))):
        raise TrackingMeasureError(f"the {name} curve holds values that are not finite")
    if np.any(np.diff(grid) <= 0):
        raise TrackingMeasureError(f"the {name} curve's grid does not rise")
    return grid, values


def slope_at(grid, values, at, name):
    """Slope of a curve at a point, from the chord through the grid points either side of it."""
    grid, values = checked_curve(grid, values, name)
    if not grid[0] < at < grid[-1]:
        raise TrackingMeasureError(f"the {name} curve does not reach either side of {at:g}")
    above = int(np.searchsorted(grid, at, side="right"))
    below = above - 1
    if grid[below] == at:
        below = max(below - 1, 0)
    return float((values[above] - values[below]) / (grid[above] - grid[below]))


def single_crossing(grid, values, name):
    """The one point at which a curve crosses zero, linearly interpolated."""
    grid, values = checked_curve(grid, values, name)
    signs = np.sign(values)
    changes = np.nonzero(signs[:-1] * signs[1:] < 0)[0]
    zeros = np.nonzero(values == 0)[0]
    if changes.size + zeros.size != 1:
        raise TrackingMeasureError(f"the {name} curve crosses zero {changes.size + zeros.size} times, once expected")
    if zeros.size:
        return float(grid[zeros[0]])
    low = changes[0]
    share = values[low] / (values[low] - values[low + 1])
    return float(grid[low] + share * (grid[low + 1] - grid[low]))


def falling_slope(grid, values, at, name, unit_scale, unit):
    """A curve's slope at a point, which must be negative."""
    slope = slope_at(grid, values, at, name)
    if not slope < 0:
        raise TrackingMeasureError(f"the {name} curve rises at {at:g} ({slope * unit_scale:+.4g} {unit}), "
                                   "it must fall")
    return slope


def saturation(grid, values, centre, share=0.1, points=3):
    """Check that a falling curve flattens at both ends: the slope over its last points at each end must be
    under share of its slope at centre. Returns the two end slopes."""
    grid, values = checked_curve(grid, values, "gm1")
    if grid.size < 2 * points + 1:
        raise TrackingMeasureError(f"the gm1 curve has {grid.size} points, too few to show its ends")
    middle = falling_slope(grid, values, centre, "gm1", 1e6, "uS")
    ends = []
    for label, part in (("low", slice(0, points)), ("high", slice(-points, None))):
        slope = float(np.polyfit(grid[part], values[part], 1)[0])
        if abs(slope) > share * abs(middle):
            raise TrackingMeasureError(f"gm1 does not saturate at its {label} end: {slope * 1e6:+.4g} uS against "
                                       f"{middle * 1e6:+.4g} uS at its middle")
        ends.append(slope)
    return tuple(ends)


def reach(grid, currents, zero, fraction=0.5):
    """The vdrift from zero outward in the direction of gm1's saturated current, up to which that current keeps
    at least fraction of its value at zero. A current into vdrift above 0 drives it up.

    Returns the vdrift of the reach, interpolated, or the grid's end if the current holds up to it.
    """
    grid, currents = checked_curve(grid, currents, "reach")
    if not grid[0] <= zero <= grid[-1]:
        raise TrackingMeasureError(f"the reach sweep does not cover the zero point {zero:.4f} V")
    at_zero = float(np.interp(zero, grid, currents))
    if at_zero == 0:
        raise TrackingMeasureError("gm1 drives no current at the zero point in the reach sweep")
    upward = at_zero > 0
    order = np.nonzero(grid > zero)[0] if upward else np.nonzero(grid < zero)[0][::-1]
    last_v, last_i = zero, at_zero
    for index in order:
        level = currents[index] / at_zero
        if level < fraction:
            share = (last_i / at_zero - fraction) / (last_i / at_zero - level)
            return float(last_v + share * (grid[index] - last_v))
        last_v, last_i = grid[index], currents[index]
    return float(grid[-1] if upward else grid[0])


def correction_range(grid, correction, low_reach, high_reach):
    """The correction at the two ends of vdrift's reach: (at the high end, at the low end), which must lie below
    and above zero, because the correction falls with vdrift."""
    grid, correction = checked_curve(grid, correction, "correction")
    if not grid[0] <= low_reach < high_reach <= grid[-1]:
        raise TrackingMeasureError(f"vdrift's reach {low_reach:.4f} to {high_reach:.4f} V lies outside the "
                                   f"correction sweep")
    low, high = float(np.interp(high_reach, grid, correction)), float(np.interp(low_reach, grid, correction))
    if not low < 0 < high:
        raise TrackingMeasureError(f"the correction spans {low * 1e3:+.4f} to {high * 1e3:+.4f} mA over vdrift's "
                                   "reach, it must take both signs")
    return low, high


def reach_grid(grid, low_reach, high_reach):
    """The sweep's grid points inside the reach, with its two ends added."""
    grid = np.asarray(grid, dtype=float)
    inside = grid[(grid > low_reach) & (grid < high_reach)]
    return np.concatenate([[low_reach], inside, [high_reach]])


def inverse(grid, values, target, name):
    """The grid point at which a falling curve takes target, or None if target lies beyond its ends."""
    grid, values = checked_curve(grid, values, name)
    if np.any(np.diff(values) >= 0):
        raise TrackingMeasureError(f"the {name} curve does not fall everywhere")
    if not values[-1] <= target <= values[0]:
        return None
    return float(np.interp(target, values[::-1], grid[::-1]))


def falling_span(grid, values, at):
    """The grid and values of the stretch about at over which a curve falls point to point. A flat end, where the
    correction's source has turned off, stops it."""
    grid, values = checked_curve(grid, values, "falling span")
    if not grid[0] <= at <= grid[-1]:
        raise TrackingMeasureError(f"{at:g} lies outside the curve's grid {grid[0]:g} to {grid[-1]:g}")
    falls = np.diff(values) < 0
    index = min(int(np.searchsorted(grid, at, side="right")) - 1, grid.size - 2)
    if not falls[index]:
        raise TrackingMeasureError(f"the curve does not fall at {at:g}")
    low = index
    while low > 0 and falls[low - 1]:
        low -= 1
    high = index
    while high < falls.size - 1 and falls[high + 1]:
        high += 1
    return grid[low:high + 2], values[low:high + 2]


def steady_line(time, value, start, stop, tolerance=0.05):
    """Least-squares line of value over [start, stop] as (slope, value at time 0), the slope agreeing with each
    half's within tolerance."""
    time, value = measure.checked_waveform(time, value, "vdrift")
    if not time[0] <= start < stop <= time[-1]:
        raise TrackingMeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    middle = 0.5 * (start + stop)
    fits = []
    for low, high in ((start, stop), (start, middle), (middle, stop)):
        inside = (time >= low) & (time <= high)
        if np.count_nonzero(inside) < 3:
            raise TrackingMeasureError(f"fewer than three samples between {low:g} and {high:g} s")
        fits.append(np.polyfit(time[inside], value[inside], 1))
    (whole, intercept), (first, _), (second, _) = fits
    if whole == 0 or abs(first - second) > tolerance * abs(whole):
        raise TrackingMeasureError(f"vdrift's slope is not steady: {first:.4g} and {second:.4g} V/s in the two "
                                   "halves of its window")
    return float(whole), float(intercept)


def merged_curve(coarse, fine, gap=1e-3):
    """One curve from a coarse and a fine sweep, each (grid, values), a coarse point dropped within gap of a fine
    one."""
    coarse_grid, coarse_values = checked_curve(*coarse, "coarse")
    fine_grid, fine_values = checked_curve(*fine, "fine")
    keep = np.array([np.min(np.abs(fine_grid - value)) > gap for value in coarse_grid], dtype=bool)
    grid = np.concatenate([coarse_grid[keep], fine_grid])
    values = np.concatenate([coarse_values[keep], fine_values])
    order = np.argsort(grid)
    return checked_curve(grid[order], values[order], "merged")


def target_voltages(nodes, row, targets):
    """The equivalent control voltage at which a band's tuning through three points gives each target, on the
    model's law (the quadratic through the points, tangents beyond)."""
    nodes = finite_values("nodes", nodes, 3)
    row = finite_values("frequencies", row, 3)
    if not (np.all(np.diff(nodes) > 0) and np.all(np.diff(row) > 0)):
        raise TrackingMeasureError("the band's points do not rise in voltage and frequency")
    try:
        return [float(run_model.lock_point(nodes, row, finite_number("target", target))) for target in targets]
    except run_model.ModelError as error:
        raise TrackingMeasureError(str(error)) from None


def tuning_slope(nodes, row, v):
    """df/dv of the model's law through three points at v, on the tangents beyond the outer points."""
    (n0, n1, n2), (f0, f1, f2) = finite_values("nodes", nodes, 3), finite_values("frequencies", row, 3)
    first = (f1 - f0) / (n1 - n0)
    curve = ((f2 - f1) / (n2 - n1) - first) / (n2 - n0)
    return float(first + curve * (2 * min(max(v, n0), n2) - n0 - n1))


def finite_values(name, values, size):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TrackingMeasureError(f"{name} is not numbers") from None
    if array.shape != (size,) or not np.all(np.isfinite(array)):
        raise TrackingMeasureError(f"{name} must be {size} finite values")
    return array


def needed_correction(middle_v, middle_hz, slope_hz_per_v, targets, g_a_per_v, correction_a):
    """The correction that puts the middle of a band's targets at the middle tap, from one point there.

    The point was measured at the middle tap with the correction correction_a, and the band tunes at
    slope_hz_per_v, so each target lies (target - middle_hz) / slope further in the equivalent control voltage.
    """
    if not finite_number("tuning slope", slope_hz_per_v) > 0:
        raise TrackingMeasureError(f"the band's tuning slope {slope_hz_per_v:g} Hz/V does not rise")
    if not finite_number("G", g_a_per_v) > 0:
        raise TrackingMeasureError(f"G = {g_a_per_v:g} A/V is not positive")
    shifts = [(finite_number("target", target) - finite_number("middle frequency", middle_hz)) / slope_hz_per_v
              for target in targets]
    if not shifts:
        raise TrackingMeasureError("the band has no target")
    finite_number("middle tap", middle_v)
    return finite_number("correction", correction_a) + g_a_per_v * 0.5 * (min(shifts) + max(shifts))


def replanned_correction(nodes, row, targets, middle_v, g_a_per_v):
    """The correction that puts the middle of a band's targets at the middle tap, from three far points whose
    equivalent voltages are nodes."""
    voltages = target_voltages(nodes, row, targets)
    return g_a_per_v * (0.5 * (min(voltages) + max(voltages)) - finite_number("middle tap", middle_v))


def targets_inside(row, targets):
    """Whether every target lies within the three points' frequencies."""
    row = finite_values("frequencies", row, 3)
    return all(row.min() <= finite_number("target", target) <= row.max() for target in targets)


def checked_watch(watch):
    """The watch samples as arrays of one length, every field present and finite, time rising."""
    if not isinstance(watch, Mapping):
        raise TrackingMeasureError("the watch samples must be a table of fields")
    missing = [field for field in WATCH_FIELDS if field not in watch]
    if missing:
        raise TrackingMeasureError(f"the watch samples have no {missing[0]}")
    arrays = {}
    for field in WATCH_FIELDS:
        try:
            arrays[field] = np.asarray(watch[field], dtype=float)
        except (TypeError, ValueError):
            raise TrackingMeasureError(f"watch field {field} is not numbers") from None
    length = arrays["time_s"].size
    if length < 2 or any(array.shape != (length,) for array in arrays.values()):
        raise TrackingMeasureError("the watch fields must be equal arrays of two or more samples")
    if not all(np.all(np.isfinite(array)) for array in arrays.values()):
        raise TrackingMeasureError("the watch samples hold values that are not finite")
    if np.any(np.diff(arrays["time_s"]) <= 0):
        raise TrackingMeasureError("the watch samples' time does not rise")
    if np.any(np.diff(arrays["weight"]) < 0) or arrays["weight"].min() < 0 or arrays["weight"].max() > 1:
        raise TrackingMeasureError("the watch samples' temperature weight does not rise from 0 to 1")
    return arrays


def hold_span(watch, vdd, start_temp, far_temp):
    """Span in C from start_temp to the first temperature at which vctrl leaves the window or lock falls.

    Each sample covers the reference edges since the one before, so a sample that shows vctrl outside or lock
    low puts the exit after the sample before it, and the span ends at that sample's temperature. Returns
    (span, exit temperature or None, cause or None).
    """
    arrays = checked_watch(watch)
    vdd = finite_number("vdd", vdd)
    start_temp, far_temp = finite_number("start temperature", start_temp), finite_number("far temperature", far_temp)
    if not vdd > 0 or start_temp == far_temp:
        raise TrackingMeasureError("the window needs a positive supply and the ramp two temperatures")
    low, high = arrays["vctrl_low_v"] < WINDOW_LOW * vdd, arrays["vctrl_high_v"] > WINDOW_HIGH * vdd
    lock = arrays["lock_low"] != 0
    outside = np.nonzero(low | high | lock)[0]
    if outside.size == 0:
        return abs(far_temp - start_temp), None, None
    first = outside[0]
    weight = arrays["weight"][first - 1] if first else 0.0
    exit_temp = start_temp + weight * (far_temp - start_temp)
    cause = "lock fell" if lock[first] else "vctrl left the window low" if low[first] else \
        "vctrl left the window high"
    return abs(exit_temp - start_temp), exit_temp, cause


def covering(arrays, start, stop):
    """Which samples cover reference edges between start and stop: each covers those since the one before."""
    before = np.concatenate([[-math.inf], arrays["time_s"][:-1]])
    return (arrays["time_s"] > start) & (before < stop)


def largest_phase_error(watch, release_s, ramp_end_s):
    """The largest |phase error| of the samples that cover the release to the ramp's end."""
    arrays = checked_watch(watch)
    release_s, ramp_end_s = finite_number("release", release_s), finite_number("ramp end", ramp_end_s)
    if not release_s < ramp_end_s:
        raise TrackingMeasureError("the release must come before the ramp's end")
    inside = covering(arrays, release_s, ramp_end_s)
    if not np.any(inside):
        raise TrackingMeasureError("no watch sample covers the release to the ramp's end")
    return float(np.max(np.abs(arrays["phase_error_s"][inside])))


def end_of_ramp(watch, ramp_end_s):
    """vctrl, vdrift and correction at the first sample at or after the ramp's end."""
    arrays = checked_watch(watch)
    ramp_end_s = finite_number("ramp end", ramp_end_s)
    after = np.nonzero(arrays["time_s"] >= ramp_end_s)[0]
    if after.size == 0:
        raise TrackingMeasureError("the watch samples end before the ramp does")
    index = after[0]
    if arrays["weight"][index] != 1:
        raise TrackingMeasureError(f"the temperature weight at the ramp's end is {arrays['weight'][index]:g}, not 1")
    return {key: float(arrays[field][index]) for key, field in
            (("vctrl_v", "vctrl_v"), ("vdrift_v", "vdrift_v"), ("correction_a", "correction_a"), ("time_s", "time_s"))}


def worst(values, pick):
    """Of figures keyed by case, the least (pick min) or largest (pick max), as (key, value)."""
    if pick not in (min, max):
        raise TrackingMeasureError("pick must be min or max")
    if not isinstance(values, Mapping) or not values:
        raise TrackingMeasureError("no figures to choose from")
    figures = {key: finite_number(f"figure {key}", value) for key, value in values.items()}
    key = pick(figures, key=figures.get)
    return key, figures[key]


def drift_hold(spans):
    """drift_hold_c: for each N the sum of its ramps' spans, the least over N. spans is keyed by (N, ramp)."""
    if not isinstance(spans, Mapping) or not spans:
        raise TrackingMeasureError("no spans to sum")
    totals = {}
    for key, span in spans.items():
        if not (isinstance(key, tuple) and len(key) == 2):
            raise TrackingMeasureError(f"span key {key!r} is not (N, ramp)")
        totals[key[0]] = totals.get(key[0], 0.0) + finite_number(f"span {key}", span)
    return worst(totals, min)


def offset_sign(shift_v):
    """The sign that moves vctrl toward the window edge that the drift pushes it to: the sign of the band's
    lock-point shift, because vctrl lags the equivalent voltage as it moves."""
    shift_v = finite_number("shift", shift_v)
    if shift_v == 0:
        raise TrackingMeasureError("the band's lock point does not move, so the drift has no direction")
    return 1.0 if shift_v > 0 else -1.0
