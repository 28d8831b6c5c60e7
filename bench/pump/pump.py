"""Pump bench"""

import resource

import numpy as np

from bench.common import measure, tracker
from bench.common.spice_run import SimulationError, deck_path, header_with_line, run, run_deck
from bench.pump import measure_pump
from bench.pump.filter_fit import filter_impedance
from bench.pump.pump_current import pump_currents

PERIOD = 4e-9
FIRST_EDGE = 1.5e-9
LEAD = 0.5e-9
TAPS = {"low": (0, 0), "mid": (1, 0), "high": (0, 1)}
SEED_NUMBERS = range(1, 21)

# Step the force from the high tap to the low tap, back to the high tap and then to the middle, so that each end
# of the window is reached from the other end. Each tap is held for the 16-cycle wait, and the error is read 50 ns
# after the step, where the 256-cycle count starts once cal_sel and the count synchroniser have lagged.
FORCE_START = "high"
FORCE_STEPS = ("low", "high", "mid")
FORCE_FIRST_STEP = 10e-9
FORCE_DWELL = 64e-9
FORCE_COUNT_START = 50e-9
FORCE_EDGE = 20e-12

# Sweep the dead zone in half-picosecond steps placed symmetrically about balance, so the innermost
# samples lie 0.25 ps either side of it.
COARSE_PHASES = (-4e-12, 4e-12)
FINE_STEP = 0.5e-12
FINE_CYCLES = 8
OFFSET_PHASES = (-2e-12, 2e-12)

# End each offset cycle before the falling reference edge and count the rest of the period at the idle
# current, which saves the falling edge of the second cycle.
OFFSET_WINDOW = 2e-9

SWEEP_WAVES = {"hold": "i(Vhold)", "up": "v(up)", "dn": "v(dn)"}

# Save the current of each idle switch at rest. It is the whole UP or DN source current, and gives the offset
# runs the ratio of the two without a run of their own.
SEED_WAVES = {"hold": "i(Vhold)", "up_idle": "@n.xpump.nswitch_up_idle[ids]", "dn_idle": "@n.xpump.nswitch_dn_idle[ids]"}
COARSE_WAVES = {**SWEEP_WAVES, "up_idle": SEED_WAVES["up_idle"], "dn_idle": SEED_WAVES["dn_idle"]}

# Save the switch inputs and both branch currents in the fine sweep. At balance each pulse is read at half
# swing at its switch's gate (upb for UP, dn for DN), and each branch counts as on while its current lies within
# ON_TOLERANCE of the current that its idle switch carries at rest. A branch is fully on when it holds that for
# ON_LEAST, two or more of the simulator's steps inside the pulse at every corner, so that a current that only
# passes through the band, on its way down from the switch-on overshoot or at turn-off, does not count. The band
# is not narrowed to 5 %, because at ss_cold the UP branch stays 4.5 to 5 % above its rest current for about
# 20 ps, and its time on in such a band jumps between 10 and 22 ps with the largest time step.
FINE_WAVES = {**COARSE_WAVES, "upb": "v(upb)", "up_switch": "@n.xpump.nswitch_up[ids]",
              "dn_switch": "@n.xpump.nswitch_dn[ids]"}
ON_TOLERANCE = 0.10
ON_LEAST = 10e-12


def sweep_phases(phases):
    step = phases[1] - phases[0] if len(phases) > 1 else 0.0
    return {"phase_start": f"{phases[0]:.4e}", "phase_step": f"{step:.4e}"}


def sweep_control(name, phases, waves=SWEEP_WAVES, window=PERIOD, restart=True):
    """Control lines for one transient whose phase error steps through phases, one cycle each.

    Without restart the phases must be given as deck parameters. ngspice stops updating the devices' operating
    point values, such as a switch's ids, after a reset, so a run that saves them must not reset. The waves are
    written with 12 digits, because at the default 8 two time points that the reference edges force can print
    as the same time.
    """
    stop = FIRST_EDGE + (len(phases) - 1) * PERIOD - LEAD + window + 10e-12
    restart_lines = [f"alterparam {parameter}={value}" for parameter, value in sweep_phases(phases).items()]
    return [f"save {' '.join(waves.values())}", *(restart_lines + ["reset"] if restart else []),
            f"tran 1p {stop:.4e} 0 200p", "set numdgt=12", f"wrdata {name}.txt {' '.join(waves.values())}"]


def charges(corner, name, phases, waves=SWEEP_WAVES, window=PERIOD):
    time, columns = measure.load_columns(corner.directory / f"{name}.txt", list(waves))
    idle = columns["hold"][0] if window < PERIOD else 0.0
    return time, columns, measure_pump.cycle_charges(time, columns["hold"], FIRST_EDGE, PERIOD, len(phases), LEAD,
                                                     window, idle_current=idle)


def taps_and_leakage(corner):
    """Control voltages that vctrl_force sets at its taps, then the idle current into vctrl at each with the
    force off, in one run."""
    return measured_taps_and_leakage(corner)


def measured_taps_and_leakage(corner):
    control = tracker.released_lines()
    for tap, (select0, select1) in TAPS.items():
        control += ["alterparam cal_en_level=1", f"alterparam cal_sel0_level={select0}",
                    f"alterparam cal_sel1_level={select1}", "alterparam rhold=1e12", "reset", "op",
                    f"set tap_{tap} = $&v(vctrl)", f"echo force_tap {tap} $tap_{tap}"]
    for tap in TAPS:
        control += ["alterparam cal_en_level=0", "alterparam rhold=100", f"alterparam vhold_v = $tap_{tap}",
                    "reset", "op", f"echo idle_current {tap} $&i(Vhold)"]
    log, _, _ = run_deck(corner, "pump_idle", "pump_idle.sp", "\n".join(control))
    tracker.checked_zero(log, "pump_idle")
    return measure_pump.echoed_values(log, "force_tap", 3), measure_pump.echoed_values(log, "idle_current", 3)


def force_settling(corner, taps):
    """vctrl and vc1 less their tap voltage 50 ns after each step of the force, from one transient."""
    changes = FORCE_FIRST_STEP + FORCE_DWELL * np.arange(len(FORCE_STEPS))
    sequence = (FORCE_START, *FORCE_STEPS)

    def schedule(bit):
        levels = [TAPS[tap][bit] * corner.vdd for tap in sequence]
        points = [0.0, levels[0]]
        for change, before, after in zip(changes, levels, levels[1:]):
            points += [change, before, change + FORCE_EDGE, after]
        return " ".join(f"{value:.6g}" for value in points)

    select0, select1 = TAPS[FORCE_START]
    waves = "v(vctrl) v(vc1)"
    control = [*tracker.released_lines(), "alterparam cal_en_level=1", f"alterparam cal_sel0_level={select0}",
               f"alterparam cal_sel1_level={select1}", "alterparam rhold=1e12", "reset",
               f"alter @vcal_sel0[pwl] = [ {schedule(0)} ]", f"alter @vcal_sel1[pwl] = [ {schedule(1)} ]",
               f"save {waves}", f"tran 50p {changes[-1] + FORCE_DWELL:.4e} 0 500p", f"wrdata force_settling.txt {waves}"]
    run_deck(corner, "force_settling", "pump_idle.sp", "\n".join(control))
    time, columns = measure.load_columns(corner.directory / "force_settling.txt", ["vctrl", "vc1"])
    targets = [taps[tap] for tap in FORCE_STEPS]
    return {node: measure_pump.settled_errors(time, columns[node], changes, targets, FORCE_COUNT_START)
            for node in ("vctrl", "vc1")}


def dead_zone_sweep(corner, vctrl):
    """Coarse balance from two cycles, then the charge curve about it, and the overlap, pulse widths and time on
    of each branch at the sample nearest.

    The coarse balance takes the UP current above aligned edges and the DN current below, as the seed offsets do,
    so a pump with unequal currents still finds its balance inside the fine sweep.
    """
    phases, fine, overlap, pulses = measured_dead_zone_sweep(corner, float(f"{vctrl:.6f}"))
    return np.asarray(phases), np.asarray(fine), overlap, pulses


def measured_dead_zone_sweep(corner, vctrl):
    control = sweep_control("pump_coarse", COARSE_PHASES, COARSE_WAVES)
    run_deck(corner, "pump_coarse", "pump_charge.sp", "\n".join(control), params={"vhold_v": f"{vctrl:.6f}"})
    _, columns, coarse = charges(corner, "pump_coarse", COARSE_PHASES, COARSE_WAVES)
    up, dn = abs(columns["up_idle"][0]), abs(columns["dn_idle"][0])
    balance = measure_pump.kinked_zero(COARSE_PHASES[0], coarse[0], COARSE_PHASES[1], coarse[1], up, dn)
    print(f"coarse balance {balance * 1e12:+.3f} ps", flush=True)
    if abs(balance) > LEAD:
        raise measure.WaveformError(f"the coarse balance lies {balance * 1e12:+.1f} ps from aligned edges, outside the "
                              f"{LEAD * 1e12:.0f} ps by which each cycle window leads the reference edge")

    phases = balance + FINE_STEP * (np.arange(FINE_CYCLES) - (FINE_CYCLES - 1) / 2)
    control = sweep_control("pump_fine", phases, FINE_WAVES, restart=False)
    run_deck(corner, "pump_fine", "pump_charge.sp", "\n".join(control),
             params={"vhold_v": f"{vctrl:.6f}", **sweep_phases(phases)})
    time, waves, fine = charges(corner, "pump_fine", phases, FINE_WAVES)
    nearest = int(np.argmin(np.abs(phases - balance)))
    start = FIRST_EDGE + nearest * PERIOD - LEAD
    stop = start + PERIOD / 2
    overlap = measure_pump.overlap(time, waves["up"], waves["dn"], corner.vdd / 2, start, stop)
    return phases, fine, overlap, switch_pulses(time, waves, corner.vdd, start, stop)


def switch_pulses(time, waves, vdd, start, stop):
    """Width at half swing of each switch input's pulse and how long each branch carries its rest current."""
    pulses = {}
    for branch, gate, active_low in (("up", "upb", True), ("dn", "dn", False)):
        leading, trailing = measure_pump.pulse_edges(time, waves[gate], vdd / 2, start, stop, active_low)
        settled = float(np.interp(start, time, waves[f"{branch}_idle"]))
        on = measure_pump.time_on(time, waves[f"{branch}_switch"], settled, start, stop, ON_TOLERANCE)
        pulses[branch] = {"pulse_s": trailing - leading, "settled_a": settled, "on_s": on}
    return pulses


def seed_header(corner, seed):
    """The corner, with a copy of its header that sets its own seed.

    The corner header fixes one seed for every run, and ngspice keeps the first seed option it reads, so each
    seed run includes a copy whose seed line is replaced.
    """
    return header_with_line(corner, r"\.option\s+seed\s*=", f".option seed={seed}", f"header_seed{seed}.spice")


def seed_offsets(corner, taps):
    """Phase error at zero net charge for each seed at each tap, from two cycles either side of aligned edges.

    Each seed is one ngspice run, which keeps its mismatch over the three taps.
    """
    deck = deck_path("pump_charge.sp")
    title = deck.read_text().splitlines()[0].lstrip("* ").strip()
    offsets = {tap: [] for tap in taps}
    for seed in SEED_NUMBERS:
        name = f"pump_seed{seed}"
        control = []
        for tap, volts in taps.items():
            control += [f"alterparam vhold_v={volts:.6f}"]
            control += sweep_control(f"{name}_{tap}", OFFSET_PHASES, SEED_WAVES, OFFSET_WINDOW)
        run(seed_header(corner, seed), name, title, "", "\n".join(control), extra=(deck,), params={"mismatch": 1},
            levels=())
        for tap in taps:
            _, columns, pair = charges(corner, f"{name}_{tap}", OFFSET_PHASES, SEED_WAVES, OFFSET_WINDOW)
            up, dn = abs(columns["up_idle"][0]), abs(columns["dn_idle"][0])
            offsets[tap].append(measure_pump.kinked_zero(OFFSET_PHASES[0], pair[0], OFFSET_PHASES[1], pair[1], up, dn))
            print(f"seed {seed:2d} at the {tap} tap: offset {offsets[tap][-1] * 1e12:+8.3f} ps", flush=True)
    return offsets


def main(corner):
    """Leakage and force settling at the three taps, Icp R/vdd, dead zone at the middle tap and offset over 20 seeds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # measure the taps and the leakage
    taps, leakage = taps_and_leakage(corner)
    for tap in TAPS:
        print(f"tap_{tap}_of_vdd = {taps[tap] / corner.vdd:.5f}")
        print(f"idle current into vctrl at the {tap} tap: {leakage[tap] * 1e9:+.4f} nA")
    worst_tap, worst_leakage = measure_pump.worst_magnitude([leakage[tap] for tap in TAPS])
    print(f"worst leakage at the {list(TAPS)[worst_tap]} tap")
    print(f"leakage_na = {abs(worst_leakage) * 1e9:.4f}", flush=True)

    # step the force across the window
    errors = force_settling(corner, taps)
    for index, tap in enumerate(FORCE_STEPS):
        origin = (FORCE_START, *FORCE_STEPS)[index]
        print(f"force from the {origin} tap to the {tap} tap: vctrl {errors['vctrl'][index] * 1e3:+.3f} mV, "
              f"vc1 {errors['vc1'][index] * 1e3:+.3f} mV after {FORCE_COUNT_START * 1e9:.0f} ns")
    for node in ("vctrl", "vc1"):
        print(f"force_{node}_error_mv = {abs(measure_pump.worst_magnitude(errors[node])[1]) * 1e3:.3f}")

    # read the pump current for trim 0 and 15 and the filter resistance
    currents = pump_currents(corner, taps["mid"], codes=(0, 15))
    resistance = filter_impedance(corner)["r_ohm"]
    icp = {}
    for index, code in enumerate((0, 15)):
        icp[code] = 0.5 * (currents["up"][index] + currents["dn"][index])
        print(f"trim {code}: up {currents['up'][index] * 1e6:.4f} uA, dn {currents['dn'][index] * 1e6:.4f} uA")
        print(f"icp_r_over_vdd_trim{code} = {icp[code] * resistance / corner.vdd:.5f}")

    # sweep the dead zone
    # A detector and pump with no balance in the sweep leave the dead zone and the offset unmeasured. Their rows
    # then print no figure and fail, while the rows measured above still count.
    try:
        phases, fine, overlap, pulses = dead_zone_sweep(corner, taps["mid"])
        span, balance, below, above = measure_pump.dead_zone(phases, fine, icp[0])
        for phase, charge in zip(phases, fine):
            print(f"phase error {phase * 1e12:+8.3f} ps: charge {charge * 1e18:+9.3f} aC, "
                  f"{charge / (icp[0] * (phase - balance)):6.3f} of the linear value")
        slope = np.polyfit(phases, fine, 1)[0]
        print(f"dead zone from {below * 1e12:+.3f} to {above * 1e12:+.3f} ps about balance")
        print(f"icp_trim0_ua = {icp[0] * 1e6:.4f}")
        print(f"charge_gain_over_icp = {slope / icp[0]:.4f}")
        print(f"balance_ps = {balance * 1e12:.3f}")
        print(f"reset_overlap_ps = {overlap * 1e12:.2f}")
        for branch in ("up", "dn"):
            print(f"{branch.upper()} branch at balance: {pulses[branch]['settled_a'] * 1e6:+.4f} uA at rest, within "
                  f"{ON_TOLERANCE:.0%} of it for {pulses[branch]['on_s'] * 1e12:.1f} ps of the pulse")
            print(f"{branch}_pulse_ps = {pulses[branch]['pulse_s'] * 1e12:.2f}")
            print(f"{branch}_on_ps = {pulses[branch]['on_s'] * 1e12:.1f}")
        shortest = min(pulses[branch]["on_s"] for branch in ("up", "dn"))
        verdict = "both fully on" if shortest >= ON_LEAST else "not fully on"
        print(f"switch currents at balance: {verdict}, shortest time on {shortest * 1e12:.1f} ps "
              f"against {ON_LEAST * 1e12:.0f} ps")
        print(f"dead_zone_ps = {span * 1e12:.3f}")
    except measure.WaveformError as error:
        print(f"dead zone not measured: {error}", flush=True)
        print_cpu(before)
        return

    # offset over seeds
    try:
        offsets = seed_offsets(corner, taps)
        spread = []
        for tap in TAPS:
            spread.append(np.std(offsets[tap], ddof=1))
            print(f"offset sigma at the {tap} tap: {spread[-1] * 1e12:.3f} ps")
        everything = [value for tap in TAPS for value in offsets[tap]]
        worst_index, worst_offset = measure_pump.worst_magnitude(everything)
        print(f"worst offset: seed {SEED_NUMBERS[worst_index % len(SEED_NUMBERS)]} "
              f"at the {list(TAPS)[worst_index // len(SEED_NUMBERS)]} tap")
        print(f"static_offset_sigma_ps = {max(spread) * 1e12:.3f}")
        print(f"static_offset_ps = {abs(worst_offset) * 1e12:.3f}")
    except measure.WaveformError as error:
        print(f"offset not measured: {error}", flush=True)
    print_cpu(before)


def print_cpu(before):
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime:.1f}")
