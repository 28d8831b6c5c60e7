"""Divider chain runs"""

import math

import numpy as np

from bench.common import measure, search, tracker
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import SimulationError, deck_path, run, run_deck
from bench.divider import measure_divider

DIVIDES = (12, 14, 16, 18)

# Count two periods after the first edge in each window. prog_div leaves reset on its own cycle, so the first
# period passes every state of the count and the next one shows the steady one.
PERIODS = 2
FIRST_EDGE_CLOCKS = 8
WARM_UP_CLOCKS = 16
STEPS_PER_CLOCK = 40
WAVES = ["divp", "divn", "divclk", "half", "fb"]

# Step at most a 40th of a clock period and 4 ps. The full-size buffer's edges into div2_tspc collapsed the
# time step at 2.7 ps and up at ff_cold. The sixteenth-size divider buffer runs through at 3.0 ps there.
LARGEST_STEP = 4e-12

# Release div_rst at RELEASE_PHASES phases a quarter clock period apart, which cover one period of half (two
# clock periods) with four in each of its half periods. div_rst comes from the reference domain, so it can
# land anywhere against half. Each N is released twice, one half period of half apart, so every N sees one
# release in the low half of half, in which a late fall is the hard case for prog_div's reset flop.
RELEASE_PHASES = 8
HALF_CLOCKS = 2

# Fail above 3 ps of first edge lateness. The synchroniser starts every count with a full half period of half,
# so the first edge lies within a ps or two of the steady ones, and 3 ps is under a third of the loop's 10 ps
# lock tolerance on the phase error.
FIRST_EDGE_BOUND = 3e-12

# n_sel1 and n_sel0 for each N, and the sequencer's edges through a logic cell
SELECTS = {12: (0, 0), 14: (0, 1), 16: (1, 0), 18: (1, 1)}
LOGIC_EDGE = 20e-12
SELECT_DELAY = 50e-12


def ring_bias(corner):
    """vtail and vbp of the replica bias at band 15 and the high tap, from an operating point."""
    vctl = search.TAPS["high"] * corner.vdd
    control = "\n".join([*tracker.released_lines(), "reset", "op", "let bias_tail = v(vtail)",
                         "let bias_load = v(vbp)", "echo ring_bias $&bias_tail $&bias_load"])

    # Take the merged cells, which are exact without mismatch. At tt they moved vbp by 1 uV and cut the
    # operating point's CPU time to a third.
    netlist, _ = merge_cells(corner.netlist, corner.directory)
    log, _, _ = run_deck(corner, "divider_bias", "divider_bias.sp", control, {"vctl": f"{vctl:.6f}"}, solver="sparse",
                         netlist=netlist)
    tracker.checked_zero(log, "divider_bias")
    for line in log.splitlines():
        if line.startswith("ring_bias"):
            _, tail, load = line.split()
            tail, load = float(tail), float(load)
            if not (0 < tail < corner.vdd and 0 < load < corner.vdd):
                raise SimulationError(f"ring bias vtail {tail} V, vbp {load} V lies outside the supply")
            return tail, load
    raise SimulationError("the bias operating point printed no ring_bias line")


def schedule(period):
    """Reset, release and end of each window, stepped through in one run.

    div_rst is held for one reference cycle of the locked loop (N clock periods), the shortest pulse that the
    sequencer gives, and then released at the window's phase. The first hold is longer by the buffer's warm-up
    from the operating point.
    """
    windows = []
    start = 0.0
    spacing = HALF_CLOCKS / RELEASE_PHASES
    for phase in range(RELEASE_PHASES):
        divide = DIVIDES[phase % len(DIVIDES)]
        hold = divide + (WARM_UP_CLOCKS if not windows else 0)
        earliest = start / period + hold
        turns = math.ceil((earliest - phase * spacing) / HALF_CLOCKS - 1e-9)
        release = (turns * HALF_CLOCKS + phase * spacing) * period
        stop = release + (FIRST_EDGE_CLOCKS + PERIODS * divide + 1) * period
        windows.append({"divide": divide, "phase": phase * spacing, "reset": start, "release": release,
                        "stop": stop})
        start = stop
    return windows


def level(bit):
    return "{vdd}" if bit else "0"


def sequencer_sources(windows):
    """div_rst and the n_sel pins for the windows, as pwl sources in front of the deck's logic resistors."""
    reset = ["0 {vdd}"]
    selects = [[f"0 {level(SELECTS[windows[0]['divide']][bit])}"] for bit in range(2)]
    for before, window in zip([None] + windows[:-1], windows):
        if before is not None:
            reset += [f"{window['reset']:.6e} 0", f"{window['reset'] + LOGIC_EDGE:.6e} {{vdd}}"]
            for bit in range(2):
                old, new = SELECTS[before["divide"]][bit], SELECTS[window["divide"]][bit]
                if old != new:
                    change = window["reset"] + SELECT_DELAY
                    selects[bit] += [f"{change:.6e} {level(old)}", f"{change + LOGIC_EDGE:.6e} {level(new)}"]
        reset += [f"{window['release']:.6e} {{vdd}}", f"{window['release'] + LOGIC_EDGE:.6e} 0"]
    lines = [("Vdiv_rst_src div_rst_src 0", reset), ("Vn_sel1_src n_sel1_src 0", selects[0]),
             ("Vn_sel0_src n_sel0_src 0", selects[1])]
    return "\n".join(f"{name} pwl({' '.join(points)})" for name, points in lines)


def deck_params(period, tail, load):
    return {"period": f"{period:.6e}", "vtail_level": f"{tail:.6f}", "vbp_level": f"{load:.6f}"}


def divider_errors(corner, clock_hz, count=RELEASE_PHASES):
    """Wrong output periods for each N, the chain delay and the latest first edge, with the chain at clock_hz.

    The buffer, div2_tspc and prog_div are driven by a ring stage at the ring's fastest bias, loaded by the next
    ring stage, and drive the detector's fb input and the logic's clock pin. Returns ({N: wrong periods},
    delay in s from the input crossing to the rising output edge, (window, lateness in s) of the first edge
    that is latest against the steady delay of its own window). The delay and the lateness are taken only from
    the windows that count right, and are None when none does. With count below RELEASE_PHASES, only the first
    windows of the schedule run.
    """
    period = 1 / clock_hz
    tail, load = ring_bias(corner)
    print(f"divider chain at {clock_hz / 1e9:.3f} GHz, ring bias vtail {tail:.4f} V, vbp {load:.4f} V", flush=True)
    windows = schedule(period)[:count]
    stop = windows[-1]["stop"]
    step = min(LARGEST_STEP, period / STEPS_PER_CLOCK)

    # End the transient a tenth of a clock period after the last window. A run at 4 GHz that ended exactly on a
    # clock period collapsed its time step at its last point at tt.
    end = stop + 0.1 * period
    control = "\n".join([f"tran {step:.4e} {end:.6e}", "wrdata divider.txt " + " ".join(f"v({name})" for name in WAVES)])
    path = deck_path("divider.sp")
    title = path.read_text().splitlines()[0].lstrip("* ").strip()
    _, statistics, cpu = run(corner, "divider", title, sequencer_sources(windows), control, extra=(path,),
                             params=deck_params(period, tail, load), levels=())

    # find the edges
    time, waves = measure.load_columns(corner.directory / "divider.txt", WAVES)
    if time[-1] < stop - period:
        raise SimulationError(f"divider run ended at {time[-1]:g} s, before {stop:g} s")
    threshold = corner.vdd / 2
    clock = measure.rising_edges(time, waves["divp"] - waves["divn"], 0.0)
    divclk = measure.rising_edges(time, waves["divclk"], threshold)
    half = measure.rising_edges(time, waves["half"], threshold)
    output = measure.rising_edges(time, waves["fb"], threshold)

    # count each window and trace its edges
    stages = [clock, divclk, half]
    errors = dict.fromkeys((window["divide"] for window in windows), 0)
    traced = []
    latenesses = {}
    for window in windows:
        divide = window["divide"]
        counts = measure_divider.period_counts(stages, output, window["reset"], window["release"], window["stop"])
        wrong = measure_divider.wrong_periods(counts, divide, PERIODS, FIRST_EDGE_CLOCKS)
        errors[divide] += wrong
        inside = output[(output > window["release"]) & (output <= window["stop"])]
        label = f"N {divide} released at {window['phase']:.2f} clocks"
        delay_text = "no delay from a wrong count"
        if wrong == 0:
            delays = measure_divider.chain_delays(stages, inside)
            traced.append(delays[1:])
            latenesses[label] = measure_divider.first_edge_lateness(stages, inside)
            delay_text = f"delay {np.mean(delays[1:]) * 1e12:.1f} ps, first edge {latenesses[label] * 1e12:+.1f} ps late"
        print(f"{label}: {wrong} wrong, periods of {counts.periods[:PERIODS]} clocks, first edge "
              f"{counts.first_edge} clocks after the release, {counts.in_reset} edges in reset, {delay_text}",
              flush=True)
    print(f"divider run: {statistics.steps} steps, {cpu:.1f} s of CPU", flush=True)
    delay = float(np.mean(np.concatenate(traced))) if traced else None
    latest = measure_divider.latest_first_edge(latenesses) if latenesses else None
    return errors, delay, latest
