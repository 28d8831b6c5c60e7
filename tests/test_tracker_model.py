import json
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
from model import run_model
from model.run_model import ModelError

PERIOD = 4e-9
VDD = 0.7
WATCH = 250
CORRECTION_GAIN = 2e-3
FAR_GAIN = 2.1e-3
SHIFT = 0.04

# The tracker numbers below are made-up test values, not measured on transistors: a gm1 curve of 0.2 uS that
# saturates at 30 nA, 20 pF, a correction of 2 mA/V (2.1 mA/V at the far end) about a 0.35 V zero point, clipped
# at 0.8 mA, and G of 2.25 mA/V.
GM1_DV = [-0.2, -0.1, 0.0, 0.1, 0.2]
GM1_A = [-30e-9, -20e-9, 0.0, 20e-9, 30e-9]
C_DRIFT = 20e-12
ZERO = 0.35
VMID_FRACTION = 0.465
G = 2.25e-3
VDRIFT_GRID = [0.05 * step for step in range(15)]


def corner(name="tt"):
    return json.loads((ROOT / "tests" / "cases" / "corners" / f"{name}.json").read_text())


def tracker(correction=CORRECTION_GAIN, far_correction=FAR_GAIN, **changes):
    values = {
        "gm1_dv_v": GM1_DV, "gm1_a": GM1_A, "c_drift_f": C_DRIFT, "offset_v": 0.0, "vmid_fraction": VMID_FRACTION,
        "zero_v": ZERO, "vdrift_v": VDRIFT_GRID,
        "correction_a": [float(np.clip(correction * (v - ZERO), -0.8e-3, 0.8e-3)) for v in VDRIFT_GRID],
        "correction_far_a": [float(np.clip(far_correction * (v - ZERO), -0.8e-3, 0.8e-3)) for v in VDRIFT_GRID],
        "g_a_per_v": G, "window_fraction": [0.29, 0.64],
    }
    values.update(changes)
    return values


def shifted_far(parameters, bands=None, shift=SHIFT, vdrift=ZERO):
    """A far table that is the corner's tuning moved by shift, measured with vdrift held at vdrift."""
    bands = list(range(16)) if bands is None else bands
    return {"temp": 125.0, "bands": bands, "taps_v": [tap + shift for tap in parameters["taps_v"]],
            "oscillator_hz": [parameters["oscillator_hz"][band] for band in bands], "vdrift_v": [vdrift] * len(bands)}


def with_tracker(parameters=None, far_table=True, **changes):
    parameters = corner() if parameters is None else parameters
    result = {**parameters, "tracker": tracker(**changes)}
    if far_table:
        result["far"] = shifted_far(parameters)
    return result


@pytest.fixture(scope="session")
def binary():
    print("building the model once for these tests")
    return run_model.build(ROOT / "build" / "model")


def held_run(binary, tmp_path, parameters, vctrl, cycles=4 * WATCH, before=(), name="held"):
    """vctrl preset and held, with the detector in reset and no leakage, and the tracker watched."""
    parameters = {**parameters, "pump_leakage_a": 0.0}
    commands = ["manual 6 7 2", f"preset {vctrl!r} {vctrl!r}", *before, "reference 1e-9", "run 2",
                f"watch {WATCH}", f"run {cycles + 0.5}"]
    return run_model.run(parameters, commands, tmp_path, binary, name, time_limit=(cycles + 20) * PERIOD)


def test_tracker_and_far_lines_are_named_by_grid_and_band():
    parameters = with_tracker()
    parameters["far"] = {**shifted_far(parameters, bands=[6, 3]), "shift_v": [0.01, 0.02]}
    lines = dict(line.split() for line in run_model.parameter_lines(parameters))
    print(f"{len(lines)} lines, of them {sum(name.startswith(('tracker', 'far')) for name in lines)} tracker and far")
    assert lines["tracker_gm1_points"] == "5" and lines["tracker_vdrift_points"] == "15"
    assert float(lines["tracker_gm1_a_4"]) == 30e-9
    assert float(lines["tracker_correction_far_a_14"]) == pytest.approx(2.1e-3 * 0.35)
    assert float(lines["tracker_window_fraction_1"]) == 0.64
    assert float(lines["far_oscillator_hz_3_2"]) == parameters["oscillator_hz"][3][2]
    assert float(lines["far_shift_v_6"]) == 0.01 and float(lines["far_shift_v_3"]) == 0.02
    assert "far_shift_v_0" not in lines and "far_vdrift_v_5" not in lines


@pytest.mark.parametrize("change, message", [
    (lambda p: p["tracker"].update(gain_a=1.0), "unknown parameter tracker.gain_a"),
    (lambda p: p["tracker"].pop("c_drift_f"), "tracker has no c_drift_f"),
    (lambda p: p["tracker"].update(gm1_dv_v=[-0.2, 0.0, -0.1, 0.1, 0.2]), "does not rise"),
    (lambda p: p["tracker"].update(gm1_a=GM1_A[:4]), "shape"),
    (lambda p: p["tracker"].update(vdrift_v=[0.1]), "2 to 256 points"),
    (lambda p: p.pop("tracker"), "far needs tracker"),
    (lambda p: p["far"].update(bands=[6, 6]), "distinct band numbers"),
    (lambda p: p["far"].update(bands=[16]), "distinct band numbers"),
    (lambda p: p["far"].update(vdrift_v=[0.35]), "far.vdrift_v has shape"),
    (lambda p: p["far"].update(taps_v=[0.2, 0.3]), "far_taps_v has shape"),
    (lambda p: p["far"].update(shift_v=[float("nan")] * 16), "not a finite number"),
])
def test_misshapen_tracker_or_far_fails(change, message):
    parameters = with_tracker()
    change(parameters)
    with pytest.raises(ModelError, match=message):
        run_model.parameter_lines(parameters)


def test_far_shift_of_a_shifted_table_is_its_shift():
    parameters = with_tracker()
    shifts = run_model.far_shifts(parameters, 16)
    print(f"shifts {np.round(shifts[:4], 15)} V")
    assert np.allclose(shifts, SHIFT, rtol=0, atol=1e-12)

    # points measured with vdrift held 50 mV above the zero point sit a far correction over G higher
    parameters["far"] = shifted_far(parameters, vdrift=ZERO + 0.05)
    moved = run_model.far_shifts(parameters, 12)
    assert np.allclose(moved, SHIFT + FAR_GAIN * 0.05 / G, rtol=0, atol=1e-12)


def test_tuning_law_matches_its_points_and_tangents():
    parameters = corner()
    taps, row = parameters["taps_v"], parameters["oscillator_hz"][6]
    assert [run_model.tuning_at(taps, row, tap) for tap in taps] == pytest.approx(row, rel=1e-14)
    fit = np.polyfit(taps, row, 2)
    slope = np.polyval(np.polyder(fit), taps[2])
    assert run_model.tuning_at(taps, row, taps[2] + 0.1) == pytest.approx(row[2] + 0.1 * slope, rel=1e-12)
    target = 4e9
    assert run_model.tuning_at(taps, row, run_model.lock_point(taps, row, target)) == pytest.approx(target, rel=1e-14)
    low = run_model.lock_point(taps, row, 1e9)
    assert low == pytest.approx(taps[0] + (1e9 - row[0]) / np.polyval(np.polyder(fit), taps[0]), rel=1e-12)
    with pytest.raises(ModelError, match="does not rise"):
        run_model.lock_point(taps, row[::-1], target)


def test_zero_correction_leaves_every_edge_of_a_cold_start_unchanged(binary, tmp_path):
    plain = run_model.cold_start(corner(), 16, tmp_path, binary, name="plain")
    tracked = run_model.cold_start(with_tracker(correction=0.0, far_table=False), 16, tmp_path, binary, name="tracked")
    print(f"band {plain['band']} trim {plain['trim']}, {len(plain['phase_errors'])} phase errors in both runs")
    for key in ("band", "trim", "delta", "lock_rise_s", "reference_times", "phase_errors"):
        assert tracked[key] == plain[key], key


@pytest.mark.parametrize("above, current", [(0.05, 10e-9), (-0.15, -25e-9), (0.3, 30e-9), (-0.3, -30e-9)])
def test_vdrift_ramps_at_the_output_current_over_c_drift(binary, tmp_path, above, current):
    offset = 0.004
    vctrl = VMID_FRACTION * VDD + offset + above
    log = held_run(binary, tmp_path, with_tracker(far_table=False, offset_v=offset), vctrl)
    vdrift = np.array([line["vdrift"] for line in log.watches])
    expected = current * WATCH * PERIOD / C_DRIFT
    print(f"vctrl {vctrl:.4f} V: vdrift steps {np.diff(vdrift) * 1e3} mV per {WATCH} cycles, "
          f"{expected * 1e3:.6f} mV by hand")
    assert len(log.watches) == 4
    assert np.allclose([line["vctrl"] for line in log.watches], vctrl, rtol=0, atol=1e-12)
    assert np.allclose(np.diff(vdrift), expected, rtol=0, atol=1e-12)


def test_release_ramp_brings_gm1_and_the_correction_in_together(binary, tmp_path):
    tau = 1e-6
    above = 0.05
    log = held_run(binary, tmp_path, with_tracker(far_table=False, release_tau_s=tau), VMID_FRACTION * VDD + above)
    time = np.array([line["time"] for line in log.watches])
    vdrift = np.array([line["vdrift"] for line in log.watches])
    correction = np.array([line["correction"] for line in log.watches])

    # integrate the gm1 current under the rise 1 - exp(-t / tau) from the run's start; the log keeps eight digits of vdrift
    current = 10e-9
    expected = ZERO + current / C_DRIFT * (time - tau * (1 - np.exp(-time / tau)))
    share = 1 - np.exp(-time / tau)
    print(f"vdrift {(vdrift - ZERO) * 1e6} uV against {(expected - ZERO) * 1e6} uV by hand, entry {share}")
    assert np.allclose(vdrift, expected, rtol=0, atol=0.01 * current * PERIOD * WATCH / C_DRIFT)
    assert np.allclose(correction, share * CORRECTION_GAIN * (vdrift - ZERO), rtol=1e-4, atol=0)


def test_negative_release_time_constant_fails():
    with pytest.raises(ModelError, match="must not be negative"):
        run_model.parameter_lines(with_tracker(release_tau_s=-1e-6))


@pytest.mark.parametrize("above", [0.03, -0.03])
def test_correction_follows_the_side_of_vctrl(binary, tmp_path, above):
    log = held_run(binary, tmp_path, with_tracker(far_table=False), VMID_FRACTION * VDD + above)
    correction = np.array([line["correction"] for line in log.watches])
    vdrift = np.array([line["vdrift"] for line in log.watches])
    print(f"vctrl {above * 1e3:+.0f} mV from vmid: correction {correction * 1e6} uA")
    assert np.all(np.sign(np.diff(correction)) == np.sign(above))
    assert np.allclose(correction, CORRECTION_GAIN * (vdrift - ZERO), rtol=1e-9, atol=0)


def test_vdrift_stops_at_the_supply(binary, tmp_path):
    log = held_run(binary, tmp_path, with_tracker(far_table=False, zero_v=VDD - 1e-4), VMID_FRACTION * VDD + 0.3)
    vdrift = [line["vdrift"] for line in log.watches]
    print(f"vdrift {vdrift} V")
    assert vdrift == [VDD] * 4


def test_hold_keeps_vdrift_at_its_zero_point(binary, tmp_path):
    log = held_run(binary, tmp_path, with_tracker(far_table=False), VMID_FRACTION * VDD + 0.1, before=["force 1"])
    print(f"held: vdrift {[line['vdrift'] for line in log.watches]} V")
    assert all(line["vdrift"] == ZERO and line["correction"] == 0.0 for line in log.watches)


def test_pure_shift_ramp_moves_the_lock_voltage_linearly(binary, tmp_path):
    ramp = 200e-6
    parameters = with_tracker(correction=0.0, far_correction=0.0)
    result = run_model.track(parameters, 16, tmp_path, binary, ramp_s=ramp, watch_cycles=WATCH)
    watch = result["watch"]
    during = (watch["time_s"] > result["ramp_start_s"] + 5e-6) & (watch["weight"] < 1)
    time, vctrl = watch["time_s"][during], watch["vctrl_v"][during]
    fit = np.polyfit(time, vctrl, 1)
    residual = np.max(np.abs(vctrl - np.polyval(fit, time)))
    start = np.polyval(fit, result["ramp_start_s"])
    print(f"band {result['band']}, {during.sum()} samples in the ramp: slope {fit[0] * ramp * 1e3:.4f} mV per ramp "
          f"against {SHIFT * 1e3:.1f} mV, largest residual {residual * 1e6:.2f} uV, "
          f"largest phase error {watch['phase_error_s'].max() * 1e12:.2f} ps, {result['cpu_s']:.2f} s of CPU")
    assert result["lock"] and not watch["lock_low"].any()
    assert result["shift_v"][result["band"]] == pytest.approx(SHIFT, abs=1e-12)

    # Stated tolerance: the fit within 1 % of the shift over the ramp, 20 uV about the line and at its start.
    assert fit[0] * ramp == pytest.approx(SHIFT, rel=0.01)
    assert residual < 20e-6
    lock_voltage = run_model.lock_point(parameters["taps_v"], parameters["oscillator_hz"][result["band"]], 4e9)
    assert start == pytest.approx(lock_voltage, abs=20e-6)
    assert watch["vctrl_v"][-1] == pytest.approx(lock_voltage + SHIFT, abs=20e-6)


def test_track_releases_the_tracker_after_lock(binary, tmp_path):
    result = run_model.track(with_tracker(), 16, tmp_path, binary, ramp_s=20e-6, watch_cycles=WATCH)
    watch = result["watch"]
    print(f"lock {result['lock_rise_s'] * 1e6:.3f} us, release {result['release_s'] * 1e6:.3f} us, "
          f"first vdrift {watch['vdrift_v'][0]:.6f} V, last weight {watch['weight'][-1]}")

    # drift_hold falls on the edge after lock's rise, and reaches the tracker 30 ps after that edge
    assert result["lock_rise_s"] == result["ramp_start_s"]
    assert result["release_s"] - result["lock_rise_s"] == pytest.approx(PERIOD + 30e-12, abs=1e-15)
    assert watch["vdrift_v"][0] != ZERO and watch["weight"][-1] == 1.0
    assert watch["time_s"][0] == pytest.approx(result["lock_rise_s"] + WATCH * PERIOD, abs=1e-12)
    assert np.all(watch["vctrl_low_v"] <= watch["vctrl_v"]) and np.all(watch["vctrl_v"] <= watch["vctrl_high_v"])


def test_band_missing_from_far_fails(binary, tmp_path):
    parameters = with_tracker()
    parameters["far"] = shifted_far(parameters, bands=[3, 9])
    with pytest.raises(ModelError, match="band 6 is not in the far table"):
        run_model.track(parameters, 16, tmp_path, binary, ramp_s=10e-6)


def test_ramp_without_a_shift_fails(binary, tmp_path):
    commands = ["manual 6 7 2", "preset 0.33 0.33", "reference 1e-9", "run 50", "release_divider", "ramp 1e-6", "run 5"]
    with pytest.raises(ModelError, match="far_shift_v_6 is absent"):
        run_model.run(with_tracker(), commands, tmp_path, binary, "unshifted", time_limit=1e-6)


def test_track_without_lock_fails(binary, tmp_path):
    parameters = with_tracker()
    parameters["oscillator_hz"] = [[value * 0.5 for value in row] for row in parameters["oscillator_hz"]]
    parameters["far"] = shifted_far(parameters)
    with pytest.raises(ModelError, match="lock never rose"):
        run_model.track(parameters, 16, tmp_path, binary, ramp_s=10e-6, cycle_limit=3000)


def test_track_with_too_few_watch_lines_fails(monkeypatch, tmp_path):
    text = "\n".join(["state 0.000 lock 0 fail 0 band 0 pfd_rst 1 cal_en 0 drift_hold 1", "reset_release 100.000",
                      "state 200.000 lock 0 fail 0 band 6 pfd_rst 1 cal_en 1 drift_hold 1",
                      "state 300.000 lock 0 fail 0 band 6 pfd_rst 0 cal_en 0 drift_hold 1",
                      "state 5000.000 lock 1 fail 0 band 6 pfd_rst 0 cal_en 0 drift_hold 1",
                      "state 5004.030 lock 1 fail 0 band 6 pfd_rst 0 cal_en 0 drift_hold 0",
                      "command 5000.000 ramp", *(f"read 6000.000 address {address} data 1" for address in (2, 3, 4, 6)),
                      "complete 9000.000"])
    monkeypatch.setattr(run_model, "run", lambda *arguments, **options: run_model.ModelLog(text, 0.0))
    monkeypatch.setattr(run_model.ModelLog, "phase_errors", lambda self, since: (np.zeros(2), np.zeros(2)))
    with pytest.raises(ModelError, match="0 watch lines"):
        run_model.track(with_tracker(), 16, tmp_path, "unused", ramp_s=10e-6)


def test_track_whose_drift_hold_never_falls_fails(monkeypatch, tmp_path):
    watch = ("watch {time:.3f} weight 0 vctrl 0.33 vdrift 0.35 correction 0 phase_error 1e-12 vctrl_low 0.32 "
             "vctrl_high 0.34 lock_low 0")
    text = "\n".join(["state 0.000 lock 0 fail 0 band 0 pfd_rst 1 cal_en 0 drift_hold 1", "reset_release 100.000",
                      "state 300.000 lock 0 fail 0 band 6 pfd_rst 0 cal_en 0 drift_hold 1",
                      "state 5000.000 lock 1 fail 0 band 6 pfd_rst 0 cal_en 0 drift_hold 1",
                      "command 5000.000 ramp", *(watch.format(time=6000.0 + 1e6 * k) for k in range(11)),
                      *(f"read 2e7 address {address} data 1" for address in (2, 3, 4, 6)), "complete 3e7"])
    monkeypatch.setattr(run_model, "run", lambda *arguments, **options: run_model.ModelLog(text, 0.0))
    monkeypatch.setattr(run_model.ModelLog, "phase_errors", lambda self, since: (np.zeros(2), np.zeros(2)))
    with pytest.raises(ModelError, match="drift_hold never fell"):
        run_model.track(with_tracker(), 16, tmp_path, "unused", ramp_s=10e-6)


def test_track_on_a_log_that_ends_early_fails(tmp_path):
    binary = tmp_path / "txclk_model"
    binary.write_text("#!/bin/sh\n"
                      "for argument; do case $argument in +log=*) log=${argument#+log=};; esac; done\n"
                      "printf 'reset_release 100.000\\nstate 200.000 lock 0 fail 0 band 6\\n' > \"$log\"\n")
    binary.chmod(0o755)
    with pytest.raises(ModelError, match="ends before the scenario"):
        run_model.track(with_tracker(), 16, tmp_path, binary, ramp_s=10e-6)


def test_manual_step_runs_with_the_tracker_from_its_zero_point(binary, tmp_path):
    plain = run_model.manual_step(corner(), 6, 9, 16, 0.33, tmp_path, binary, cycles=250, name="plain")
    tracked = run_model.manual_step(with_tracker(far_table=False), 6, 9, 16, 0.33, tmp_path, binary, cycles=250,
                                    name="tracked")
    errors, reference = np.array(tracked["phase_errors"]), np.array(plain["phase_errors"])
    print(f"last phase errors {np.round(errors[-3:] * 1e12, 3)} ps with the tracker, "
          f"{np.round(reference[-3:] * 1e12, 3)} ps without")
    assert errors.size == 250 and errors[0] == pytest.approx(400e-12, abs=1e-12)
    assert np.all(np.abs(errors[-50:]) < 10e-12)
    assert not np.array_equal(errors, reference)


@pytest.mark.parametrize("line", [
    "watch 100.000 weight 0.5 vctrl 0.33 vdrift 0.35 correction 1e-6 phase_error 1e-12 vctrl_low 0.32 vctrl_high 0.34",
    "watch 100.000 weight 0.5 vctrl 0.33 vdrift 0.35 correction 1e-6 phase_error 1e-12 vctrl_low 0.32 vctrl_high "
    "0.34 lock_low 2",
    "watch 100.000 weight 0.5 vctrl 0.33 vdrift nan correction 1e-6 phase_error 1e-12 vctrl_low 0.32 vctrl_high 0.34 "
    "lock_low 0",
    "watch 100.000 weight 0.5 vctrl 0.33 vdrift 0.35 correction 1e-6 phase_error 1e-12 vctrl_low 0.32 vctrl_high 0.34 "
    "lock_low 0 extra",
    "watch 100.000 weight half vctrl 0.33 vdrift 0.35 correction 1e-6 phase_error 1e-12 vctrl_low 0.32 "
    "vctrl_high 0.34 lock_low 0",
])
def test_garbled_watch_line_fails(line):
    good = ("watch 100.000 weight 0.5 vctrl 0.33 vdrift 0.35 correction 1e-6 phase_error 1e-12 vctrl_low 0.32 "
            "vctrl_high 0.34 lock_low 1")
    parsed = run_model.ModelLog(good + "\ncomplete 200.000\n", 0.0).watches
    assert parsed == [{"time": pytest.approx(1e-10), "weight": 0.5, "vctrl": 0.33, "vdrift": 0.35, "correction": 1e-6,
                       "phase_error": 1e-12, "vctrl_low": 0.32, "vctrl_high": 0.34, "lock_low": 1.0}]
    with pytest.raises(ModelError, match="unparsed"):
        run_model.ModelLog(line + "\ncomplete 200.000\n", 0.0)
