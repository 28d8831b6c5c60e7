from types import SimpleNamespace

import numpy as np
import pytest

from bench.blocks.blocks import band_overlap, worst_magnitude
from bench.common.measure import WaveformError
from bench.common.spice_run import Corner, SimulationError
from bench.oscillator import oscillator
from bench.oscillator.oscillator import (FIRST_PERIOD, armed_edges, band_lines, check_temperature, counted_period,
                                         error_line, failed_operating_points, held_lines, period_estimate,
                                         settling_time)


def sine(frequency_hz, duration, phase=0.0, points_per_period=60):
    time = np.linspace(0, duration, int(duration * frequency_hz * points_per_period) + 1)
    return time, 0.3 * np.sin(2 * np.pi * frequency_hz * time + phase)


def square(period, duration, duty, delay, points_per_period=400):
    """clkp - clkn of a clock that rises at delay + k period and falls duty later."""
    time = np.linspace(0, duration, int(duration / period * points_per_period) + 1)
    phase = np.mod(time - delay, period) / period
    return time, np.where(phase < duty, 0.3, -0.3)


def edges_of(periods, start=1e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


# counted period

def test_period_of_known_sine():
    print("4 GHz sine")
    time, value = sine(4e9, 3e-9)
    period, first, last = counted_period(time, value)
    assert period == pytest.approx(250e-12, rel=1e-4)
    assert first == pytest.approx(3 * 250e-12, abs=0.1e-12)
    assert last - first == pytest.approx(3 * 250e-12, rel=1e-4)


def test_period_tells_half_from_whole():
    print("2 GHz sine")
    time, value = sine(2e9, 6e-9)
    assert counted_period(time, value)[0] == pytest.approx(500e-12, rel=1e-4)


def test_period_counts_rising_crossings_not_falling():
    print("square of 30 % duty")
    time, value = square(300e-12, 3e-9, duty=0.3, delay=40e-12)
    period, first, _ = counted_period(time, value)
    assert period == pytest.approx(300e-12, rel=1e-3)
    assert first == pytest.approx(40e-12 + 2 * 300e-12, abs=1e-12)


def test_period_skips_the_settling_crossings():
    print("two slow periods, then 250 ps")
    edges = edges_of([400e-12, 320e-12] + [250e-12] * 5, start=100e-12)
    time = np.linspace(0, edges[-1] + 100e-12, 20001)
    value = np.full(time.size, -0.3)
    for edge in edges:
        value[(time >= edge) & (time < edge + 100e-12)] = 0.3
    assert counted_period(time, value)[0] == pytest.approx(250e-12, rel=1e-3)


def test_too_few_crossings_fail():
    print("five crossings where six are needed")
    time, value = sine(4e9, 1.2e-9, phase=-np.pi / 2)
    with pytest.raises(WaveformError, match="6 needed"):
        counted_period(time, value)


@pytest.mark.parametrize("garble", ["nan", "backwards", "short", "flat"])
def test_garbled_waveform_fails(garble):
    print(f"garbled waveform: {garble}")
    time, value = sine(4e9, 3e-9)
    if garble == "nan":
        value[100] = np.nan
    elif garble == "backwards":
        time[50], time[51] = time[51], time[50]
    elif garble == "short":
        value = value[:-1]
    else:
        value = np.zeros_like(value)
    with pytest.raises(WaveformError):
        counted_period(time, value)


# settling time

@pytest.mark.parametrize("approach", [[300e-12, 262e-12, 255e-12, 252e-12], [200e-12, 240e-12, 245e-12, 248e-12]])
def test_settling_time_from_either_side(approach):
    print(f"settling through {[round(value * 1e12) for value in approach]} ps to 250 ps")
    event = 1e-9
    edges = edges_of(approach + [250e-12] * 25, start=event + 5e-12)
    settle, mean = settling_time(edges, event, 250e-12)
    assert mean == pytest.approx(250e-12, rel=1e-3)
    assert settle == pytest.approx(edges[3] - event, abs=1e-15)


def test_settling_ignores_periods_before_the_event():
    print("band step from 245 ps to 234 ps")
    before = edges_of([245e-12] * 30, start=0.5e-9)
    event = before[-1] + 100e-12
    after = before[-1] + np.cumsum([240e-12, 236e-12] + [234e-12] * 24)
    settle, mean = settling_time(np.concatenate([before, after]), event, 234e-12)
    assert mean == pytest.approx(234e-12, rel=1e-3)
    assert settle == pytest.approx(after[0] - event, abs=1e-15)


def test_steady_ring_at_the_wrong_frequency_has_not_settled():
    print("ring steady at 1.3 ns, half-started, where 250 ps is expected")
    edges = edges_of([1.3e-9] * 30)
    with pytest.raises(WaveformError, match="expected"):
        settling_time(edges, 0.0, 250e-12)


def test_slow_start_before_the_ring_counts_as_unsettled():
    print("ring steady at 1.3 ns for 25 periods, then at 250 ps")
    slow = [1.3e-9] * 25
    edges = edges_of(slow + [250e-12] * 25, start=5e-12)
    settle, mean = settling_time(edges, 0.0, 250e-12)
    assert mean == pytest.approx(250e-12, rel=1e-3)
    assert settle == pytest.approx(edges[25], abs=1e-15)


def test_drifting_ring_has_not_settled():
    print("periods still drifting by 3 % over the window")
    edges = edges_of(np.linspace(258e-12, 250e-12, 30))
    with pytest.raises(WaveformError, match="spread"):
        settling_time(edges, 0.0, 250e-12)


def test_window_must_follow_the_event():
    print("only 19 periods after the event")
    edges = edges_of([250e-12] * 40)
    with pytest.raises(WaveformError, match="needed"):
        settling_time(edges, edges[-20] - 1e-12, 250e-12)


@pytest.mark.parametrize("garble", ["nan", "repeated", "empty"])
def test_garbled_crossings_fail(garble):
    print(f"garbled crossings: {garble}")
    edges = edges_of([250e-12] * 30)
    if garble == "nan":
        edges[10] = np.nan
    elif garble == "repeated":
        edges[10] = edges[9]
    else:
        edges = np.array([])
    with pytest.raises(WaveformError):
        settling_time(edges, 0.0, 250e-12)


# period estimate

def test_tap_scales_as_the_band_below():
    print("band 1 middle tap from band 1 low and band 0 low and middle")
    points = [(0, 0.2, 1.0), (0, 0.3, 1.0), (1, 0.2, 1.0), (1, 0.3, 1.0)]
    assert period_estimate(points, 3) == "$period_2 * $period_1 / $period_0"


def test_first_tap_extends_the_two_bands_below():
    print("band 2 low tap from bands 1 and 0 at the low tap")
    points = [(band, vctrl, 1.0) for band in range(3) for vctrl in (0.2, 0.3)]
    assert period_estimate(points, 4) == "$period_2 * $period_2 / $period_0"


def test_estimate_skips_other_supplies():
    print("pushed points are not used for a nominal point")
    points = [(0, 0.2, 1.0), (0, 0.2, 1.01), (0, 0.3, 1.0), (0, 0.3, 1.01), (1, 0.2, 1.0), (1, 0.2, 1.01),
              (1, 0.3, 1.0)]
    assert period_estimate(points, 6) == "$period_4 * $period_2 / $period_0"


@pytest.mark.parametrize("index", [0, 1, 2])
def test_no_estimate_without_a_band_below(index):
    print(f"point {index} of band 0 and one band 1 point")
    points = [(0, 0.2, 1.0), (0, 0.3, 1.0), (1, 0.2, 1.0)]
    assert period_estimate(points, index) is None


# start-up crossings

def test_wiggle_before_the_ring_starts_is_not_counted():
    print("4 mV wiggle at 0.8 GHz for 10 ns, then a 0.3 V ring at 4 GHz")
    time = np.linspace(0, 20e-9, 200001)
    wiggle = 0.004 * np.sin(2 * np.pi * 0.8e9 * time)
    ring = 0.3 * np.sin(2 * np.pi * 4e9 * (time - 10e-9))
    value = np.where(time < 10e-9, wiggle, ring)
    edges = armed_edges(time, value, 0.1)
    assert edges[0] > 10e-9
    assert np.diff(edges) == pytest.approx(250e-12, rel=1e-3)
    assert edges.size == 39


def test_armed_edges_of_a_full_swing_match_the_plain_ones():
    print("0.3 V sine at 4 GHz")
    time, value = sine(4e9, 3e-9, phase=np.pi)
    from bench.common.measure import rising_edges
    assert armed_edges(time, value, 0.1) == pytest.approx(rising_edges(time, value, 0.0))


# ngspice log

def test_breakpoint_pauses_are_not_failures():
    print("log with two pauses")
    log = "\n".join(["Reference value :  1.3e-09 1 : condition met: stop  when time = 1.5e-09",
                     "doAnalyses: Too many iterations without convergence", "", "tran simulation interrupted",
                     "x 2 : condition met: stop  when time = 3e-09", "doAnalyses: pause requested", "",
                     "simulation interrupted", "run_complete"])
    assert error_line(log) is None


@pytest.mark.parametrize("failure", ["doAnalyses: Timestep too small; time = 1.2e-09",
                                     "Error: measure t when(WHEN) : out of interval"])
def test_real_failures_are_caught(failure):
    print(f"log with: {failure}")
    log = "\n".join(["x 1 : condition met: stop  when time = 1.5e-09", "resume", failure, "",
                     "tran simulation(s) aborted", "run_complete"])
    assert error_line(log) == failure


# band bits

def test_band_bits_go_least_significant_first():
    print("band 7 as parameters, band 8 as source levels")
    assert band_lines(7) == [f"alterparam band_bit{bit}={level}" for bit, level in enumerate([1, 1, 1, 0])]
    sources = [f"vband{bit}_src" for bit in range(4)] + ["vctl"]
    levels = [0.0, 0.0, 0.0, 0.7, 0.325]
    assert held_lines(8, 0.325, 0.7) == [f"alter @{source}[pwl] = [ 0 {level:.6f} 1 {level:.6f} ]"
                                         for source, level in zip(sources, levels)]


def test_held_sources_ramp_from_zero_with_the_supply():
    print("band 7 at 0.3 V on a 10 ns ramp to 0.7 V")
    levels = [0.7, 0.7, 0.7, 0.0, 0.3]
    sources = [f"vband{bit}_src" for bit in range(4)] + ["vctl"]
    assert held_lines(7, 0.3, 0.7, 10e-9) == [f"alter @{source}[pwl] = [ 0 0 1.000000e-08 {level:.6f} ]"
                                              for source, level in zip(sources, levels)]


# band overlap and worst pushing

def test_band_overlap_of_known_table():
    print("three bands")
    curves = [[2.0e9, 2.5e9, 3.0e9], [2.8e9, 3.3e9, 3.8e9], [3.7e9, 4.3e9, 4.9e9]]
    assert band_overlap(curves) == pytest.approx([20.0, 10.0])


def test_bands_that_do_not_tune_fail():
    print("a band that tunes downwards")
    with pytest.raises(Exception, match="tune"):
        band_overlap([[2.0e9, 2.5e9, 3.0e9], [3.8e9, 3.3e9, 2.8e9]])


@pytest.mark.parametrize("table, expected", [([[0.1, -0.3], [0.2, 0.0]], (0.3, (0, 1))),
                                             ([[0.1, 0.3], [-0.2, 0.0]], (0.3, (0, 1))),
                                             ([[0.1, 0.2], [-0.3, 0.0]], (0.3, (1, 0)))])
def test_worst_pushing_is_the_largest_magnitude_in_either_order(table, expected):
    print(f"pushing table {table}")
    value, where = worst_magnitude(table)
    assert value == pytest.approx(expected[0])
    assert where == expected[1]


def test_failed_operating_point_is_found_by_point():
    print("log of three points, the second without an operating point")
    log = "\n".join(["Note: Starting source stepping", "oscillator_point 0 6 4E-12 1E-09",
                     "Warning: source stepping failed", "Error: Transient op failed, timestep too small",
                     "Error: The operating point could not be simulated successfully.",
                     "Error: RHS \"length(diff)\" invalid", "oscillator_point 1 0 4E-12 1E-09",
                     "oscillator_point 2 6 4E-12 1E-09", "run_complete"])
    assert failed_operating_points(log) == [1]
    assert failed_operating_points(log.replace("could not", "could")) == []


def temperature_log(*temperatures):
    return "\n".join(line for index, temperature in enumerate(temperatures) for line in
                     ([f"Doing analysis at TEMP = {temperature:.6f} and TNOM = 27.000000"] if temperature is not None else [])
                     + [f"oscillator_point {index} 6 3.5E-12 1E-09"])


def test_points_must_run_at_the_wanted_temperature():
    print("two points at 0 C, then one of them at 25 C, then one with no analysis line")
    check_temperature(temperature_log(0.0, 0.0), 0.0)
    with pytest.raises(SimulationError, match="point 1 ran at 25"):
        check_temperature(temperature_log(0.0, 25.0), 0.0)
    with pytest.raises(SimulationError, match="point 0 ran at 0"):
        check_temperature(temperature_log(0.0, 25.0), 25.0)
    with pytest.raises(SimulationError, match="no analysis temperature"):
        check_temperature(temperature_log(0.0, None), 0.0)
    check_temperature(temperature_log(0.0, None), 0.0, skipped=[1])


@pytest.mark.parametrize("lines, expected", [(".temp -40", -40.0), (".TEMP 125\n", 125.0), (".temp 25", 25.0),
                                             ("", None), (".temp 25\n.temp 0", None), (".temp hot", None)])
def test_corner_temperature_comes_from_the_header(tmp_path, lines, expected):
    print(f"header with {lines!r}")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(f".include models.pm\n{lines}\n.param vdd=0.7\n")
    netlist.write_text("* cells\n")
    corner = Corner({"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                     "SIGNOFF_VDD": "0.7", "SIGNOFF_CORNER": "tt"})
    if expected is None:
        with pytest.raises(SimulationError):
            corner.temperature
    else:
        assert corner.temperature == expected


# first point's size on a stand-in for ngspice

def ring_runs(tmp_path, monkeypatch, frequency=4e9, failures=()):
    """An Oscillator whose runs count a ring at frequency, and the control blocks that it ran. The runs whose
    numbers are in failures lose their points' operating points."""
    monkeypatch.setattr(oscillator, "merge_cells", lambda netlist, directory: (netlist, 0))
    controls = []

    def run_deck(corner, name, deck, control, body="", params=None, skip_failed_points=False, netlist=None):
        controls.append(control)
        failed = len(controls) in failures
        if failed and not skip_failed_points:
            raise SimulationError(f"{name}: {oscillator.OPERATING_POINT_FAILURE}")
        log = ["tracker_zero tracker_zero_0 0.3374", oscillator.TRACKER_ZEROS_DONE]
        index = 0
        for line in control.splitlines():
            if line.startswith("wrdata ") and not failed:
                time = np.arange(0, 3e-9, 1e-12)
                np.savetxt(tmp_path / line.split()[1], np.column_stack([time, np.sin(2 * np.pi * frequency * time)]))
            elif line.startswith("echo oscillator_point"):
                log.append(f"Error: {oscillator.OPERATING_POINT_FAILURE}." if failed
                           else "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000")
                log.append(f"oscillator_point {index} 6 3.5E-12 3.75E-10")
                index += 1
        return "\n".join(log) + "\n", 1.0

    monkeypatch.setattr(oscillator, "run_deck", run_deck)
    corner = SimpleNamespace(directory=tmp_path, netlist=tmp_path / "cells.spice", vdd=0.7, temperature=25.0)
    return oscillator.Oscillator(corner), controls


def test_first_point_is_sized_from_its_expected_frequency(tmp_path, monkeypatch):
    print("the run's first point in band order takes its own expected period")
    ring, controls = ring_runs(tmp_path, monkeypatch)
    ring.checked = True
    ring.measure([(8, 0.33), (3, 0.30)], expected_hz=[4.5e9, 2.5e9])
    print(controls[0].splitlines()[0])
    assert controls[0].splitlines()[0] == f"set previous_period = {1 / 2.5e9:.4e}"


def test_first_point_without_expected_frequency_takes_the_default(tmp_path, monkeypatch):
    ring, controls = ring_runs(tmp_path, monkeypatch)
    ring.checked = True
    ring.measure([(3, 0.30)])
    assert controls[0].splitlines()[0] == f"set previous_period = {FIRST_PERIOD:.4e}"


def test_check_on_the_cells_as_drawn_is_sized_from_the_merged_point(tmp_path, monkeypatch):
    print("the check on the cells as drawn starts from the merged point's own period")
    ring, controls = ring_runs(tmp_path, monkeypatch)
    frequencies = ring.measure([(3, 0.30)])
    assert len(controls) == 2 and ring.checked
    assert controls[1].splitlines()[0] == f"set previous_period = {1 / frequencies[0]:.4e}"
    assert frequencies[0] == pytest.approx(4e9, rel=1e-3)


@pytest.mark.parametrize("expected", [[4e9], [4e9, float("nan")], [4e9, -1.0], [[4e9, 3e9]]])
def test_garbled_expected_frequencies_fail(tmp_path, monkeypatch, expected):
    ring, controls = ring_runs(tmp_path, monkeypatch)
    with pytest.raises(SimulationError):
        ring.measure([(8, 0.33), (3, 0.30)], expected_hz=expected)
    assert controls == []


def test_check_on_the_cells_as_drawn_reruns_a_failed_operating_point_at_its_own_step(tmp_path, monkeypatch):
    print("a missed operating point on the cells as drawn is rerun once with gmin stepping at the same step")
    ring, controls = ring_runs(tmp_path, monkeypatch, failures={2})
    frequencies = ring.measure([(0, 0.19)])
    assert len(controls) == 3 and ring.checked
    assert oscillator.RETRY_OPTIONS in controls[2].splitlines()
    assert "let step = 3.5000e-12" in controls[2].splitlines()
    assert frequencies[0] == pytest.approx(4e9, rel=1e-3)


def test_check_on_the_cells_as_drawn_fails_when_the_rerun_fails_too(tmp_path, monkeypatch):
    ring, controls = ring_runs(tmp_path, monkeypatch, failures={2, 3})
    with pytest.raises(SimulationError, match=oscillator.OPERATING_POINT_FAILURE):
        ring.measure([(0, 0.19)])
    assert len(controls) == 3
