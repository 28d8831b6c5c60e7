#!/usr/bin/env python3
"""Logic bench corner cases"""

import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TAPS = (0.29, 0.465, 0.64)
TEMPERATURES = {"tt": 25, "ss_hot": 125, "ss_cold": -40, "ff_cold": -40, "ff_hot": 125}
CORNER_SCALES = {"tt": (0.70, 1.0, 1.0), "ss_hot": (0.665, 1.15, 1.15), "ss_cold": (0.665, 1.15, 0.85),
                 "ff_cold": (0.735, 0.85, 0.85), "ff_hot": (0.735, 0.85, 1.15)}

# Figures of the first band plan in the Oscillator plan changes, calculated there from schematic ring runs:
# band 0 at the low tap and band 15 at the high tap in Hz (Band plan), and the chord gain over the window in
# Hz/V at the bands of GAIN_BANDS (Tuning gain). The rebuilt bias chain has no such figures at every corner.
GAIN_BANDS = (0, 3, 7, 11, 15)
PLAN_FIGURES = {
    "tt": (1.554e9, 6.505e9, (3.81e9, 5.17e9, 6.76e9, 8.14e9, 9.33e9)),
    "ss_hot": (1.750e9, 5.911e9, (3.38e9, 4.42e9, 5.54e9, 6.43e9, 7.16e9)),
    "ss_cold": (1.196e9, 5.525e9, (3.48e9, 4.82e9, 6.40e9, 7.80e9, 9.05e9)),
    "ff_cold": (1.628e9, 7.636e9, (4.42e9, 6.11e9, 8.14e9, 9.98e9, 11.63e9)),
    "ff_hot": (2.429e9, 8.320e9, (4.38e9, 5.74e9, 7.25e9, 8.47e9, 9.51e9)),
}

# What no bench has measured yet: the specification's leakage limit, the largest force switch
# resistance and the longest bias start-up that the plan allows, the design's overlap, and an
# assumed divider delay and band settling time.
DESIGN = {"pump_leakage_a": 5e-9, "pfd_overlap_s": 50e-12, "divider_delay_s": 60e-12,
          "force_resistance_ohm": 670.0, "bias_startup_s": 200e-9, "band_settle_s": 20e-9}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def unit_law_hz(coefficients, band, position):
    """Ring frequency on the unit law at a tap position (0 low, 0.5 middle, 1 high in the window).

    isum = (6 + band) x (I_f + G x vctrl), taken relative to band 0 at the low tap, so the unit grows
    by the ratio rho from the low tap to the high tap. log f is quadratic in log isum.
    """
    log_low_hz, slope, curve, rho = coefficients
    x = math.log((6 + band) / 6 * (1 + (rho - 1) * position))
    return math.exp(log_low_hz + slope * x + curve * x * x)


def fit_unit_law(corner):
    """Fit the unit law to the plan's reach and chord gains at a corner. Returns the coefficients."""
    vdd = CORNER_SCALES[corner][0]
    lowest, highest, gains = PLAN_FIGURES[corner]
    if len(gains) != len(GAIN_BANDS) or not all(value > 0 for value in (lowest, highest, *gains)):
        raise ValueError(f"the plan figures of {corner} are incomplete or not positive")
    span_v = (TAPS[2] - TAPS[0]) * vdd

    def misfit(coefficients):
        errors = [math.log(unit_law_hz(coefficients, 0, 0.0) / lowest),
                  math.log(unit_law_hz(coefficients, 15, 1.0) / highest)]
        for band, gain in zip(GAIN_BANDS, gains):
            chord = (unit_law_hz(coefficients, band, 1.0) - unit_law_hz(coefficients, band, 0.0)) / span_v
            errors.append(math.log(chord / gain) if chord > 0 else 10.0)
        return errors

    fit = least_squares(misfit, [math.log(lowest), 0.8, 0.0, 1.8], bounds=([-np.inf, 0.1, -1.0, 1.01],
                                                                            [np.inf, 2.0, 1.0, 10.0]))
    if not fit.success:
        raise ValueError(f"the unit law does not fit the plan figures of {corner}: {fit.message}")
    return fit.x, np.abs(fit.fun).max()


def provisional(corner):
    """A parameter set fitted to the first band plan's figures, with that plan's scaled filter and the pump law."""
    vdd, res_scale, cap_scale = CORNER_SCALES[corner]
    coefficients, misfit = fit_unit_law(corner)
    table = [[unit_law_hz(coefficients, band, position) for position in (0.0, 0.5, 1.0)] for band in range(16)]
    unit = 1.5e-6 * (vdd / 0.70) / res_scale
    return {
        "generated": (f"by model/make_cases.py at commit {commit()}, provisional: the ring is the first band plan's "
                      "unit law fitted to the reach (Band plan) and chord gains (Tuning gain) of the Oscillator "
                      f"plan changes with errors up to {misfit * 100:.1f} %, beside that plan's 3.33 kOhm filter and "
                      "assumed values, not from a recorded blocks run, until make_cases.py --from-run replaces it "
                      "with one"),
        "corner": corner, "vdd": vdd, "temp": TEMPERATURES[corner], "reference_hz": 250e6,
        "taps_v": [tap * vdd for tap in TAPS], "oscillator_hz": table,
        "pump_up_a": [unit * (trim + 4) for trim in range(16)],
        "pump_dn_a": [unit * (trim + 4) for trim in range(16)],
        "filter": {"r_ohm": 3.33e3 * res_scale, "c1_f": 57e-12 * cap_scale, "c2_f": 3.9e-12 * cap_scale},
        **DESIGN,
        "source": {"bench": "none", "corner": corner, "commit": commit()},
    }


def recorded(corner, path):
    """The blocks bench's own parameter file for a corner, marked with its run."""
    parameters = json.loads(Path(path).read_text())
    if parameters.get("corner") != corner:
        raise SystemExit(f"{path} holds corner {parameters.get('corner')!r}, not {corner}")
    source = parameters.get("source", {})
    generated = (f"by model/make_cases.py from {path}, bench {source.get('bench')}, "
                 f"corner {source.get('corner')}, commit {source.get('commit')}")
    return {"generated": generated, **{key: value for key, value in parameters.items() if key != "generated"}}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-run", metavar="DIRECTORY",
                        help="signoff output of a blocks run, holding CORNER/model_parameters.json for each corner")
    parser.add_argument("--corner", action="append", choices=CORNERS,
                        help="write only this corner's case, again for more (every corner if left out)")
    options = parser.parse_args(arguments)
    CASES.mkdir(parents=True, exist_ok=True)
    for corner in options.corner or CORNERS:
        if options.from_run:
            parameters = recorded(corner, Path(options.from_run) / corner / "model_parameters.json")
        else:
            parameters = provisional(corner)
        path = CASES / f"{corner}.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        print(f"wrote {path.relative_to(ROOT)}, {parameters['generated']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
