"""Model calibration on measured oscillator points"""

import math

import numpy as np
from scipy.optimize import minimize_scalar

from bench.common.spice_run import SimulationError
from model import run_model

BANDS = 16
TAPS = 3

# cal_sel to tap index, as vctrl_force decodes it
TAP_OF_SELECT = {0: 0, 1: 1, 2: 2, 3: 1}

# the first trial of every band search, and both ends of the table at every tap
SEED_POINTS = ((0, 0), (0, 1), (0, 2), (8, 1), (15, 0), (15, 1), (15, 2))
ROUNDS = 6

# isum = I_u (2 + band) + G vctrl, so the fill takes f = A (2 + band + K vctrl)^s with K = G / I_u in 1/V.
# K is searched on a log grid over five decades first, then refined between the grid points beside the best.
BAND_OFFSET = 2.0
GAIN_RATIO_GRID = np.concatenate([[0.0], np.logspace(-2, 3, 101)])


def checked_points(measured):
    """The measured points as {(band, tap): Hz}, every key and value checked."""
    if not isinstance(measured, dict):
        raise SimulationError("the measured points must be a table of (band, tap) to frequency")
    points = {}
    for key, frequency in measured.items():
        if (not isinstance(key, tuple) or len(key) != 2 or not all(isinstance(part, (int, np.integer)) for part in key)
                or not (0 <= key[0] < BANDS and 0 <= key[1] < TAPS)):
            raise SimulationError(f"measured point {key!r} is not a (band, tap) pair inside the 16 x 3 table")
        if isinstance(frequency, bool) or not isinstance(frequency, (int, float, np.floating)) \
                or not math.isfinite(frequency) or frequency <= 0:
            raise SimulationError(f"measured point {key} gives {frequency!r}, not a positive frequency")
        points[int(key[0]), int(key[1])] = float(frequency)
    return points


def checked_taps(taps):
    try:
        taps = np.asarray(taps, dtype=float)
    except (TypeError, ValueError):
        raise SimulationError(f"the taps {taps!r} are not numbers") from None
    if taps.shape != (TAPS,) or not np.all(np.isfinite(taps)) or taps[0] < 0 or np.any(np.diff(taps) <= 0):
        raise SimulationError(f"the taps {taps.tolist()} are not three rising voltages")
    return taps


def law_fit(points, taps):
    """(A, s, K) of f = A (2 + band + K vctrl)^s, least squares in log f over the measured points."""
    bands = np.array([band for band, _ in points], dtype=float)
    voltages = taps[[tap for _, tap in points]]
    logs = np.log(list(points.values()))

    def fit(ratio):
        design = np.column_stack([np.ones_like(bands), np.log(BAND_OFFSET + bands + ratio * voltages)])
        coefficients, *_ = np.linalg.lstsq(design, logs, rcond=None)
        return coefficients, float(np.sum((design @ coefficients - logs) ** 2))

    residuals = [fit(ratio)[1] for ratio in GAIN_RATIO_GRID]
    best = int(np.argmin(residuals))
    low, high = GAIN_RATIO_GRID[max(best - 1, 0)], GAIN_RATIO_GRID[min(best + 1, GAIN_RATIO_GRID.size - 1)]
    found = minimize_scalar(lambda ratio: fit(ratio)[1], bounds=(low, high), method="bounded",
                            options={"xatol": 1e-9 * max(high, 1.0)})
    ratio = float(found.x) if found.success and found.fun <= residuals[best] else float(GAIN_RATIO_GRID[best])
    (offset, slope), _ = fit(ratio)
    return math.exp(offset), float(slope), ratio


def filled_table(measured, taps):
    """The 16 x 3 tuning table from the measured points, the others filled.

    The fill is the chain's law through all measured points, corrected at each tap by the log ratio of the
    measured points to the law, linear in band between the bands measured at that tap and held beyond them.
    Measured entries are kept as they are. The calibration's visited points are all measured, so the fill only
    decides how many rounds it takes.
    """
    points = checked_points(measured)
    taps = checked_taps(taps)
    middle = sorted(band for band, tap in points if tap == 1)
    whole = [band for band in middle if (band, 0) in points and (band, 2) in points]
    if len(middle) < 2 or len(whole) < 2:
        raise SimulationError(f"{len(middle)} bands measured at the middle tap and {len(whole)} at all three, "
                              "two of each are needed to fill the table")
    scale, slope, ratio = law_fit(points, taps)
    bands = np.arange(BANDS)
    table = scale * (BAND_OFFSET + bands[:, None] + ratio * taps[None, :]) ** slope

    # correct each tap towards its measured bands
    for tap in range(TAPS):
        known = sorted(band for band, other in points if other == tap)
        if known:
            errors = [math.log(points[band, tap] / table[band, tap]) for band in known]
            table[:, tap] *= np.exp(np.interp(bands, known, errors))
    for (band, tap), frequency in points.items():
        table[band, tap] = frequency
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise SimulationError("the filled table holds frequencies that are not positive and finite")
    return table


def visited_points(result):
    """(band, tap) of every calibration window that the logic counted, and every tap of the band it chose."""
    try:
        windows, chosen = result["counts"], result["band"]
        points = set()
        for window in windows:
            if window["tracking"]:
                continue
            band, select = window["band"], window["cal_sel"]
            if not 0 <= band < BANDS or select not in TAP_OF_SELECT:
                raise SimulationError(f"a calibration window counts at band {band}, cal_sel {select}, outside the table")
            points.add((int(band), TAP_OF_SELECT[select]))
    except (KeyError, TypeError) as error:
        raise SimulationError(f"the calibration result has no window list of band and cal_sel ({error!r})") from None
    if not 0 <= chosen < BANDS:
        raise SimulationError(f"the calibration chose band {chosen}, outside the table")
    return points | {(int(chosen), tap) for tap in range(TAPS)}


def calibrate(oscillator, parameters, divides, directory, binary=None, seeds=SEED_POINTS, rounds=ROUNDS):
    """The model's calibration for every N of divides with the RTL, on oscillator points measured as it visits them.

    Each round measures every point that the round before visited and did not have, in one batch for all N,
    fills the rest of the table and runs every N's cold start again, until no N visits an unmeasured point.
    Returns each N's cold start, the parameters with the filled table, the measured points and the rounds.
    """
    binary = binary or run_model.prebuilt()
    taps = parameters["taps_v"]
    measured = {}
    wanted = set(seeds)
    for number in range(rounds):
        # measure what the last round visited
        new = sorted(wanted - set(measured))
        if new:
            measured.update(zip(new, oscillator.measure([(band, taps[tap]) for band, tap in new])))

        # calibrate every N on the filled table
        trial = {**parameters, "oscillator_hz": filled_table(measured, taps).tolist()}
        results, visited = {}, set()
        for divide in divides:
            name = f"calibration_{number}" if len(divides) == 1 else f"calibration_n{divide}_{number}"
            results[divide] = run_model.cold_start(trial, divide, directory, binary, name=name)
            visited |= visited_points(results[divide])
        missing = visited - set(measured)
        chosen = ", ".join(f"N {divide} band {result['band']} trim {result['trim']}" for divide, result in results.items())
        print(f"calibration round {number}: {len(measured)} points measured, {len(missing)} visited points still "
              f"unmeasured, {chosen}", flush=True)
        if not missing:
            return {"results": results, "parameters": trial, "measured": measured, "rounds": number + 1}
        wanted |= visited
    raise SimulationError(f"the calibration still visits unmeasured points after {rounds} rounds")
