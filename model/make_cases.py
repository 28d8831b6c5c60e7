#!/usr/bin/env python3
"""Logic bench corner cases"""

import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "corners"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
TAPS = (0.29, 0.465, 0.64)

# Figures of the README's results table: vdd, res_scale, cap_scale, band 0 at the low tap and band 15 at
# the high tap in Hz, and the gain in Hz/V with the band chosen for N = 16.
README_FIGURES = {
    "tt": (0.70, 1.0, 1.0, 2.020e9, 5.673e9, 2.172e9, 7),
    "ss_hot": (0.665, 1.15, 1.15, 2.11e9, 4.58e9, 0.90e9, 9),
    "ss_cold": (0.665, 1.15, 0.85, None, None, 1.88e9, 12),
    "ff_cold": (0.735, 0.85, 0.85, 2.20e9, 6.65e9, 3.40e9, 5),
    "ff_hot": (0.735, 0.85, 1.15, 2.998e9, 7.24e9, 2.59e9, 2),
}
TEMPERATURES = {"tt": 25, "ss_hot": 125, "ss_cold": -40, "ff_cold": -40, "ff_hot": 125}

# What no bench has measured yet: the specification's leakage limit, the design's overlap and force
# resistance, and an assumed divider delay, bias start-up and band settling time.
DESIGN = {"pump_leakage_a": 5e-9, "pfd_overlap_s": 50e-12, "divider_delay_s": 60e-12,
        "force_resistance_ohm": 2e3, "bias_startup_s": 150e-9, "band_settle_s": 20e-9}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def provisional(corner):
    """A parameter set built from the README's figures, linear in band and in control voltage."""
    vdd, res_scale, cap_scale, lowest, highest, gain, band_at_16 = README_FIGURES[corner]
    taps = [tap * vdd for tap in TAPS]
    span = gain * (taps[2] - taps[0])
    if lowest is None:
        # ss_cold has no tuning figures, so its bands take tt's step with the chosen band centred on 4 GHz
        step = (README_FIGURES["tt"][4] - README_FIGURES["tt"][3] - 2.172e9 * 0.35 * 0.70) / 15
        lowest = 4.0e9 - 0.5 * span - band_at_16 * step
    else:
        step = (highest - lowest - span) / 15
    table = [[lowest + band * step + fraction * span for fraction in (0.0, 0.5, 1.0)] for band in range(16)]
    unit = 1.5e-6 * (vdd / 0.70) / res_scale
    return {
        "generated": (f"by model/make_cases.py at commit {commit()}, provisional: built from the README's figures "
                      "and assumed values, not from a recorded blocks run"),
        "corner": corner, "vdd": vdd, "temp": TEMPERATURES[corner], "reference_hz": 250e6,
        "taps_v": taps, "oscillator_hz": table,
        "pump_up_a": [unit * (trim + 4) for trim in range(16)],
        "pump_dn_a": [unit * (trim + 4) for trim in range(16)],
        "filter": {"r_ohm": 10e3 * res_scale, "c1_f": 19e-12 * cap_scale, "c2_f": 1.3e-12 * cap_scale},
        **DESIGN,
        "source": {"bench": "none", "corner": corner, "commit": commit()},
    }


def recorded(corner, path):
    """The blocks bench's own parameter file for a corner, marked with its run."""
    parameters = json.loads(Path(path).read_text())
    if parameters.get("corner") != corner:
        raise SystemExit(f"{path} holds corner {parameters.get('corner')!r}, not {corner}")
    source = parameters.get("source", {})
    parameters["generated"] = (f"by model/make_cases.py from {path}, bench {source.get('bench')}, "
                               f"corner {source.get('corner')}, commit {source.get('commit')}")
    return parameters


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--from-run", metavar="DIRECTORY",
                        help="signoff output of a blocks run, holding CORNER/model_parameters.json for each corner")
    options = parser.parse_args(arguments)
    CASES.mkdir(parents=True, exist_ok=True)
    for corner in CORNERS:
        if options.from_run:
            parameters = recorded(corner, Path(options.from_run) / corner / "model_parameters.json")
        else:
            parameters = provisional(corner)
        path = CASES / f"{corner}.json"
        path.write_text(json.dumps(parameters, indent=1) + "\n")
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
