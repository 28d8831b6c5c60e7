"""Clock buffer duty cycle"""

import re

import numpy as np

from bench.common import measure
from bench.common.measure import WaveformError
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import SimulationError, run, deck_path
from bench.duty.measure_duty import duty_pct, seed_spread
from bench.oscillator.oscillator import (OPERATING_POINT_FAILURE, POINT_KICK, POINT_OPTIONS, RETRY_OPTIONS, band_lines,
                                         checked_zero, run_deck, tracker_lines)
from bench.pump.pump import seed_header

SEEDS = range(1, 21)
LOCK_HZ = 4e9
LOCK_TOLERANCE = 0.03

# Ring run
RING_PERIODS = 7
RING_STEPS = 200
PERIOD_TOLERANCE = 2e-3
REPEAT_TOLERANCE = 2e-3

# Write the recorded period as its first 15 harmonics in a behavioural source. A PWL of 200 points a period
# puts a breakpoint on every point and costs about 900 time steps a period, six times the series.
HARMONICS = 15
SERIES_TOLERANCE = 0.5e-3

# Buffer runs
# The coupling capacitors and the self-bias settle with a time constant of about four periods, so the
# count starts after 16 periods and its two halves must agree.
BUFFER_STEPS = 100
SETTLE_PERIODS = 16
COUNT_PERIODS = 10
SETTLED_TOLERANCE = 0.05

# Size the source resistance as the small-signal output resistance of one delay cell output, probed at the
# ring's own tail and load bias with both inputs at the ring's mean level. At tt the duty moves by only
# 0.015 % between 1 Ohm and 5.6 kOhm, so the small-signal value serves for the large swing.
PROBE = "\n".join([
    "Xprobe probe_in probe_in probe_outp probe_outn probe_tail probe_bp vdd 0 delay_cell",
    "Vprobe_in probe_in 0 0.5",
    "Vprobe_tail probe_tail 0 0.3",
    "Vprobe_bp probe_bp 0 0.3",
    "Iprobe 0 probe_outp 0"])
PROBE_LINE = re.compile(r"^ring_bias (\S+) (\S+) (\S+)\s*$", re.M)
IMPEDANCE_LINE = re.compile(r"^output_impedance_at_v\(probe_outp\)\s*=\s*(\S+)\s*$", re.M)


def ring_period(time, clkp, clkn, samples=RING_STEPS):
    """The last whole period of clkp and clkn, between rising crossings of clkp - clkn, on samples even points.

    The period before it must match it in length and shape, or the ring has not settled. Returns (period,
    clkp samples, clkn samples), the samples starting at the crossing.
    """
    time, clkp = measure.checked_waveform(time, clkp, "clkp")
    _, clkn = measure.checked_waveform(time, clkn, "clkn")
    edges = measure.rising_edges(time, clkp - clkn, 0.0)
    if edges.size < 3:
        raise WaveformError(f"{edges.size} rising crossings of clkp - clkn, 3 needed for two periods")
    before, period = np.diff(edges[-3:])
    if abs(period - before) > PERIOD_TOLERANCE * period:
        raise WaveformError(f"the last two ring periods last {before * 1e12:.3f} and {period * 1e12:.3f} ps")

    # resample both periods
    phase = np.arange(samples) / samples
    last = [np.interp(edges[-2] + phase * period, time, node) for node in (clkp, clkn)]
    earlier = [np.interp(edges[-3] + phase * before, time, node) for node in (clkp, clkn)]
    change = max(np.max(np.abs(a - b)) for a, b in zip(last, earlier))
    if change > REPEAT_TOLERANCE:
        raise WaveformError(f"the ring waveform moves by {change * 1e3:.2f} mV from one period to the next")
    return float(period), last[0], last[1]


def harmonic_series(samples, period, count=HARMONICS, ramp=None, tolerance=SERIES_TOLERANCE):
    """A behavioural source expression in time that repeats one period of even samples by its first harmonics.

    With ramp, the swing grows from nothing over the first ramp seconds, so the operating point sits at the
    mean. A period that the harmonics miss by more than tolerance fails.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * count + 2 or not np.all(np.isfinite(samples)):
        raise WaveformError(f"{samples.size} samples cannot carry {count} harmonics, or they are not finite")
    if not period > 0:
        raise WaveformError(f"the period {period!r} is not positive")

    # check the truncated series
    spectrum = np.fft.rfft(samples) / samples.size
    kept = spectrum.copy()
    kept[count + 1:] = 0
    error = np.max(np.abs(np.fft.irfft(kept * samples.size, samples.size) - samples))
    if error > tolerance:
        raise WaveformError(f"{count} harmonics miss the period by {error * 1e3:.2f} mV")

    terms = [f"{2 * abs(spectrum[k]):.6e}*cos({2 * np.pi * k / period:.9e}*time{np.angle(spectrum[k]):+.7f})"
             for k in range(1, count + 1)]
    swing = " + ".join(terms)
    if ramp:
        return f"{spectrum[0].real:.7f} + min(1,time/{ramp:.6e})*({swing})"
    return f"{spectrum[0].real:.7f} + {swing}"


def settled_duty(time, value, threshold, start, periods):
    """Duty over the first periods whole periods from the first rising crossing after start, and over each half."""
    time, value = measure.checked_waveform(time, value, "clock")
    if int(periods) != periods or periods < 2:
        raise WaveformError(f"periods = {periods!r} must be a whole number of two or more")
    periods = int(periods)
    rising = measure.rising_edges(time, value, threshold)
    rising = rising[rising > start]
    if rising.size < periods + 1:
        raise WaveformError(f"{rising.size} rising edges after {start:g} s, {periods + 1} needed")

    def window(first, last):
        low = np.searchsorted(time, rising[first]) - 1
        high = np.searchsorted(time, rising[last]) + 1
        return duty_pct(time[low:high], value[low:high], threshold, skip=0)

    half = periods // 2
    return window(0, periods), window(0, half), window(half, periods)


def probe_figures(log):
    """Mean tail and load bias, mean ring level and the probe cell's output resistance from the ring run's log."""
    bias = PROBE_LINE.findall(log)
    impedance = IMPEDANCE_LINE.findall(log)
    if len(bias) != 1 or len(impedance) != 1:
        raise SimulationError(f"the ring run gave {len(bias)} bias lines and {len(impedance)} output impedances, "
                              "one of each expected")
    try:
        tail, load, level, resistance = (float(text) for text in (*bias[0], impedance[0]))
    except ValueError as error:
        raise SimulationError(f"the ring run's probe lines cannot be read ({error})") from None
    if not all(np.isfinite([tail, load, level, resistance])) or not resistance > 0:
        raise SimulationError(f"the probe gave {resistance!r} Ohm at bias {tail!r}, {load!r} and level {level!r} V")
    return {"vtail_v": tail, "vbp_v": load, "level_v": level, "rsource_ohm": resistance}


def ring_run(corner, band, vctrl):
    """One clean period of the ring at a band and control voltage, without mismatch, and its node resistance."""
    netlist, _ = merge_cells(corner.netlist, corner.directory)
    expected = 1 / LOCK_HZ
    step = expected / RING_STEPS
    stop = RING_PERIODS * expected
    name = "duty_ring"
    waveform = corner.directory / f"{name}.txt"

    def control(options):
        return "\n".join([
            *tracker_lines(), f"alterparam vctl={vctrl:.6f}", *band_lines(band), "reset", options,
            "save clkp clkn xvco.vtail xvco.vbp",
            f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
            f"wrdata {waveform.name} v(clkp) v(clkn)",
            f"meas tran tail_mean avg v(xvco.vtail) from={2 * expected:.4e} to={stop:.4e}",
            f"meas tran load_mean avg v(xvco.vbp) from={2 * expected:.4e} to={stop:.4e}",
            f"meas tran level_mean avg v(clkp) from={2 * expected:.4e} to={stop:.4e}",
            "echo ring_bias $&tail_mean $&load_mean $&level_mean",
            "alter vprobe_in dc = $&level_mean", "alter vprobe_tail dc = $&tail_mean",
            "alter vprobe_bp dc = $&load_mean",
            "save all", "tf v(probe_outp) iprobe", "print all"])

    # run, and again with gmin stepping where source stepping finds no operating point
    waveform.unlink(missing_ok=True)
    body = f"{POINT_KICK}\n{PROBE}"
    try:
        log, cpu = run_deck(corner, name, "oscillator.sp", control(POINT_OPTIONS), body=body, netlist=netlist)
    except SimulationError:
        log_path = corner.directory / f"{name}.log"
        if not log_path.is_file() or OPERATING_POINT_FAILURE not in log_path.read_text(errors="replace"):
            raise
        print(f"{name}: no operating point by source stepping, rerunning with gmin stepping", flush=True)
        log, cpu = run_deck(corner, name, "oscillator.sp", control(RETRY_OPTIONS), body=body, netlist=netlist)

    # check the period and the lock frequency
    checked_zero(log, name)
    time, columns = measure.load_columns(waveform, ["clkp", "clkn"])
    period, clkp, clkn = ring_period(time, columns["clkp"], columns["clkn"])
    if abs(period * LOCK_HZ - 1) > LOCK_TOLERANCE:
        raise SimulationError(f"the ring runs at {1 / period / 1e9:.4f} GHz at band {band}, {vctrl:.4f} V, "
                              f"{LOCK_HZ / 1e9:g} GHz expected")
    probe = probe_figures(log)
    return {"period_s": period, "clkp": clkp, "clkn": clkn, **probe, "cpu_s": cpu}


def buffer_run(corner, ring, seed=None):
    """Duty of the clock buffer's output over the counted periods, for a mismatch seed or without mismatch."""
    period = ring["period_s"]
    name = f"duty_seed{seed}" if seed else "duty_nominal"
    waveform = corner.directory / f"{name}.txt"
    waveform.unlink(missing_ok=True)

    # drive with the recorded period
    body = "\n".join([
        f"Bclkp clkp_src 0 V = {harmonic_series(ring['clkp'], period, ramp=period)}",
        f"Bclkn clkn_src 0 V = {harmonic_series(ring['clkn'], period, ramp=period)}"])
    step = period / BUFFER_STEPS
    stop = (1 + SETTLE_PERIODS + COUNT_PERIODS + 1) * period
    control = ["save clk_out", f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {waveform.name} v(clk_out)"]
    deck = deck_path("buffer_duty.sp")
    title = deck.read_text().splitlines()[0].lstrip("* ").strip()
    params = {"mismatch": 1 if seed else 0, "rsource": f"{ring['rsource_ohm']:.1f}"}
    _, _, cpu = run(seed_header(corner, seed) if seed else corner, name, title, body, "\n".join(control),
                    extra=(deck,), solver="sparse", params=params, levels=())

    # count after the settling
    time, columns = measure.load_columns(waveform, ["clk_out"])
    start = (1 + SETTLE_PERIODS) * period
    whole, first, second = settled_duty(time, columns["clk_out"], corner.vdd / 2, start, COUNT_PERIODS)
    if abs(first - second) > SETTLED_TOLERANCE:
        raise SimulationError(f"{name}: the duty moves from {first:.3f} % to {second:.3f} % across the count, "
                              "the self-bias has not settled")
    return whole, cpu


def measured_duty(corner, band, vctrl):
    """The ring's period without mismatch, then the buffer's duty without mismatch and at every seed.

    The ring's own mismatch is left out, so the figure covers the buffer's mismatch alone. On the whole ring
    and its bias the buffer needs about 27 periods to settle, about 14 s of CPU a seed at tt, and the 20
    seeds would take about five times the minute that the part is given.
    """
    ring = ring_run(corner, band, vctrl)
    cpu = ring["cpu_s"]
    print(f"ring at band {band}, {vctrl:.4f} V: {1 / ring['period_s'] / 1e9:.4f} GHz, tail {ring['vtail_v']:.4f} V, "
          f"load {ring['vbp_v']:.4f} V, node level {ring['level_v']:.4f} V, node resistance "
          f"{ring['rsource_ohm'] / 1e3:.3f} kOhm", flush=True)

    # buffer without mismatch, then every seed
    nominal, seconds = buffer_run(corner, ring)
    cpu += seconds
    print(f"no mismatch: duty {nominal:.3f} %", flush=True)
    duties = {}
    for seed in SEEDS:
        duties[seed], seconds = buffer_run(corner, ring, seed)
        cpu += seconds

    # pick the seed with the least margin
    spread = seed_spread(duties)
    for line in spread.log:
        print(line, flush=True)
    print(f"least margin at seed {spread.seed}, spread {min(duties.values()):.3f} to {max(duties.values()):.3f} %, "
          f"{cpu:.1f} s of CPU in {len(duties) + 2} runs", flush=True)
    print(f"duty_pct = {spread.duty_pct:.3f}")
    return {"seed": spread.seed, "duty_pct": spread.duty_pct, "duty_by_seed": duties, "nominal_pct": nominal,
            "frequency_hz": 1 / ring["period_s"], "rsource_ohm": ring["rsource_ohm"], "cpu_s": cpu}


def duty_part(corner, lock):
    """Clock buffer duty over the mismatch seeds at the N = 16 lock point."""
    band, vctrl = int(lock["band"]), round(float(lock["vctrl"]), 4)
    return measured_duty(corner, band, vctrl)
