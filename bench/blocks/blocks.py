"""Blocks bench"""

import json
import os
import resource

import numpy as np

from bench.common.spice_run import SimulationError, commit
from bench.duty import duty
from bench.model import loop_parts
from bench.noise import chain_noise, jitter, loop_noise, ring_noise
from bench.oscillator import control_window, replica_tail, ring_loop
from bench.oscillator.oscillator import (BAND_SETTLE_LIMIT, STARTUP_BAND, STARTUP_LIMIT, TRACKER_SETTLE_LIMIT,
                                         Oscillator)

REFERENCE_HZ = 250e6
SUPPLY_STEP = 1.01
LOW_END_HZ = 3.0e9
HIGH_END_HZ = 4.5e9


def oscillator_part(corner, taps):
    """Every band at the force's three taps, each again at 1.01 of vdd, then the bias start-up and band steps."""
    vdd = corner.vdd
    oscillator = Oscillator(corner)
    nominal = [(band, vctrl) for band in range(16) for vctrl in taps]
    frequencies = np.array(oscillator.measure(nominal + [(band, vctrl, SUPPLY_STEP) for band, vctrl in nominal],
                                              zero_supply=1.0))
    points_cpu = oscillator.cpu_s
    curves = frequencies[:48].reshape(16, 3)
    pushed = frequencies[48:].reshape(16, 3)

    # tuning and pushing
    np.savetxt(corner.directory / "tuning.txt", np.column_stack([np.arange(16), curves / 1e9]), fmt="%.5f",
               header=f"band, GHz at vctrl = {taps[0]:.4f} {taps[1]:.4f} {taps[2]:.4f} V ({corner.name}, vdd {vdd} V)")
    span = curves[:, 2] - curves[:, 0]
    if np.any(np.diff(curves, axis=1) <= 0) or np.any(np.diff(curves[:, 1]) <= 0):
        raise SimulationError("a band does not tune upwards, or the bands are not in order")
    overlap = band_overlap(curves)
    pushing = 100 * (pushed / curves - 1) / (100 * (SUPPLY_STEP - 1))
    for band in range(16):
        print(f"band {band:2d}: {curves[band, 0] / 1e9:.3f} {curves[band, 1] / 1e9:.3f} {curves[band, 2] / 1e9:.3f} GHz, "
              f"gain {span[band] / (taps[2] - taps[0]) / 1e9:.3f} GHz/V, pushing {pushing[band, 0]:+.4f} "
              f"{pushing[band, 1]:+.4f} {pushing[band, 2]:+.4f} %/%", flush=True)
    fmin, fmax = curves[0, 0], curves[15, 2]
    worst, (worst_band, worst_tap) = worst_magnitude(pushing)
    print(f"worst pushing at band {worst_band}, tap {worst_tap}", flush=True)
    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"band_overlap_pct = {overlap.min():.2f}")
    print(f"supply_pushing = {worst:.4f}")
    print(f"tuning_low_margin_pct = {100 * (LOW_END_HZ - fmin) / LOW_END_HZ:.2f}")
    print(f"tuning_high_margin_pct = {100 * (fmax - HIGH_END_HZ) / HIGH_END_HZ:.2f}")
    split = oscillator.cpu_report()
    print(f"oscillator points: {split['points']} run, {split['operating_point_s']:.2f} s operating point and "
          f"{split['transient_s']:.2f} s transient per point, {split['timepoints']:.0f} time points", flush=True)
    print(f"oscillator_cpu_s = {points_cpu:.1f}")

    # bias start-up and band steps
    # TXCLK_BAND_STEPS=ends adds the steps from band 0 to 1 at the low tap and from 14 to 15 at the high tap,
    # which the bench leaves out of its own run for their CPU time.
    steps = [(STARTUP_BAND, STARTUP_BAND + 1, 1)]
    if os.environ.get("TXCLK_BAND_STEPS") == "ends":
        steps += [(0, 1, 0), (14, 15, 2)]
    startup = oscillator.startup(taps, curves, steps)
    phases = startup["phases"]
    bias_startup = phases[0]["settle_s"]
    band_steps = [phase for phase in phases if phase["kind"] == "band step"]
    band_settle, worst_step = worst_magnitude([phase["settle_s"] for phase in band_steps])
    worst = band_steps[worst_step[0]]
    print(f"slowest band step to band {worst['band']} at {worst['vctrl']:.4f} V", flush=True)
    tracker_settle = startup["tracker"]["settle_s"]
    print(f"bias_startup_ns = {bias_startup * 1e9:.2f}")
    print(f"band_settle_ns = {band_settle * 1e9:.2f}")
    print(f"tracker_zero_settle_ns = {tracker_settle * 1e9:.2f}")
    print(f"startup_cpu_s = {startup['cpu_s']:.1f}")
    if bias_startup > STARTUP_LIMIT:
        raise SimulationError(f"the bias takes {bias_startup * 1e9:.1f} ns to start, more than "
                              f"{STARTUP_LIMIT * 1e9:.0f} ns")
    if tracker_settle > TRACKER_SETTLE_LIMIT:
        raise SimulationError(f"vdrift takes {tracker_settle * 1e9:.1f} ns after pll_en to reach its zero point, "
                              f"more than the sequencer's {TRACKER_SETTLE_LIMIT * 1e9:.0f} ns bias wait")
    if band_settle > BAND_SETTLE_LIMIT:
        raise SimulationError(f"a band step takes {band_settle * 1e9:.1f} ns to settle, more than the sequencer's "
                              f"{BAND_SETTLE_LIMIT * 1e9:.0f} ns")

    # small-signal loop gain at the balanced point
    loop = ring_loop.loop_gain_part(corner, oscillator.netlist, taps)
    weakest = loop["weakest"]
    print(f"weakest ring loop gain at {weakest['label']}", flush=True)
    print(f"ring_startup_gain = {weakest['gain']:.3f}")
    print(f"ring_loop_cpu_s = {loop['cpu_s']:.1f}")
    if weakest["gain"] < ring_loop.GAIN_LIMIT:
        raise SimulationError(f"the ring's loop gain at its balanced point is {weakest['gain']:.3f} at "
                              f"{weakest['label']}, less than {ring_loop.GAIN_LIMIT}")
    return {"curves": curves.tolist(), "fmax": float(fmax), "oscillator": oscillator,
            "model": {"pushing_per_pct": pushing.tolist(), "bias_startup_s": float(bias_startup),
                      "band_settle_s": float(band_settle)}}


def worst_magnitude(table):
    """Largest magnitude in a table and where it is."""
    table = np.asarray(table, dtype=float)
    if table.size == 0 or not np.all(np.isfinite(table)):
        raise SimulationError("the table is empty or holds values that are not finite")
    where = np.unravel_index(np.argmax(np.abs(table)), table.shape)
    return float(abs(table[where])), tuple(int(index) for index in where)


def band_overlap(curves):
    """Overlap of each band with the next, in percent of the lower band's span."""
    curves = np.asarray(curves, dtype=float)
    if curves.ndim != 2 or curves.shape[0] < 2 or curves.shape[1] < 2 or not np.all(np.isfinite(curves)):
        raise SimulationError("the tuning table must be finite, with two bands or more and two taps or more")
    span = curves[:, -1] - curves[:, 0]
    if np.any(span <= 0):
        raise SimulationError("a band does not tune upwards")
    return 100 * (curves[:-1, -1] - curves[1:, 0]) / span[:-1]


def main(corner):
    """Oscillator, divider, detector, pump and filter on transistors, the model's lock point for every N, then the
    control window, spur, duty cycle and jitter at those points."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # measure the blocks
    parts = loop_parts.detector_parts(corner)
    taps = [parts["taps"][tap] for tap in ("low", "mid", "high")]

    # Run the oscillator part at the force's taps rounded to 0.1 mV, which moves a point by 0.6 MHz at most
    # (0.01 %). The model takes the taps of its table.
    written = [round(tap, 4) for tap in taps]
    oscillator = oscillator_part(corner, written)
    replica_tail.tail_part(corner, written)
    delay = loop_parts.divider_part(corner, oscillator["fmax"])

    # write the model's parameters
    parameters = {
        "corner": corner.name, "vdd": corner.vdd, "reference_hz": REFERENCE_HZ, "taps_v": written,
        "oscillator_hz": oscillator["curves"], "pump_up_a": list(parts["currents"]["up"]),
        "pump_dn_a": list(parts["currents"]["dn"]), "pump_leakage_a": float(parts["idle"]["mid"]),
        "filter": parts["filter"], "pfd_overlap_s": float(parts["overlap"]), "divider_delay_s": float(delay),
        "force_resistance_ohm": parts["force_resistance"],
        **oscillator.get("model", {}),
        "source": {"bench": "blocks", "corner": corner.name, "commit": commit()}}
    (corner.directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    print(f"wrote {corner.directory / 'model_parameters.json'}", flush=True)

    # find each N's lock point
    # The model bench prints the loop's rows from its own calibration, so here the points are only logged.
    results = loop_parts.cold_starts(parameters, corner.directory)
    points = loop_parts.lock_points(parameters, results)
    loop_parts.log_points(parameters, results, points)

    # hold the codes at both supply ends
    # The window points run on the oscillator part's merged cells, whose check against the cells as drawn has
    # already passed in this run, so the check is not repeated.
    control_window.main(corner, parameters, points, oscillator["oscillator"])

    # read the spur at every N
    loop_parts.reference_spur(corner, points, parts["balance_s"])

    # read the duty cycle over the mismatch seeds
    duty.duty_part(corner, points[jitter.CARRIER_DIVIDE])

    # estimate the jitter at 4 GHz
    lock = points[jitter.CARRIER_DIVIDE]
    sources = (ring_noise.ring_part(corner, lock)["sources"] + chain_noise.chain_part(corner, lock)
               + loop_noise.main(corner, lock, parameters))
    jitter.estimate(corner, parameters, lock, sources, parameters["source"]["commit"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")
