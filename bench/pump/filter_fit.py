"""Loop filter fit"""

import numpy as np
from scipy.optimize import least_squares

from bench.common.spice_run import SimulationError, run_deck

FILTER_POINTS = 31


def filter_impedance(corner):
    """R, C1 and C2 of the filter, fitted to its impedance from vctrl, 10 kHz to 10 GHz."""
    control = "\n".join([f"ac dec {(FILTER_POINTS - 1) // 6} 10k 10g", "wrdata filter_ac.txt v(vctrl)"])
    run_deck(corner, "filter_ac", "filter.sp", control, solver="sparse")
    data = np.loadtxt(corner.directory / "filter_ac.txt", ndmin=2)
    if data.shape[1] < 3 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise SimulationError(f"filter impedance file has shape {data.shape} or values that are not finite")
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 2]

    def model(parts):
        r, c1, c2 = np.exp(parts)
        s = 2j * np.pi * frequency
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def residual(parts):
        ratio = model(parts) / impedance
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    fit = least_squares(residual, np.log([10e3, 20e-12, 1e-12]))
    worst = np.max(np.abs(residual(fit.x)))
    if not fit.success or worst > 1e-3:
        raise SimulationError(f"the filter impedance does not fit a series R-C with a shunt C (worst {worst:.2e})")
    r, c1, c2 = np.exp(fit.x)
    print(f"filter: R {r / 1e3:.4f} kOhm, C1 {c1 * 1e12:.4f} pF, C2 {c2 * 1e12:.4f} pF", flush=True)
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2)}
