"""Tracking bench"""

import json
import re
import resource

import numpy as np

from bench.common.spice_run import SimulationError, commit, deck_path
from bench.loop import measure_loop
from bench.model import calibration, loop_parts
from bench.oscillator.measure_window import WINDOW_HIGH, WINDOW_LOW
from bench.oscillator.oscillator import Oscillator
from bench.pump.pump_current import pump_currents
from bench.tracking import measure_tracking as tm
from bench.tracking import tracker
from model import loop_model, run_model

DIVIDES = loop_parts.DIVIDES
TRACKER_DIVIDE = 16
REFERENCE_HZ = loop_parts.REFERENCE_HZ
RANGE_C = (-40.0, 125.0)
RAMP_S = 1e-3
WATCH_CYCLES = 250


class CpuClock:
    """CPU seconds of the bench's children, by part."""

    def __init__(self):
        self.parts = {}
        self.start = self.last = self.now()

    @staticmethod
    def now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self, part):
        now = self.now()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.last
        self.last = now
        print(f"{part}_cpu_s = {self.parts[part]:.1f}", flush=True)

    def total(self):
        return self.now() - self.start


def far_temperatures(temperature):
    """The other end of the range from a corner at one end, or both ends, the hot one first, from inside it."""
    low, high = RANGE_C
    if not low <= temperature <= high:
        raise SimulationError(f"the corner's temperature {temperature:g} C lies outside {low:g} to {high:g} C")
    return [end for end in (high, low) if abs(end - temperature) > 0.01]


def tracker_part(corner, points, far_temps):
    """The tracker on its bias chain at N = 16's band: zero points, gm1, G, the correction at every temperature,
    the seeds and the release. Prints the tracker's figures and returns them."""
    lock = points[TRACKER_DIVIDE]
    band = lock["band"]
    print(f"tracker at band {band}, N = {TRACKER_DIVIDE}'s, with G read at its lock point {lock['vctrl']:.4f} V",
          flush=True)
    zero = tracker.zero_part(corner, band, 0.465 * corner.vdd, far_temps)
    curves = tracker.curves_part(corner, band, zero)
    near = curves["near"]
    gm1 = tracker.gm1_figures(curves["gm1"])
    g = {divide: tm.slope_at(*curves["g"], point["vctrl"], "G of vtoi") for divide, point in points.items()}
    if not all(value > 0 for value in g.values()):
        raise SimulationError(f"G of vtoi does not rise with vctrl: {g}")
    release = tracker.release_part(corner, band, zero, curves["gm1"])
    seeds = tracker.seed_part(corner, band, zero)
    worst_seed, worst_offset = tm.worst({seed: abs(value) for seed, value in seeds["offsets"].items()}, max)
    error_seed, worst_error = tm.worst({seed: abs(value) for seed, value in seeds["errors"].items()}, max)
    crossover = tracker.crossover_hz(gm1["slope_a_per_v"], near["gain_a_per_v"], release["c_drift_f"],
                                     g[TRACKER_DIVIDE])
    vmid = near["vmid_v"]

    # print the tracker's figures
    print(f"zero point {near['zero_v']:.4f} V, isum {near['isum_v']:.4f} V, vmid {vmid:.5f} V "
          f"({vmid / corner.vdd:.5f} of vdd), net correction there with hold low {near['at_zero_a'] * 1e6:+.3f} uA")
    for point in curves["far"]:
        print(f"at {point['temp']:g} C: zero point {point['zero_v']:.4f} V, isum {point['isum_v']:.4f} V, Gc "
              f"{point['gain_a_per_v'] * 1e3:.3f} mA/V, vdrift reaches {point['reach'][0]:.3f} to "
              f"{point['reach'][1]:.3f} V, range {point['range_a'][0] * 1e3:+.3f} to {point['range_a'][1] * 1e3:+.3f} "
              f"mA, net correction at its zero point {point['at_zero_a'] * 1e6:+.3f} uA")
    print(f"gm1 crosses zero at vctrl - vmid = {gm1['crossing_v'] * 1e3:+.3f} mV and saturates at "
          f"{gm1['ends_a'][0] * 1e9:+.2f} and {gm1['ends_a'][1] * 1e9:+.2f} nA, {tracker.GM1_REACH * 1e3:.0f} mV "
          "either side")
    print(f"vdrift reaches {near['reach'][0]:.3f} to {near['reach'][1]:.3f} V at the corner's temperature")
    print(f"release: vctrl {release['above_v'] * 1e3:.2f} mV above vmid, gm1 {release['gm1_a'] * 1e9:+.3f} nA, "
          f"vdrift {release['slope_v_per_s']:+.3f} V/s, gm1 entering with an effective time constant of "
          f"{release['tau_s'] * 1e6:.2f} us")
    print(f"worst offset at seed {worst_seed}, worst zero-point error at seed {error_seed}")
    for divide, value in g.items():
        print(f"N {divide}: G of vtoi {value * 1e3:.4f} mA/V at vctrl {points[divide]['vctrl']:.4f} V")
    print(f"tracker_zero_v = {near['zero_v']:.4f}")
    print(f"tracker_vmid_ratio = {vmid / corner.vdd:.5f}")
    print(f"tracker_gm1_us = {abs(gm1['slope_a_per_v']) * 1e6:.4f}")
    print(f"tracker_gain_ma_per_v = {near['gain_a_per_v'] * 1e3:.4f}")
    print(f"tracker_g_ma_per_v = {g[TRACKER_DIVIDE] * 1e3:.4f}")
    print(f"tracker_range_low_ma = {near['range_a'][0] * 1e3:.4f}")
    print(f"tracker_range_high_ma = {near['range_a'][1] * 1e3:.4f}")
    for point in curves["far"]:
        label = "hot" if point["temp"] > corner.temperature else "cold"
        print(f"tracker_far_{label}_range_low_ma = {point['range_a'][0] * 1e3:.4f}")
        print(f"tracker_far_{label}_range_high_ma = {point['range_a'][1] * 1e3:.4f}")
    print(f"tracker_offset_mv = {worst_offset * 1e3:.3f}")
    print(f"tracker_zero_error_ua = {worst_error * 1e6:.3f}")
    print(f"tracker_c_drift_pf = {release['c_drift_f'] * 1e12:.2f}")
    print(f"tracker_release_step_mv = {release['step_v'] * 1e3:.4f}")
    print(f"tracker_release_tau_us = {release['tau_s'] * 1e6:.3f}")
    print(f"tracker_crossover_khz = {crossover / 1e3:.4f}", flush=True)
    return {"zero": zero, "curves": curves, "gm1": gm1, "g": g, "release": release, "seeds": seeds,
            "offset_v": worst_offset, "crossover_hz": crossover}


def common_curves(near, far):
    """The corner's and the far end's correction on one vdrift grid, each held at its value at the ends of its own
    reach, because gm1 cannot take vdrift further."""
    low, high = min(near["reach"][0], far["reach"][0]), max(near["reach"][1], far["reach"][1])
    grid = np.unique(np.concatenate([tm.reach_grid(near["grid"], *near["reach"]),
                                     tm.reach_grid(far["grid"], *far["reach"]), [low, high]]))

    def held(curve):
        return np.interp(np.clip(grid, *curve["reach"]), curve["grid"], curve["correction"])

    if grid.size > run_model.MOST_POINTS:
        raise SimulationError(f"the correction grid has {grid.size} points, the model takes {run_model.MOST_POINTS}")
    return grid, held(near), held(far)


def tracker_model(tracked, far, divide, offset_v):
    """The model's tracker parameters for one N and one far end."""
    near = tracked["curves"]["near"]
    difference, current = tracked["curves"]["gm1"]
    grid, correction, correction_far = common_curves(near, far)
    return {
        "gm1_dv_v": (difference - tracked["gm1"]["crossing_v"]).tolist(), "gm1_a": current.tolist(),
        "c_drift_f": tracked["release"]["c_drift_f"], "offset_v": offset_v,
        "vmid_fraction": near["vmid_v"] / tracked["vdd"], "zero_v": near["zero_v"], "vdrift_v": grid.tolist(),
        "correction_a": correction.tolist(), "correction_far_a": correction_far.tolist(),
        "g_a_per_v": tracked["g"][divide], "release_tau_s": tracked["release"]["tau_s"],
        "window_fraction": [WINDOW_LOW, WINDOW_HIGH]}


def measured_row(parameters, band):
    """The band's three taps at the corner's temperature, which the calibration measured."""
    measured = parameters["source"]["measured_points"]
    if any([band, tap] not in measured for tap in range(calibration.TAPS)):
        raise SimulationError(f"band {band} was not measured at all three taps")
    return parameters["oscillator_hz"][band]


def far_plan(band_targets, taps, rows, g, middle_hz, middle_correction):
    """The correction that puts the middle of each band's targets at the middle tap at the far end, from one far
    point at the middle tap whose correction was middle_correction, through the band's tuning slope and G."""
    plans = {}
    for band, targets in band_targets.items():
        slope = tm.tuning_slope(taps, rows[band], taps[1])
        plans[band] = tm.needed_correction(taps[1], middle_hz[band], slope, targets, g[band], middle_correction)
    return plans


def far_frequencies(oscillator, points, temperature, vdrifts):
    """Ring frequencies at (band, vctrl) points at the far temperature and the nominal supply, each with vdrift
    forced at its level."""
    # Check the deck first, because an oscillator without the tracker would drop the fourth value unseen.
    if not re.search(r"^Vdrift_src\s", deck_path("oscillator.sp").read_text(), re.M):
        raise SimulationError("the oscillator deck does not force vdrift, so the far points cannot be taken")
    return oscillator.measure([(band, vctrl, 1.0, vdrift) for (band, vctrl), vdrift in zip(points, vdrifts)],
                              temperature=temperature)


def far_part(oscillator, corner, parameters, points, tracked, far, temperature):
    """The far end's oscillator table for the bands that the calibration chose, and the pump at their trims."""
    taps = parameters["taps_v"]
    band_targets, band_divides, trims = {}, {}, set()
    for divide, point in points.items():
        band_targets.setdefault(point["band"], []).append(divide * REFERENCE_HZ)
        band_divides.setdefault(point["band"], []).append(divide)
        trims.add(point["trim"])
    bands = sorted(band_targets)
    rows = {band: measured_row(parameters, band) for band in bands}
    g = {band: float(np.mean([tracked["g"][divide] for divide in band_divides[band]])) for band in bands}
    grid, correction = far["grid"], far["correction"]
    reach = tm.reach_grid(grid, *far["reach"])
    reach, reached = tm.falling_span(reach, np.interp(reach, grid, correction), far["zero_v"])

    def vdrift_for(target):
        """The vdrift that gives target, or the end of vdrift's reach when target lies beyond it."""
        clipped = not reached[-1] <= target <= reached[0]
        level = tm.inverse(reach, reached, float(np.clip(target, reached[-1], reached[0])), "far correction")
        if level is None:
            raise SimulationError(f"the far correction {target * 1e3:+.4f} mA finds no vdrift")
        return level, clipped

    # one point at the middle tap with vdrift at the far zero point
    zero = far["zero_v"]
    middle = far_frequencies(oscillator, [(band, taps[1]) for band in bands], temperature, [zero] * len(bands))
    middle_hz = dict(zip(bands, middle))
    plans = far_plan(band_targets, taps, rows, g, middle_hz, float(np.interp(zero, grid, correction)))

    # the three taps at the planned correction, and one more round if a target lies outside them
    table = {}
    for round_number in range(2):
        levels = {band: vdrift_for(plans[band]) for band in bands if band not in table}
        batch = [(band, tap) for band in levels for tap in taps]
        frequencies = far_frequencies(oscillator, batch, temperature,
                                      [levels[band][0] for band in levels for _ in taps])
        for position, band in enumerate(levels):
            row = frequencies[3 * position:3 * position + 3]
            vdrift, clipped = levels[band]
            inside = tm.targets_inside(row, band_targets[band])
            nodes = [tap + float(np.interp(vdrift, grid, correction)) / g[band] for tap in taps]
            print(f"far {temperature:g} C, band {band} (N {', '.join(map(str, band_divides[band]))}), round "
                  f"{round_number}: correction {plans[band] * 1e3:+.4f} mA planned, vdrift {vdrift:.4f} V"
                  f"{' at the end of its reach' if clipped else ''}, "
                  f"{', '.join(f'{value / 1e9:.4f}' for value in row)} GHz, targets "
                  f"{'inside' if inside else 'outside'}", flush=True)
            if inside or clipped:
                table[band] = {"row": row, "vdrift_v": vdrift, "nodes": nodes, "clipped": clipped}
            elif round_number == 0:
                plans[band] = tm.replanned_correction(nodes, row, band_targets[band], taps[1], g[band])
            else:
                raise SimulationError(f"far {temperature:g} C, band {band}: the targets lie outside the three points "
                                      "after two rounds")
        if len(table) == len(bands):
            break

    # the pump at the chosen trims
    codes = sorted(trims)
    currents = pump_currents(tracker.temperature_corner(corner, temperature), float(f"{taps[1]:.6f}"), codes,
                             name=f"pump_current_far{temperature:g}")
    icp = {code: 0.5 * (up + dn) for code, up, dn in zip(codes, currents["up"], currents["dn"])}
    for code in codes:
        print(f"far {temperature:g} C: Icp {icp[code] * 1e6:.3f} uA at trim {code}", flush=True)
    return {"temp": temperature, "table": table, "icp": icp,
            "far": {"temp": temperature, "bands": bands, "taps_v": list(taps),
                    "oscillator_hz": [list(map(float, table[band]["row"])) for band in bands],
                    "vdrift_v": [float(table[band]["vdrift_v"]) for band in bands]}}


def ramp_part(corner, parameters, points, tracked, far_end, directory, binary):
    """Each N's model ramp from the corner's temperature to one far end, with its figures."""
    curve = next(point for point in tracked["curves"]["far"] if point["temp"] == far_end["temp"])
    results = {}
    for divide, point in points.items():
        plain = {**parameters, "tracker": tracker_model(tracked, curve, divide, 0.0), "far": far_end["far"]}
        shift = dict(zip(far_end["far"]["bands"], run_model.far_shifts(plain, divide)))[point["band"]]
        offset = tm.offset_sign(shift) * tracked["offset_v"]
        case = {**plain, "tracker": tracker_model(tracked, curve, divide, offset)}
        name = f"track_n{divide}_{far_end['temp']:g}"
        result = run_model.track(case, divide, directory, binary, ramp_s=RAMP_S, watch_cycles=WATCH_CYCLES, name=name)
        if (result["band"], result["trim"]) != (point["band"], point["trim"]):
            raise SimulationError(f"{name}: the ramp's calibration chose band {result['band']} trim {result['trim']}, "
                                  f"the bench's band {point['band']} trim {point['trim']}")
        ramp_end = result["ramp_start_s"] + RAMP_S
        watch = result["watch"]
        span, exit_temp, cause = tm.hold_span(watch, corner.vdd, corner.temperature, far_end["temp"])
        error = tm.largest_phase_error(watch, result["release_s"], ramp_end)
        end = tm.end_of_ramp(watch, ramp_end)
        g = tracked["g"][divide]
        v_eq = end["vctrl_v"] + end["correction_a"] / g
        table = far_end["table"][point["band"]]
        nodes = [tap + float(np.interp(table["vdrift_v"], curve["grid"], curve["correction"])) / g
                 for tap in far_end["far"]["taps_v"]]
        kvco = tm.tuning_slope(nodes, table["row"], v_eq)
        gain = abs(tm.slope_at(curve["grid"], curve["correction"], float(np.clip(end["vdrift_v"], *curve["reach"])),
                               "far correction"))
        crossover = tracker.crossover_hz(tracked["gm1"]["slope_a_per_v"], gain, tracked["release"]["c_drift_f"], g)
        loop = parameters["filter"]
        figures = loop_model.loop_figures(far_end["icp"][point["trim"]], loop["r_ohm"], loop["c1_f"], loop["c2_f"],
                                          kvco, divide, tracker_hz=crossover)
        exit_text = f"vctrl first out or lock low at {exit_temp:.1f} C ({cause})" if cause else \
            "vctrl inside the window and lock high throughout"
        print(f"N {divide} to {far_end['temp']:g} C: band {point['band']} trim {point['trim']}, lock point shift "
              f"{shift * 1e3:+.2f} mV, offset {offset * 1e3:+.2f} mV, release at {result['release_s'] * 1e6:.3f} us, "
              f"largest phase error {error * 1e12:.2f} ps, {exit_text}, span {span:.1f} C, end of ramp vctrl "
              f"{end['vctrl_v']:.4f} V ({end['vctrl_v'] / corner.vdd:.4f} of vdd), vdrift {end['vdrift_v']:.4f} V, "
              f"correction {end['correction_a'] * 1e3:+.4f} mA, gain {kvco / 1e9:.3f} GHz/V, Icp "
              f"{far_end['icp'][point['trim']] * 1e6:.3f} uA, tracker crossover {crossover / 1e3:.3f} kHz, -3 dB "
              f"{figures.bandwidth_hz / 1e6:.3f} MHz, margin {figures.phase_margin_deg:.2f} deg, model CPU "
              f"{result['cpu_s']:.1f} s", flush=True)
        results[divide, far_end["temp"]] = {"span": span, "error_s": error, "bandwidth_hz": figures.bandwidth_hz,
                                            "margin_deg": figures.phase_margin_deg}
    return results


def tracking_rows(results):
    """The four rows over N and far ends."""
    key, hold = tm.drift_hold({key: value["span"] for key, value in results.items()})
    error_key, error = tm.worst({key: value["error_s"] for key, value in results.items()}, max)
    bandwidth_key, bandwidth = measure_loop.least_margin({key: value["bandwidth_hz"] for key, value in results.items()},
                                                         *loop_parts.BANDWIDTH_LIMITS)
    margin_key, margin = measure_loop.least_margin({key: value["margin_deg"] for key, value in results.items()},
                                                   loop_parts.MARGIN_LIMIT)
    print(f"least hold at N = {key}, largest phase error at N = {error_key[0]} to {error_key[1]:g} C, least "
          f"bandwidth margin at N = {bandwidth_key[0]} to {bandwidth_key[1]:g} C, least phase margin at N = "
          f"{margin_key[0]} to {margin_key[1]:g} C")
    print(f"drift_hold_c = {hold:.1f}")
    print(f"drift_phase_error_ps = {error * 1e12:.3f}")
    print(f"far_loop_bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"far_phase_margin_deg = {margin:.3f}", flush=True)


def main(corner):
    """The model's calibration at the corner, the tracker on transistors, the far end's oscillator points, then the
    model's temperature ramps for every N."""
    clock = CpuClock()
    far_temps = far_temperatures(corner.temperature)
    print(f"ramps from {corner.temperature:g} C to {' and '.join(f'{value:g} C' for value in far_temps)}", flush=True)

    # calibrate every N on the points it visits
    parameters = loop_parts.model_parameters(corner)
    clock.lap("parts")
    oscillator = Oscillator(corner)
    found = calibration.calibrate(oscillator, parameters, DIVIDES, corner.directory / "model_runs")
    parameters = {**found["parameters"], "source": {"bench": "tracking", "corner": corner.name, "commit": commit(),
                                                    "measured_points": [list(point) for point in sorted(found["measured"])]}}
    points = loop_parts.lock_points(parameters, found["results"])
    loop_parts.log_points(parameters, found["results"], points)
    clock.lap("calibration")

    # measure the tracker
    tracked = {**tracker_part(corner, points, far_temps), "vdd": corner.vdd}
    clock.lap("tracker")

    # measure the far ends
    far_ends = [far_part(oscillator, corner, parameters, points, tracked, curve, curve["temp"])
                for curve in tracked["curves"]["far"]]
    clock.lap("far_points")
    (corner.directory / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    (corner.directory / "far_tables.json").write_text(json.dumps([far_end["far"] for far_end in far_ends], indent=1)
                                                      + "\n")
    print(f"wrote {corner.directory / 'model_parameters.json'} and the far ends' tables in "
          f"{corner.directory / 'far_tables.json'}", flush=True)

    # ramp the model to each far end
    binary = run_model.prebuilt()
    results = {}
    for far_end in far_ends:
        results.update(ramp_part(corner, parameters, points, tracked, far_end, corner.directory / "model_runs", binary))
    clock.lap("ramps")
    tracking_rows(results)
    print(f"oscillator_cpu_s = {oscillator.cpu_s:.1f}")
    print(f"cpu_s = {clock.total():.1f}")
