"""Loop bench"""

import os

import numpy as np

from bench.common import measure
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import SimulationError, run_deck
from bench.common.stimulus import code_bits, n_select
from bench.loop import measure_loop
from bench.model import calibration, loop_parts
from bench.noise import chain_noise
from bench.oscillator.oscillator import Oscillator
from bench.pump.pump_current import pump_currents
from model import run_model

DIVIDE = 16
REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
PHASE_STEP = 400e-12
LOOP_CYCLES = 250
MODEL_CYCLES = 100
LOCK_WINDOW = 50
LOCK_FINAL = 10
LOCK_TOLERANCE = 10e-12
MAX_STEP = 5e-12
DETECTOR_LEAD = 1e-9

# The settling run steps finely only in stretches around the reference and feedback edges and the detector's
# reset pulse, and at up to 100 ps between them. Inside a stretch three 1 pF guard capacitors, driven at 29.5 GHz
# and 60 degrees apart, hold the truncation-error step at 4.7 ps or less under trap's default tolerances. Two in
# quadrature had a fifth of the steps rejected. A comb of breakpoints would cut the order to backward Euler at
# each one, which moved the reference edge by 0.8 ps, and a larger plain cap stops with a time step too small on
# the first edge it meets.
GUARD_HZ = 29.5e9
GUARD_PHASES = 3
GUARD_RAMP = 10e-12
COARSE_STEP = 100e-12
EDGE_LEAD = 100e-12
RISE_TAIL = 250e-12
FALL_TAIL = 100e-12

# The feedback edges are placed from the model's phase errors, so their stretches are widened by 40 ps and a
# quarter of the model's error, and every edge of the run must then lie 50 ps inside a stretch.
FEEDBACK_MARGIN = 40e-12
FEEDBACK_SPREAD = 0.25
EDGE_GUARD = 50e-12

# With TXCLK_LOOP_RUN=step-check the settling run is repeated with a 5 ps cap over the model comparison's cycles,
# against which its phase errors may move by less than 1 ps. The CI run leaves it out for its CPU time.
CAPPED_CYCLES = MODEL_CYCLES + LOCK_FINAL
STEP_ERROR_LIMIT = 1e-12

# The closed-loop runs take the cells with each group of identical degenerated branches merged into one
# device, which is exact without mismatch and halves the settling run's CPU, since the pump's nine
# instances a source position dominate it. The merged pump must give the cell's currents at every code.
MERGED_CURRENT_TOLERANCE = 1e-3
DIVIDER_RELEASE = 2e-9

# Step the whole transistor loop at 4 ps or less, a 62nd of the ring period, because a step rejected on the
# divider clock's edges is not recovered and the run stops.
WHOLE_LOOP_MAX_STEP = 4e-12

LOOP_WAVES = ["ref", "fb", "vctrl", "supply", "vc1"]

# Block groups of the in-lock run and their cells. Each group's supply port on the levels below txclk_pll is fed
# in loop_full.sp through its own zero-volt source, Vsupply_ plus the group's name.
POWER_GROUPS = {
    "ring": ("ring",),
    "replica": ("replica_bias",),
    "bias": ("bias_gen", "band_dac", "vtoi", "vctrl_force"),
    "buffers": ("buffer",),
    "dividers": ("div2_tspc", "prog_div"),
    "pfd": ("pfd",),
    "pump": ("pump",),
    "tracker": ("drift_tracker",),
}
POWER_SUM_TOLERANCE = 5e-3

# TXCLK_LOOP_RUN values, the empty one being the CI run
RUNS = ("", "step-check", "full", "bringup")


def preset(corner):
    """Band and trim from the model's calibration for N = 16 at this corner, and the control voltage for 4 GHz."""
    parameters = loop_parts.model_parameters(corner)
    oscillator = Oscillator(corner)
    found = calibration.calibrate(oscillator, parameters, (DIVIDE,), corner.directory / "model_runs")
    result, parameters = found["results"][DIVIDE], found["parameters"]
    band, trim = result["band"], result["trim"]
    print(f"model calibration: band {band}, trim {trim}, delta {result['delta']}, fail {int(result['fail'])}, "
          f"lock {int(result['lock'])}, on {len(found['measured'])} measured oscillator points", flush=True)
    if result["fail"] or not result["lock"]:
        raise SimulationError("the model's calibration did not lock at N = 16")

    # solve the tuning curve for the locked control voltage
    taps = np.array(parameters["taps_v"])
    curve = np.array(parameters["oscillator_hz"][band])
    target = DIVIDE * REFERENCE_HZ
    if not curve[0] < target < curve[2]:
        raise SimulationError(f"band {band} spans {curve[0] / 1e9:.3f} to {curve[2] / 1e9:.3f} GHz, not {target / 1e9} GHz")
    fit = np.polyfit(taps - taps[1], curve, 2)
    vctrl = float(np.interp(target, curve, taps))
    for _ in range(2):
        measured = oscillator.measure([(band, vctrl)])[0]
        vctrl += (target - measured) / np.polyval(np.polyder(fit), vctrl - taps[1])
    kvco = float(np.polyval(np.polyder(fit), vctrl - taps[1]))
    print(f"locked control voltage {vctrl:.4f} V, gain {kvco / 1e9:.3f} GHz/V", flush=True)

    # the chain's isum and G, and the tracker's zero point, at the lock point
    chain = chain_noise.chain_point(corner, band, vctrl)
    print(f"chain at the lock point: isum {chain['isum_a'] * 1e6:.2f} uA at {chain['isum_v']:.4f} V, G "
          f"{chain['gain_a_per_v'] * 1e3:.4f} mA/V, tracker zero point {chain['zero_v']:.5f} V", flush=True)
    return {"band": band, "trim": trim, "vctrl": vctrl, "kvco": kvco, "delta": result["delta"],
            "parameters": parameters, "chain": chain,
            "model": {"f0": float(fit[2]), "v0": float(taps[1]), "kv": float(fit[1]), "kv2": float(fit[0])}}


def model_step(corner, codes):
    """The model's response to the 400 ps step, started from the settling run's own vctrl and frequency."""
    tune = codes["model"]
    start = tune["f0"] + tune["kv"] * (codes["vctrl"] - tune["v0"]) + tune["kv2"] * (codes["vctrl"] - tune["v0"]) ** 2
    step = run_model.manual_step(codes["parameters"], codes["band"], codes["trim"], DIVIDE, codes["vctrl"],
                                 corner.directory / "model_runs", run_model.prebuilt(), phase_step=PHASE_STEP,
                                 cycles=LOOP_CYCLES, start_hz=start)
    errors = np.array(step["phase_errors"])
    np.savetxt(corner.directory / "phase_error_model.txt", np.column_stack([step["reference_times"], errors]),
               header="reference edge from the first (s), feedback minus reference (s), model")
    print(f"model: initial phase error {errors[0] * 1e12:.1f} ps, after 100 cycles {errors[99] * 1e12:.2f} ps, "
          f"{step['cpu_s']:.2f} s of CPU", flush=True)
    return errors


def settling_cycles(model_errors, most=LOOP_CYCLES):
    """Cycles for the settling run: the model's last cycle outside the lock tolerance, a fifth more, and the lock
    window after it, at least the model comparison's cycles and at most the plan's 250."""
    errors = np.asarray(model_errors, dtype=float)
    if errors.size < most or not np.all(np.isfinite(errors)):
        raise SimulationError(f"the model gave {errors.size} finite phase errors, {most} are needed")
    final = np.mean(errors[-LOCK_FINAL:])
    outside = np.nonzero(np.abs(errors - final) > LOCK_TOLERANCE)[0]
    last = int(outside[-1]) + 1 if outside.size else 0
    return int(min(most, max(MODEL_CYCLES + LOCK_FINAL, round(1.2 * last) + LOCK_WINDOW))), last


def merged_netlist(corner, parameters):
    """The cells with their parallel branches merged, after checking the merged pump against the cell's currents."""
    netlist, removed = merge_cells(corner.netlist, corner.directory)
    merged = pump_currents(corner, parameters["taps_v"][1], netlist=netlist, name="pump_current_merged")
    worst = 0.0
    for switch in ("up", "dn"):
        cell = np.asarray(parameters[f"pump_{switch}_a"])
        worst = max(worst, float(np.max(np.abs(np.asarray(merged[switch]) / cell - 1))))
    print(f"merged netlist: {removed} elements removed, pump currents within {worst:.2e} of the cell's", flush=True)
    if not worst <= MERGED_CURRENT_TOLERANCE:
        raise SimulationError(f"the merged pump's current differs from the cell's by {worst:.2e}, "
                              f"more than {MERGED_CURRENT_TOLERANCE:g}")
    return netlist


def first_feedback_edge(corner, codes, stage):
    """With the detector held in reset, the time of the divider's first edge after its release."""
    closed_loop(corner, codes, cycles=None, stage=stage)
    time, waves = measure.load_columns(corner.directory / f"open_loop_{stage}.txt", stage_waves(stage))
    feedback = measure.rising_edges(time, waves["fb"], corner.vdd / 2)
    if feedback.size < 1:
        raise SimulationError("the divider gave no edge after its reset")
    return feedback[0]


def fine_windows(first_reference, cycles, model_errors):
    """The settling run's fine stretches as ordered (start, stop) pairs: the resets' releases, and each cycle's
    rising and falling reference edges together with the feedback edges that the model places beside them."""
    errors = np.asarray(model_errors, dtype=float)
    if errors.size < cycles + 1 or not np.all(np.isfinite(errors[:cycles + 1])):
        raise SimulationError(f"the model gave {errors.size} finite phase errors, {cycles + 1} are needed")
    spans = [(release - EDGE_LEAD, release + RISE_TAIL) for release in (first_reference - DETECTOR_LEAD,
                                                                         DIVIDER_RELEASE)]
    for cycle in range(cycles):
        reference = first_reference + cycle * REFERENCE_PERIOD
        error = errors[cycle]
        spread = FEEDBACK_MARGIN + FEEDBACK_SPREAD * abs(error)

        # the falling feedback edge also moves by half the change of the period
        drift = abs(errors[cycle + 1] - error)
        for edge, tail, width in ((reference, RISE_TAIL, spread), (reference + REFERENCE_PERIOD / 2, FALL_TAIL,
                                                                    spread + drift)):
            spans.append((min(edge, edge + error - width) - EDGE_LEAD, max(edge, edge + error + width) + tail))

    # merge overlapping stretches
    windows = []
    for start, stop in sorted(spans):
        if windows and start <= windows[-1][1]:
            windows[-1][1] = max(windows[-1][1], stop)
        else:
            windows.append([start, stop])
    return [tuple(window) for window in windows]


def guard_source(windows, stop):
    """Guard capacitors whose drive is switched on inside each window by an envelope source."""
    points = []
    for start, end in windows:
        start, end = max(start, 0.0), min(end, stop)
        if end - start > 2 * GUARD_RAMP:
            points += [(start, 0), (start + GUARD_RAMP, 1), (end - GUARD_RAMP, 1), (end, 0)]
    if not points:
        raise SimulationError("no fine stretch lies inside the run")
    corners = [f"{time:.9e} {level}" for time, level in points]
    lines = ["Vguard_envelope guard_envelope 0 pwl("]
    lines += ["+ " + " ".join(corners[index:index + 8]) for index in range(0, len(corners), 8)]
    lines += ["+ )"]
    for phase in range(GUARD_PHASES):
        lines += [f"Bguard_{phase} guard_{phase} 0 v=v(guard_envelope)*sin({2 * np.pi * GUARD_HZ:.9e}*time"
                  f"+{np.pi * phase / GUARD_PHASES:.9f})", f"Cguard_{phase} guard_{phase} 0 1p"]
    return "\n".join(lines)


def settle(corner, codes, stage, cycles=LOOP_CYCLES, first_reference=None, windows=None, label=None):
    """Close the loop from a 400 ps reference lead and judge lock over the last 50 cycles.

    With windows, the run steps finely only inside them, and every edge of the run must lie inside one.
    """
    label = label or stage
    if first_reference is None:
        first_reference = first_feedback_edge(corner, codes, stage) - PHASE_STEP
    _, statistics, cpu = closed_loop(corner, codes, cycles=cycles, first_reference=first_reference, stage=stage,
                                     windows=windows, label=label)
    time, waves = measure.load_columns(corner.directory / f"closed_loop_{label}.txt", stage_waves(stage))
    reference = measure.rising_edges(time, waves["ref"], corner.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], corner.vdd / 2)
    if windows is not None:
        check_fine_edges(corner, time, waves, windows)
    errors = measure.phase_errors(reference, feedback)
    np.savetxt(corner.directory / f"phase_error_{label}.txt", np.column_stack([reference[:errors.size], errors]),
               header="reference edge (s), feedback minus reference (s)")
    result = {"errors": errors, "cpu": cpu, "steps": statistics.steps, "iterations": statistics.iterations}
    if errors.size >= 50:
        result["locked"], result["final"], result["worst"] = measure.lock_state(errors)
        result["power"] = measure.average_power(time, waves["supply"], corner.vdd, reference[-51], reference[-1])
    return result


def check_fine_edges(corner, time, waves, windows):
    """Fail unless every rising and falling edge of ref and fb lies EDGE_GUARD inside a fine stretch."""
    for name in ("ref", "fb"):
        for direction, find in (("rising", measure.rising_edges), ("falling", measure.falling_edges)):
            edges = find(time, waves[name], corner.vdd / 2)
            outside = measure_loop.edges_outside(edges, windows, EDGE_GUARD)
            if outside.size:
                raise SimulationError(f"{outside.size} {direction} {name} edges lie outside the fine stretches or "
                                      f"within {EDGE_GUARD * 1e12:.0f} ps of their ends, the first at "
                                      f"{outside[0] * 1e9:.3f} ns")
        print(f"fine stretches: every edge of {name} lies {EDGE_GUARD * 1e12:.0f} ps inside one", flush=True)


def main(corner):
    """The closed loop as the specification's two runs, with the capped settling run too for TXCLK_LOOP_RUN=step-check,
    or whole on transistors for TXCLK_LOOP_RUN=full."""
    run = os.environ.get("TXCLK_LOOP_RUN", "")
    if run not in RUNS:
        raise SimulationError(f"TXCLK_LOOP_RUN={run} is none of {', '.join(name for name in RUNS if name)}")
    if run == "bringup":
        main_bringup(corner)
        return
    codes = preset(corner)
    codes["netlist"] = merged_netlist(corner, codes["parameters"])
    print(f"kvco_ghz_per_v = {codes['kvco'] / 1e9:.4f}")
    print(f"band = {codes['band']}")
    print(f"trim = {codes['trim']}")
    print(f"vctrl_lock_v = {codes['vctrl']:.4f}")
    if run == "full":
        result = settle(corner, codes, "full")
        print("run: whole loop on transistors, 250 reference cycles")
        print_settling(result)
        print(f"locked = {int(result['locked'])}")
        print(f"power_mw = {result['power'] * 1e3:.3f}")
        print(f"cpu_s = {result['cpu']:.0f}")
        print(f"steps = {result['steps']}")
        print(f"newton_iterations = {result['iterations']}")
        return

    model_errors = model_step(corner, codes)
    cycles, settled = settling_cycles(model_errors)
    first_reference = first_feedback_edge(corner, codes, "settling") - PHASE_STEP
    windows = fine_windows(first_reference, cycles, model_errors)
    fine = sum(stop - start for start, stop in windows) / (cycles * REFERENCE_PERIOD)
    print(f"settling run: {len(windows)} fine stretches over {100 * fine:.1f} % of the run", flush=True)
    settling = settle(corner, codes, "settling", cycles=cycles, first_reference=first_reference, windows=windows)
    print(f"run: settling, {cycles} reference cycles (the model stays within 10 ps of its final value from cycle "
          f"{settled}), oscillator and dividers behavioural and fitted at this corner, steps of "
          f"{MAX_STEP * 1e12:.0f} ps or less only near the edges")
    print_settling(settling)
    print(f"model_error_pct = {measure_loop.model_error_pct(model_errors, settling['errors'], MODEL_CYCLES):.2f}")
    step_error = None
    if run == "step-check":
        capped = settle(corner, codes, "settling", cycles=CAPPED_CYCLES, first_reference=first_reference,
                        label="settling_capped")
        step_error = measure_loop.largest_difference(capped["errors"], settling["errors"][:CAPPED_CYCLES])
        print(f"run: settling over the first {CAPPED_CYCLES} cycles with every step {MAX_STEP * 1e12:.0f} ps or less")
        print(f"settling_step_error_ps = {step_error * 1e12:.3f}")
        print(f"settling_capped_cpu_s = {capped['cpu']:.0f}")
        print(f"settling_capped_steps = {capped['steps']}")
    check = in_lock_check(corner, codes)
    right_sign = check["vc1_change"] > 0
    print(f"run: in lock, {check['cycles']} reference cycles on transistors alone, 50 ps reference lead")
    print(f"transistor_count_error = {check['count_error']}")
    print(f"transistor_vc1_change_mv = {check['vc1_change'] * 1e3:.4f}")
    print(f"transistor_correction_sign = {int(right_sign)}")
    print(f"locked = {int(settling['locked'] and check['count_error'] == 0 and right_sign)}")
    print(f"power_mw = {check['power'] * 1e3:.3f}")
    for group, power in check["groups"].items():
        print(f"power_{group}_mw = {power * 1e3:.4f}")
    print(f"settling_cpu_s = {settling['cpu']:.0f}")
    print(f"settling_steps = {settling['steps']}")
    print(f"cpu_s = {check['cpu']:.0f}")
    print(f"steps = {check['steps']}")
    print(f"newton_iterations = {check['iterations']}")
    sum_error = measure_loop.power_sum_error(check["power"], check["groups"], POWER_SUM_TOLERANCE)
    print(f"block groups: {sum(check['groups'].values()) * 1e3:.4f} mW in all, {100 * sum_error:+.4f} % against "
          f"power_mw", flush=True)
    if step_error is not None and not step_error < STEP_ERROR_LIMIT:
        raise SimulationError(f"the settling run's phase errors move by {step_error * 1e12:.3f} ps against the "
                              f"{MAX_STEP * 1e12:.0f} ps capped run, {STEP_ERROR_LIMIT * 1e12:.0f} ps is the most")


def print_settling(result):
    print(f"initial_phase_error_ps = {abs(result['errors'][0]) * 1e12:.1f}")
    print(f"lock_deviation_ps = {result['worst'] * 1e12:.2f}")
    print(f"settled = {int(result['locked'])}")
    print(f"static_phase_error_ps = {abs(result['final']) * 1e12:.2f}")


def in_lock_check(corner, codes, cycles=10, lead=50e-12):
    """Ten reference cycles on transistors alone, started in lock with a small reference lead.

    Returns the count error (reference periods without exactly one feedback edge) and the change of vc1, the
    filter's integrating node, which must be positive for a reference that leads.
    """
    first_reference = first_feedback_edge(corner, codes, "full") - lead
    _, statistics, cpu = closed_loop(corner, codes, cycles=cycles, first_reference=first_reference, stage="full")
    time, waves = measure.load_columns(corner.directory / "closed_loop_full.txt", stage_waves("full"))
    reference = measure.rising_edges(time, waves["ref"], corner.vdd / 2)
    feedback = measure.rising_edges(time, waves["fb"], corner.vdd / 2)
    count_error = measure.count_errors(reference, feedback, REFERENCE_PERIOD)
    vc1_change = float(np.interp(reference[-1], time, waves["vc1"]) - np.interp(reference[0], time, waves["vc1"]))
    power = measure.average_power(time, waves["supply"], corner.vdd, reference[1], reference[-1])
    groups = measure_loop.group_powers(time, waves, POWER_GROUPS, corner.vdd, reference[1], reference[-1])
    return {"count_error": count_error, "vc1_change": vc1_change, "power": power, "groups": groups, "cpu": cpu,
            "steps": statistics.steps, "iterations": statistics.iterations, "cycles": reference.size}


def main_bringup(corner):
    """Close the loop on behavioural blocks, then swap them for transistors one group at a time.

    The last swap, the oscillator and dividers, is the whole loop of make loop-full.
    """
    codes = preset(corner)
    for stage in ("behavioural", "pfd", "pump", "settling"):
        result = settle(corner, codes, stage)
        print(f"stage {stage}: locked {int(result['locked'])}, static phase error {result['final'] * 1e12:.2f} ps, "
              f"deviation {result['worst'] * 1e12:.2f} ps, {result['cpu']:.0f} s CPU, {result['steps']} steps, "
              f"{result['iterations']} iterations", flush=True)


STAGE_DECKS = {"behavioural": "loop_behavioural.sp", "pfd": "loop_pfd.sp", "pump": "loop_pump.sp",
               "settling": "loop_settling.sp", "full": "loop_full.sp"}
FILTER_NODES = {"settling": "xcore.vc1", "full": "xcore.vc1"}


def stage_waves(stage):
    """Names of the columns that closed_loop writes at a stage, with each block group's supply current on the whole
    transistor loop."""
    if stage != "full":
        return LOOP_WAVES
    return LOOP_WAVES + [f"supply_{group}" for group in POWER_GROUPS]


def code_levels(codes):
    levels = {"pll_en": 1, "cal_en": 0, "cal_sel0": 1, "cal_sel1": 0, "drift_hold": 0,
              **code_bits("band", codes["band"], 4),
              **code_bits("trim", codes["trim"], 4), **code_bits("n_sel", n_select(DIVIDE), 2)}
    return {f"{name}_level": level for name, level in levels.items()}


def closed_loop(corner, codes, cycles, first_reference=None, stage="full", windows=None, label=None):
    """The loop at a bring-up stage. With cycles None, the detector stays in reset and the run ends 1.25 reference
    periods after the divider's release. With windows, steps are fine only inside them."""
    if cycles is None:
        stop = DIVIDER_RELEASE + 1.25 * REFERENCE_PERIOD
        reference_delay, detector_release = stop, 2 * stop
    else:
        stop = first_reference + (cycles - 0.5) * REFERENCE_PERIOD
        reference_delay, detector_release = first_reference, first_reference - DETECTOR_LEAD
    params = {"ref_delay": f"{reference_delay:.6e}", "pfd_release": f"{detector_release:.6e}",
              "div_release": f"{DIVIDER_RELEASE:.6e}", "vctrl_init": f"{codes['vctrl']:.5f}",
              "vdrift_init": f"{codes['chain']['zero_v']:.6f}", **code_levels(codes)}
    if stage != "full":
        tune = codes["model"]
        params.update(f0=f"{tune['f0']:.6e}", v0=f"{tune['v0']:.5f}", kv=f"{tune['kv']:.6e}", kv2=f"{tune['kv2']:.6e}",
                      divide=DIVIDE, isum_level=f"{codes['chain']['isum_v']:.6f}",
                      chain_gain=f"{codes['chain']['gain_a_per_v']:.6e}")
    filter_node = FILTER_NODES.get(stage, "vc1")
    waves = f"v(ref) v(fb) v(vctrl) vdd#branch v({filter_node})"
    if stage == "full":
        waves += "".join(f" vsupply_{group}#branch" for group in POWER_GROUPS)
    name = ("open_loop_" if cycles is None else "closed_loop_") + (label or stage)
    max_step = WHOLE_LOOP_MAX_STEP if stage == "full" else MAX_STEP
    body = ""
    if windows is not None:
        max_step, body = COARSE_STEP, guard_source(windows, stop)
    control = [f"save {waves}", f"tran 2p {stop:.4e} 0 {max_step:.1e}", f"wrdata {name}.txt {waves}"]
    try:
        return run_deck(corner, name, STAGE_DECKS[stage], "\n".join(control), params, netlist=codes.get("netlist"),
                        body=body)
    except SimulationError:
        log = (corner.directory / f"{name}.log").read_text(errors="replace")
        if stage != "full" or not ("operating point could not be simulated" in log or "Timestep too small" in log):
            raise

    # KLU finds no operating point for the whole loop at ss_cold, where the default solver does and then runs the
    # transient too now that the divider buffer's edges are slower. At ff_cold with the rebuilt chain KLU also
    # collapsed its step at the first reference edge (53 ps into the open-loop run).
    print(f"{name}: no operating point or a collapsed step with KLU, rerunning with the default solver", flush=True)
    return run_deck(corner, name, STAGE_DECKS[stage], "\n".join(control), params, solver="sparse",
                    netlist=codes.get("netlist"), body=body)
