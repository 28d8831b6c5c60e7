"""Divider chain runs"""

import numpy as np

import measure
import measure_divider
import search
from spice_run import SimulationError, run_deck

DIVIDES = (12, 14, 16, 18)

# Count three periods after the first edge. prog_div leaves reset on its own cycle, so the first period passes
# every state of the count and the next two show the steady one.
PERIODS = 3
FIRST_EDGE_CLOCKS = 8
WARM_UP_CLOCKS = 16
STEPS_PER_CLOCK = 40
WAVES = ["divp", "divn", "divclk", "half", "fb"]

# Step at most a 40th of a clock period and 4 ps. The full-size buffer's edges into div2_tspc collapsed the
# time step at 2.7 ps and up at ff_cold. The sixteenth-size divider buffer runs through at 3.0 ps there.
LARGEST_STEP = 4e-12

# Release div_rst at a different phase of the clock for each N, because the release is asynchronous to the
# ring and a release next to a clock edge is the hard case for the first period.
RELEASE_PHASES = (0.1, 0.35, 0.6, 0.85)


def ring_bias(corner):
    """vtail and vbp of the replica bias at band 15 and the high tap, from an operating point."""
    vctl = search.TAPS["high"] * corner.vdd
    control = "\n".join(["op", "let bias_tail = v(vtail)", "let bias_load = v(vbp)",
                         "echo ring_bias $&bias_tail $&bias_load"])
    log, _, _ = run_deck(corner, "divider_bias", "divider_bias.sp", control, {"vctl": f"{vctl:.6f}"}, solver="sparse")
    for line in log.splitlines():
        if line.startswith("ring_bias"):
            _, tail, load = line.split()
            tail, load = float(tail), float(load)
            if not (0 < tail < corner.vdd and 0 < load < corner.vdd):
                raise SimulationError(f"ring bias vtail {tail} V, vbp {load} V lies outside the supply")
            return tail, load
    raise SimulationError("the bias operating point printed no ring_bias line")


def schedule(period):
    """Reset, release and end of the count for each N, stepped through in one run.

    div_rst is held for one reference cycle of the locked loop (N clock periods), the shortest pulse that the
    sequencer gives. The first hold is longer by the buffer's warm-up from the operating point.
    """
    windows = []
    start = 0.0
    for divide, phase in zip(DIVIDES, RELEASE_PHASES):
        hold = divide + (WARM_UP_CLOCKS if not windows else 0)
        release = start + (hold + phase) * period
        stop = release + (FIRST_EDGE_CLOCKS + PERIODS * divide + 1) * period
        windows.append({"divide": divide, "reset": start, "release": release, "stop": stop})
        start = stop
    return windows


def deck_params(period, tail, load, windows):
    params = {"period": f"{period:.6e}", "vtail_level": f"{tail:.6f}", "vbp_level": f"{load:.6f}"}
    for window in windows:
        if window["reset"] > 0:
            params[f"start{window['divide']}"] = f"{window['reset']:.6e}"
        params[f"release{window['divide']}"] = f"{window['release']:.6e}"
    return params


def divider_errors(corner, clock_hz, count=len(DIVIDES)):
    """Wrong output periods for each N and the chain delay, with the chain clocked at clock_hz.

    The buffer, div2_tspc and prog_div are driven by a ring stage at the ring's fastest bias, loaded by the next
    ring stage, and drive the detector's fb input and the logic's clock pin. Returns ({N: wrong periods},
    delay in s from the input crossing to the rising output edge). The delay is taken only from the N that
    count right, and is None when none does. With count below four, only the first N of the schedule run.
    """
    period = 1 / clock_hz
    tail, load = ring_bias(corner)
    print(f"divider chain at {clock_hz / 1e9:.3f} GHz, ring bias vtail {tail:.4f} V, vbp {load:.4f} V", flush=True)
    schedule_all = schedule(period)
    windows = schedule_all[:count]
    stop = windows[-1]["stop"]
    step = min(LARGEST_STEP, period / STEPS_PER_CLOCK)
    control = "\n".join([f"tran {step:.4e} {stop:.6e}", "wrdata divider.txt " + " ".join(f"v({name})" for name in WAVES)])
    _, statistics, cpu = run_deck(corner, "divider", "divider.sp", control, deck_params(period, tail, load, schedule_all))

    # find the edges
    time, waves = measure.load_columns(corner.directory / "divider.txt", WAVES)
    if time[-1] < stop - period:
        raise SimulationError(f"divider run ended at {time[-1]:g} s, before {stop:g} s")
    threshold = corner.vdd / 2
    clock = measure.rising_edges(time, waves["divp"] - waves["divn"], 0.0)
    divclk = measure.rising_edges(time, waves["divclk"], threshold)
    half = measure.rising_edges(time, waves["half"], threshold)
    output = measure.rising_edges(time, waves["fb"], threshold)

    # count each N and trace its edges
    # Take the delay from the edges after the first, because a release just before a half edge leaves a0 part
    # charged and makes the first edge late by up to a few tens of ps.
    stages = [clock, divclk, half]
    errors = {}
    traced = []
    for window in windows:
        divide = window["divide"]
        counts = measure_divider.period_counts(stages, output, window["reset"], window["release"], window["stop"])
        errors[divide] = measure_divider.wrong_periods(counts, divide, PERIODS, FIRST_EDGE_CLOCKS)
        inside = output[(output > window["release"]) & (output <= window["stop"])]
        delay_text = "no delay from a wrong count"
        if errors[divide] == 0:
            delays = measure_divider.chain_delays(stages, inside)
            traced.append(delays[1:])
            delay_text = (f"delay {np.mean(delays[1:]) * 1e12:.1f} ps, first edge "
                          f"{(delays[0] - np.mean(delays[1:])) * 1e12:+.1f} ps from it")
        print(f"N {divide}: {errors[divide]} wrong, periods of {counts.periods[:PERIODS]} clocks, first edge "
              f"{counts.first_edge} clocks after the release, {counts.in_reset} edges in reset, {delay_text}",
              flush=True)
    print(f"divider run: {statistics.steps} steps, {cpu:.1f} s of CPU", flush=True)
    delay = float(np.mean(np.concatenate(traced))) if traced else None
    return errors, delay
