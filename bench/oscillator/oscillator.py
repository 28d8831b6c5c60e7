"""Ring oscillator runs"""

import re

import numpy as np

from bench.common import measure, tracker
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import ERROR_PATTERNS, SimulationError, run, deck_path

SETTLE_CROSSINGS = 2
COUNT_PERIODS = 3
CHUNKS = 8
CHUNK_PERIODS = 1.5
FIRST_STOP_PERIODS = 5.9
STOP_MARGIN_PERIODS = 0.25
UNUSED_STOP = 1.0
STEPS_PER_PERIOD = 50
LARGEST_STEP = 3.5e-12
FIRST_PERIOD = 1e-9
CROSSING_SLOTS = 64

# Start-up run
# The run starts from 0 V on every node and ramps the supply over 10 ns, the fast end of the tens of nanoseconds
# in which a power switch brings up a small analog supply, because a fast ramp couples the most charge into the
# disabled blocks' floating nodes. A slower ramp costs about half a CPU second a nanosecond at the run's step.
# It cannot step freely instead (nostepsizelimit until pll_en), because at tt the step then collapsed
# mid-ramp where the disabled isum node rises by 0.1 V in one step.
SUPPLY_RAMP = 10e-9
PLL_EN_RISE = 12e-9

# pll_en's source rises over 100 ps in the start-up run. At ff_cold the points' 20 ps edge stopped the run with its
# step collapsed on pll_en, 12 ps into the edge, and the bias takes tens of nanoseconds to start either way.
PLL_EN_EDGE = 100e-12
STARTUP_CHUNK = 2e-9
STARTUP_LIMIT = 200e-9
BAND_SETTLE_LIMIT = 32e-9
SETTLE_TOLERANCE = 0.01
SETTLE_PERIODS = 20

# A settled window must also lie within 3 % of the frequency that the points measured for its band and tap.
# That rejects a half-started ring, which runs steadily several times too slow, while the bias's slow tail
# of about half a percent after start-up still counts as started.
EXPECTED_TOLERANCE = 0.03
STARTUP_BAND = 7
STARTUP_SLOTS = 4000

# Count a start-up crossing only after clkp - clkn has swung below -0.1 V since the last one. Before the ring
# starts, the disabled stages hold a steady wiggle of a few mV that otherwise passes the settling criterion.
STARTUP_ARM = 0.1

# Source stepping finds the operating point in a third of the iterations that gmin stepping takes, and
# reset drops options set in the control block, so they are set again after every reset.
POINT_OPTIONS = "option gminsteps=0 noopiter trtol=3"

# Source stepping alone fails at a few points (band 11, high tap, 1.01 vdd at ss_cold), so the retry keeps the
# full sequence with gmin stepping.
RETRY_OPTIONS = "option trtol=3"
OPERATING_POINT_FAILURE = "The operating point could not be simulated successfully"

STARTUP_OPTIONS = "option trtol=3"

# Start the points with the ring off balance.
POINT_KICK = ".ic v(clkp)={vdd*supply_scale} v(clkn)={0.5*vdd*supply_scale}"

# Kick the start-up run's ring with 0.1 fC into clkp 1 ns after pll_en rises, because a noiseless symmetric ring
# can rest at its balanced point. On the 40 to 50 fF of a ring node that is about 2 mV, under 1 % of the swing.
KICK_DELAY = 1e-9
KICK_CHARGE = 0.1e-15

# The points take the cells with their parallel devices and degenerated branches merged, which is exact
# without mismatch and removes about a seventh of the deck's transistors. The first point of every oscillator
# is measured on the cells as drawn too, and the two must agree. The start-up run takes the merged cells as
# well, and its step collapsed at ff_cold on either cells while pll_en rose in 20 ps.
MERGED_TOLERANCE = 1e-3
MERGED_ZERO_TOLERANCE = 1e-4

# Drift tracker
# Every point runs in the tracking state just after the release, drift_hold low and vdrift forced at the zero point
# that an operating point with drift_hold high gives at the same supply, one for each supply level of a run. The
# zero operating points keep the full sequence with gmin stepping, because a run cannot go on without them.
TRACKER_ZERO_OPTIONS = RETRY_OPTIONS
TRACKER_ZEROS_DONE = "tracker_zeros_done"

# The start-up run holds drift_hold high, as the sequencer does from pll_en through the calibration, and vdrift must
# come within 1 mV of its zero point inside the sequencer's 256 ns bias wait after pll_en. The run goes on past the
# ring's phases until vdrift has stayed inside for TRACKER_HOLD_TIME.
TRACKER_TOLERANCE = 1e-3
TRACKER_SETTLE_LIMIT = 256e-9
TRACKER_HOLD_TIME = 20e-9


def counted_period(time, value, settle=SETTLE_CROSSINGS, count=COUNT_PERIODS):
    """Mean period over count periods after the first settle rising zero crossings of value.

    Returns (period, first counted crossing, last counted crossing).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or time.size < 2:
        raise measure.WaveformError("time and value must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.WaveformError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise measure.WaveformError("time does not increase")
    edges = measure.rising_edges(time, value, 0.0)
    if edges.size < settle + count + 1:
        raise measure.WaveformError(f"{edges.size} rising crossings, {settle + count + 1} needed")
    first, last = edges[settle], edges[settle + count]
    return (last - first) / count, first, last


def settling_time(edges, event, expected, tolerance=SETTLE_TOLERANCE, periods=SETTLE_PERIODS):
    """Time from event to the end of the last period outside tolerance of the mean of the last periods.

    edges are rising crossing times. The last periods must all lie after event, within tolerance of their
    mean, and their mean near the expected period, or the ring has not settled and this raises.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise measure.WaveformError("crossing times must be finite and increasing")
    after = edges[edges > event]
    if after.size < periods + 1:
        raise measure.WaveformError(f"{after.size} crossings after {event:.4g} s, {periods + 1} needed")
    window = np.diff(after[-periods - 1:])
    mean = window.mean()
    if np.any(np.abs(window - mean) > tolerance * mean):
        raise measure.WaveformError(f"the last {periods} periods spread {np.ptp(window) / mean:.2%} about their mean")
    if not expected > 0:
        raise measure.WaveformError(f"the expected period {expected:g} s is not positive")
    if abs(mean - expected) > EXPECTED_TOLERANCE * expected:
        raise measure.WaveformError(f"the ring settled at {1 / mean / 1e9:.4f} GHz, {1 / expected / 1e9:.4f} GHz expected")

    # look back over every period that ends after the event
    ends = edges[1:]
    lengths = np.diff(edges)
    outside = np.nonzero((ends > event) & (np.abs(lengths - mean) > tolerance * mean))[0]
    if outside.size == 0:
        return 0.0, mean
    return float(ends[outside[-1]] - event), mean


def error_line(log):
    """The first line of an ngspice log that reports a failure, or None.

    A stop at a breakpoint prints a doAnalyses line too, sometimes with the text of an earlier Newton failure,
    so such a line is taken as a pause when it follows the stop condition and precedes the interrupt notice.
    """
    lines = log.splitlines()
    for number, line in enumerate(lines):
        for pattern in ERROR_PATTERNS:
            if not re.search(pattern, line, re.I):
                continue
            if pattern == r"doAnalyses: ":
                before = lines[number - 1] if number else ""
                after = next((text for text in lines[number + 1:] if text.strip()), "")
                if "condition met: stop" in before and after.strip().endswith("simulation interrupted"):
                    continue
            return line.strip()
    return None


def point_segments(log):
    """The log text of each oscillator point, by index, up to and including its end line."""
    segments = {}
    done = re.search(rf"^{TRACKER_ZEROS_DONE}\s*$", log, re.M)
    start = done.end() if done else 0
    for match in re.finditer(r"^oscillator_point (\d+) .*$", log, re.M):
        segments[int(match.group(1))] = log[start:match.end()]
        start = match.end()
    return segments


def failed_operating_points(log):
    """Indices of the oscillator points whose operating point failed."""
    return sorted(index for index, text in point_segments(log).items() if OPERATING_POINT_FAILURE in text)


def run_deck(corner, name, deck, control, body="", params=None, skip_failed_points=False, netlist=None):
    """Run a bench deck with stop breakpoints and return (log, cpu seconds).

    With skip_failed_points, the error lines of an oscillator point whose operating point failed are left to
    the caller, which reruns the point.
    """
    path = deck_path(deck)
    title = path.read_text().splitlines()[0].lstrip("* ").strip()

    def check(log):
        if skip_failed_points:
            segments = point_segments(log)
            for index in failed_operating_points(log):
                log = log.replace(segments[index], "")
        return error_line(log)

    log, _, cpu = run(corner, name, title, body, control, extra=(path,), solver="sparse", params=params, levels=(),
                      netlist=netlist, check=check)
    return log, cpu


def band_lines(band):
    """Band bits as deck parameters."""
    return [f"alterparam band_bit{bit}={(band >> bit) & 1}" for bit in range(4)]


def tracker_lines(options=TRACKER_ZERO_OPTIONS):
    """Control lines that leave the tracker just released from its zero point, for a run of this bench's deck."""
    return tracker.released_lines(options)


def checked_zero(log, run):
    return tracker.checked_zero(log, run)


def held_lines(band, vctrl, vdd, ramp=None):
    """Control lines that turn the band bit and control voltage sources into PWL sources.

    With ramp, each source rises from 0 V with the supply over ramp seconds, as the band register and the
    control voltage force do. Without it, each steps to its level at the present time of a paused transient.
    """
    levels = [(f"vband{bit}_src", vdd if (band >> bit) & 1 else 0.0) for bit in range(4)] + [("vctl", vctrl)]
    if ramp is None:
        return [f"alter @{source}[pwl] = [ 0 {level:.6f} 1 {level:.6f} ]" for source, level in levels]
    return [f"alter @{source}[pwl] = [ 0 0 {ramp:.6e} {level:.6f} ]" for source, level in levels]


def scan_lines(limit, arm=None):
    """Control lines that append the new rising crossings of clkp - clkn to the vector crossings.

    With arm, a crossing counts only when the difference has been below -arm since the last counted one, and
    the run keeps the state in the vector armed.
    """
    counted = [f"if found < {limit}",
               "let crossings[found] = time[sample] - diff[sample] * (time[sample+1] - time[sample]) / "
               "(diff[sample+1] - diff[sample])",
               "end",
               "let found = found + 1"]
    if arm is not None:
        counted = ["if armed", *counted, "let armed = 0", "end"]
    lines = ["let diff = v(clkp) - v(clkn)",
             "let samples = length(diff)",
             "let sample = scanned",
             "while sample < samples - 1"]
    if arm is not None:
        lines += [f"if diff[sample] < -{arm}", "let armed = 1", "end"]
    lines += ["if diff[sample] <= 0",
              "if diff[sample+1] > 0",
              *counted,
              "end",
              "end",
              "let sample = sample + 1",
              "end",
              "let scanned = samples - 1"]
    return lines


def armed_edges(time, value, arm):
    """Rising zero crossings of value, each after value has been below -arm since the one kept before."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = time[value < -arm]
    kept = []
    last = -np.inf
    for edge in measure.rising_edges(time, value, 0.0):
        if np.searchsorted(below, edge) > np.searchsorted(below, last, side="right"):
            kept.append(edge)
            last = edge
    return np.array(kept)


def point_lines(index, point, step=None, chunk=None, same_bias=False, waveform="point.txt", estimate=None,
                options=POINT_OPTIONS):
    """Control lines of one oscillator point.

    Without step and chunk, the step comes from the period of the point before, which the run keeps in the
    variable previous_period, or from estimate, an expression of earlier points' periods. The run then pauses
    once near the last needed crossing and again just past it when the first pause was short. With step and
    chunk, the point runs in a ladder of equal chunks. With same_bias the point takes its step and pauses from
    the point before, so that the supply points of one bias share their time steps and breakpoints.
    """
    band, vctrl, supply = point[:3]
    needed = SETTLE_CROSSINGS + COUNT_PERIODS + 1
    ladder = chunk is not None
    copied = same_bias and not ladder
    lines = [f"alterparam vctl={vctrl:.6f}", f"alterparam supply_scale={supply:.4f}", *band_lines(band),
             "reset", options, "delete all", "save clkp clkn"]

    # size the step and the length
    # Vectors live in the plot of the run that made them, so the period between points is kept in a variable.
    lines.append(f"let period = {estimate or '$previous_period'}")
    lines.append(f"set period_{index} = $&period")
    if step is not None:
        lines.append(f"let step = {step:.4e}")
    elif not same_bias:
        lines += [f"let step = period / {STEPS_PER_PERIOD}", f"if step > {LARGEST_STEP:.4e}",
                  f"let step = {LARGEST_STEP:.4e}", "end"]
    if ladder:
        lines.append(f"let chunk_length = {chunk:.6e}")
    elif not same_bias:
        lines.append(f"let chunk_length = {CHUNK_PERIODS} * period")
    lines.append(f"let end_time = {CHUNKS} * chunk_length")

    # place the pauses known ahead of the run
    if ladder:
        for number in range(1, CHUNKS):
            lines += [f"let stop_time = {number} * chunk_length", "stop when time = $&stop_time"]
    elif copied:
        lines += [f"stop when time = $stop_at_{number}" for number in range(1, CHUNKS + 1)]
    else:
        lines += [f"let first_stop = {FIRST_STOP_PERIODS} * period", "stop when time = $&first_stop"]

    # run until the crossings are counted
    lines += ["tran $&step $&end_time 0 $&step",
              f"let crossings = vector({CROSSING_SLOTS})",
              f"let stops = vector({CHUNKS})",
              "let found = 0", "let scanned = 0", "let chunk = 1"]
    if ladder:
        lines += [f"let stops[{number - 1}] = {number} * chunk_length" for number in range(1, CHUNKS + 1)]
    elif copied:
        lines += [f"let stops[{number - 1}] = $stop_at_{number}" for number in range(1, CHUNKS + 1)]
    else:
        lines += [f"let stops[{number}] = {UNUSED_STOP}" for number in range(1, CHUNKS)]
        lines.append("let stops[0] = first_stop")
    lines += [f"while chunk <= {CHUNKS}",
              *scan_lines(CROSSING_SLOTS),
              f"if found >= {needed}", "break", "end",
              "let stop_time = stops[chunk-1]",
              "if stop_time > end_time", "let stop_time = end_time", "end",
              # A run that ended before its pause has failed and fails the bench. Resume would start it again.
              "if time[length(time)-1] < stop_time - step", "break", "end",
              "if time[length(time)-1] > end_time - step", "break", "end"]
    if not (ladder or copied):
        # pause again a quarter period past the last needed crossing, as the crossings so far predict it
        lines += [f"if chunk < {CHUNKS}",
                  "if found >= 2",
                  "let measured = (crossings[found-1] - crossings[0]) / (found - 1)",
                  f"let next_stop = crossings[found-1] + ({needed} - found + {STOP_MARGIN_PERIODS}) * measured",
                  "else",
                  f"let next_stop = time[length(time)-1] + {CHUNK_PERIODS} * period",
                  "end",
                  "if next_stop < time[length(time)-1] + 10 * step",
                  "let next_stop = time[length(time)-1] + 10 * step",
                  "end",
                  "if next_stop < end_time",
                  "let stops[chunk] = next_stop",
                  "stop when time = $&next_stop",
                  "end",
                  "end"]
    lines += [f"if chunk < {CHUNKS}", "resume", "end",
              "let chunk = chunk + 1",
              "end"]

    # keep the period and the pauses for the next points
    lines += [f"if found >= {needed}",
              f"let period = (crossings[{needed - 1}] - crossings[{SETTLE_CROSSINGS}]) / {COUNT_PERIODS}",
              "set previous_period = $&period",
              f"set period_{index} = $&period",
              "end"]
    for number in range(1, CHUNKS + 1):
        lines += [f"let stop_value = stops[{number - 1}]", f"set stop_at_{number} = $&stop_value"]
    lines += ["let diff = v(clkp) - v(clkn)",
              f"wrdata {waveform} diff",
              "rusage all",
              f"echo oscillator_point {index} $&found $&step $&chunk_length",
              "destroy all"]
    return lines


def period_estimate(points, index):
    """An expression for the period of points[index] from the periods of earlier points, or None.

    A tap is estimated from the tap before in its own band, scaled as the same two taps of the nearest band
    below, and the first tap of a band from the two bands below at that tap.
    """
    band, vctrl, supply = points[index][:3]
    earlier = {point[:3]: position for position, point in enumerate(points[:index])}
    below = sorted({other for other, _, level in earlier if other < band and level == supply}, reverse=True)
    own = [other_vctrl for other, other_vctrl, level in earlier if other == band and level == supply]
    if own:
        previous = own[-1]
        for other in below:
            if (other, vctrl, supply) in earlier and (other, previous, supply) in earlier:
                return (f"$period_{earlier[band, previous, supply]} * $period_{earlier[other, vctrl, supply]} "
                        f"/ $period_{earlier[other, previous, supply]}")
        return None
    nearest = [other for other in below if (other, vctrl, supply) in earlier]
    if len(nearest) >= 2:
        first, second = earlier[nearest[0], vctrl, supply], earlier[nearest[1], vctrl, supply]
        return f"$period_{first} * $period_{first} / $period_{second}"
    return None


def check_temperature(log, temperature, skipped=(), name="oscillator"):
    """Fail unless every analysis of every point but the skipped ones ran at temperature."""
    for index, text in point_segments(log).items():
        if index in skipped:
            continue
        used = [float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+)", text, re.M)]
        if not used:
            raise SimulationError(f"{name}: point {index} reports no analysis temperature")
        if any(abs(value - temperature) > 0.01 for value in used):
            raise SimulationError(f"{name}: point {index} ran at {used[0]:g} C, not {temperature:g} C")


def point_statistics(log):
    """Crossings, step, chunk, CPU split and steps of each point, from the lines ahead of its end line."""
    statistics = {}
    segments = re.split(r"^oscillator_point (\d+) (\S+) (\S+) (\S+)\s*$", log, flags=re.M)
    for position in range(1, len(segments), 5):
        text = segments[position - 1]
        index, found, step, chunk = segments[position:position + 4]

        def number(label):
            values = re.findall(rf"^{label}[^=\n]*=\s*([0-9.eE+-]+)", text, re.M)
            return float(values[-1]) if values else float("nan")
        total, transient = number("Total analysis time"), number("Transient analysis time")
        statistics[int(index)] = {"found": int(float(found)), "step": float(step), "chunk": float(chunk),
                                  "operating_point_s": total - transient, "transient_s": transient,
                                  "timepoints": number("Transient timepoints")}
    return statistics


def settled_lines(event, expected):
    """Control lines that set settled when the last periods lie after event, within tolerance of their mean,
    and their mean near the expected period."""
    window = SETTLE_PERIODS
    return ["let settled = 0",
            f"if found > {window}",
            f"if crossings[found-{window + 1}] > {event}",
            f"let window_mean = (crossings[found-1] - crossings[found-{window + 1}]) / {window}",
            "let worst = 0",
            f"let position = found - {window}",
            "while position < found",
            "let deviation = abs(crossings[position] - crossings[position-1] - window_mean)",
            "if deviation > worst", "let worst = deviation", "end",
            "let position = position + 1",
            "end",
            f"if worst <= {SETTLE_TOLERANCE} * window_mean",
            f"if abs(window_mean - {expected:.6e}) <= {EXPECTED_TOLERANCE * expected:.6e}", "let settled = 1", "end",
            "end",
            "end",
            "end"]


def startup_lines(phases, step, waveform, vdd):
    """Control lines of the start-up run.

    An operating point with pll_en high gives the tracker's zero point first. The run itself starts with every
    node at 0 V and no operating point. The supply ramps from 0 V to vdd, with the band bits and control voltage of
    the first phase on it, and pll_en rises once it has settled. Each later phase switches the band and control
    voltage sources in the running transient at the end of the phase before, which is then its event. After the
    phases the run goes on until vdrift has stayed within TRACKER_TOLERANCE of its zero point for
    TRACKER_HOLD_TIME, or past the bias wait.
    """
    tracker_end = PLL_EN_RISE + TRACKER_SETTLE_LIMIT + TRACKER_HOLD_TIME
    total = max(sum(phase["chunks"] for phase in phases), int(np.ceil(tracker_end / STARTUP_CHUNK)) + 1)
    first = phases[0]

    # zero point, with drift_hold high and vdrift free as in the run
    lines = ["alterparam pll_en_start=1", "reset", TRACKER_ZERO_OPTIONS, "op", "let tracker_zero = v(vdrift)",
             "set tracker_startup = $&tracker_zero", "echo tracker_zero tracker_startup $&tracker_zero",
             "destroy all", "alterparam pll_en_start=0"]

    lines += ["reset", STARTUP_OPTIONS, "delete all", "save clkp clkn vdrift",
             f"alter @vdd[pwl] = [ 0 0 {SUPPLY_RAMP:.6e} {vdd:.6f} ]",
             f"alter @vpll_en_src[pwl] = [ 0 0 {PLL_EN_RISE:.6e} 0 {PLL_EN_RISE + PLL_EN_EDGE:.6e} {vdd:.6f} ]",
             *held_lines(first["band"], first["vctrl"], vdd, SUPPLY_RAMP)]
    lines += [f"stop when time={STARTUP_CHUNK * number:.6e}" for number in range(1, total)]
    lines += [f"tran {step:.4e} {STARTUP_CHUNK * total:.6e} 0 {step:.4e} uic",
              f"let crossings = vector({STARTUP_SLOTS})",
              "let found = 0", "let scanned = 0", "let armed = 0", "let chunk = 1",
              f"let phase_start = {PLL_EN_RISE:.6e}"]
    for number, phase in enumerate(phases):
        if number:
            lines += ["let phase_start = time[length(time)-1]", *held_lines(phase["band"], phase["vctrl"], vdd),
                      "resume", "let chunk = chunk + 1"]
        lines += ["let phase_chunk = 1",
                  f"while phase_chunk <= {phase['chunks']}",
                  *scan_lines(STARTUP_SLOTS, STARTUP_ARM),
                  *settled_lines("phase_start", phase["expected_s"]),
                  "if settled", "break", "end",
                  f"if phase_chunk < {phase['chunks']}", "resume", "let chunk = chunk + 1", "end",
                  "let phase_chunk = phase_chunk + 1",
                  "end",
                  "let phase_end = time[length(time)-1]",
                  f"echo startup_phase {number} $&settled $&phase_start $&phase_end $&found",
                  "if settled eq 0", "goto finish", "end"]

    # wait for the tracker
    lines += [f"while time[length(time)-1] < {tracker_end:.6e}",
              "let tracker_offset = abs(v(vdrift) - $tracker_startup)",
              f"let tracker_last = vecmax((tracker_offset gt {TRACKER_TOLERANCE:.4e}) * time)",
              f"if time[length(time)-1] - tracker_last >= {TRACKER_HOLD_TIME:.4e}", "break", "end",
              "resume",
              "end"]
    lines += ["label finish",
              "let diff = v(clkp) - v(clkn)",
              f"wrdata {waveform} diff v(vdrift)"]
    return lines


def tracker_settling(time, vdrift, zero, event, tolerance=TRACKER_TOLERANCE, hold=TRACKER_HOLD_TIME):
    """Time from event until vdrift last lies more than tolerance from zero.

    vdrift must leave the band after event and then stay inside it for hold before the waveform ends, or the
    tracker has not settled and this raises.
    """
    time, vdrift = measure.checked_waveform(time, vdrift, "vdrift")
    if not (np.isfinite(zero) and np.isfinite(event) and tolerance > 0 and hold > 0):
        raise measure.WaveformError("the zero point, event, tolerance and hold must be finite and positive")
    outside = np.nonzero(np.abs(vdrift - zero) > tolerance)[0]
    if outside.size == 0 or time[outside[-1]] <= event:
        raise measure.WaveformError(f"vdrift lies within {tolerance * 1e3:g} mV of its zero point from before "
                                    f"{event * 1e9:.2f} ns, so it gives no settling time")
    last = outside[-1]
    if last + 1 >= time.size or time[-1] - time[last] < hold:
        raise measure.WaveformError(f"vdrift does not stay within {tolerance * 1e3:g} mV of {zero:.4f} V for "
                                    f"{hold * 1e9:g} ns before the run ends at {time[-1] * 1e9:.1f} ns")

    # the crossing into the band between the last sample outside and the first inside
    low, high = time[last], time[last + 1]
    before, after = abs(vdrift[last] - zero) - tolerance, abs(vdrift[last + 1] - zero) - tolerance
    crossing = low + (high - low) * before / (before - after) if before != after else high
    return float(crossing - event)


def rough_period(waveform):
    """Mean period of whatever rising crossings a failed point left, or None."""
    try:
        time, columns = measure.load_columns(waveform, ["diff"])
    except measure.WaveformError:
        return None
    edges = measure.rising_edges(time, columns["diff"], 0.0)
    return float(np.mean(np.diff(edges))) if edges.size >= 3 else None


def normal_point(point):
    """(band, vctrl, supply scale, vdrift or None) of a point given with two to four fields."""
    if not 2 <= len(point) <= 4:
        raise SimulationError(f"oscillator point {point!r} must hold band, vctrl and optionally supply and vdrift")
    band, vctrl, supply, vdrift = (*point, 1.0, None)[:4] if len(point) == 2 else (*point, None)[:4]
    values = [float(vctrl), float(supply)] + ([] if vdrift is None else [float(vdrift)])
    if not np.all(np.isfinite(values)) or not float(supply) > 0:
        raise SimulationError(f"oscillator point {point!r} holds a value that is not finite or a supply that is "
                              "not positive")
    return int(band), float(vctrl), float(supply), None if vdrift is None else float(vdrift)


def point_order(point):
    """Sort key of a normal point, with the zero-point default ahead of any forced vdrift."""
    return point[:3] + (-np.inf if point[3] is None else point[3],)


class Oscillator:
    """Ring frequency at given band and control voltage, from the transistor oscillator with its bias."""

    def __init__(self, corner):
        self.corner = corner
        self.runs = 0
        self.cpu_s = 0.0
        self.statistics = []
        self.zero_points = {}
        self.netlist, removed = merge_cells(corner.netlist, corner.directory)
        self.checked = False
        print(f"oscillator runs on the cells with {removed} parallel elements merged", flush=True)

    def _run_points(self, points, sizes=None, merged=True, temperature=None, zero_supply=None, first_period=None):
        """One ngspice run over (band, vctrl, supply, vdrift) points, returning the counted period of each point or
        None.

        sizes gives (step, chunk) for each point, and marks the retry. Without it, each point is sized from the
        one before, and the first from first_period or FIRST_PERIOD, and a point whose operating point fails is
        returned without a period. Without temperature the run keeps the corner's. A point whose vdrift is None
        takes the tracker's zero point at its own supply, or with zero_supply the one at that supply scale moved
        by the supply step.
        """
        self.runs += 1
        name = f"oscillator_{self.runs}"
        control = [f"set previous_period = {first_period or FIRST_PERIOD:.4e}"]

        # take the tracker's zero points first
        zero_options = TRACKER_ZERO_OPTIONS + (f" temp={temperature:g}" if temperature is not None else "")
        levels = sorted({point[2] if zero_supply is None else zero_supply for point in points if point[3] is None})
        for number, level in enumerate(levels):
            control += tracker.zero_lines(f"tracker_zero_{number}", zero_options, level)
        control.append(f"echo {TRACKER_ZEROS_DONE}")

        waveforms = []
        for index, point in enumerate(points):
            if point[3] is None:
                level = point[2] if zero_supply is None else zero_supply
                control += tracker.level_lines(f"tracker_zero_{levels.index(level)}",
                                               (point[2] - level) * self.corner.vdd)
            else:
                control.append(f"alterparam drift_level={point[3]:.6f}")
            waveform = f"{name}_point{index}.txt"
            waveforms.append(self.corner.directory / waveform)
            waveforms[-1].unlink(missing_ok=True)
            same_bias = index > 0 and points[index - 1][:2] == point[:2]
            step, chunk = sizes[index] if sizes else (None, None)
            estimate = None if sizes or same_bias else period_estimate(points, index)
            options = RETRY_OPTIONS if sizes else POINT_OPTIONS
            if temperature is not None:
                options += f" temp={temperature:g}"
            control += point_lines(index, point, step, chunk, same_bias, waveform, estimate, options)
        log, cpu = run_deck(self.corner, name, "oscillator.sp", "\n".join(control), body=POINT_KICK,
                            skip_failed_points=not sizes, netlist=self.netlist if merged else None)
        operating_failures = failed_operating_points(log) if not sizes else []
        self.cpu_s += cpu
        zeros = tracker.zeros(log)
        if sorted(zeros) != sorted(f"tracker_zero_{number}" for number in range(len(levels))):
            raise SimulationError(f"{name}: {len(zeros)} of {len(levels)} tracker zero points were taken")
        for number, level in enumerate(levels):
            self.zero_points[level, temperature] = zeros[f"tracker_zero_{number}"]
            print(f"{name}: tracker zero point {zeros[f'tracker_zero_{number}']:.5f} V at {level:.4f} of vdd",
                  flush=True)
        statistics = point_statistics(log)
        if sorted(statistics) != list(range(len(points))):
            raise SimulationError(f"{name}: {len(statistics)} of {len(points)} points reported their end")
        check_temperature(log, self.corner.temperature if temperature is None else temperature, operating_failures,
                          name)
        results = []
        for index, waveform in enumerate(waveforms):
            entry = {**statistics[index], "point": points[index], "run": name, "temperature": temperature}
            if index in operating_failures:
                print(f"{name}: point {index} {points[index]} found no operating point", flush=True)
                entry["period"] = None
                entry["estimate"] = None
                results.append(entry)
                continue
            try:
                time, columns = measure.load_columns(waveform, ["diff"])
                entry["period"] = counted_period(time, columns["diff"])[0]
            except measure.WaveformError as error:
                print(f"{name}: point {index} {points[index]} counts no period ({error})", flush=True)
                entry["period"] = None
                entry["estimate"] = rough_period(waveform)
            results.append(entry)
        self.statistics += results
        return results

    def measure(self, points, temperature=None, zero_supply=None, expected_hz=None):
        """Frequencies at (band, vctrl), (band, vctrl, supply scale) or (band, vctrl, supply scale, vdrift) points,
        in the order given.

        The points run in order of band, control voltage and supply, so that each is sized from the point
        before, and the supply points of one band and control voltage share a step. Every point of the call runs
        at temperature in C, or at the corner's without it. vdrift is the tracker's integrator in volts, and
        without it (or with None) the tracker is just released from its zero point at the point's supply. With
        zero_supply, every such point keeps vdd - vdrift of the zero point at that supply scale, as after a supply
        step faster than the tracker, since C_drift is tied to vdd. With expected_hz, a frequency for each point,
        the run's first point is sized from its own expected period instead of FIRST_PERIOD.
        """
        points = [normal_point(point) for point in points]
        ordered = sorted(set(points), key=point_order)
        first_period = None
        if expected_hz is not None:
            expected = np.asarray(expected_hz, dtype=float)
            if expected.shape != (len(points),) or not np.all(np.isfinite(expected)) or np.any(expected <= 0):
                raise SimulationError("the expected frequencies must be one finite positive value for each point")
            first_period = 1 / dict(zip(points, expected))[ordered[0]]
        results = dict(zip(ordered, self._run_points(ordered, temperature=temperature, zero_supply=zero_supply,
                                                     first_period=first_period)))

        # rerun failed points once at half the step and with gmin stepping, with the other supply points of their
        # bias
        failed = sorted({point[:2] for point, entry in results.items() if entry["period"] is None})
        if failed:
            retry = [point for point in ordered if point[:2] in failed]
            sizes = []
            for point in retry:
                entry = results[point]
                estimate = entry.get("estimate") or 2 * entry["chunk"] / CHUNK_PERIODS
                sizes.append((0.5 * entry["step"], CHUNK_PERIODS * estimate))
            print(f"rerunning {len(retry)} oscillator points at half the step", flush=True)
            for point, entry in zip(retry, self._run_points(retry, sizes, temperature=temperature,
                                                            zero_supply=zero_supply)):
                if entry["period"] is None:
                    raise SimulationError(f"oscillator point {point} counted no period at half the step either")
                results[point] = entry
        if not self.checked:
            self.check_merged(ordered[0], 1 / results[ordered[0]]["period"], temperature, zero_supply)
        return [1 / results[point]["period"] for point in points]

    def check_merged(self, point, frequency, temperature=None, zero_supply=None):
        """Measure a point on the cells as drawn and hold the merged cells' frequency and tracker zero point to it."""
        level = (point[2] if zero_supply is None else zero_supply, temperature)
        merged_zero = self.zero_points[level]
        entry = self._run_points([point], merged=False, temperature=temperature, zero_supply=zero_supply,
                                 first_period=1 / frequency)[0]

        # rerun a failed point once with gmin stepping, at its own step, so that it stays comparable
        # Source stepping missed the operating point of the cells as drawn at band 0 and the low tap at ss_cold,
        # where the merged cells found it.
        if entry["period"] is None:
            print(f"rerunning oscillator point {point} on the cells as drawn with gmin stepping", flush=True)
            entry = self._run_points([point], [(entry["step"], CHUNK_PERIODS / frequency)], merged=False,
                                     temperature=temperature, zero_supply=zero_supply)[0]
        if entry["period"] is None:
            raise SimulationError(f"oscillator point {point} counted no period on the cells as drawn")
        difference = frequency * entry["period"] - 1
        zero_difference = merged_zero - self.zero_points[level]
        print(f"merged cells at band {point[0]}, {point[1]:.4f} V: {difference:+.2e} against the cells as drawn, "
              f"tracker zero point {zero_difference * 1e3:+.4f} mV", flush=True)
        if not abs(difference) <= MERGED_TOLERANCE:
            raise SimulationError(f"the merged cells move the frequency by {difference:+.2e}, more than "
                                  f"{MERGED_TOLERANCE:g}")
        if not abs(zero_difference) <= MERGED_ZERO_TOLERANCE:
            raise SimulationError(f"the merged cells move the tracker's zero point by {zero_difference * 1e3:+.4f} mV, "
                                  f"more than {MERGED_ZERO_TOLERANCE * 1e3:g} mV")
        self.zero_points[level] = merged_zero
        self.checked = True

    def cpu_report(self):
        """Mean CPU split of the points run so far, in seconds per point."""
        operating = np.nanmean([entry["operating_point_s"] for entry in self.statistics])
        transient = np.nanmean([entry["transient_s"] for entry in self.statistics])
        timepoints = np.nanmean([entry["timepoints"] for entry in self.statistics])
        return {"points": len(self.statistics), "operating_point_s": operating, "transient_s": transient,
                "timepoints": timepoints}

    def startup(self, taps, curves, steps=((STARTUP_BAND, STARTUP_BAND + 1, 1),)):
        """Bias start-up from pll_en, then each band step of steps, (from, to, tap), in one transient.

        curves is the tuning table in Hz. The fastest band and tap that the run visits set its step, and the
        start-up band's middle tap sets how many chunks each phase may take. Returns every phase with its
        settling time.
        """
        curves = np.asarray(curves, dtype=float)
        visited = [(STARTUP_BAND, 1)] + [(band, tap) for start, stop, tap in steps for band in (start, stop)]
        step = min(1 / max(curves[band, tap] for band, tap in visited) / STEPS_PER_PERIOD, LARGEST_STEP)
        window = 1.1 * SETTLE_PERIODS / curves[STARTUP_BAND, 1]

        # A band phase may take four windows of the start-up band, because the slowest band's periods are
        # about four times as long.
        band_chunks = int(np.ceil((BAND_SETTLE_LIMIT + 4 * window) / STARTUP_CHUNK)) + 1
        phases = [{"kind": "start-up", "band": STARTUP_BAND, "vctrl": taps[1], "expected_s": 1 / curves[STARTUP_BAND, 1],
                   "chunks": int(np.ceil((PLL_EN_RISE + STARTUP_LIMIT + window) / STARTUP_CHUNK)) + 1}]
        for start, stop, tap in steps:
            if (phases[-1]["band"], phases[-1]["vctrl"]) != (start, taps[tap]):
                # settle at the band below first, which is not a measurement
                phases.append({"kind": "approach", "band": start, "vctrl": taps[tap], "chunks": band_chunks,
                               "expected_s": 1 / curves[start, tap]})
            phases.append({"kind": "band step", "band": stop, "vctrl": taps[tap], "chunks": band_chunks,
                           "expected_s": 1 / curves[stop, tap]})

        self.runs += 1
        name = f"oscillator_startup_{self.runs}"
        waveform = f"{name}.txt"
        (self.corner.directory / waveform).unlink(missing_ok=True)
        control = startup_lines(phases, step, waveform, self.corner.vdd)
        params = {"kick_time": f"{PLL_EN_RISE + KICK_DELAY:.6e}", "kick_charge": f"{KICK_CHARGE:.6e}"}
        print(f"start-up from a {SUPPLY_RAMP * 1e9:.0f} ns supply ramp at 0 V, pll_en at {PLL_EN_RISE * 1e9:.0f} ns "
              f"and {KICK_CHARGE * 1e15:.2f} fC into clkp {KICK_DELAY * 1e9:.0f} ns later", flush=True)
        log, cpu = run_deck(self.corner, name, "oscillator_startup.sp", "\n".join(control), params=params,
                            netlist=self.netlist)
        self.cpu_s += cpu

        # check every phase on the crossings of the whole run
        reports = re.findall(r"^startup_phase (\d+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M)
        time, columns = measure.load_columns(self.corner.directory / waveform, ["diff", "vdrift"])
        edges = armed_edges(time, columns["diff"], STARTUP_ARM)
        for number, phase in enumerate(phases):
            if number >= len(reports):
                raise SimulationError(f"{name}: phase {number} ({phase['kind']}) did not run, see {name}.log")
            _, settled, start, end, found = reports[number]
            if int(float(found)) > STARTUP_SLOTS:
                raise SimulationError(f"{name}: {found} crossings overflow the run's {STARTUP_SLOTS} slots")
            if float(settled) != 1:
                raise SimulationError(f"{name}: the {phase['kind']} to band {phase['band']} did not settle "
                                      f"within {SETTLE_TOLERANCE:.0%} by {float(end) * 1e9:.1f} ns")
            phase["event_s"] = float(start)
            phase["settle_s"], phase["period_s"] = settling_time(edges[edges <= float(end)], phase["event_s"],
                                                                  phase["expected_s"])
            print(f"{phase['kind']} to band {phase['band']} at {phase['vctrl']:.4f} V from "
                  f"{phase['event_s'] * 1e9:.2f} ns: settled in {phase['settle_s'] * 1e9:.2f} ns at "
                  f"{1 / phase['period_s'] / 1e9:.4f} GHz", flush=True)

        # tracker zero point
        zeros = tracker.zeros(log)
        if "tracker_startup" not in zeros:
            raise SimulationError(f"{name}: the tracker's zero point was not taken, see {name}.log")
        drift = {"zero_v": zeros["tracker_startup"]}
        try:
            drift["settle_s"] = tracker_settling(time, columns["vdrift"], drift["zero_v"], PLL_EN_RISE)
        except measure.WaveformError as error:
            raise SimulationError(f"{name}: {error}") from None
        print(f"tracker: vdrift within {TRACKER_TOLERANCE * 1e3:g} mV of its zero point {drift['zero_v']:.5f} V "
              f"{drift['settle_s'] * 1e9:.2f} ns after pll_en", flush=True)
        return {"phases": phases, "step_s": step, "cpu_s": cpu, "tracker": drift}
