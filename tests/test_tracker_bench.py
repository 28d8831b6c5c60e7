import math
from types import SimpleNamespace

import numpy as np
import pytest

from bench.common import tracker
from bench.common.measure import WaveformError
from bench.common.spice_run import SimulationError
from bench.oscillator import oscillator
from bench.oscillator.oscillator import normal_point, point_order, tracker_settling

ZERO = 0.3374
TAU = 20e-9
EVENT = 12e-9


def approach(start, duration=300e-9, step=0.1e-9):
    """vdrift settling exponentially from start to ZERO after EVENT, held at start before it."""
    time = np.arange(0, duration, step)
    value = np.where(time < EVENT, start, ZERO + (start - ZERO) * np.exp(-(time - EVENT) / TAU))
    return time, value


@pytest.mark.parametrize("start", [0.2, 0.45])
def test_settling_of_a_known_exponential_from_either_side(start):
    time, value = approach(start)
    expected = TAU * math.log(abs(start - ZERO) / 1e-3)
    found = tracker_settling(time, value, ZERO, EVENT)
    print(f"from {start} V: {found * 1e9:.3f} ns, {expected * 1e9:.3f} ns expected")
    assert found == pytest.approx(expected, abs=0.2e-9)


def test_settling_scales_with_the_time_constant():
    time, value = approach(0.2)
    slow = ZERO + (0.2 - ZERO) * np.exp(-(time - EVENT).clip(0) / (2 * TAU))
    assert tracker_settling(time, slow, ZERO, EVENT) == pytest.approx(2 * tracker_settling(time, value, ZERO, EVENT),
                                                                      rel=0.02)


def test_settling_that_the_run_does_not_hold_fails():
    time, value = approach(0.2, duration=EVENT + 110e-9)
    print(f"run ends {(time[-1] - EVENT) * 1e9:.0f} ns after the event")
    with pytest.raises(WaveformError, match="does not stay"):
        tracker_settling(time, value, ZERO, EVENT)


def test_settling_without_a_move_or_on_a_garbled_wave_fails():
    time = np.linspace(0, 300e-9, 3001)
    with pytest.raises(WaveformError, match="gives no settling time"):
        tracker_settling(time, np.full(time.size, ZERO), ZERO, EVENT)
    _, value = approach(0.2)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(WaveformError):
        tracker_settling(time, value[:time.size], ZERO, EVENT)
    with pytest.raises(WaveformError):
        tracker_settling(time[:10], value[:20], ZERO, EVENT)


def test_points_take_two_to_four_fields_with_the_zero_point_first():
    assert normal_point((3, 0.3)) == (3, 0.3, 1.0, None)
    assert normal_point((3, 0.3, 1.01)) == (3, 0.3, 1.01, None)
    assert normal_point((3, 0.3, 1.0, 0.31)) == (3, 0.3, 1.0, 0.31)
    points = [(3, 0.3, 1.0, 0.31), (3, 0.3, 1.0, None), (2, 0.3, 1.0, 0.4)]
    assert sorted(points, key=point_order) == [(2, 0.3, 1.0, 0.4), (3, 0.3, 1.0, None), (3, 0.3, 1.0, 0.31)]
    for garbled in ((3,), (3, 0.3, 1.0, 0.3, 1.0), (3, float("nan")), (3, 0.3, 0.0), (3, 0.3, 1.0, float("inf"))):
        with pytest.raises(SimulationError):
            normal_point(garbled)


def test_zero_points_are_read_from_the_log_and_checked():
    log = "tracker_zero tracker_zero_0 0.337442\nother line\ntracker_zero tracker_startup 0.3374\n"
    assert tracker.zeros(log) == {"tracker_zero_0": 0.337442, "tracker_startup": 0.3374}
    assert tracker.checked_zero(log, "run", "tracker_startup") == 0.3374
    with pytest.raises(SimulationError, match="was not taken"):
        tracker.checked_zero(log, "run")
    with pytest.raises(SimulationError, match="reads"):
        tracker.zeros("tracker_zero tracker_zero nan\n")


def test_zero_lines_hold_then_release_before_the_level():
    lines = tracker.released_lines("option trtol=3")
    print("\n".join(lines))
    order = [lines.index(line) for line in ("alterparam drift_hold_level=1", "alterparam drift_forced=0", "op",
                                            "alterparam drift_hold_level=0", "alterparam drift_forced=1",
                                            "alterparam drift_level=$&forced_drift")]
    assert order == sorted(order)
    assert "let forced_drift = $tracker_zero + 0.000000" in lines


# oscillator points on a stand-in for ngspice

def fake_oscillator(tmp_path, monkeypatch, zeros=(0.3374,)):
    """An Oscillator whose runs give a ring of 4 GHz and echo the given zero points."""
    monkeypatch.setattr(oscillator, "merge_cells", lambda netlist, directory: (netlist, 0))
    controls = []

    def run_deck(corner, name, deck, control, body="", params=None, skip_failed_points=False, netlist=None):
        controls.append(control)
        log = [f"tracker_zero tracker_zero_{number} {value}" for number, value in enumerate(zeros)
               if f"set tracker_zero_{number} =" in control]
        log.append(oscillator.TRACKER_ZEROS_DONE)
        index = 0
        for line in control.splitlines():
            if line.startswith("wrdata "):
                time = np.arange(0, 3e-9, 1e-12)
                np.savetxt(tmp_path / line.split()[1], np.column_stack([time, np.sin(2 * np.pi * 4e9 * time)]))
            elif line.startswith("echo oscillator_point"):
                log += ["Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
                        f"oscillator_point {index} 6 3.5E-12 3.75E-10"]
                index += 1
        return "\n".join(log) + "\n", 1.0

    monkeypatch.setattr(oscillator, "run_deck", run_deck)
    corner = SimpleNamespace(directory=tmp_path, netlist=tmp_path / "cells.spice", vdd=0.7, temperature=25.0)
    return oscillator.Oscillator(corner), controls


def test_supply_steps_keep_vdd_less_vdrift_from_the_nominal_zero_point(tmp_path, monkeypatch):
    ring, controls = fake_oscillator(tmp_path, monkeypatch)
    frequencies = ring.measure([(7, 0.33), (7, 0.33, 1.01), (7, 0.33, 1.0, 0.30)], zero_supply=1.0)
    print(controls[0])
    assert frequencies == pytest.approx([4e9] * 3, rel=1e-3)
    assert controls[0].count("\nop\n") == 1 and "alterparam supply_scale=1.0000" in controls[0]
    assert "let forced_drift = $tracker_zero_0 + 0.000000" in controls[0]
    assert "let forced_drift = $tracker_zero_0 + 0.007000" in controls[0]
    assert "alterparam drift_level=0.300000" in controls[0]
    assert ring.zero_points == {(1.0, None): 0.3374}


def test_each_supply_level_takes_its_own_zero_point(tmp_path, monkeypatch):
    ring, controls = fake_oscillator(tmp_path, monkeypatch, zeros=(0.3187, 0.3561))
    ring.measure([(7, 0.33, 0.95), (7, 0.33, 1.05)])
    print(controls[0])
    assert controls[0].count("\nop\n") == 2
    assert "let forced_drift = $tracker_zero_0 + 0.000000" in controls[0]
    assert "let forced_drift = $tracker_zero_1 + 0.000000" in controls[0]
    assert ring.zero_points == {(0.95, None): 0.3187, (1.05, None): 0.3561}


def test_a_run_without_its_zero_points_fails(tmp_path, monkeypatch):
    ring, _ = fake_oscillator(tmp_path, monkeypatch, zeros=())
    with pytest.raises(SimulationError, match="0 of 1 tracker zero points"):
        ring.measure([(7, 0.33)])
