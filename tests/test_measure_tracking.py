import math

import numpy as np
import pytest

from bench.common.spice_run import SimulationError
from bench.tracking import measure_tracking as tm
from bench.tracking import tracker, tracking
from bench.tracking.measure_tracking import TrackingMeasureError

VDD = 0.7
PERIOD = 4e-9


def watch(vctrl, lock_low=None, phase_error=None, start=10e-6, ramp=1e-3, samples=11):
    """Watch samples a ramp's tenth apart, the weight rising from 0 at the first to 1 at the last."""
    time = start + np.linspace(0, ramp, samples)
    vctrl = np.asarray(vctrl, dtype=float)
    return {"time_s": time, "weight": np.linspace(0, 1, samples), "vctrl_v": vctrl, "vdrift_v": 0.3 + 0 * time,
            "correction_a": 1e-4 * np.arange(samples), "phase_error_s": np.zeros(samples) if phase_error is None
            else np.asarray(phase_error, dtype=float), "vctrl_low_v": vctrl - 0.001, "vctrl_high_v": vctrl + 0.001,
            "lock_low": np.zeros(samples, dtype=bool) if lock_low is None else np.asarray(lock_low, dtype=bool)}


def test_slope_and_crossing_of_a_known_line():
    grid = np.linspace(-0.1, 0.1, 21)
    print("a line of -0.5 uS through zero at +4 mV")
    current = -0.5e-6 * (grid - 0.004)
    assert tm.slope_at(grid, current, 0.004, "gm1") == pytest.approx(-0.5e-6, rel=1e-9)
    assert tm.single_crossing(grid, current, "gm1") == pytest.approx(0.004, abs=1e-12)
    assert tm.single_crossing(grid, -2 * current, "gm1") == pytest.approx(0.004, abs=1e-12)
    assert tm.falling_slope(grid, 2 * current, 0.0, "gm1", 1e6, "uS") == pytest.approx(-1e-6, rel=1e-9)
    with pytest.raises(TrackingMeasureError, match="rises"):
        tm.falling_slope(grid, -current, 0.0, "gm1", 1e6, "uS")


@pytest.mark.parametrize("values", [np.ones(5), np.array([1.0, -1.0, 1.0, -1.0, 1.0])])
def test_no_single_crossing_fails(values):
    with pytest.raises(TrackingMeasureError, match="crosses zero"):
        tm.single_crossing(np.arange(5.0), values, "gm1")


@pytest.mark.parametrize("grid, values", [([0.0], [1.0]), ([0.0, 0.0, 1.0], [1.0, 2.0, 3.0]),
                                          ([0.0, 1.0], [1.0, math.nan]), ([0.0, 1.0], ["a", "b"]),
                                          ([0.0, 1.0, 2.0], [1.0, 2.0])])
def test_garbled_curve_fails(grid, values):
    with pytest.raises(TrackingMeasureError):
        tm.slope_at(grid, values, 0.5, "gm1")


def test_saturating_gm1_passes_and_a_line_fails():
    grid = np.linspace(-0.3, 0.3, 61)
    ends = tm.saturation(grid, -30e-9 * np.tanh(grid / 0.05), 0.0)
    print(f"tanh ends {ends[0]:.3g} and {ends[1]:.3g} A/V")
    assert all(abs(end) < 0.1 * 30e-9 / 0.05 for end in ends)
    with pytest.raises(TrackingMeasureError, match="does not saturate at its high end"):
        tm.saturation(grid, np.where(grid < 0, -30e-9 * np.tanh(grid / 0.05), -0.6e-6 * grid), 0.0)
    with pytest.raises(TrackingMeasureError, match="does not saturate at its low end"):
        tm.saturation(grid, np.where(grid > 0, -30e-9 * np.tanh(grid / 0.05), -0.6e-6 * grid), 0.0)


def test_reach_is_where_the_driven_current_halves():
    grid = np.linspace(0, 0.7, 29)
    print("a sinking current of 30 nA that falls linearly to zero at 0.05 V, a sourcing one falling to zero at 0.65 V")
    sink = -30e-9 * np.clip(grid / 0.1, 0, 1)
    assert tm.reach(grid, sink, 0.35) == pytest.approx(0.05, abs=1e-9)
    source = 30e-9 * np.clip((0.7 - grid) / 0.1, 0, 1)
    assert tm.reach(grid, source, 0.35) == pytest.approx(0.65, abs=1e-9)
    assert tm.reach(grid, 30e-9 + 0 * grid, 0.35) == pytest.approx(0.7)
    with pytest.raises(TrackingMeasureError, match="does not cover"):
        tm.reach(grid, sink, 0.8)
    with pytest.raises(TrackingMeasureError, match="no current"):
        tm.reach(grid, 0 * grid, 0.35)


def test_correction_range_and_inverse():
    grid = np.linspace(0, 0.7, 29)
    correction = -8e-3 * (grid - 0.35)
    low, high = tm.correction_range(grid, correction, 0.1, 0.6)
    print(f"range {low * 1e3:+.3f} to {high * 1e3:+.3f} mA")
    assert (low, high) == (pytest.approx(-2e-3), pytest.approx(2e-3))
    assert tm.inverse(grid, correction, 1e-3, "correction") == pytest.approx(0.225)
    assert tm.inverse(grid, correction, 2.8e-3, "correction") == pytest.approx(0.0, abs=1e-12)
    assert tm.inverse(grid, correction, 2.9e-3, "correction") is None
    with pytest.raises(TrackingMeasureError, match="take both signs"):
        tm.correction_range(grid, correction + 3e-3, 0.1, 0.6)
    with pytest.raises(TrackingMeasureError, match="does not fall"):
        tm.inverse(grid, -correction, 1e-3, "correction")
    with pytest.raises(TrackingMeasureError, match="outside the correction sweep"):
        tm.correction_range(grid, correction, 0.6, 0.1)


def test_merged_curve_drops_coarse_points_beside_fine_ones():
    grid, values = tm.merged_curve(([0.3, 0.325, 0.35, 0.375], [4.0, 3.0, 2.0, 1.0]), ([0.3495, 0.3505], [2.1, 1.9]))
    assert grid.tolist() == [0.3, 0.325, 0.3495, 0.3505, 0.375]
    assert values.tolist() == [4.0, 3.0, 2.1, 1.9, 1.0]


def test_steady_line_of_a_ramp_entering_with_a_time_constant():
    tau, slope, start = 6e-6, -80.0, 2e-6
    time = np.linspace(0, 122e-6, 2441)
    after = np.clip(time - start, 0, None)
    vdrift = 0.33 + slope * (after - tau * (1 - np.exp(-after / tau)))
    found, intercept = tm.steady_line(time, vdrift, 62e-6, 122e-6)
    lag = (0.33 - intercept) / found - start
    print(f"slope {found:.4f} V/s, lag {lag * 1e6:.4f} us")
    assert found == pytest.approx(slope, rel=1e-5)
    assert lag == pytest.approx(tau, rel=1e-3)
    with pytest.raises(TrackingMeasureError, match="not steady"):
        tm.steady_line(time, 0.33 + 1e6 * time ** 2, 62e-6, 122e-6)
    with pytest.raises(TrackingMeasureError, match="outside the run"):
        tm.steady_line(time, vdrift, 62e-6, 130e-6)


def test_tuning_slope_and_lock_voltages_of_a_known_quadratic():
    taps = [0.2, 0.3, 0.4]

    def band(v):
        return 4e9 + 2e9 * (v - 0.3) - 3e9 * (v - 0.3) ** 2

    row = [band(v) for v in taps]
    assert tm.tuning_slope(taps, row, 0.33) == pytest.approx(2e9 - 6e9 * 0.03, rel=1e-9)
    assert tm.tuning_slope(taps, row, 0.5) == pytest.approx(2e9 - 6e9 * 0.1, rel=1e-9)
    assert tm.target_voltages(taps, row, [band(0.25), band(0.36)]) == [pytest.approx(0.25), pytest.approx(0.36)]
    with pytest.raises(TrackingMeasureError, match="do not rise"):
        tm.target_voltages(taps, row[::-1], [4e9])


def test_needed_correction_moves_the_targets_middle_to_the_middle_tap():
    print("a band at 2 GHz/V that runs 100 MHz slow at the middle tap with 0.1 mA of correction, G 2 mA/V")
    correction = tm.needed_correction(0.3, 3.9e9, 2e9, [4.0e9], 2e-3, 0.1e-3)
    assert correction == pytest.approx(0.1e-3 + 2e-3 * 0.05)
    both = tm.needed_correction(0.3, 3.9e9, 2e9, [3.8e9, 4.2e9], 2e-3, 0.0)
    assert both == pytest.approx(2e-3 * 0.05)
    assert tm.needed_correction(0.3, 3.9e9, 2e9, [4.2e9, 3.8e9], 2e-3, 0.0) == pytest.approx(both)
    with pytest.raises(TrackingMeasureError, match="does not rise"):
        tm.needed_correction(0.3, 3.9e9, -2e9, [4.0e9], 2e-3, 0.0)
    with pytest.raises(TrackingMeasureError, match="no target"):
        tm.needed_correction(0.3, 3.9e9, 2e9, [], 2e-3, 0.0)


def test_replanned_correction_and_the_targets_span():
    taps = [0.2, 0.3, 0.4]
    nodes = [tap + 0.1e-3 / 2e-3 for tap in taps]
    row = [3.6e9, 3.8e9, 4.0e9]
    print("three points at 2 GHz/V placed 50 mV up by 0.1 mA, a target of 4.1 GHz at v_eq 0.5 V")
    assert tm.replanned_correction(nodes, row, [4.1e9], 0.3, 2e-3) == pytest.approx(2e-3 * 0.2)
    assert tm.targets_inside(row, [3.7e9, 3.9e9])
    assert not tm.targets_inside(row, [3.9e9, 4.1e9])
    assert not tm.targets_inside(row, [3.5e9])


def test_far_plan_over_bands_and_their_targets():
    taps = [0.2, 0.3, 0.4]
    rows = {3: [2.8e9, 3.0e9, 3.2e9], 6: [3.6e9, 4.0e9, 4.4e9]}
    plans = tracking.far_plan({3: [3.0e9, 3.5e9], 6: [4.0e9]}, taps, rows, {3: 2e-3, 6: 2.5e-3},
                              {3: 3.05e9, 6: 3.9e9}, 0.02e-3)
    print(f"plans {plans}")
    assert plans[3] == pytest.approx(0.02e-3 + 2e-3 * 0.1)
    assert plans[6] == pytest.approx(0.02e-3 + 2.5e-3 * 0.1e9 / 4e9)


def test_hold_span_ends_at_the_sample_before_the_first_outside():
    vctrl = np.full(11, 0.35)
    assert tm.hold_span(watch(vctrl), VDD, 25.0, 125.0) == (100.0, None, None)
    high = vctrl.copy()
    high[7:] = 0.64 * VDD + 0.01
    span, exit_temp, cause = tm.hold_span(watch(high), VDD, 25.0, 125.0)
    print(f"high at sample 7: span {span}, exit {exit_temp}, {cause}")
    assert (span, exit_temp, cause) == (pytest.approx(60.0), pytest.approx(85.0), "vctrl left the window high")
    low = vctrl.copy()
    low[3:] = 0.29 * VDD - 0.01
    span, exit_temp, cause = tm.hold_span(watch(low), VDD, 25.0, -40.0)
    assert (span, exit_temp, cause) == (pytest.approx(13.0), pytest.approx(12.0), "vctrl left the window low")
    lock = np.zeros(11, dtype=bool)
    lock[5] = True
    span, _, cause = tm.hold_span(watch(vctrl, lock_low=lock), VDD, -40.0, 125.0)
    assert (span, cause) == (pytest.approx(66.0), "lock fell")


@pytest.mark.parametrize("change", [lambda w: w.pop("lock_low"), lambda w: w["vctrl_v"].__setitem__(3, math.nan),
                                    lambda w: w.update(time_s=w["time_s"][::-1]),
                                    lambda w: w.update(weight=w["weight"][::-1]),
                                    lambda w: w.update(vctrl_v=w["vctrl_v"][:5]), lambda w: w.update(vctrl_v="x")])
def test_garbled_watch_fails(change):
    samples = watch(np.full(11, 0.35))
    change(samples)
    with pytest.raises(TrackingMeasureError):
        tm.hold_span(samples, VDD, 25.0, 125.0)


def test_largest_phase_error_from_the_release_to_the_ramps_end():
    errors = np.array([50, 1, -7, 3, 2, 1, 0, 0, 0, 0, -30]) * 1e-12
    samples = watch(np.full(11, 0.35), phase_error=errors)
    time = samples["time_s"]
    print("a 50 ps sample before the release and a -30 ps one after the ramp's end are left out")
    assert tm.largest_phase_error(samples, time[0] + 1e-9, time[-2]) == pytest.approx(7e-12)
    assert tm.largest_phase_error(samples, time[0] - 1e-9, time[-2]) == pytest.approx(50e-12)
    assert tm.largest_phase_error(samples, time[0] + 1e-9, time[-1]) == pytest.approx(30e-12)
    with pytest.raises(TrackingMeasureError, match="before"):
        tm.largest_phase_error(samples, time[5], time[2])


def test_end_of_ramp_takes_the_first_sample_at_its_end():
    samples = watch(np.linspace(0.3, 0.4, 11))
    end = tm.end_of_ramp(samples, samples["time_s"][-1] - 1e-9)
    assert end["vctrl_v"] == pytest.approx(0.4) and end["correction_a"] == pytest.approx(1e-3)
    with pytest.raises(TrackingMeasureError, match="not 1"):
        tm.end_of_ramp(samples, samples["time_s"][5])
    with pytest.raises(TrackingMeasureError, match="end before"):
        tm.end_of_ramp(samples, samples["time_s"][-1] + 1e-9)


def test_worst_and_drift_hold_in_both_orders():
    assert tm.worst({12: 3.0, 14: 1.0}, min) == (14, 1.0)
    assert tm.worst({14: 1.0, 12: 3.0}, max) == (12, 3.0)
    spans = {(12, 125.0): 100.0, (12, -40.0): 20.0, (14, 125.0): 80.0, (14, -40.0): 65.0}
    assert tm.drift_hold(spans) == (12, 120.0)
    assert tm.drift_hold(dict(reversed(list(spans.items())))) == (12, 120.0)
    assert tm.drift_hold({(16, 125.0): 165.0, (18, 125.0): 40.5}) == (18, 40.5)
    for bad in ({}, {(12, 125.0): math.nan}, {12: 10.0}, None):
        with pytest.raises(TrackingMeasureError):
            tm.drift_hold(bad)
    with pytest.raises(TrackingMeasureError):
        tm.worst({12: 1.0}, sorted)


def test_offset_sign_follows_the_lock_points_move():
    assert tm.offset_sign(0.04) == 1.0 and tm.offset_sign(-0.01) == -1.0
    with pytest.raises(TrackingMeasureError):
        tm.offset_sign(0.0)


def test_far_temperatures_of_the_corners():
    assert tracking.far_temperatures(25.0) == [125.0, -40.0]
    assert tracking.far_temperatures(-40.0) == [125.0]
    assert tracking.far_temperatures(125.0) == [-40.0]
    with pytest.raises(SimulationError):
        tracking.far_temperatures(150.0)


def test_common_curves_hold_each_at_its_own_reach():
    grid = np.linspace(0, 0.7, 29)
    near = {"grid": grid, "correction": -8e-3 * (grid - 0.35), "reach": (0.05, 0.6)}
    far = {"grid": grid, "correction": -7e-3 * (grid - 0.33), "reach": (0.1, 0.65)}
    common, held_near, held_far = tracking.common_curves(near, far)
    assert common[0] == pytest.approx(0.05) and common[-1] == pytest.approx(0.65)
    assert held_near[-1] == pytest.approx(-8e-3 * (0.6 - 0.35))
    assert held_far[0] == pytest.approx(-7e-3 * (0.1 - 0.33))
    assert np.interp(0.2, common, held_near) == pytest.approx(-8e-3 * (0.2 - 0.35))


def test_seed_offset_and_a_sweep_file(tmp_path):
    vctrl = 0.3254 + np.linspace(-0.08, 0.08, 17)
    rows = {"vctrl": vctrl, "vmid": np.full(17, 0.3254), "gm1": -0.5e-6 * (vctrl - 0.3254 - 0.012),
            "net": 1e-3 * (vctrl - 0.3254)}
    offset, net = tracker.seed_offset(rows, 1)
    assert offset == pytest.approx(0.012) and net == pytest.approx(12e-6)
    rows["gm1"] = np.full(17, 1e-9)
    with pytest.raises(SimulationError, match="seed 1"):
        tracker.seed_offset(rows, 1)

    path = tmp_path / "sweep.txt"
    path.write_text("".join(f"{v:.6e} {v:.6e} {v:.6e} {2 * v:.6e}\n" for v in vctrl))
    columns = tracker.sweep_columns(path, ["vctrl", "double"], 17)
    assert columns["double"] == pytest.approx(2 * vctrl)
    with pytest.raises(SimulationError, match="expected 18"):
        tracker.sweep_columns(path, ["vctrl", "double"], 18)
    path.write_text("0.1 0.1 0.2 0.3\n0.2 0.2 nan 0.4\n")
    with pytest.raises(SimulationError):
        tracker.sweep_columns(path, ["vctrl", "double"], 2)
    with pytest.raises(SimulationError, match="cannot read"):
        tracker.sweep_columns(tmp_path / "missing.txt", ["vctrl"], 2)


def test_echoed_rows_need_every_index_once():
    log = "tracker_zero 0 0.33 0.37\nother 1 2\ntracker_zero 1 0.32 0.38\n"
    assert tracker.echoed_rows(log, "tracker_zero", 2, 2).tolist() == [[0.33, 0.37], [0.32, 0.38]]
    for bad in ("tracker_zero 0 0.33 0.37\n", log + "tracker_zero 1 0.3 0.3\n", "tracker_zero 0 0.33 x\n"
                "tracker_zero 1 0.3 0.3\n"):
        with pytest.raises(SimulationError):
            tracker.echoed_rows(bad, "tracker_zero", 2, 2)


def test_seed_rows_take_the_side_of_the_crossing(tmp_path):
    vmid = 0.3254

    def write(name, vctrl, offset):
        current = -0.5e-6 * (vctrl - vmid - offset)
        (tmp_path / name).write_text("".join(f"{v:.6e} {v:.6e} {v:.6e} {vmid:.6e} {v:.6e} {i:.6e} {v:.6e} "
                                             f"{1e-3 * (v - vmid):.6e}\n" for v, i in zip(vctrl, current)))

    up, down = vmid + np.linspace(0, 0.08, 9), vmid - np.linspace(0, 0.08, 9)
    write("seed_up.txt", up, 0.012)
    rows = tracker.seed_rows(tmp_path, "seed")
    assert tracker.seed_offset(rows, 1)[0] == pytest.approx(0.012)
    write("seed_down.txt", down, 0.012)
    with pytest.raises(SimulationError, match="downward sweep ran"):
        tracker.seed_rows(tmp_path, "seed")

    print("an offset of -23 mV is found on the downward sweep, on a rising vctrl")
    write("seed_up.txt", up, -0.023)
    write("seed_down.txt", down, -0.023)
    rows = tracker.seed_rows(tmp_path, "seed")
    assert np.all(np.diff(rows["vctrl"]) > 0)
    offset, net = tracker.seed_offset(rows, 2)
    assert offset == pytest.approx(-0.023) and net == pytest.approx(-23e-6)
    (tmp_path / "seed_down.txt").unlink()
    with pytest.raises(SimulationError, match="cannot read"):
        tracker.seed_rows(tmp_path, "seed")


def test_falling_span_stops_at_a_flat_end():
    grid = np.linspace(0, 0.7, 29)
    correction = np.maximum(-8e-3 * (grid - 0.35), -0.5e-3)
    correction[-3:] = [-0.5e-3, -0.50001e-3, -0.5e-3]
    span, values = tm.falling_span(grid, correction, 0.35)
    print(f"falls from {span[0]:.3f} to {span[-1]:.3f} V")
    assert span[0] == 0 and span[-1] == pytest.approx(0.425)
    assert np.all(np.diff(values) < 0)
    with pytest.raises(TrackingMeasureError, match="does not fall"):
        tm.falling_span(grid, correction, 0.6)
    with pytest.raises(TrackingMeasureError, match="outside"):
        tm.falling_span(grid, correction, 0.8)
