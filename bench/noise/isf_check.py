"""ISF check against a seeded noise current"""

import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bench.common import measure
from bench.common.merge_parallel import merge_cells
from bench.common.spice_run import ROOT, Corner, SimulationError
from bench.noise import ring_noise
from bench.oscillator.oscillator import POINT_KICK, band_lines, run_deck
from bench.oscillator.ring_isum import corners, header_text

DOCUMENT = ROOT / "doc" / "isf_check.md"
CELLS = ("bias_gen", "vtoi", "band_dac", "replica_bias", "delay_cell", "buffer")
SEEDS = (11, 12, 13)
NOISE_PERIODS = 200
SAMPLE_STEPS = 2
LAGS = (2, 12)
TOLERANCE_DB = 2.0

# Size the noise for 20 fs rms of timing walk a period. That is twenty times the scatter that Newton's
# tolerance leaves in the periods, and the charge that it puts on outp in a period stays near 0.1 % of q_max.
WALK_PER_PERIOD = 20e-15


def check_corner(name):
    """A corner folder under build/isf_check with the header that signoff writes and the cells of the oscillator."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name}, the corners are {', '.join(table)}")
    directory = ROOT / "build" / "isf_check" / name
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "header.spice").write_text(header_text(table[name]))
    (directory / "cells.spice").write_text("* cells of the oscillator\n" + "".join(
        f'.include "{ROOT / "spice" / f"{cell}.sp"}"\n' for cell in CELLS))
    return Corner({"SIGNOFF_DIR": str(directory), "SIGNOFF_HEADER": str(directory / "header.spice"),
                   "SIGNOFF_NETLIST": str(directory / "cells.spice"), "SIGNOFF_VDD": str(table[name]["vdd"]),
                   "SIGNOFF_CORNER": name})


def lock_point(name):
    """Band and control voltage at N = 16 from the newest blocks run of the corner in build/signoff."""
    logs = sorted((ROOT / "build" / "signoff").glob(f"*/spec/blocks/{name}/command.log"),
                  key=lambda path: path.stat().st_mtime)
    for log in reversed(logs):
        found = re.findall(r"^N 16: band (\d+), trim \d+, delta \d+, lock at vctrl ([0-9.]+) V", log.read_text(), re.M)
        if found:
            print(f"lock point from {log.relative_to(ROOT)}", flush=True)
            return int(found[-1][0]), float(found[-1][1])
    raise SimulationError(f"no blocks run at {name} gives the N = 16 lock point; run make blocks CORNER={name} "
                          "or give BAND and VCTRL")


def noise_table(start, period, sigma, seed):
    """Netlist lines of a white noise current into outp, seeded samples every SAMPLE_STEPS steps from start."""
    interval = SAMPLE_STEPS * period / ring_noise.STEPS_PER_PERIOD
    count = int(round(NOISE_PERIODS * period / interval)) + 1
    values = np.random.default_rng(seed).normal(0.0, sigma, count)
    values[0] = 0.0
    times = start + interval * np.arange(count)
    lines = [f"Bnoise 0 {ring_noise.OUTP} I=pwl(time", "+ , 0, 0"]
    lines += [f"+ , {time:.9e}, {value:.6e}" for time, value in zip(times, values)]
    lines += [f"+ , {times[-1] + interval:.9e}, 0", f"+ , {times[-1] + 2 * interval:.9e}, 0", "+ )"]
    return lines, interval


def bspline_covariance(lag, interval):
    """Covariance of a linearly interpolated white sequence of unit variance at lag, averaged over sample phase."""
    u = np.abs(np.asarray(lag, dtype=float)) / interval
    inner = 2 / 3 - u ** 2 + u ** 3 / 2
    outer = (2 - u) ** 3 / 6
    return np.where(u <= 1, inner, np.where(u <= 2, outer, 0.0))


def predicted_diffusion(phase, sensitivity, period, sigma, interval):
    """Rate (rad^2/s) at which the excess phase variance grows for the sampled noise through the ISF.

    sensitivity is Gamma / q_max in rad/C at each phase. The white limit is sigma^2 interval times the cycle mean
    of its square. The exact value convolves the ISF with the covariance of the interpolated samples.
    """
    grid = np.arange(4000) / 4000
    weight = np.interp(grid, phase, sensitivity, period=1.0)
    step = period / grid.size
    reach = int(math.ceil(2 * interval / step))
    lags = np.arange(-reach, reach + 1)
    kernel = bspline_covariance(lags * step, interval) * step
    smoothed = sum(value * np.roll(weight, -lag) for lag, value in zip(lags, kernel))
    exact = sigma ** 2 * float(np.mean(weight * smoothed))
    white = sigma ** 2 * interval * float(np.mean(weight ** 2))
    return exact, white


def structure_slope(walk, lags=LAGS):
    """Slope (s^2 a period) of the mean squared change of walk over m periods, for m in lags, by a line a + b m."""
    walk = np.asarray(walk, dtype=float)
    counts = np.arange(lags[0], lags[1] + 1)
    if walk.ndim != 1 or walk.size < 4 * counts[-1] or not np.all(np.isfinite(walk)):
        raise measure.WaveformError(f"the timing walk holds {walk.size} finite values, {4 * counts[-1]} are needed")
    squares = [np.mean((walk[count:] - walk[:-count]) ** 2) for count in counts]
    slope, _ = np.polyfit(counts, squares, 1)
    return float(slope)


def crossing_walk(clean, noisy, start):
    """Noisy minus clean rising crossing times after start, crossing by crossing."""
    clean = np.asarray(clean, dtype=float)
    noisy = np.asarray(noisy, dtype=float)
    first = int(np.searchsorted(clean, start))
    count = min(clean.size, noisy.size)
    if count < first + 2 or np.max(np.abs(noisy[:first] - clean[:first]), initial=0) > 1e-15:
        raise measure.WaveformError("the runs differ before the noise starts, or have no crossings after it")
    walk = noisy[first:count] - clean[first:count]
    period = float(np.median(np.diff(clean)))
    if np.max(np.abs(np.diff(walk))) > 0.25 * period:
        raise measure.WaveformError("a crossing of the noisy run is lost or added")
    return walk


def read_edges(corner, name):
    time, columns = measure.load_columns(corner.directory / f"{name}.txt", ["clkp", "clkn"])
    return measure.rising_edges(time, columns["clkp"] - columns["clkn"], 0.0)


def run_one(corner, netlist, name, band, vctrl, period, stop, lines):
    step = period / ring_noise.STEPS_PER_PERIOD
    control = [f"alterparam vctl={vctrl:.6f}", *band_lines(band), "reset", ring_noise.KICK_OPTIONS, "save clkp clkn",
               f"tran {step:.4e} {stop:.4e} 0 {step:.4e}", f"wrdata {name}.txt v(clkp) v(clkn)"]
    run_deck(corner, name, ring_noise.KICK_DECK, "\n".join(control), body="\n".join([POINT_KICK, *lines]),
             netlist=netlist)
    return read_edges(corner, name)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveforms that the last run left in the corner folder, without ngspice")
    arguments = parser.parse_args()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    corner = check_corner(arguments.corner)
    if arguments.band is None or arguments.vctrl is None:
        band, vctrl = lock_point(arguments.corner)
    else:
        band, vctrl = arguments.band, arguments.vctrl
    print(f"ISF check at {corner.name}, band {band}, vctrl {vctrl:.4f} V", flush=True)

    # take the ISF of outp from the kicks
    result = ring_noise.ring_part(corner, {"band": band, "vctrl": vctrl})
    isf = result["isf"]["outp"]
    phase = np.array(isf["phase"])
    sensitivity = np.array(isf["gamma"]) / isf["q_max_c"]
    period = result["period_s"]

    # size the noise
    start = ring_noise.SETTLE_PERIODS * period
    stop = start + (NOISE_PERIODS + 1) * period
    omega = 2 * math.pi / period
    target = (WALK_PER_PERIOD * omega) ** 2 / period
    interval = SAMPLE_STEPS * period / ring_noise.STEPS_PER_PERIOD
    sigma = math.sqrt(target / (interval * np.mean(sensitivity ** 2)))
    predicted, white = predicted_diffusion(phase, sensitivity, period, sigma, interval)
    print(f"noise of {sigma * 1e6:.3f} uA rms in samples every {interval * 1e12:.3f} ps for {NOISE_PERIODS} "
          f"periods, seeds {', '.join(str(seed) for seed in SEEDS)}", flush=True)

    # run the clean ring and each seed, two at a time
    netlist, _ = merge_cells(corner.netlist, corner.directory)
    jobs = {"isf_clean": []}
    for seed in SEEDS:
        jobs[f"isf_seed{seed}"] = noise_table(start, period, sigma, seed)[0]
    if arguments.reuse:
        print("measuring the waveforms of the last run", flush=True)
        edges = {name: read_edges(corner, name) for name in jobs}
    else:
        with ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(run_one, corner, netlist, name, band, vctrl, period, stop, lines)
                       for name, lines in jobs.items()}
            edges = {name: future.result() for name, future in futures.items()}

    # measure the walk of each seed against the clean run
    slopes = []
    for seed in SEEDS:
        walk = crossing_walk(edges["isf_clean"], edges[f"isf_seed{seed}"], start)
        slopes.append(structure_slope(walk))
        print(f"seed {seed}: {walk.size} crossings, walk {np.std(np.diff(walk)) * 1e15:.2f} fs rms a period, "
              f"{math.sqrt(max(slopes[-1], 0)) * 1e15:.2f} fs from the slope", flush=True)
    slopes = np.array(slopes)
    measured = float(np.mean(slopes)) * omega ** 2 / period
    spread = float(np.std(slopes, ddof=1) / math.sqrt(slopes.size)) * omega ** 2 / period
    if not measured > 0:
        raise SimulationError("the measured timing walk does not grow")
    difference = 10 * math.log10(measured / predicted)
    passed = abs(difference) <= TOLERANCE_DB
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    print(f"phase diffusion {measured:.4g} rad^2/s measured (standard error {spread:.2g}) against {predicted:.4g} "
          f"predicted, {difference:+.2f} dB, {'within' if passed else 'outside'} {TOLERANCE_DB:g} dB", flush=True)
    print(f"ISF check took {cpu:.0f} s of CPU", flush=True)

    # write the record
    rows = [("Corner", corner.name), ("Lock point", f"band {band}, vctrl {vctrl:.4f} V"),
            ("Ring period", f"{period * 1e12:.3f} ps"),
            ("ISF of outp", f"Gamma_rms {isf['gamma_rms']:.4f}, Gamma_dc {isf['gamma_dc']:+.4f}, "
                            f"q_max {isf['q_max_c'] * 1e15:.3f} fC"),
            ("Noise into outp", f"{sigma * 1e6:.3f} uA rms, samples every {interval * 1e12:.3f} ps, "
                                f"{NOISE_PERIODS} periods, seeds {', '.join(str(seed) for seed in SEEDS)}"),
            ("Predicted diffusion", f"{predicted:.4g} rad^2/s ({white:.4g} in the white limit)"),
            ("Measured diffusion", f"{measured:.4g} rad^2/s, standard error {spread:.2g} over the seeds"),
            ("Measured against predicted", f"{difference:+.2f} dB"),
            ("Result", f"{'pass' if passed else 'fail'}, the limit is {TOLERANCE_DB:g} dB"),
            ("CPU time", f"{cpu:.0f} s" if not arguments.reuse else
             f"{cpu:.0f} s, measuring the waveforms of an earlier run with the same settings")]
    table = "\n".join(f"| {name} | {value} |" for name, value in rows)
    DOCUMENT.write_text(f"""# ISF check

This file is generated by `make isf-check CORNER={corner.name}` (bench/noise/isf_check.py) at commit {commit()}.
Do not edit it by hand.

The check compares the ring's impulse sensitivity function (ISF), which the ring noise part takes from charge
kicks on stage 1's outp, with a transient in which a seeded white noise current flows into the same node. Each
seed is run against a run without noise on the same time step, and the rising crossings of clkp - clkn give the
timing walk. Its mean squared change over 2 to 12 periods grows linearly, and the slope gives the phase
diffusion. The prediction is the noise's covariance seen through the ISF. The two must agree within
{TOLERANCE_DB:g} dB. The noise is a test stimulus, not device noise, so this is a check of the ISF and not an
estimate of jitter.

| Quantity | Value |
|---|---|
{table}
""")
    print(f"wrote {DOCUMENT.relative_to(ROOT)}", flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
