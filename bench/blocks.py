"""Blocks bench"""

import numpy as np

import search
from oscillator import Oscillator
from spice_run import SimulationError


def main(corner):
    """Oscillator bench: every band at the window's ends and middle, and the middle at 1 % either side of vdd."""
    vdd = corner.vdd
    oscillator = Oscillator(corner)
    taps = [search.TAPS[tap] * vdd for tap in ("low", "mid", "high")]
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
    print(f"kvco_mid_band_ghz_per_v = {span[8] / (taps[2] - taps[0]) / 1e9:.4f}")
