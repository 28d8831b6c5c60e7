"""Drift tracker on transistors"""

import math
import re

import numpy as np

from bench.common import measure
from bench.common.spice_run import SimulationError, header_with_line, run_deck
from bench.pump.pump import seed_header
from bench.tracking import measure_tracking as tm
from model import loop_model

DECK = "tracker.sp"
FORCE_OHM = 1e3
HOLD_OHM = 0.01
OPEN_OHM = 1e15

# Source stepping finds the tracker's operating point with hold high in about 300 iterations, where gmin stepping
# takes thousands.
POINT_OPTIONS = "option gminsteps=0 noopiter"

# A seed's sweep starts at vmid from the nominal tracking state's nodesets and converges directly at most seeds. At
# others gmin stepping fails there after seconds and source stepping succeeds (ff_cold, seed 19), and from 80 mV
# below vmid source stepping failed too, so the sweeps start at vmid and skip gmin stepping.
SEED_OPTIONS = "option noopiter=0 gminsteps=0"

# KLU missed the operating point with hold high in the zero-point run at tt and at 2 of 20 seeds at ff_cold and at
# ff_hot (commit f11fb5d). Each miss cost 45 s of transient operating point and as much again in the sweep after
# it before the default solver ran, which finds them all, so these runs take the default solver at once.
HOLD_SOLVER = "sparse"

# gm1 is swept 0.3 V either side of vmid, past the window's half-width of 0.175 of vdd, and must flatten there.
GM1_REACH = 0.3
GM1_STEP = 0.01
SATURATION_SHARE = 0.1

# The correction is swept over the supply with gm1 driven hard each way, and finely about the zero point where
# Gc is read. vdrift reaches as far as gm1's driven current keeps half of its value at the zero point.
CORRECTION_STEP = 0.025
CORE_STEP = 2e-3
CORE_POINTS = 5
REACH_DRIVE = 0.3
REACH_SHARE = 0.5

# The two drives differ only in gm1's current into the forced vdrift, which must not reach isum.
AGREEMENT_A = 1e-6
AGREEMENT_SHARE = 1e-3

SEEDS = tuple(range(1, 21))
SEED_REACH = 0.08
SEED_STEP = 0.01

# Release transient
# vctrl sits 20 mV above vmid. The switch to isum and gm1 come on over about 40 us from hold's fall at 2 us, so
# vdrift's slope is read from 62 to 122 us, and the release step over the first 2 us.
RELEASE_ABOVE = 0.02
RELEASE_AT = 2e-6
RELEASE_EDGE = 100e-12
RELEASE_STOP = 122e-6
RELEASE_WINDOW = (62e-6, 122e-6)
RELEASE_STEP_TIME = 2e-6
RELEASE_LARGEST_STEP = 200e-9

NODE_LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")


def band_params(band):
    return {f"band_bit{bit}": (band >> bit) & 1 for bit in range(4)}


def held_state(vdd, hold, vdrift=None, isum=None):
    """Control lines that set hold and either force vdrift and hold isum, or leave them free. vdrift and isum may
    be numbers or control variables."""
    level = vdd if hold else 0.0
    lines = [f"alter @Vhold_src[pwl] = [ 0 {level:.6f} 1 {level:.6f} ]"]
    lines += [f"alter Rdrift = {OPEN_OHM:g}"] if vdrift is None else [f"alter Rdrift = {FORCE_OHM:g}",
                                                                       f"alter Vdrift_src dc = {vdrift}"]
    lines += [f"alter Risum = {OPEN_OHM:g}"] if isum is None else [f"alter Risum = {HOLD_OHM:g}",
                                                                    f"alter Visum_src dc = {isum}"]
    return lines


def temperature_corner(corner, temperature):
    """The corner at another temperature, with a copy of its header whose .temp line is replaced."""
    return header_with_line(corner, r"\.temp\s", f".temp {temperature:g}", f"header_temp{temperature:g}.spice")


def check_temperatures(log, name, allowed):
    used = {float(value) for value in re.findall(r"^Doing analysis at TEMP = (\S+)", log, re.M)}
    if not used:
        raise SimulationError(f"{name}: the log reports no analysis temperature")
    unknown = [value for value in used if not any(abs(value - temperature) < 0.01 for temperature in allowed)]
    if unknown:
        raise SimulationError(f"{name}: an analysis ran at {unknown[0]:g} C")


def echoed_rows(log, label, count, width):
    """The rows of 'label index value...' lines, indices 0 to count - 1, each once and all finite."""
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != label:
            continue
        try:
            index, values = int(words[1]), [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise SimulationError(f"garbled '{label}' line in the ngspice log: {line!r}") from None
        if len(values) != width or not all(math.isfinite(value) for value in values) or index in rows:
            raise SimulationError(f"garbled '{label}' line in the ngspice log: {line!r}")
        rows[index] = values
    if sorted(rows) != list(range(count)):
        raise SimulationError(f"expected {count} '{label}' lines in the ngspice log, found {len(rows)}")
    return np.array([rows[index] for index in range(count)])


def node_sets(path):
    """A 'print all' file of an operating point as .nodeset lines, with the node voltages by name."""
    nodes = {}
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the operating point {path}: {error}") from None
    for line in text.splitlines():
        match = NODE_LINE.match(line.strip())
        if match and "#" not in match.group(1):
            nodes[match.group(1)] = measure.finite_number(match.group(1), match.group(2), SimulationError)
    missing = [name for name in ("vdrift", "isum", "vmid", "vctrl") if name not in nodes]
    if missing:
        raise SimulationError(f"{path.name}: the operating point has no node {missing[0]}")
    body = "\n".join(f".nodeset v({name})={value:.6e}" for name, value in nodes.items()
                     if not name.endswith("_src") and name != "vdd")
    return body, nodes


def sweep_columns(path, names, count):
    """An ngspice wrdata file of a dc sweep, (sweep value, vector) pairs, as {name: array}, count rows."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path.name}: cannot read the sweep ({error})") from None
    if data.shape != (count, 2 * len(names)) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name}: expected {count} finite rows of {2 * len(names)} columns, "
                              f"got {data.shape}")
    if np.any(data[:, 0::2] != data[:, [0]]):
        raise SimulationError(f"{path.name}: the sweep columns differ")
    return {"sweep": data[:, 0], **{name: data[:, 2 * index + 1] for index, name in enumerate(names)}}


def sweep_lines(name, analysis, vectors):
    return [analysis, f"wrdata {name}.txt {' '.join(vectors)}"]


def zero_part(corner, band, vctrl, far_temps):
    """The zero point with hold high at the corner's temperature and each far temperature, and the tracking state's
    operating point at the corner's temperature for the sweeps' nodesets."""
    temperatures = [corner.temperature, *far_temps]
    vdd = corner.vdd
    control = [POINT_OPTIONS]
    for index, temperature in enumerate(temperatures):
        control += [f"option temp={temperature:g}", *held_state(vdd, True), "op",
                    f"echo tracker_zero {index} $&v(vdrift) $&v(isum) $&v(vmid) $&v(vctrl)"]
        if index == 0:
            control += ["print all > tracker_hold_nodes.txt", "let level = v(vdrift)", "set zero = $&level",
                        "let level = v(isum)", "set isum = $&level", *held_state(vdd, False, "$zero", "$isum"), "op",
                        "print all > tracker_track_nodes.txt"]
    log, _, cpu = run_deck(corner, "tracker_zero", DECK, "\n".join(control),
                           params={**band_params(band), "vctl": f"{vctrl:.6f}"}, solver=HOLD_SOLVER)
    check_temperatures(log, "tracker_zero", temperatures)
    rows = echoed_rows(log, "tracker_zero", len(temperatures), 4)
    hold_body, _ = node_sets(corner.directory / "tracker_hold_nodes.txt")
    track_body, _ = node_sets(corner.directory / "tracker_track_nodes.txt")
    points = [{"temp": temperature, "zero_v": row[0], "isum_v": row[1], "vmid_v": row[2]}
              for temperature, row in zip(temperatures, rows)]
    if not all(0 < point["zero_v"] < vdd and 0 < point["isum_v"] < vdd for point in points):
        raise SimulationError(f"tracker_zero: a zero point or isum lies outside the supply: {rows.tolist()}")
    return {"points": points, "hold_nodes": hold_body, "track_nodes": track_body, "cpu_s": cpu}


def correction_grid(zero, vdd):
    """The sweep of vdrift over the supply, and the fine one about the zero point."""
    top = math.floor(vdd / CORRECTION_STEP + 1e-9) * CORRECTION_STEP
    coarse = np.round(np.arange(0.0, top + 0.5 * CORRECTION_STEP, CORRECTION_STEP), 9)
    core = zero + CORE_STEP * np.arange(-CORE_POINTS, CORE_POINTS + 1)
    return coarse, core


def correction_lines(prefix, vdd, point):
    """dc sweeps of vdrift with gm1 driven hard into vdrift's sink and source, then about the zero point, each
    with isum held at its level with hold high."""
    coarse, core = correction_grid(point["zero_v"], vdd)
    vmid = point["vmid_v"]
    vectors = ["v(vdrift)", "i(Vdrift_src)", "i(Vtracker_isum)"]
    lines = [f"option temp={point['temp']:g}",
             *held_state(vdd, False, f"{point['zero_v']:.6f}", f"{point['isum_v']:.6f}")]
    lines += sweep_lines(f"{prefix}_coarse", f"dc Vdrift_src 0 {coarse[-1]:.6f} {CORRECTION_STEP:g} Vctl "
                         f"{vmid + REACH_DRIVE:.6f} {vmid - REACH_DRIVE:.6f} {-2 * REACH_DRIVE:.6f}", vectors)
    lines += [f"alter Vctl dc = {vmid:.6f}"]
    lines += sweep_lines(f"{prefix}_core", f"dc Vdrift_src {core[0]:.6f} {core[-1]:.6f} {CORE_STEP:g}", vectors)
    return lines, coarse.size, core.size


def correction_part(directory, prefix, vdd, point, counts):
    """The correction curve, Gc at the zero point and vdrift's reach at one temperature."""
    coarse_count, core_count = counts
    coarse = sweep_columns(directory / f"{prefix}_coarse.txt", ["vdrift", "gm1", "correction"], 2 * coarse_count)
    core = sweep_columns(directory / f"{prefix}_core.txt", ["vdrift", "gm1", "correction"], core_count)
    sink = {key: values[:coarse_count] for key, values in coarse.items()}
    source = {key: values[coarse_count:] for key, values in coarse.items()}
    zero = point["zero_v"]
    difference = float(np.max(np.abs(sink["correction"] - source["correction"])))
    if difference > AGREEMENT_A + AGREEMENT_SHARE * np.ptp(sink["correction"]):
        raise SimulationError(f"{prefix}: the correction moves by {difference * 1e6:.3f} uA with gm1's drive")
    if not (np.interp(zero, sink["vdrift"], sink["gm1"]) < 0 < np.interp(zero, source["vdrift"], source["gm1"])):
        raise SimulationError(f"{prefix}: gm1 does not sink with vctrl above vmid and source below it at the zero "
                              "point")
    gain = tm.falling_slope(core["vdrift"], core["correction"], zero, "correction", 1e3, "mA/V")
    low = tm.reach(sink["vdrift"], sink["gm1"], zero, REACH_SHARE)
    high = tm.reach(source["vdrift"], source["gm1"], zero, REACH_SHARE)
    grid, correction = tm.merged_curve((sink["vdrift"], sink["correction"]), (core["vdrift"], core["correction"]))
    tm.falling_slope(grid, correction, zero, "correction", 1e3, "mA/V")
    range_low, range_high = tm.correction_range(grid, correction, low, high)
    at_zero = float(np.interp(zero, core["vdrift"], core["correction"]))
    return {**point, "grid": grid, "correction": correction, "reach": (low, high), "gain_a_per_v": abs(gain),
            "range_a": (range_low, range_high), "at_zero_a": at_zero}


def curves_part(corner, band, zero):
    """gm1 and G against vctrl at the corner's temperature, then the correction at the corner's temperature and
    each far temperature, in one run from the tracking state's operating point."""
    vdd = corner.vdd
    near, *far = zero["points"]
    vmid = near["vmid_v"]
    offsets = np.round(np.arange(-GM1_REACH, GM1_REACH + 0.5 * GM1_STEP, GM1_STEP), 9)
    low, high = max(vmid - GM1_REACH, 0.0), min(vmid + GM1_REACH, vdd)
    count = int(round((high - low) / GM1_STEP)) + 1

    # gm1 and G at the corner's temperature, hold low
    control = [*held_state(vdd, False, f"{near['zero_v']:.6f}", f"{near['isum_v']:.6f}"),
               *sweep_lines("tracker_gm1", f"dc Vctl {low:.6f} {low + (count - 1) * GM1_STEP:.6f} {GM1_STEP:g}",
                            ["v(vctrl)", "v(vmid)", "i(Vdrift_src)", "i(Vvtoi_isum)"])]
    counts = {}
    for number, point in enumerate([near, *far]):
        lines, *counts[number] = correction_lines(f"tracker_correction{number}", vdd, point)
        control += lines
    log, _, cpu = run_deck(corner, "tracker_curves", DECK, "\n".join(control), body=zero["track_nodes"],
                           params={**band_params(band), "vctl": f"{vmid:.6f}"})
    check_temperatures(log, "tracker_curves", [point["temp"] for point in zero["points"]])

    rows = sweep_columns(corner.directory / "tracker_gm1.txt", ["vctrl", "vmid", "gm1", "vtoi"], count)
    difference = rows["vctrl"] - rows["vmid"]
    if offsets.size < count or np.any(np.diff(difference) <= 0):
        raise SimulationError("tracker_gm1: vctrl - vmid does not rise over the sweep")
    curves = [correction_part(corner.directory, f"tracker_correction{number}", vdd, point, counts[number])
              for number, point in enumerate([near, *far])]
    return {"cpu_s": cpu, "gm1": (difference, rows["gm1"]), "g": (rows["vctrl"], rows["vtoi"]),
            "near": curves[0], "far": curves[1:]}


def gm1_figures(gm1):
    """gm1's zero crossing (the offset without mismatch), its slope there and its two saturated ends."""
    difference, current = gm1
    crossing = tm.single_crossing(difference, current, "gm1")
    slope = tm.falling_slope(difference, current, crossing, "gm1", 1e6, "uS")
    ends = tm.saturation(difference, current, crossing, SATURATION_SHARE)
    return {"crossing_v": crossing, "slope_a_per_v": slope, "ends_a": (float(current[-1]), float(current[0])),
            "end_slopes": ends}


def seed_lines(name, vmid):
    """dc sweeps of vctrl from vmid towards the side where gm1's current crosses zero: upwards, and downwards
    as well when the current at vmid already sinks."""
    vectors = ["v(vctrl)", "v(vmid)", "i(Vdrift_src)", "i(Vtracker_isum)"]
    return [*sweep_lines(f"{name}_up", f"dc Vctl {vmid:.6f} {vmid + SEED_REACH:.6f} {SEED_STEP:g}", vectors),
            "let first = i(Vdrift_src)[0]", "if first < 0",
            *sweep_lines(f"{name}_down", f"dc Vctl {vmid:.6f} {vmid - SEED_REACH:.6f} {-SEED_STEP:g}", vectors),
            "end"]


def seed_rows(directory, name):
    """The sweep of the side that holds the crossing, on a rising vctrl."""
    count = int(round(SEED_REACH / SEED_STEP)) + 1
    names = ["vctrl", "vmid", "gm1", "net"]
    up = sweep_columns(directory / f"{name}_up.txt", names, count)
    down_path = directory / f"{name}_down.txt"
    if up["gm1"][0] >= 0:
        if down_path.exists():
            raise SimulationError(f"{name}: the downward sweep ran although gm1 sources at vmid")
        return up
    down = sweep_columns(down_path, names, count)
    return {key: values[::-1] for key, values in down.items()}


def seed_part(corner, band, zero):
    """For each seed, the input offset (vctrl - vmid at zero gm1 current, vdrift at the seed's own zero point)
    and the zero point's error (the net current into isum there with hold low)."""
    vdd = corner.vdd
    vmid = zero["points"][0]["vmid_v"]
    control = [POINT_OPTIONS, *held_state(vdd, True), "op", "echo tracker_seed 0 $&v(vdrift) $&v(isum)",
               "let level = v(vdrift)", "set zero = $&level", "let level = v(isum)", "set isum = $&level",
               *held_state(vdd, False, "$zero", "$isum"), SEED_OPTIONS]
    offsets, errors, cpu = {}, {}, 0.0
    for seed in SEEDS:
        name = f"tracker_seed{seed}"
        for side in ("up", "down"):
            (corner.directory / f"{name}_{side}.txt").unlink(missing_ok=True)
        arguments = dict(body=zero["track_nodes"], params={**band_params(band), "vctl": f"{vmid:.6f}", "mismatch": 1})
        deck_control = "\n".join(control + seed_lines(name, vmid))
        try:
            log, _, seconds = run_deck(seed_header(corner, seed), name, DECK, deck_control, solver=HOLD_SOLVER,
                                       **arguments)
        except SimulationError as error:
            # The default solver missed the hold-high operating point at seed 15 at ss_hot and seed 18 at ff_cold
            # (CI run of 24695cd), where KLU finds it in a second, so a seed that fails runs once more on KLU.
            print(f"seed {seed:2d}: {error}; running it again on KLU", flush=True)
            for side in ("up", "down"):
                (corner.directory / f"{name}_{side}.txt").unlink(missing_ok=True)
            log, _, seconds = run_deck(seed_header(corner, seed), name, DECK, deck_control, solver="klu", **arguments)
        cpu += seconds
        seed_zero = echoed_rows(log, "tracker_seed", 1, 2)[0, 0]
        offsets[seed], errors[seed] = seed_offset(seed_rows(corner.directory, name), seed)
        print(f"seed {seed:2d}: zero point {seed_zero:.4f} V, offset {offsets[seed] * 1e3:+.3f} mV, zero-point "
              f"error {errors[seed] * 1e6:+.3f} uA", flush=True)
    return {"offsets": offsets, "errors": errors, "cpu_s": cpu}


def seed_offset(rows, seed):
    """The offset, where gm1's current crosses zero against vctrl - vmid, and the net current into isum there."""
    difference = rows["vctrl"] - rows["vmid"]
    try:
        offset = tm.single_crossing(difference, rows["gm1"], f"seed {seed} gm1")
    except tm.TrackingMeasureError as error:
        raise SimulationError(f"seed {seed}: {error} within {SEED_REACH * 1e3:.0f} mV of vmid") from None
    return offset, float(np.interp(offset, difference, rows["net"]))


def release_part(corner, band, zero, gm1):
    """vdrift after hold falls with vctrl 20 mV above vmid: its steady slope gives C_drift from gm1's current
    there, the lag of that line behind the release the time constant with which gm1 enters, and its move over
    the first microseconds the step at release."""
    vmid = zero["points"][0]["vmid_v"]
    control = ["save v(vdrift) v(vctrl) v(vmid) i(Vtracker_isum)",
               f"tran 10n {RELEASE_STOP:.4e} 0 {RELEASE_LARGEST_STEP:.4e}",
               "wrdata tracker_release.txt v(vdrift) v(vctrl) v(vmid) i(Vtracker_isum)"]
    params = {**band_params(band), "vctl": f"{vmid + RELEASE_ABOVE:.6f}", "hold_fall": f"{RELEASE_AT:.4e}",
              "hold_edge": f"{RELEASE_EDGE:.4e}"}
    # KLU's step collapsed at hold's fall (tt, commit 7487181), where the default solver runs through.
    _, _, cpu = run_deck(corner, "tracker_release", DECK, "\n".join(control), body=zero["hold_nodes"], params=params,
                         solver="sparse")
    time, columns = measure.load_columns(corner.directory / "tracker_release.txt", ["vdrift", "vctrl", "vmid", "isum"])
    above = float(np.mean(columns["vctrl"] - columns["vmid"]))
    current = float(np.interp(above, *gm1))
    slope, intercept = tm.steady_line(time, columns["vdrift"], *RELEASE_WINDOW)
    if not (current < 0 and slope < 0):
        raise SimulationError(f"with vctrl {above * 1e3:.1f} mV above vmid, gm1 drives {current * 1e9:+.3f} nA and "
                              f"vdrift moves {slope:+.4g} V/s, both must be negative")
    before = float(np.interp(RELEASE_AT, time, columns["vdrift"]))
    after = float(np.interp(RELEASE_AT + RELEASE_STEP_TIME, time, columns["vdrift"]))
    # Measure the lag from just after the step, because the step is the charge of the switch leaving vdrift.
    lag = (after - intercept) / slope - RELEASE_AT
    if not 0 < lag < RELEASE_WINDOW[0] - RELEASE_AT:
        raise SimulationError(f"vdrift's steady line starts {lag * 1e6:+.2f} us after the release, outside the run "
                              "before its window")
    return {"c_drift_f": current / slope, "slope_v_per_s": slope, "above_v": above, "gm1_a": current,
            "step_v": after - before, "tau_s": lag, "cpu_s": cpu}


def crossover_hz(gm1_slope, gc, c_drift, g):
    """f_t = gm1 Gc / (2 pi C_drift G) from the magnitudes of the two falling slopes."""
    return loop_model.tracker_crossover_hz(abs(gm1_slope), abs(gc), c_drift, g)
