#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

from model import run_model

ROOT = Path(__file__).resolve().parents[2]
DIVIDE = 16
CYCLES = 2500
PHASES = ("bias wait", "band search", "gain counts", "tracking")
SHADES = ("0.85", "#cfe2f3", "#fce5cd", "#d9ead3")


def scenario(divide=DIVIDE, cycles=CYCLES):
    """Reset, a start for divide, then one vctrl probe every reference cycle."""
    control = 1 | run_model.n_select(divide) << 1
    commands = ["reference 1e-9", "reset 8", "run 4", "record 1", "probe",
                f"write {run_model.ADDRESS['CTRL']} {control}"]
    for _ in range(cycles):
        commands += ["run 1", "probe"]
    return commands + [f"read {run_model.ADDRESS[register]}" for register in ("STATUS", "BAND", "TRIM")]


def phase_spans(log, origin, end):
    """(phase, start, stop) from the logic's outputs, in seconds from the reset release."""
    starts = {}
    pll_on = log.rises("pll_en")
    divider_on = log.falls("div_rst")
    tracking = log.falls("pfd_rst")
    if pll_on:
        starts["bias wait"] = pll_on[0]
    if divider_on:
        starts["band search"] = divider_on[0]
    off_middle = [time for time, state in log.states
                  if state["cal_en"] and state["cal_sel"] != 1 and (not divider_on or time > divider_on[0])]
    if off_middle:
        starts["gain counts"] = off_middle[0]
    if tracking:
        starts["tracking"] = tracking[-1]
    ordered = [(phase, starts[phase]) for phase in PHASES if phase in starts]
    spans = []
    for index, (phase, start) in enumerate(ordered):
        stop = ordered[index + 1][1] if index + 1 < len(ordered) else end
        spans.append((phase, start - origin, stop - origin))
    return spans


def read_transient(path):
    """vctrl, band, lock and the phase error against time from one model log, with times from the reset release."""
    path = Path(path)
    if not path.is_file():
        raise run_model.ModelError(f"no model log at {path}")
    log = run_model.ModelLog(path.read_text(errors="replace"), cpu=0.0)
    if not log.complete:
        raise run_model.ModelError(f"{path} ends before the scenario does")
    if log.reset_release is None:
        raise run_model.ModelError(f"{path} has no reset release")
    if len(log.probes) < 2:
        raise run_model.ModelError(f"{path} holds {len(log.probes)} vctrl probes, too few to plot")
    origin = log.reset_release
    probes = [probe for probe in log.probes if probe["time"] >= origin]
    end = log.probes[-1]["time"]
    states = [(time - origin, state) for time, state in log.states]
    releases = [time for time in log.falls("pfd_rst") if time > origin]
    lock_rises = [time - origin for time in log.rises("lock") if time > origin]
    if releases:
        times, errors = log.phase_errors(releases[-1])
        phase = (times - origin, errors)
    else:
        phase = (np.array([]), np.array([]))
    return {"time": np.array([probe["time"] - origin for probe in probes]),
            "vctrl": np.array([probe["vctrl"] for probe in probes]),
            "states": states, "end": end - origin, "phase": phase,
            "lock_rise": lock_rises[0] if lock_rises else None,
            "phases": phase_spans(log, origin, end)}


def steps(states, signal, end):
    """A signal of the logic as step points for plotting."""
    times = [time for time, _ in states] + [end]
    values = [state[signal] for _, state in states]
    return np.array(times), np.array(values + values[-1:])


def plot(transient, title, target):
    microseconds = 1e6
    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(8, 7), dpi=100, sharex=True,
                                                 gridspec_kw={"height_ratios": [3, 1.2, 2]})

    # shade the calibration phases
    for axes in (top, middle, bottom):
        for phase, start, stop in transient["phases"]:
            shade = SHADES[PHASES.index(phase)]
            axes.axvspan(start * microseconds, stop * microseconds, color=shade, zorder=0, linewidth=0)
        if transient["lock_rise"] is not None:
            axes.axvline(transient["lock_rise"] * microseconds, color="tab:red", linewidth=1, linestyle="--")
    handles = [Patch(color=SHADES[PHASES.index(phase)], label=phase) for phase, _, _ in transient["phases"]]
    handles.append(Line2D([], [], color="tab:red", linewidth=1, linestyle="--", label="lock rises"))
    top.legend(handles=handles, loc="lower right", fontsize=7, ncol=len(handles))

    # plot vctrl
    top.plot(transient["time"] * microseconds, transient["vctrl"], color="tab:blue", linewidth=1)
    top.set_ylabel("vctrl (V)")
    top.grid(alpha=0.3)

    # plot the band and the lock flag
    times, band = steps(transient["states"], "band", transient["end"])
    middle.step(times * microseconds, band, where="post", color="tab:purple", linewidth=1, label="band")
    middle.set_ylabel("band")
    middle.set_ylim(-0.5, 15.5)
    flag = middle.twinx()
    times, lock = steps(transient["states"], "lock", transient["end"])
    flag.step(times * microseconds, lock, where="post", color="tab:red", linewidth=1, label="lock")
    flag.set_ylim(-0.1, 1.1)
    flag.set_yticks([0, 1])
    flag.set_ylabel("lock", color="tab:red")

    # plot the phase error from the detector's release
    phase_times, errors = transient["phase"]
    bottom.plot(phase_times * microseconds, errors * 1e12, color="tab:green", linewidth=1)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time from reset release (us)")
    bottom.grid(alpha=0.3)
    bottom.set_xlim(0, transient["end"] * microseconds)
    if transient["lock_rise"] is not None:
        bottom.text(transient["lock_rise"] * microseconds, 0.95, " lock", color="tab:red", fontsize=8,
                    transform=bottom.get_xaxis_transform(), va="top")

    top.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, metadata={"Software": None})
    plt.close(figure)


def title_of(parameters, divide, transient):
    source = parameters.get("source", {})
    lock = (f"lock at {transient['lock_rise'] * 1e6:.2f} us" if transient["lock_rise"] is not None
            else f"no lock in {CYCLES} reference cycles")
    return (f"cold start to lock at N = {divide}, model with parameters from the {source.get('bench', 'blocks')} "
            f"bench at {parameters.get('corner')}, commit {source.get('commit', 'unknown')}, {lock}")


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="model_parameters JSON of the recorded run's blocks bench")
    parser.add_argument("target", help="the PNG to write")
    parser.add_argument("--divide", type=int, default=DIVIDE)
    parser.add_argument("--binary", default=str(ROOT / "build" / "model"), help="folder of the model that make model built")
    parser.add_argument("--work", default=str(ROOT / "build" / "lock_transient"), help="folder for the model run")
    options = parser.parse_args(arguments)

    try:
        parameters = json.loads(Path(options.parameters).read_text())
        binary = run_model.prebuilt(options.binary)

        # run the model from reset to lock
        print(f"running the model from reset at N = {options.divide} for {CYCLES} reference cycles", flush=True)
        log = run_model.run(parameters, scenario(options.divide), options.work, binary, name="lock_transient",
                            time_limit=(CYCLES + 100) / parameters["reference_hz"])
        print(f"model run: {log.cpu:.2f} s of CPU", flush=True)

        # read the log
        transient = read_transient(Path(options.work) / "lock_transient_log.txt")
    except (OSError, ValueError, KeyError, run_model.ModelError) as error:
        print(f"lock transient failed: {error}", file=sys.stderr)
        return 1
    for phase, start, stop in transient["phases"]:
        print(f"{phase}: {start * 1e6:.3f} to {stop * 1e6:.3f} us", flush=True)
    print("lock rose at " + (f"{transient['lock_rise'] * 1e6:.3f} us" if transient["lock_rise"] is not None
                             else "no time, the loop did not lock"), flush=True)
    plot(transient, title_of(parameters, options.divide, transient), options.target)
    print(f"wrote {options.target}")
    return 0 if transient["lock_rise"] is not None else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
