"""Detector and pump measurements"""

import re

import numpy as np

from bench.common.measure import WaveformError, checked_waveform


def cycle_charges(time, current, first_edge, period, count, lead, window=None, idle_current=0.0):
    """Charge of current over each reference cycle, from lead before its edge to one period later.

    With a window shorter than the period, only that much of each cycle is integrated and idle_current
    stands in for the rest. Each window is integrated on the simulator's own time points.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    window = period if window is None else window
    if time.shape != current.shape or time.size < 2:
        raise WaveformError("time and current must be equal arrays of two or more points")
    if not np.all(np.isfinite(current)) or np.any(np.diff(time) <= 0):
        raise WaveformError("current is not finite or time does not increase")
    if count < 1 or not 0 < lead < window <= period or not np.isfinite(idle_current):
        raise WaveformError(f"{count} cycles with a lead of {lead:g} s and a window of {window:g} s "
                            f"in a period of {period:g} s make no window")
    charges = []
    for cycle in range(count):
        start = first_edge + cycle * period - lead
        stop = start + window
        if start < time[0] or stop > time[-1]:
            raise WaveformError(f"cycle {cycle} ({start:g} to {stop:g} s) lies outside the run, "
                                f"{time[0]:g} to {time[-1]:g} s")
        inside = (time > start) & (time < stop)
        points = np.concatenate([[start], time[inside], [stop]])
        charges.append(np.trapezoid(np.interp(points, time, current), points) + idle_current * (period - window))
    return np.array(charges)


def zero_crossing(phases, charges):
    """Phase error at zero net charge, interpolated between the samples where the charge changes sign.

    Where the charge crosses zero more than once, as in a flat dead zone, the middle of the outermost
    crossings is taken.
    """
    phases, charges = _curve(phases, charges, 2)
    crossings = []
    for index in range(phases.size - 1):
        q0, q1 = charges[index], charges[index + 1]
        if q0 == 0:
            crossings.append(phases[index])
        elif q0 * q1 < 0:
            crossings.append(phases[index] - q0 * (phases[index + 1] - phases[index]) / (q1 - q0))
    if charges[-1] == 0:
        crossings.append(phases[-1])
    if not crossings:
        raise WaveformError("the charge does not change sign over the phase errors given")
    return 0.5 * (min(crossings) + max(crossings))


def kinked_zero(phase_low, charge_low, phase_high, charge_high, up, dn):
    """Phase error at zero net charge from one sample either side of aligned edges.

    Past the aligned edges the longer pulse is UP's when the feedback lags and DN's when it leads, so the charge
    rises at a gain times the UP current above zero phase error and at the same gain times the DN current below
    it. The gain and the charge at zero follow from the two samples, and the zero is found on whichever side
    the charge at zero points to. A straight line through the samples would take the mean current instead and
    miss a 30 ps offset by 2 ps when the currents differ by 12 %.
    """
    values = [phase_low, charge_low, phase_high, charge_high, up, dn]
    if not np.all(np.isfinite(values)) or not phase_low < 0 < phase_high or up <= 0 or dn <= 0:
        raise WaveformError("kinked_zero needs finite samples either side of zero and positive UP and DN currents")
    gain = (charge_high - charge_low) / (up * phase_high - dn * phase_low)
    if gain <= 0:
        raise WaveformError("the charge falls as the feedback lags, the pump gain has the wrong sign")
    aligned = charge_low - gain * dn * phase_low
    return -aligned / (gain * (dn if aligned > 0 else up))


def dead_zone(phases, charges, icp):
    """Span of phase error about balance over which the net charge is under half of icp times the error.

    The error is counted from balance, the zero of the charge curve. On each side the edge lies where the
    ratio of charge to icp times error rises through one half, interpolated between the outermost sample under
    half (or balance itself, whose ratio counts as zero) and the next sample out. A linear pump therefore reads
    half the sample spacing about balance. Where every sample of a side is under half, the dead zone reaches
    past the samples and the outermost one gives its lower bound.

    Returns (span, balance, edge below, edge above).
    """
    phases, charges = _curve(phases, charges, 3)
    if not np.isfinite(icp) or icp <= 0:
        raise WaveformError(f"pump current {icp!r} is not a positive current")
    balance = zero_crossing(phases, charges)
    edges = []
    for side in (-1, 1):
        distance = side * (phases - balance)
        chosen = distance > 0
        if not np.any(chosen):
            raise WaveformError("no sample on one side of balance")
        order = np.argsort(distance[chosen])
        distance = distance[chosen][order]
        ratio = (charges[chosen][order] * side) / (icp * distance)
        under = np.nonzero(ratio < 0.5)[0]
        if under.size and under[-1] == distance.size - 1:
            edges.append(distance[-1])
            continue
        inner_distance, inner_ratio = (distance[under[-1]], ratio[under[-1]]) if under.size else (0.0, 0.0)
        outer = under[-1] + 1 if under.size else 0
        edges.append(inner_distance + (0.5 - inner_ratio) * (distance[outer] - inner_distance)
                     / (ratio[outer] - inner_ratio))
    return edges[0] + edges[1], balance, balance - edges[0], balance + edges[1]


def overlap(time, up, dn, threshold, start, stop):
    """Time within [start, stop] during which up and dn both lie above threshold."""
    time = np.asarray(time, dtype=float)
    up = np.asarray(up, dtype=float)
    dn = np.asarray(dn, dtype=float)
    if not (time.shape == up.shape == dn.shape) or time.size < 2:
        raise WaveformError("time, up and dn must be equal arrays of two or more points")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"overlap window {start:g} to {stop:g} s lies outside the run")
    fine = np.linspace(start, stop, int(round((stop - start) / 0.05e-12)) + 1)
    both = (np.interp(fine, time, up) > threshold) & (np.interp(fine, time, dn) > threshold)
    if both[0] or both[-1]:
        raise WaveformError("up and dn are both high at an end of the overlap window")
    return np.count_nonzero(both) * (fine[1] - fine[0])


def pulse_edges(time, wave, threshold, start, stop, active_low=False):
    """Leading and trailing crossings of threshold by the one pulse of wave inside [start, stop].

    An active-low pulse is the time that the wave spends below threshold. The wave must be idle at both ends
    of the window and cross threshold exactly twice inside it.
    """
    time, wave = _window(time, wave, start, stop)
    level = (threshold - wave) if active_low else (wave - threshold)
    active = level > 0
    if active[0] or active[-1]:
        raise WaveformError(f"the wave is active at an end of the window {start:g} to {stop:g} s")
    changes = np.nonzero(np.diff(active.astype(int)))[0]
    if changes.size != 2:
        raise WaveformError(f"the wave crosses {threshold:g} {changes.size} times in the window, not once each way")
    crossings = [time[index] - level[index] * (time[index + 1] - time[index]) / (level[index + 1] - level[index])
                 for index in changes]
    return crossings[0], crossings[1]


def time_on(time, current, settled, start, stop, tolerance):
    """Longest stretch inside [start, stop] over which current stays within tolerance, a share, of settled.

    A current of the wrong sign never comes near settled, so a branch read with its sign swapped reads no time on.
    """
    time, current = _window(time, current, start, stop)
    if not np.isfinite(settled) or settled == 0 or not 0 < tolerance < 1:
        raise WaveformError(f"a settled current of {settled!r} and a tolerance of {tolerance!r} give no band")
    fine = np.linspace(start, stop, int(round((stop - start) / 0.05e-12)) + 1)
    inside = np.abs(np.interp(fine, time, current) / settled - 1) <= tolerance
    edges = np.diff(np.concatenate([[0], inside.astype(int), [0]]))
    runs = np.nonzero(edges == -1)[0] - np.nonzero(edges == 1)[0]
    return (runs.max() - 1 if runs.size else 0) * (fine[1] - fine[0])


def settled_errors(time, value, changes, targets, wait):
    """Value less its target at wait after each change, for a waveform that steps to a new target at each change."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    changes = np.asarray(changes, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise WaveformError("time and value must be equal finite arrays of two or more points, time increasing")
    if changes.shape != targets.shape or changes.ndim != 1 or changes.size < 1 or not np.all(np.isfinite(targets)):
        raise WaveformError("one finite target is needed for each change")
    if not wait > 0 or np.any(np.diff(changes) < wait) or changes[0] < time[0] or changes[-1] + wait > time[-1]:
        raise WaveformError(f"a wait of {wait:g} s after each change does not fit the run, {time[0]:g} to {time[-1]:g} s")
    return np.interp(changes + wait, time, value) - targets


def worst_magnitude(values):
    """Index and value of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no values, or values that are not finite, to take the worst of")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def echoed_values(log, tag, count):
    """The numbers echoed after tag in an ngspice log, one line each: 'tag label value'. Returns {label: value}."""
    values = {}
    for line in log.splitlines():
        if line.split(maxsplit=1)[:1] != [tag]:
            continue
        match = re.fullmatch(rf"{re.escape(tag)}\s+(\S+)\s+([-+0-9.eE]+)\s*", line)
        if not match:
            raise WaveformError(f"garbled '{tag}' line in the ngspice log: {line!r}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise WaveformError(f"garbled '{tag}' line in the ngspice log: {line!r}") from error
    if len(values) != count:
        raise WaveformError(f"expected {count} '{tag}' lines in the ngspice log, found {len(values)}")
    return values


def _window(time, wave, start, stop):
    """The samples of wave inside [start, stop], with its values at both ends interpolated in."""
    time, wave = checked_waveform(time, wave, "wave")
    if not time[0] <= start < stop <= time[-1]:
        raise WaveformError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    return points, np.interp(points, time, wave)


def _curve(phases, charges, least):
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.shape != charges.shape or phases.ndim != 1 or phases.size < least:
        raise WaveformError(f"a charge curve needs {least} or more phase errors with one charge each")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(charges))):
        raise WaveformError("the charge curve holds values that are not finite")
    if np.any(np.diff(phases) <= 0):
        raise WaveformError("phase errors must increase")
    return phases, charges
