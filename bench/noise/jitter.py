"""Jitter estimate"""

import json

import numpy as np

from bench.common.spice_run import SimulationError
from model import noise_budget

CARRIER_DIVIDE = 16
REFERENCE_HZ = 250e6


def loop_at_lock(parameters, point, divide=CARRIER_DIVIDE):
    """The linear loop after trim at one N's lock point, as noise_budget's loop."""
    icp = 0.5 * (np.asarray(parameters["pump_up_a"]) + np.asarray(parameters["pump_dn_a"]))
    loop_filter = parameters["filter"]
    return {"icp_a": float(icp[point["trim"]]), "r_ohm": loop_filter["r_ohm"], "c1_f": loop_filter["c1_f"],
            "c2_f": loop_filter["c2_f"], "kvco_hz_per_v": float(point["kvco"]), "divide": divide}


def estimate(corner, parameters, point, sources, commit):
    """Add the assumed reference to the measured sources, print every share and the total, and write the budget.

    The figure is an estimate from simulated sensitivities and device noise, because ngspice's devices are
    silent in a transient. No transient's own jitter enters it.
    """
    loop = loop_at_lock(parameters, point)
    carrier = CARRIER_DIVIDE * REFERENCE_HZ
    reference = noise_budget.reference_source(REFERENCE_HZ)
    try:
        budget = noise_budget.jitter_budget([*sources, reference], loop, carrier)
    except noise_budget.NoiseError as error:
        raise SimulationError(f"noise budget: {error}") from error

    # print the shares, largest first
    print(f"jitter budget at N {CARRIER_DIVIDE}, {carrier / 1e9:.1f} GHz, band {point['band']}, trim {point['trim']}, "
          f"Icp {loop['icp_a'] * 1e6:.3f} uA, Kvco {loop['kvco_hz_per_v'] / 1e9:.3f} GHz/V, 10 kHz to 100 MHz "
          f"(estimate from simulated sensitivities and device noise)", flush=True)
    print(f"reference assumed flat at {noise_budget.REFERENCE_FLOOR_DBC:.0f} dBc/Hz at "
          f"{REFERENCE_HZ / 1e6:.0f} MHz, since the specification gives none", flush=True)
    one_megahertz = int(np.argmin(np.abs(budget.frequency_hz - 1e6)))
    for share in sorted(budget.shares, key=lambda share: -share.jitter_s):
        level = noise_budget.phase_to_dbc(share.density[one_megahertz])
        print(f"  {share.source:<22s} {share.kind:<10s} {share.jitter_s * 1e12:7.3f} ps, "
              f"{level:7.1f} dBc/Hz at 1 MHz", flush=True)
    print(f"  {'total':<22s} {'':<10s} {budget.jitter_s * 1e12:7.3f} ps", flush=True)

    # write the budget for make noise
    record = {"corner": corner.name, "commit": commit, "bench": "blocks", "carrier_hz": carrier,
              "reference_dbc": noise_budget.REFERENCE_FLOOR_DBC, "loop": loop,
              "frequency_hz": budget.frequency_hz.tolist(), "total": budget.total.tolist(),
              "jitter_ps": budget.jitter_s * 1e12,
              "shares": [{"source": share.source, "kind": share.kind, "density": share.density.tolist(),
                          "jitter_ps": share.jitter_s * 1e12} for share in budget.shares]}
    (corner.directory / "noise_budget.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"jitter_ps = {budget.jitter_s * 1e12:.4f}")
    return budget
