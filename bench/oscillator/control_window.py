"""Control window at fixed codes"""

import numpy as np

from bench.common.spice_run import SimulationError
from bench.oscillator.measure_window import WindowMeasureError, control_voltage, least_window_margin, window_margin_pct
from bench.oscillator.oscillator import Oscillator

REFERENCE_HZ = 250e6
SUPPLY_ENDS = (0.665, 0.735)

# Each condition starts at the calibration's lock voltage, and the next point goes a quarter beyond the
# voltage that the points so far predict, so that the second point brackets the target unless the prediction
# is more than a quarter short. A condition may take four points before the bench fails.
OVERSHOOT = 1.25
SMALLEST_STEP = 3e-3
POINT_LIMIT = 4


def window_conditions(vdd):
    """(supply in V, supply scale) of each supply end.

    A supply end at the corner's own supply is the calibration's own condition, with a scale of None.
    """
    return [(supply, None if abs(supply - vdd) < 1e-6 else supply / vdd) for supply in SUPPLY_ENDS]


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
    """The window left after calibration at each N at both supply ends, at the corner's temperature; print the
    least."""
    vdd, own = corner.vdd, corner.temperature
    taps = np.asarray(parameters["taps_v"], dtype=float)
    table = np.asarray(parameters["oscillator_hz"], dtype=float)
    before, counted = oscillator.cpu_s, len(oscillator.statistics)

    # set up every N and condition
    cases, margins = {}, {}
    for divide, point in points.items():
        print(f"N {divide}: band {point['band']}, lock at {point['vctrl']:.4f} V, window margin "
              f"{window_margin_pct(point['vctrl'], vdd):.2f} % after calibration ({vdd:.3f} V, {own:g} C)", flush=True)
        for supply, scale in window_conditions(vdd):
            key = (divide, label(supply, own))
            if scale is None:
                margins[key] = window_margin_pct(point["vctrl"], vdd)
                print(f"N {divide} at {key[1]}: the calibration's own condition, margin {margins[key]:.2f} %",
                      flush=True)
                continue
            cases[key] = {"divide": divide, "label": key[1], "band": point["band"], "scale": scale,
                          "supply": supply, "target": divide * REFERENCE_HZ, "start": point["vctrl"],
                          "fit": np.polyfit(taps, table[point["band"]], 2), "points": []}

    # measure each condition until two points bracket its target
    pending = dict(cases)
    for _ in range(POINT_LIMIT):
        if not pending:
            break
        wanted = [(key, next_voltage(case)) for key, case in pending.items()]

        # Size the run's first point from the band's fit. FIRST_PERIOD would run it on for several periods.
        expected = [float(np.polyval(cases[key]["fit"], vctrl)) for key, vctrl in wanted]
        frequencies = oscillator.measure([(cases[key]["band"], vctrl, cases[key]["scale"]) for key, vctrl in wanted],
                                         expected_hz=expected)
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


def main(corner, parameters, points, oscillator=None):
    """The window margin at both supply ends, on the given oscillator or on one of its own."""
    if oscillator is None:
        oscillator = Oscillator(corner)
    before = oscillator.cpu_s
    window_part(corner, parameters, points, oscillator)
    print(f"window_cpu_s = {oscillator.cpu_s - before:.1f}")
