#!/usr/bin/env python3
"""Real-number model runner"""

import argparse
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from model import edge_pairs

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
BINARY = "txclk_model"
BLOCKS = ("reference_source", "pfd_model", "pump_model", "vctrl_force_model", "loop_filter_model",
          "drift_tracker_model", "oscillator_model", "txclk_loop")
TOP = "txclk_model_top"

# Waive warnings of -Wall that the block models raise by design: their delays are computed
# at run time, and the harness reads logic inputs in both edge and level processes.
VERILATOR_FLAGS = ["--binary", "--timing", "--assert", "-Wall", "--timescale", "1ps/1fs", "-j", "1",
                   "-Wno-ZERODLY", "-Wno-SYNCASYNCNET", "--top-module", "txclk_model_top", "-o", BINARY]

ADDRESS = {"ID": 0x0, "CTRL": 0x1, "STATUS": 0x2, "BAND": 0x3, "TRIM": 0x4, "COUNT": 0x5, "DELTA": 0x6}
STATUS_BITS = {"lock": 0, "loss_of_lock": 1, "ref_lost": 2, "fail": 3, "busy": 4, "cal_done": 5, "drift_on": 6}
DIVIDES = (12, 14, 16, 18)

SCALARS = ("vdd", "temp", "reference_hz", "pump_leakage_a", "pfd_overlap_s", "divider_delay_s",
           "force_resistance_ohm", "bias_startup_s", "band_settle_s")
TABLES = {"taps_v": (3,), "oscillator_hz": (16, 3), "pushing_per_pct": (16, 3), "pump_up_a": (16,),
          "pump_dn_a": (16,)}
FILTER = {"r_ohm": "filter_r_ohm", "c1_f": "filter_c1_f", "c2_f": "filter_c2_f"}
NOTES = ("corner", "source", "generated")

# The tracker's curves are written point by point, with each grid's length as tracker_GRID_points.
TRACKER_CURVES = {"gm1": ("gm1_dv_v", "gm1_a"), "vdrift": ("vdrift_v", "correction_a", "correction_far_a")}
TRACKER_SCALARS = ("c_drift_f", "offset_v", "vmid_fraction", "zero_v", "g_a_per_v")
TRACKER_OPTIONAL = ("release_tau_s",)
TRACKER_TABLES = {"window_fraction": (2,)}
MOST_POINTS = 256

# The far end's rows are written under their band numbers, one row for each band in bands.
FAR_ROWS = {"oscillator_hz": (3,), "vdrift_v": (), "shift_v": ()}
FAR_NEEDED = ("bands", "taps_v", "oscillator_hz", "vdrift_v")

WATCH_FIELDS = ("weight", "vctrl", "vdrift", "correction", "phase_error", "vctrl_low", "vctrl_high", "lock_low")
WATCH_KEYS = {"weight": "weight", "vctrl_v": "vctrl", "vdrift_v": "vdrift", "correction_a": "correction",
              "phase_error_s": "phase_error", "vctrl_low_v": "vctrl_low", "vctrl_high_v": "vctrl_high",
              "lock_low": "lock_low"}


class ModelError(RuntimeError):
    pass


def sources(rtl=ROOT / "rtl", top=TOP):
    """The package, the logic's RTL, the block models with the loop and the top, in compile order."""
    rtl_files = sorted(Path(rtl).glob("*.sv"))
    if not rtl_files:
        raise ModelError(f"no RTL in {rtl}")
    return [MODEL / "txclk_model_pkg.sv", *rtl_files, *(MODEL / f"{block}.sv" for block in (*BLOCKS, top))]


def cpu_of_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def build_command(directory, rtl=ROOT / "rtl"):
    files = [path.resolve() for path in sources(rtl)]
    return files, ["verilator", *VERILATOR_FLAGS, "--Mdir", str(directory), *map(str, files)]


def source_digest(rtl=ROOT / "rtl"):
    """SHA-256 of Verilator's flags and of every source's name and text.

    The build is stamped with this digest rather than with paths or times, because a copy of the project, as a
    fault's, moves every path and may renew every time.
    """
    digest = hashlib.sha256(" ".join(VERILATOR_FLAGS).encode())
    for path in sources(rtl):
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def up_to_date(directory, rtl=ROOT / "rtl"):
    """Whether directory holds a binary built from the present sources with the present flags."""
    directory = Path(directory).resolve()
    binary, stamp = directory / BINARY, directory / "sources.sha256"
    return binary.is_file() and stamp.is_file() and stamp.read_text().strip() == source_digest(rtl)


def prebuilt(directory=ROOT / "build" / "model"):
    """The binary that make model built, which must come from the present sources."""
    if not up_to_date(directory):
        raise ModelError(f"the model in {directory} is missing or was built from other sources, run make model")
    return Path(directory).resolve() / BINARY


def build(directory, rtl=ROOT / "rtl"):
    """Build the model with Verilator in directory, unless it was built from the present sources. Returns the binary."""
    directory = Path(directory).resolve()
    if up_to_date(directory, rtl):
        return directory / BINARY
    _, command = build_command(directory, rtl)
    return verilate(command, directory, BINARY, source_digest(rtl), "the model")


def verilate(command, directory, binary_name, digest, what):
    """Run a Verilator build into directory and stamp it with the sources' digest. Returns the binary."""
    directory = Path(directory).resolve()
    binary = directory / binary_name
    directory.mkdir(parents=True, exist_ok=True)
    print(f"building {what} in {directory}", flush=True)
    before = cpu_of_children()
    with open(directory / "build.log", "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, cwd=ROOT)
        except FileNotFoundError as error:
            raise ModelError(f"verilator is not on PATH: {error}") from error
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"the Verilator build of {what} failed, see {directory / 'build.log'}")
    (directory / "sources.sha256").write_text(digest + "\n")
    print(f"built {what}: {cpu_of_children() - before:.1f} s of CPU", flush=True)
    return binary


def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"parameter {name} = {value!r} is not a finite number")
    return float(value)


def table_lines(name, value, shape):
    array = np.asarray(value, dtype=object)
    if array.shape != shape:
        raise ModelError(f"parameter {name} has shape {array.shape}, not {shape}")
    lines = []
    for index in np.ndindex(array.shape):
        entry = "_".join([name, *map(str, index)])
        lines.append(f"{entry} {number(entry, array[index])!r}")
    return lines


def group(name, value, known, needed):
    if not isinstance(value, dict):
        raise ModelError(f"parameter {name} must be a dict")
    unknown = sorted(set(value) - set(known))
    if unknown:
        raise ModelError(f"unknown parameter {name}.{unknown[0]}")
    missing = [field for field in needed if field not in value]
    if missing:
        raise ModelError(f"parameter {name} has no {missing[0]}")


def tracker_lines(tracker):
    """The tracker's lines, each curve on a strictly rising grid of 2 to MOST_POINTS points."""
    curves = [field for fields in TRACKER_CURVES.values() for field in fields]
    group("tracker", tracker, [*curves, *TRACKER_SCALARS, *TRACKER_OPTIONAL, *TRACKER_TABLES],
          [*curves, *TRACKER_SCALARS])
    lines = []
    for grid, fields in TRACKER_CURVES.items():
        points = len(tracker[fields[0]]) if isinstance(tracker[fields[0]], (list, tuple, np.ndarray)) else 0
        if not 2 <= points <= MOST_POINTS:
            raise ModelError(f"parameter tracker.{fields[0]} must hold 2 to {MOST_POINTS} points")
        lines.append(f"tracker_{grid}_points {points}")
        for field in fields:
            lines += table_lines(f"tracker_{field}", tracker[field], (points,))
        values = np.asarray(tracker[fields[0]], dtype=float)
        if np.any(np.diff(values) <= 0):
            raise ModelError(f"parameter tracker.{fields[0]} does not rise")
    lines += [f"tracker_{field} {number(f'tracker.{field}', tracker[field])!r}" for field in TRACKER_SCALARS]
    for field in TRACKER_OPTIONAL:
        if field in tracker:
            if not number(f"tracker.{field}", tracker[field]) >= 0:
                raise ModelError(f"parameter tracker.{field} must not be negative")
            lines.append(f"tracker_{field} {float(tracker[field])!r}")
    for field, shape in TRACKER_TABLES.items():
        if field in tracker:
            lines += table_lines(f"tracker_{field}", tracker[field], shape)
    return lines


def far_lines(far):
    """The far end's lines, its rows named by band number."""
    group("far", far, ["temp", "bands", "taps_v", *FAR_ROWS], FAR_NEEDED)
    bands = far["bands"]
    if (not isinstance(bands, (list, tuple, np.ndarray)) or len(bands) == 0
            or not all(isinstance(band, (int, np.integer)) and not isinstance(band, bool) and 0 <= band < 16
                       for band in bands)
            or len(set(bands)) != len(bands)):
        raise ModelError(f"parameter far.bands = {bands!r} must list distinct band numbers 0 to 15")
    lines = [f"far_temp {number('far.temp', far['temp'])!r}"] if "temp" in far else []
    lines += table_lines("far_taps_v", far["taps_v"], (3,))
    bands = [int(band) for band in bands]
    for field, shape in FAR_ROWS.items():
        if field not in far:
            continue
        rows = np.asarray(far[field], dtype=object)
        if rows.shape != (len(bands), *shape):
            raise ModelError(f"parameter far.{field} has shape {rows.shape}, not {(len(bands), *shape)}")
        for band, row in zip(bands, rows):
            lines += table_lines(f"far_{field}_{band}", row, shape)
    return lines


def parameter_lines(parameters):
    """The model's parameter file: one 'name value' line for each number, tables flattened by index."""
    if not isinstance(parameters, dict):
        raise ModelError("parameters must be a dict")
    if "far" in parameters and "tracker" not in parameters:
        raise ModelError("parameter far needs tracker, whose far correction places the far points")
    lines = []
    for key, value in parameters.items():
        if key in NOTES:
            continue
        if key in SCALARS:
            lines.append(f"{key} {number(key, value)!r}")
        elif key in TABLES:
            lines += table_lines(key, value, TABLES[key])
        elif key == "filter":
            if not isinstance(value, dict) or set(value) - set(FILTER):
                raise ModelError(f"parameter filter must hold only {', '.join(FILTER)}")
            lines += [f"{FILTER[part]} {number(part, value[part])!r}" for part in FILTER if part in value]
        elif key == "tracker":
            lines += tracker_lines(value)
        elif key == "far":
            lines += far_lines(value)
        else:
            raise ModelError(f"unknown parameter {key}")
    return lines


class ModelLog:
    """What one run of the model wrote, with times in seconds."""

    def __init__(self, text, cpu):
        self.cpu = cpu
        self.complete = False
        self.reset_release = None
        self.states = []
        self.windows = []
        self.reads = {}
        self.probes = []
        self.watches = []
        self.commands = []
        self.edges = {"ref": [], "fb": []}
        self.pulses = {"up": [], "dn": []}
        for line in text.splitlines():
            words = line.split()
            if not words:
                continue
            try:
                kind, time = words[0], float(words[1]) * 1e-12
            except (IndexError, ValueError):
                raise ModelError(f"unparsed model log line: {line}") from None
            fields = dict(zip(words[2::2], words[3::2]))
            if kind == "command":
                self.commands.append((words[2], time))
            elif kind in self.edges:
                self.edges[kind].append(time)
            elif kind in self.pulses:
                self.pulses[kind].append((time, int(words[2])))
            elif kind == "state":
                self.states.append((time, {name: int(value) for name, value in fields.items()}))
            elif kind == "window":
                self.windows.append({"time": time, **{name: int(value) for name, value in fields.items()}})
            elif kind == "read":
                self.reads.setdefault(int(fields["address"]), []).append((time, int(fields["data"])))
            elif kind == "probe":
                self.probes.append({"time": time, **{name: float(value) for name, value in fields.items()}})
            elif kind == "watch":
                self.watches.append({"time": time, **watch_fields(line, words)})
            elif kind == "reset_release":
                self.reset_release = time
            elif kind == "complete":
                self.complete = True
            elif kind != "write":
                raise ModelError(f"unparsed model log line: {line}")
        self.edges = {kind: np.array(times) for kind, times in self.edges.items()}

    def levels(self, signal):
        """(time, level) of every state line, which must all log the control."""
        missing = next((time for time, state in self.states if signal not in state), None)
        if missing is not None:
            raise ModelError(f"the state line at {missing:g} s has no {signal}")
        return [(time, state[signal]) for time, state in self.states]

    def rises(self, signal):
        """Times at which a logged control rose from 0."""
        times, last = [], None
        for time, level in self.levels(signal):
            if last is not None and level and not last:
                times.append(time)
            last = level
        return times

    def falls(self, signal):
        times, last = [], None
        for time, level in self.levels(signal):
            if last is not None and not level and last:
                times.append(time)
            last = level
        return times

    def level_at(self, signal, time):
        """The control's level in force at time, from the last state line at or before it."""
        earlier = [level for when, level in self.levels(signal) if when <= time]
        if not earlier:
            raise ModelError(f"the model logged no state of {signal} by {time:g} s")
        return earlier[-1]

    def final(self, signal):
        if not self.states:
            raise ModelError("the model logged no state")
        return self.states[-1][1][signal]

    def last_read(self, register):
        values = self.reads.get(ADDRESS[register])
        if not values:
            raise ModelError(f"the run read no {register}")
        return values[-1][1]

    def phase_errors(self, since):
        """Feedback minus reference edge for each reference edge after since that has a feedback edge near it."""
        reference = self.edges["ref"][self.edges["ref"] > since]
        feedback = self.edges["fb"][self.edges["fb"] > since - 2e-9]
        if reference.size < 2 or feedback.size < 1:
            raise ModelError(f"too few recorded edges after {since:g} s to pair")
        errors = edge_pairs.phase_errors(reference, feedback)
        paired = np.isfinite(errors)
        return reference[paired], errors[paired]


def watch_fields(line, words):
    """The numbers of one watch line, which must hold every field once and nothing else."""
    names, values = words[2::2], words[3::2]
    if len(words) % 2 or sorted(names) != sorted(WATCH_FIELDS):
        raise ModelError(f"unparsed model log line: {line}")
    try:
        fields = {name: float(value) for name, value in zip(names, values)}
    except ValueError:
        raise ModelError(f"unparsed model log line: {line}") from None
    if not all(math.isfinite(value) for value in fields.values()) or fields["lock_low"] not in (0.0, 1.0):
        raise ModelError(f"unparsed model log line: {line}")
    return fields


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def scenario_lines(commands):
    """The scenario as the harness reads it: a command word and plain numbers, nothing else."""
    for line in commands:
        words = str(line).split()
        if not words or not all(NUMBER.fullmatch(word) for word in words[1:]):
            raise ModelError(f"scenario line {line!r} is not a command followed by plain numbers")
    return list(commands)


def run(parameters, commands, directory, binary, name="model", time_limit=None):
    """Run the model binary on a parameter dict and a list of scenario commands, in directory."""
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    parameter_file = directory / f"{name}_parameters.txt"
    scenario_file = directory / f"{name}_scenario.txt"
    log_file = directory / f"{name}_log.txt"
    output_file = directory / f"{name}_output.txt"
    parameter_file.write_text("\n".join(parameter_lines(parameters)) + "\n")
    scenario_file.write_text("\n".join(scenario_lines(commands)) + "\n")
    if log_file.exists():
        log_file.unlink()
    arguments = [str(binary), f"+parameters={parameter_file}", f"+scenario={scenario_file}", f"+log={log_file}"]
    if time_limit is not None:
        arguments.append(f"+time_limit_s={time_limit!r}")
    if not Path(binary).is_file():
        raise ModelError(f"no model binary at {binary}, build it with make model")
    before = cpu_of_children()
    with open(output_file, "w") as output:
        result = subprocess.run(arguments, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    cpu = cpu_of_children() - before
    text = output_file.read_text(errors="replace")
    if result.returncode != 0:
        reason = next((line.strip() for line in text.splitlines() if "%Error" in line or "%Fatal" in line),
                      f"exit code {result.returncode}")
        raise ModelError(f"{name}: model run failed: {reason} (see {output_file})")
    if not log_file.is_file():
        raise ModelError(f"{name}: the model wrote no log")
    log = ModelLog(log_file.read_text(errors="replace"), cpu)
    if not log.complete:
        raise ModelError(f"{name}: the model log ends before the scenario does, see {log_file}")
    return log


def n_select(divide):
    if divide not in DIVIDES:
        raise ModelError(f"divide {divide} is not one of {DIVIDES}")
    return divide // 2 - 6


def cold_start(parameters, divide, directory, binary, cycle_limit=5000, after_lock=400, auto_recal=False,
               name=None):
    """Reset, start calibration for divide, run to lock or the cycle limit, then after_lock more cycles.

    Times are taken from the reset release. The phase errors start at the detector's last release.
    """
    name = name or f"cold_{divide}"
    control = 1 | n_select(divide) << 1 | int(auto_recal) << 4
    commands = ["reference 1e-9", "reset 8", "run 4", "record 1", f"write {ADDRESS['CTRL']} {control}",
                f"run_until_lock {cycle_limit}", f"run {after_lock}",
                *(f"read {ADDRESS[register]}" for register in ("STATUS", "BAND", "TRIM", "DELTA"))]
    period = 1 / parameters["reference_hz"]
    log = run(parameters, commands, directory, binary, name, time_limit=(cycle_limit + after_lock + 100) * period)
    return cold_start_result(log)


def cold_start_result(log):
    origin = log.reset_release
    if origin is None:
        raise ModelError("the run has no reset release")
    status = log.last_read("STATUS")
    lock_rises = [time for time in log.rises("lock") if time > origin]
    releases = [time for time in log.falls("pfd_rst") if time > origin]
    result = {
        "band": log.last_read("BAND"), "trim": log.last_read("TRIM"), "delta": log.last_read("DELTA"),
        "band_output": log.final("band"),
        "counts": [dict(window, time=window["time"] - origin) for window in log.windows if window["time"] > origin],
        "lock": bool(log.final("lock")), "fail": bool(log.final("fail")),
        "status": {flag: bool(status >> bit & 1) for flag, bit in STATUS_BITS.items()},
        "lock_rise_s": lock_rises[0] - origin if lock_rises else None,
        "detector_release_s": releases[-1] - origin if releases else None,
        "drift_hold_at_reset_release": bool(log.level_at("drift_hold", origin)),
        "drift_hold_rises_s": [time - origin for time in log.rises("drift_hold") if time > origin],
        "drift_hold_falls_s": [time - origin for time in log.falls("drift_hold") if time > origin],
        "reference_times": [], "phase_errors": [], "cpu_s": log.cpu,
    }
    if releases:
        times, errors = log.phase_errors(releases[-1])
        result["reference_times"] = [float(time) for time in times - origin]
        result["phase_errors"] = [float(error) for error in errors]
    return result


def manual_step(parameters, band, trim, divide, vctrl, directory, binary, vc1=None, phase_step=400e-12,
                cycles=250, start_hz=None, name=None):
    """Preset codes and voltages, release the divider, and let the reference lead its first edge by phase_step.

    With start_hz the band's tuning is scaled so that the ring starts at that frequency. Returns the phase error
    of every reference cycle and the cycle's reference edge time from the first one.
    """
    name = name or f"manual_{divide}"
    if start_hz is not None:
        parameters = scaled_band(parameters, band, vctrl, start_hz)
    settle = number("bias_startup_s", parameters.get("bias_startup_s", float("nan")))
    period = 1 / parameters["reference_hz"]
    vctrl = float(vctrl)
    vc1 = vctrl if vc1 is None else float(vc1)
    commands = [f"manual {band} {trim} {n_select(divide)}", f"preset {vctrl!r} {vc1!r}",
                f"run {(settle + 2e-9) / period!r}", "release_divider", "record 1", f"phase_step {phase_step!r}",
                f"run {cycles - 0.5}"]
    log = run(parameters, commands, directory, binary, name, time_limit=(cycles + 10) * period + settle + 1e-6)
    reference = log.edges["ref"]
    if reference.size < cycles:
        raise ModelError(f"{name}: {reference.size} reference edges, {cycles} expected")
    times, errors = log.phase_errors(reference[0] - 1e-12)
    if times.size != reference.size:
        raise ModelError(f"{name}: {reference.size - times.size} reference cycles have no feedback edge near them")
    return {"reference_times": [float(time) for time in times - reference[0]],
            "phase_errors": [float(error) for error in errors], "cpu_s": log.cpu}


def scaled_band(parameters, band, vctrl, start_hz):
    """A copy of the parameters whose band is scaled to run at start_hz at vctrl, through the model's own tuning."""
    taps = np.asarray(parameters["taps_v"], dtype=float)
    row = np.asarray(parameters["oscillator_hz"][band], dtype=float)
    if not taps[0] <= vctrl <= taps[2]:
        raise ModelError(f"start vctrl {vctrl} V lies outside the taps, where the tuning is extrapolated")
    frequency = float(np.polyval(np.polyfit(taps, row, 2), vctrl))
    table = [list(map(float, values)) for values in parameters["oscillator_hz"]]
    table[band] = list(row * start_hz / frequency)
    return {**parameters, "oscillator_hz": table}


def tuning_at(nodes, row, v):
    """The model's tuning law: the quadratic through three points, and its tangents beyond them."""
    (n0, n1, n2), (f0, f1, f2) = nodes, row
    first = (f1 - f0) / (n1 - n0)
    curve = ((f2 - f1) / (n2 - n1) - first) / (n2 - n0)
    if v < n0:
        return f0 + (first + curve * (n0 - n1)) * (v - n0)
    if v > n2:
        return tuning_at(nodes, row, n2) + (first + curve * (2 * n2 - n0 - n1)) * (v - n2)
    return f0 + (v - n0) * (first + curve * (v - n1))


def lock_point(nodes, row, target):
    """The control voltage at which the tuning law gives target. The law rises everywhere, and its tangents carry it
    to any target, so a band far from the target still has a lock point."""
    nodes, row = [float(node) for node in nodes], [float(value) for value in row]
    first = (row[1] - row[0]) / (nodes[1] - nodes[0])
    curve = ((row[2] - row[1]) / (nodes[2] - nodes[1]) - first) / (nodes[2] - nodes[0])
    low_slope, high_slope = first + curve * (nodes[0] - nodes[1]), first + curve * (2 * nodes[2] - nodes[0] - nodes[1])
    if not (low_slope > 0 and high_slope > 0):
        raise ModelError(f"the tuning through {row} Hz does not rise")
    if target <= row[0]:
        return nodes[0] + (target - row[0]) / low_slope
    if target >= row[2]:
        return nodes[2] + (target - row[2]) / high_slope
    return brentq(lambda v: tuning_at(nodes, row, v) - target, nodes[0], nodes[2], xtol=1e-15,
                  rtol=4 * np.finfo(float).eps)


def far_nodes(parameters, position):
    """The far points of the listed band at position, in the equivalent control voltage."""
    tracker, far = parameters["tracker"], parameters["far"]
    correction = np.interp(far["vdrift_v"][position], tracker["vdrift_v"], tracker["correction_far_a"])
    return [tap + correction / tracker["g_a_per_v"] for tap in far["taps_v"]]


def far_shifts(parameters, divide):
    """D = c_far - c_own for every band in far, the move of its lock point for divide from the corner's
    temperature to the far end, in V of the equivalent control voltage."""
    if "tracker" not in parameters or "far" not in parameters:
        raise ModelError("tracking needs the tracker and far parameters")
    parameter_lines(parameters)
    target = divide * parameters["reference_hz"]
    shifts = []
    for position, band in enumerate(parameters["far"]["bands"]):
        own = lock_point(parameters["taps_v"], parameters["oscillator_hz"][band], target)
        far = lock_point(far_nodes(parameters, position), parameters["far"]["oscillator_hz"][position], target)
        shifts.append(far - own)
    return shifts


def track(parameters, divide, directory, binary, ramp_s=1e-3, watch_cycles=250, cycle_limit=5000, after_ramp=0.05,
          name=None):
    """Cold start, then from the rise of lock watch every watch_cycles reference cycles and ramp the temperature to
    the far end over ramp_s, and run on for the fraction after_ramp of the ramp.

    far.shift_v is computed here for every listed band at divide, before the run, and replaces any that is given.
    Times are taken from the reset release.
    """
    name = name or f"track_{divide}"
    shifts = far_shifts(parameters, divide)
    parameters = {**parameters, "far": {**parameters["far"], "shift_v": shifts}}
    period = 1 / parameters["reference_hz"]
    watches = math.ceil((1 + after_ramp) * ramp_s / period / watch_cycles)
    control = 1 | n_select(divide) << 1
    commands = ["reference 1e-9", "reset 8", "run 4", "record 1", f"write {ADDRESS['CTRL']} {control}",
                f"wait_lock {cycle_limit}", "record 0", f"watch {watch_cycles}", f"ramp {float(ramp_s)!r}",
                f"run {watches * watch_cycles + 0.5}",
                *(f"read {ADDRESS[register]}" for register in ("STATUS", "BAND", "TRIM", "DELTA"))]
    log = run(parameters, commands, directory, binary, name,
              time_limit=(cycle_limit + watches * watch_cycles + 100) * period)
    result = cold_start_result(log)
    if result["lock_rise_s"] is None:
        raise ModelError(f"{name}: lock never rose within {cycle_limit} reference cycles")
    if len(log.watches) != watches:
        raise ModelError(f"{name}: {len(log.watches)} watch lines, {watches} expected")
    origin = log.reset_release
    releases = result["drift_hold_falls_s"]
    if not releases:
        raise ModelError(f"{name}: drift_hold never fell")
    ramp_start = next(time for command, time in log.commands if command == "ramp")
    watch = {key: np.array([line[field] for line in log.watches]) for key, field in WATCH_KEYS.items()}
    watch["time_s"] = np.array([line["time"] for line in log.watches]) - origin
    watch["lock_low"] = watch["lock_low"].astype(bool)
    return {**result, "release_s": releases[-1], "ramp_start_s": ramp_start - origin,
            "shift_v": dict(zip(parameters["far"]["bands"], shifts)), "watch": watch}


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", metavar="DIRECTORY", help="build the model in DIRECTORY")
    parser.add_argument("--parameters", metavar="JSON", help="run a cold start on these model parameters")
    parser.add_argument("--divide", type=int, default=16)
    options = parser.parse_args(arguments)
    directory = Path(options.build or ROOT / "build" / "model")
    binary = build(directory)
    if options.parameters:
        parameters = json.loads(Path(options.parameters).read_text())
        result = cold_start(parameters, options.divide, directory / "runs", binary)
        for key in ("band", "trim", "delta", "lock", "fail", "lock_rise_s", "cpu_s"):
            print(f"{key} = {result[key]}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ModelError as error:
        print(f"model failed: {error}", file=sys.stderr)
        sys.exit(1)
