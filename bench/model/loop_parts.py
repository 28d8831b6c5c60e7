"""Loop parts for the model"""

import numpy as np

from bench.common import measure, tracker
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import SimulationError, run_deck
from bench.divider.divider import FIRST_EDGE_BOUND, divider_errors
from bench.loop import measure_loop
from bench.model import measure_spur
from bench.pump import pump
from bench.pump.filter_fit import filter_impedance
from bench.pump.measure_pump import echoed_values, zero_crossing
from bench.pump.pump_current import pump_currents
from model import loop_model, run_model

DIVIDES = (12, 14, 16, 18)
LOCK_DIVIDE = 16
REFERENCE_HZ = 250e6
BANDWIDTH_LIMITS = (3e6, 8e6)
MARGIN_LIMIT = 50.0
FORCE_PROBE = 10e-3
HOLD_RESISTANCE = 100.0

# Settle the ripple for two reference periods from the lock voltage, then read it over two. At tt, ff_cold and
# ss_cold the amplitude came out within 0.7 % of three periods and four.
RIPPLE_SETTLE = 2
RIPPLE_PERIODS = 2
RIPPLE_FIRST_EDGE = 1.5e-9
RIPPLE_LEAD = 0.5e-9


def lock_point(taps, row, target):
    """Control voltage and gain at which a band's quadratic tuning gives target."""
    fit = np.polyfit(taps, row, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    inside = [root.real for root in roots if abs(root.imag) < 1e-12 and taps[0] - 0.1 <= root.real <= taps[2] + 0.1]
    if not inside:
        raise SimulationError(f"the band does not reach {target / 1e9:.3f} GHz near its window")
    vctrl = min(inside, key=lambda root: abs(root - taps[1]))
    return vctrl, float(np.polyval(np.polyder(fit), vctrl))


def cold_starts(parameters, directory):
    """Every N's calibration in the model with the RTL, on the parameters' whole table."""
    binary = run_model.prebuilt()
    return {divide: run_model.cold_start(parameters, divide, directory / "model_runs", binary) for divide in DIVIDES}


def lock_points(parameters, results):
    """Each N's band, trim, lock voltage and oscillator gain from its calibration, on the band's measured taps."""
    taps = np.asarray(parameters["taps_v"])
    table = np.asarray(parameters["oscillator_hz"])
    points = {}
    for divide, result in results.items():
        if result["fail"] or not result["lock"] or result["lock_rise_s"] is None:
            raise SimulationError(f"N = {divide}: the model's calibration did not lock (fail {int(result['fail'])})")
        vctrl, kvco = lock_point(taps, table[result["band"]], divide * REFERENCE_HZ)
        points[divide] = {"band": result["band"], "trim": result["trim"], "vctrl": float(vctrl), "kvco": kvco}
    return points


def log_points(parameters, results, points):
    """One line for each N's lock point."""
    icp = 0.5 * (np.asarray(parameters["pump_up_a"]) + np.asarray(parameters["pump_dn_a"]))
    for divide, point in points.items():
        print(f"N {divide}: band {point['band']}, trim {point['trim']}, delta {results[divide]['delta']}, lock at "
              f"vctrl {point['vctrl']:.4f} V, gain {point['kvco'] / 1e9:.3f} GHz/V, Icp {icp[point['trim']] * 1e6:.3f} uA "
              "(model calibration)", flush=True)


def model_rows(parameters, results):
    """The linear loop after trim and the lock time of every N's calibration; print the rows and return each N's
    band, trim, lock voltage and oscillator gain."""
    icp = 0.5 * (np.asarray(parameters["pump_up_a"]) + np.asarray(parameters["pump_dn_a"]))
    loop = parameters["filter"]
    points = lock_points(parameters, results)
    bandwidth, margin, lock = {}, {}, {}
    for divide, point in points.items():
        result, trim = results[divide], point["trim"]
        figures = loop_model.loop_figures(icp[trim], loop["r_ohm"], loop["c1_f"], loop["c2_f"], point["kvco"], divide)
        lock[divide] = measure_loop.lock_time(result["reference_times"], result["phase_errors"], result["lock_rise_s"])
        bandwidth[divide], margin[divide] = figures.bandwidth_hz, figures.phase_margin_deg
        print(f"N {divide}: band {point['band']}, trim {trim}, delta {result['delta']}, lock at vctrl "
              f"{point['vctrl']:.4f} V, gain {point['kvco'] / 1e9:.3f} GHz/V, Icp {icp[trim] * 1e6:.3f} uA, crossover "
              f"{figures.crossover_hz / 1e6:.3f} MHz, -3 dB {figures.bandwidth_hz / 1e6:.3f} MHz, margin "
              f"{figures.phase_margin_deg:.2f} deg, lock {lock[divide] * 1e6:.3f} us (model)", flush=True)
    worst_bandwidth = measure_loop.least_margin(bandwidth, *BANDWIDTH_LIMITS)
    worst_margin = measure_loop.least_margin(margin, MARGIN_LIMIT)
    worst_lock = max(lock, key=lock.get)
    print(f"least bandwidth margin at N = {worst_bandwidth[0]}, least phase margin at N = {worst_margin[0]}, "
          f"longest lock at N = {worst_lock}")
    print(f"loop_bw_mhz = {worst_bandwidth[1] / 1e6:.4f}")
    print(f"phase_margin_deg = {worst_margin[1]:.3f}")
    print(f"lock_time_us = {lock[worst_lock] * 1e6:.4f}")
    return points


def model_parameters(corner):
    """The model's parameters from this corner's transistors, all but the oscillator table."""
    parts = detector_parts(corner)
    taps = [parts["taps"][tap] for tap in ("low", "mid", "high")]
    _, delay, _ = divider_errors(corner, LOCK_DIVIDE * REFERENCE_HZ, count=1)
    if delay is None:
        raise SimulationError("the divider counted wrong at the lock frequency, so its delay is unknown")

    # The bias start-up and the band steps are taken as instant. The blocks bench fails when the bias takes
    # more than 200 ns against the sequencer's 256 ns bias wait, or a band step more than its 32 ns settling
    # wait, so neither moves the sequence or the lock time. A band step's settling still shifts the ring's phase
    # at the start of the next count window by a small fraction of a divided cycle, so a count that lies on the
    # edge between two values can come out one different.
    return {
        "corner": corner.name, "vdd": corner.vdd, "reference_hz": REFERENCE_HZ, "taps_v": taps,
        "pump_up_a": list(parts["currents"]["up"]), "pump_dn_a": list(parts["currents"]["dn"]),
        "pump_leakage_a": float(parts["idle"]["mid"]), "filter": parts["filter"],
        "pfd_overlap_s": float(parts["overlap"]), "divider_delay_s": float(delay),
        "force_resistance_ohm": parts["force_resistance"], "bias_startup_s": 0.0, "band_settle_s": 0.0}


def force_resistance(corner, middle, filter_r):
    """Resistance of each force switch at the middle tap, from vctrl pulled 10 mV either side of it.

    From vctrl the force on vctrl lies in parallel with the filter resistor in series with the force on vc1,
    so each switch's resistance solves R_f (R + R_f) / (R + 2 R_f) = R_seen.
    """
    control = [*tracker.released_lines(), "alterparam cal_en_level=1", "alterparam cal_sel0_level=1",
               "alterparam cal_sel1_level=0", f"alterparam rhold={HOLD_RESISTANCE}"]
    for label, offset in (("above", FORCE_PROBE), ("below", -FORCE_PROBE)):
        control += [f"alterparam vhold_v={middle + offset:.6f}", "reset", "op", f"echo force_current {label} $&i(Vhold)"]
    log, _, _ = run_deck(corner, "force_resistance", "pump_idle.sp", "\n".join(control))
    tracker.checked_zero(log, "force_resistance")
    currents = echoed_values(log, "force_current", 2)
    difference = currents["below"] - currents["above"]
    if not difference > 0:
        raise SimulationError(f"the force draws no current against a pulled vctrl ({difference:g} A)")
    seen = 2 * FORCE_PROBE / difference - HOLD_RESISTANCE
    switch = 0.5 * (2 * seen - filter_r + np.sqrt((filter_r - 2 * seen) ** 2 + 4 * seen * filter_r))
    print(f"force: {seen:.1f} Ohm seen from vctrl, {switch:.1f} Ohm a switch", flush=True)
    return float(switch)


def detector_parts(corner):
    """Force taps, idle current, pump currents, reset overlap, filter and force resistance from the transistors."""
    force, idle = pump.taps_and_leakage(corner)
    middle = force["mid"]
    currents = pump_currents(corner, float(f"{middle:.6f}"))
    phases, fine, overlap, _ = pump.dead_zone_sweep(corner, middle)
    loop_filter = filter_impedance(corner)
    switch = force_resistance(corner, middle, loop_filter["r_ohm"])
    return {"taps": force, "idle": idle, "currents": currents, "overlap": overlap, "filter": loop_filter,
            "force_resistance": switch, "balance_s": float(zero_crossing(phases, fine))}


def divider_part(corner, fmax):
    """Divider counts and delay at 1.1 times fmax."""
    return measured_divider_part(corner, fmax)


def measured_divider_part(corner, fmax):
    errors, delay, latest = divider_errors(corner, 1.1 * fmax)
    print(f"divider_errors = {sum(errors.values())}")
    if delay is None:
        raise SimulationError("no N counted right, so the divider delay and first edge are unknown")

    # judge the first edge after each release
    window, lateness = latest
    print(f"latest first edge at {window}")
    print(f"divider_first_edge_ps = {lateness * 1e12:.2f}")
    if lateness > FIRST_EDGE_BOUND:
        raise SimulationError(f"first divider edge {lateness * 1e12:.2f} ps late at {window}, above the bench's bound "
                              f"of {FIRST_EDGE_BOUND * 1e12:g} ps")
    return delay


def reference_spur(corner, points, balance):
    """The reference spur at each N's lock point from the detector, pump and filter in lock; print the worst.

    The feedback trails the reference by the trim-0 balance of the dead-zone sweep. At another trim a small net
    charge is left, and the drift it gives vctrl is taken off before the ripple is read.
    """
    stop = RIPPLE_FIRST_EDGE - RIPPLE_LEAD + (RIPPLE_SETTLE + RIPPLE_PERIODS) * (1 / REFERENCE_HZ)
    start = RIPPLE_FIRST_EDGE - RIPPLE_LEAD + RIPPLE_SETTLE / REFERENCE_HZ
    # Merge every cell but the pump. The merged pump moved the spur at N = 18 by 0.1 dB at tt, while the merged
    # tracker and bias moved it by under 0.001 dB and cut each run's CPU time to a third.
    netlist, _ = merge_cells(corner.netlist, corner.directory, keep=("pump",))
    spurs = {}
    for divide, point in points.items():
        name = f"pump_ripple_n{divide}"
        params = {"vctrl_init": f"{point['vctrl']:.6f}", "phase": f"{balance:.4e}",
                  **{f"trim_level{bit}": (point["trim"] >> bit) & 1 for bit in range(4)}}
        control = [*tracker.released_lines(held=True), "reset", "save v(vctrl)", f"tran 1p {stop:.4e} 0 200p",
                   f"wrdata {name}.txt v(vctrl)"]
        log, _, _ = run_deck(corner, name, "pump_ripple.sp", "\n".join(control), params=params, netlist=netlist)
        tracker.checked_zero(log, name)
        time, columns = measure.load_columns(corner.directory / f"{name}.txt", ["vctrl"])
        spur = measure_spur.reference_spur(time, columns["vctrl"], REFERENCE_HZ, start, RIPPLE_PERIODS,
                                           point["kvco"], drift=True)
        spurs[divide] = spur.level_dbc
        ripple = ", ".join(f"{amplitude * 1e6:.3f}" for amplitude in spur.amplitudes_v)
        print(f"N {divide}: trim {point['trim']}, vctrl {point['vctrl']:.4f} V, ripple {ripple} uV at 1, 2 and 3 "
              f"times the reference, gain {point['kvco'] / 1e9:.3f} GHz/V, spur {spur.level_dbc:.2f} dBc at "
              f"harmonic {spur.harmonic}", flush=True)
    worst, level = measure_spur.highest_spur(spurs)
    print(f"highest spur at N = {worst}")
    print(f"spur_dbc = {level:.2f}")
