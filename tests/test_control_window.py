import json
from pathlib import Path

import numpy as np
import pytest

from bench.common.spice_run import SimulationError
from bench.oscillator import control_window
from bench.oscillator.measure_window import tuning_voltage, window_margin_pct

CASES = Path(__file__).resolve().parent / "cases" / "corners"
DIVIDES = (12, 14, 16, 18)


class SupplyRing:
    """Answers oscillator points from a tuning table that scales with the supply."""

    def __init__(self, parameters, per_supply=0.2):
        self.taps = np.asarray(parameters["taps_v"])
        self.table = np.asarray(parameters["oscillator_hz"])
        self.per_supply = per_supply
        self.cpu_s = 0.0
        self.statistics = []
        self.asked = []

    def scale(self, supply):
        return 1 + self.per_supply * (supply - 1)

    def frequency(self, band, vctrl, supply=1.0):
        fit = np.polyfit(self.taps, self.table[band], 2)
        return float(np.polyval(fit, vctrl)) * self.scale(supply)

    def measure(self, points, temperature=None, expected_hz=None):
        assert expected_hz is not None and len(expected_hz) == len(points)
        self.expected = list(expected_hz)
        self.asked += [(*point, temperature) for point in points]
        self.statistics += [{} for _ in points]
        return [self.frequency(*point) for point in points]


class Corner:
    def __init__(self, name, vdd, temperature, directory):
        self.name, self.vdd, self.temperature, self.directory = name, vdd, temperature, directory


def lock_points(ring):
    points = {}
    for divide in DIVIDES:
        target = divide * 250e6
        band = int(np.argmin(np.abs(ring.table[:, 1] - target)))
        points[divide] = {"band": band, "vctrl": tuning_voltage(ring.taps, ring.table[band], target)}
    return points


def test_conditions_are_the_supply_ends():
    assert control_window.window_conditions(0.7) == [(0.665, 0.665 / 0.7), (0.735, 0.735 / 0.7)]
    assert control_window.window_conditions(0.665) == [(0.665, None), (0.735, 0.735 / 0.665)]
    assert control_window.window_conditions(0.735) == [(0.665, 0.665 / 0.735), (0.735, None)]


def test_window_margin_of_a_drifting_ring(tmp_path, capsys):
    print("window part on a ring with a known supply slope at tt")
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = SupplyRing(parameters)
    points = lock_points(ring)
    margin = control_window.window_part(Corner("tt", 0.7, 25.0, tmp_path), parameters, points, ring)

    # the worst condition solved on the scaled table
    expected = {}
    for divide, point in points.items():
        target = divide * 250e6
        for supply in (0.665, 0.735):
            row = ring.table[point["band"]] * ring.scale(supply / 0.7)
            expected[divide, supply] = window_margin_pct(tuning_voltage(ring.taps, row, target), supply)
    assert margin == pytest.approx(min(expected.values()), abs=0.05)
    assert len(ring.asked) == 2 * len(expected)
    assert all(point[-1] is None for point in ring.asked)
    assert "window_margin_pct = " in capsys.readouterr().out


def test_window_margin_at_a_supply_end_takes_the_calibration_s_own(tmp_path, capsys):
    print("window part at 0.665 V, where the low supply end is the calibration's own condition")
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = SupplyRing(parameters)
    points = lock_points(ring)
    margin = control_window.window_part(Corner("ss_hot", 0.665, 125.0, tmp_path), parameters, points, ring)
    expected = {}
    for divide, point in points.items():
        expected[divide, 0.665] = window_margin_pct(point["vctrl"], 0.665)
        row = ring.table[point["band"]] * ring.scale(0.735 / 0.665)
        expected[divide, 0.735] = window_margin_pct(tuning_voltage(ring.taps, row, divide * 250e6), 0.735)
    assert margin == pytest.approx(min(expected.values()), abs=0.05)
    assert {point[2] for point in ring.asked} == {0.735 / 0.665}
    assert "0.665 V, 125 C: the calibration's own condition" in capsys.readouterr().out


def test_window_margin_fails_when_the_ring_stops_tuning(tmp_path):
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = SupplyRing(parameters)
    points = lock_points(ring)
    ring.measure = lambda points, temperature=None, expected_hz=None: [4e9 for _ in points]
    with pytest.raises(SimulationError):
        control_window.window_part(Corner("tt", 0.7, 25.0, tmp_path), parameters, points, ring)


def test_window_runs_on_the_oscillator_it_is_given(tmp_path, capsys, monkeypatch):
    print("window main on a given ring, which must not build an oscillator of its own")
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = SupplyRing(parameters)
    ring.cpu_s = 100.0
    points = lock_points(ring)

    def no_oscillator(corner):
        raise AssertionError("the window built an oscillator of its own")

    monkeypatch.setattr(control_window, "Oscillator", no_oscillator)
    control_window.main(Corner("tt", 0.7, 25.0, tmp_path), parameters, points, ring)
    assert len(ring.asked) == 2 * len(points) * 2
    assert "window_cpu_s = 0.0" in capsys.readouterr().out


def test_window_gives_each_point_the_frequency_of_its_band_fit(tmp_path):
    print("window part asks every point with its band's fitted frequency at its control voltage")
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = SupplyRing(parameters, per_supply=0.0)
    points = lock_points(ring)
    control_window.window_part(Corner("tt", 0.7, 25.0, tmp_path), parameters, points, ring)
    band, vctrl = ring.asked[-1][:2]
    assert ring.expected[-1] == pytest.approx(ring.frequency(band, vctrl), rel=1e-9)
