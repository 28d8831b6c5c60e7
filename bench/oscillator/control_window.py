"""Control window at fixed codes"""

from collections import defaultdict

import numpy as np

from bench.common.spice_run import SimulationError
from bench.oscillator.measure_window import (WindowMeasureError, control_voltage, hold_temperature, least_window_margin,
                                             tuning_voltage, window_margin_pct)
from bench.oscillator.oscillator import Oscillator
from model import run_model

REFERENCE_HZ = 250e6
DIVIDES = (12, 14, 16, 18)
SUPPLY_ENDS = (0.665, 0.735)
TEMPERATURE_STEP = 25.0
TEMPERATURE_RANGE = (-40.0, 125.0)
DRIFT_CORNER = "tt"

# Each condition starts at the calibration's lock voltage, and the next point goes a quarter beyond the
# voltage that the points so far predict, so that the second point brackets the target unless the prediction
# is more than a quarter short. A condition may take four points before the bench fails.
OVERSHOOT = 1.25
SMALLEST_STEP = 3e-3
POINT_LIMIT = 4

# The cold calibration measures only the taps that the logic counts. The other entries of its table are the
# corner's table scaled by the median ratio of the measured ones, and the calibration is run again until it
# counts no such entry.
CALIBRATION_ROUNDS = 6

# Each N's next temperature is its crossing, extrapolated linearly from its last two samples or interpolated
# between the two that bracket it, until a sample lies within half a percent of the window of the crossing.
# At about 0.4 % of the window per degree at tt that is about a degree.
REFINE_MARGIN = 0.5
REFINE_ROUNDS = 3


def drift_conditions(vdd, temperature, low=TEMPERATURE_RANGE[0], high=TEMPERATURE_RANGE[1]):
    """(supply in V, supply scale, temperature) of each drift condition, the supply ends first.

    A supply end at the corner's own supply is the calibration's own condition, with a scale of None.
    """
    found = []
    for supply in SUPPLY_ENDS:
        own = abs(supply - vdd) < 1e-6
        found.append((supply, None if own else supply / vdd, temperature))
    for offset in (-TEMPERATURE_STEP, TEMPERATURE_STEP):
        if low <= temperature + offset <= high:
            found.append((vdd, 1.0, temperature + offset))
    return found


def label(supply, temperature):
    return f"{supply:.3f} V, {temperature:g} C"


def next_voltage(case):
    """The next control voltage to measure for a condition whose points do not yet bracket its target."""
    if not case["points"]:
        return case["start"]
    ordered = sorted(case["points"], key=lambda point: abs(point[1] - case["target"]))
    nearest, frequency = ordered[0]
    if len(ordered) >= 2 and ordered[1][0] != nearest:
        slope = (ordered[1][1] - frequency) / (ordered[1][0] - nearest)
    else:
        slope = np.polyval(np.polyder(case["fit"]), nearest)
    if not slope > 0:
        raise SimulationError(f"N = {case['divide']} at {case['label']}: the band does not tune upwards")
    step = OVERSHOOT * (case["target"] - frequency) / slope
    if abs(step) < SMALLEST_STEP:
        step = SMALLEST_STEP if step >= 0 else -SMALLEST_STEP
    return float(nearest + step)


def bracketed_voltage(case):
    """The control voltage from the two adjacent points that bracket the target, or None."""
    points = sorted(case["points"])
    for (low_v, low_f), (high_v, high_f) in zip(points, points[1:]):
        if low_f <= case["target"] <= high_f:
            return control_voltage([low_v, high_v], [low_f, high_f], case["target"], case["fit"][0]), (low_v, high_v)
    return None


def window_part(corner, parameters, points, oscillator):
    """The window left after calibration at each N at the supply ends and 25 C either side; print the least."""
    vdd, own = corner.vdd, corner.temperature
    taps = np.asarray(parameters["taps_v"], dtype=float)
    table = np.asarray(parameters["oscillator_hz"], dtype=float)
    before, counted = oscillator.cpu_s, len(oscillator.statistics)

    # set up every N and condition
    cases, margins = {}, {}
    for divide, point in points.items():
        print(f"N {divide}: band {point['band']}, lock at {point['vctrl']:.4f} V, window margin "
              f"{window_margin_pct(point['vctrl'], vdd):.2f} % after calibration ({vdd:.3f} V, {own:g} C)", flush=True)
        for supply, scale, temperature in drift_conditions(vdd, own):
            key = (divide, label(supply, temperature))
            if scale is None:
                margins[key] = window_margin_pct(point["vctrl"], vdd)
                print(f"N {divide} at {key[1]}: the calibration's own condition, margin {margins[key]:.2f} %",
                      flush=True)
                continue
            cases[key] = {"divide": divide, "label": key[1], "band": point["band"], "scale": scale,
                          "supply": supply, "temperature": temperature, "target": divide * REFERENCE_HZ,
                          "start": point["vctrl"], "fit": np.polyfit(taps, table[point["band"]], 2), "points": []}

    # measure each condition until two points bracket its target
    pending = dict(cases)
    for _ in range(POINT_LIMIT):
        if not pending:
            break
        runs = defaultdict(list)
        for key, case in pending.items():
            runs[case["temperature"]].append((key, next_voltage(case)))
        for temperature, wanted in runs.items():
            frequencies = oscillator.measure([(cases[key]["band"], vctrl, cases[key]["scale"]) for key, vctrl in wanted],
                                             temperature=None if temperature == own else temperature)
            for (key, vctrl), frequency in zip(wanted, frequencies):
                cases[key]["points"].append((vctrl, frequency))
        for key in list(pending):
            case = cases[key]
            try:
                found = bracketed_voltage(case)
            except WindowMeasureError as error:
                raise SimulationError(f"N = {key[0]} at {key[1]}: {error}") from None
            if found is None:
                continue
            vctrl, span = found
            margins[key] = window_margin_pct(vctrl, case["supply"])
            print(f"N {key[0]} at {key[1]}: band {case['band']}, lock at {vctrl:.4f} V between {span[0]:.4f} and "
                  f"{span[1]:.4f} V ({len(case['points'])} points), window margin {margins[key]:.2f} %", flush=True)
            del pending[key]
    if pending:
        key = next(iter(pending))
        raise SimulationError(f"N = {key[0]} at {key[1]}: {POINT_LIMIT} points do not bracket the target")

    worst, margin = least_window_margin(margins)
    cpu = oscillator.cpu_s - before
    print(f"least window margin at N = {worst[0]}, {worst[1]}")
    print(f"window_margin_pct = {margin:.2f}")
    print(f"window part: {len(oscillator.statistics) - counted} oscillator points, {cpu:.1f} s of CPU", flush=True)
    return margin


def filled_table(table, measured):
    """The table with the measured entries in place and every other entry scaled by their median ratio."""
    ratio = np.median([frequency / table[band, tap] for (band, tap), frequency in measured.items()]) if measured else 1.0
    filled = table * ratio
    for (band, tap), frequency in measured.items():
        filled[band, tap] = frequency
    return filled


def cold_calibration(oscillator, parameters, directory, temperature):
    """The model's calibration at every N on the ring at temperature, with every tap it counts measured there.

    Returns each N's calibration result and the measured entries, {(band, tap): Hz}.
    """
    binary = run_model.prebuilt()
    table = np.asarray(parameters["oscillator_hz"], dtype=float)
    taps = parameters["taps_v"]
    measured = {}

    # scale the table by the first trial of every search before the first calibration
    first = (8, 1)
    measured[first] = oscillator.measure([(first[0], taps[first[1]])], temperature=temperature)[0]
    for number in range(CALIBRATION_ROUNDS):
        # calibrate on the table as measured so far
        trial = {**parameters, "oscillator_hz": filled_table(table, measured).tolist(), "temp": temperature}
        results = {divide: run_model.cold_start(trial, divide, directory / "drift_model_runs", binary,
                                                name=f"cold_{divide}_round{number}")
                   for divide in DIVIDES}

        # list the taps that the logic counted, and every tap of the band it chose
        needed = set()
        for divide, result in results.items():
            for window in result["counts"]:
                if window["tracking"]:
                    continue
                if window["cal_sel"] not in (0, 1, 2):
                    raise SimulationError(f"N = {divide}: a calibration window counts at cal_sel {window['cal_sel']}")
                needed.add((window["band"], window["cal_sel"]))
            needed |= {(result["band"], tap) for tap in range(3)}
        missing = sorted(needed - set(measured))
        if not missing:
            return results, measured

        # measure the missing taps
        print(f"cold calibration round {number}: measuring {len(missing)} taps at {temperature:g} C", flush=True)
        frequencies = oscillator.measure([(band, taps[tap]) for band, tap in missing], temperature=temperature)
        measured.update(zip(missing, frequencies))
    raise SimulationError(f"the calibration at {temperature:g} C still counts unmeasured taps after "
                          f"{CALIBRATION_ROUNDS} rounds")


def drift_part(corner, parameters, points, oscillator):
    """Calibrate at -40 C, hold the codes as the temperature rises, and print the rise that keeps every N's
    target inside the window."""
    if corner.name != DRIFT_CORNER:
        print(f"the drift at fixed codes runs at {DRIFT_CORNER} only", flush=True)
        return None
    start, end = TEMPERATURE_RANGE
    vdd, own = corner.vdd, corner.temperature
    taps = np.asarray(parameters["taps_v"], dtype=float)
    before, counted = oscillator.cpu_s, len(oscillator.statistics)

    # calibrate at the cold end
    results, measured = cold_calibration(oscillator, parameters, corner.directory, start)
    bands = {}
    for divide, result in results.items():
        if result["fail"] or not result["lock"]:
            raise SimulationError(f"N = {divide}: the model's calibration at {start:g} C did not lock "
                                  f"(fail {int(result['fail'])})")
        bands[divide] = result["band"]
        print(f"N {divide}: band {result['band']} and trim {result['trim']} from the calibration at {start:g} C "
              f"(band {points[divide]['band']} at {own:g} C)", flush=True)

    # rows of the chosen bands at each temperature
    rows = {start: {band: [measured[band, tap] for tap in range(3)] for band in set(bands.values())},
            own: {band: list(parameters["oscillator_hz"][band]) for band in set(bands.values())}}

    def measure_rows(temperature, wanted):
        wanted = sorted(set(wanted) - set(rows.get(temperature, {})))
        if not wanted:
            return
        frequencies = oscillator.measure([(band, taps[tap]) for band in wanted for tap in range(3)],
                                         temperature=temperature)
        rows.setdefault(temperature, {}).update(
            {band: frequencies[3 * index:3 * index + 3] for index, band in enumerate(wanted)})

    def margin(divide, temperature):
        vctrl = tuning_voltage(taps, rows[temperature][bands[divide]], divide * REFERENCE_HZ)
        return window_margin_pct(vctrl, vdd)

    def crossing(divide):
        samples = sorted(temperature for temperature in rows if bands[divide] in rows[temperature])
        values = [margin(divide, temperature) for temperature in samples]
        found = hold_temperature(samples, values)
        if found is None:
            return None, None
        after = next(index for index, value in enumerate(values) if value <= 0)
        return found, (samples[after - 1], samples[after])

    def next_temperature(divide):
        samples = sorted(temperature for temperature in rows if bands[divide] in rows[temperature])
        values = [margin(divide, temperature) for temperature in samples]
        found, bracket = crossing(divide)
        if found is not None:
            if min(abs(values[samples.index(bracket[0])]), abs(values[samples.index(bracket[1])])) <= REFINE_MARGIN:
                return None
            return round(found, 1)
        if samples[-1] >= end:
            return None
        slope = (values[-1] - values[-2]) / (samples[-1] - samples[-2])
        if slope >= 0:
            return end
        return min(end, max(samples[-1] + 1.0, round(samples[-1] - values[-1] / slope, 1)))

    # step each N towards its crossing, extrapolated and then interpolated from its samples
    for _ in range(REFINE_ROUNDS):
        wanted = defaultdict(set)
        for divide in bands:
            temperature = next_temperature(divide)
            if temperature is not None:
                wanted[temperature].add(bands[divide])
        if not wanted:
            break
        for temperature, group in sorted(wanted.items()):
            measure_rows(temperature, group)
    for divide in bands:
        if crossing(divide)[0] is None and next_temperature(divide) is not None:
            raise SimulationError(f"N = {divide}: {REFINE_ROUNDS} steps reach neither a crossing nor {end:g} C")

    # log every N and print the least rise
    rises = {}
    for divide in bands:
        samples = sorted(temperature for temperature in rows if bands[divide] in rows[temperature])
        trace = ", ".join(f"{margin(divide, temperature):.2f} % at {temperature:g} C" for temperature in samples)
        found, bracket = crossing(divide)
        if found is None:
            rises[divide] = end - start
            print(f"N {divide}: band {bands[divide]} held, window margin {trace}; the target stays inside the "
                  f"window up to {end:g} C", flush=True)
        else:
            rises[divide] = found - start
            print(f"N {divide}: band {bands[divide]} held, window margin {trace}; the target leaves the window at "
                  f"{found:.1f} C, interpolated between {bracket[0]:g} and {bracket[1]:g} C", flush=True)
    worst = min(rises, key=rises.get)
    cpu = oscillator.cpu_s - before
    if rises[worst] >= end - start:
        print(f"the codes found at {start:g} C hold every N's target inside the window up to {end:g} C")
    else:
        print(f"least rise at fixed codes at N = {worst}")
    print(f"drift_hold_c = {rises[worst]:.1f}")
    print(f"drift part: {len(oscillator.statistics) - counted} oscillator points, {cpu:.1f} s of CPU", flush=True)
    return rises[worst]


def main(corner, parameters, points):
    """The window margin at every corner and the drift at fixed codes at tt, on one oscillator."""
    oscillator = Oscillator(corner)
    window_part(corner, parameters, points, oscillator)
    drift_part(corner, parameters, points, oscillator)
    print(f"window_cpu_s = {oscillator.cpu_s:.1f}")
