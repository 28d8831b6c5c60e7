"""Blocks bench"""

import json
import resource
import subprocess

import numpy as np

import loop_parts
from oscillator import Oscillator
from spice_run import ROOT, SimulationError

REFERENCE_HZ = 250e6


def oscillator_part(corner, taps):
    """Every band at the force's three taps, and the middle tap at 1 % either side of vdd."""
    vdd = corner.vdd
    oscillator = Oscillator(corner)
    points = [(band, vctrl) for band in range(16) for vctrl in taps]
    points += [(band, taps[1], scale) for band in range(16) for scale in (0.99, 1.01)]
    frequencies = np.array(oscillator.measure(points))
    curves = frequencies[:48].reshape(16, 3)
    pushed = frequencies[48:].reshape(16, 2)
    np.savetxt(corner.directory / "tuning.txt", np.column_stack([np.arange(16), curves / 1e9]), fmt="%.5f",
               header=f"band, GHz at vctrl = {taps[0]:.4f} {taps[1]:.4f} {taps[2]:.4f} V ({corner.name}, vdd {vdd} V)")
    span = curves[:, 2] - curves[:, 0]
    if np.any(span <= 0) or np.any(np.diff(curves[:, 1]) <= 0):
        raise SimulationError("a band does not tune upwards, or the bands are not in order")
    overlap = 100 * (curves[:-1, 2] - curves[1:, 0]) / span[:-1]
    pushing = np.abs(pushed[:, 1] - pushed[:, 0]) / curves[:, 1] / 0.02
    for band in range(16):
        print(f"band {band:2d}: {curves[band, 0] / 1e9:.3f} {curves[band, 1] / 1e9:.3f} {curves[band, 2] / 1e9:.3f} GHz, "
              f"gain {span[band] / (taps[2] - taps[0]) / 1e9:.3f} GHz/V, pushing {pushing[band]:.4f} %/%")
    print(f"fmin_ghz = {curves[0, 0] / 1e9:.4f}")
    print(f"fmax_ghz = {curves[15, 2] / 1e9:.4f}")
    print(f"band_overlap_pct = {overlap.min():.2f}")
    print(f"supply_pushing = {pushing.max():.4f}")
    return {"curves": curves, "fmax": float(curves[15, 2])}


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main(corner):
    """Oscillator, divider, detector, pump and filter on transistors, then the model's rows for every N."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # measure the blocks
    parts = loop_parts.detector_parts(corner)
    taps = [parts["taps"][tap] for tap in ("low", "mid", "high")]
    oscillator = oscillator_part(corner, taps)
    delay = loop_parts.divider_part(corner, oscillator["fmax"])

    # write the model's parameters
    parameters = {
        "corner": corner.name, "vdd": corner.vdd, "reference_hz": REFERENCE_HZ, "taps_v": taps,
        "oscillator_hz": oscillator["curves"].tolist(), "pump_up_a": list(parts["currents"]["up"]),
        "pump_dn_a": list(parts["currents"]["dn"]), "pump_leakage_a": float(parts["idle"]["mid"]),
        "filter": parts["filter"], "pfd_overlap_s": float(parts["overlap"]), "divider_delay_s": float(delay),
        "force_resistance_ohm": parts["force_resistance"],
        **oscillator.get("model", {}),
        "source": {"bench": "blocks", "corner": corner.name, "commit": commit()}}
    (corner.directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"wrote {corner.directory / 'model_parameters.json'}", flush=True)

    # run the model
    loop_parts.model_rows(parameters, corner.directory)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")
