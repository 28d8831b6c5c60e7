import json
from pathlib import Path

import numpy as np
import pytest

from bench.common.spice_run import SimulationError
from bench.oscillator import control_window
from bench.oscillator.measure_window import tuning_voltage, window_margin_pct
from model import run_model

CASES = Path(__file__).resolve().parent / "cases" / "corners"
DIVIDES = (12, 14, 16, 18)


class DriftingRing:
    """Answers oscillator points from a tuning table that scales with supply and temperature."""

    def __init__(self, parameters, temperature, per_degree=1.5e-3, per_supply=0.2):
        self.taps = np.asarray(parameters["taps_v"])
        self.table = np.asarray(parameters["oscillator_hz"])
        self.temperature = temperature
        self.per_degree = per_degree
        self.per_supply = per_supply
        self.cpu_s = 0.0
        self.statistics = []
        self.asked = []

    def scale(self, supply, temperature):
        return (1 + self.per_supply * (supply - 1)) * (1 + self.per_degree * (temperature - self.temperature))

    def frequency(self, band, vctrl, supply=1.0, temperature=None):
        temperature = self.temperature if temperature is None else temperature
        fit = np.polyfit(self.taps, self.table[band], 2)
        return float(np.polyval(fit, vctrl)) * self.scale(supply, temperature)

    def measure(self, points, temperature=None):
        self.asked += [(*point, temperature) for point in points]
        self.statistics += [{} for _ in points]
        return [self.frequency(*point, temperature=temperature) for point in points]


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


@pytest.fixture(scope="module")
def binary(model_binary):
    return model_binary


def test_conditions_stay_inside_the_range():
    assert control_window.drift_conditions(0.7, 25.0) == [
        (0.665, 0.665 / 0.7, 25.0), (0.735, 0.735 / 0.7, 25.0), (0.7, 1.0, 0.0), (0.7, 1.0, 50.0)]
    assert control_window.drift_conditions(0.665, 125.0) == [(0.665, None, 125.0), (0.735, 0.735 / 0.665, 125.0),
                                                             (0.665, 1.0, 100.0)]
    assert control_window.drift_conditions(0.735, -40.0) == [(0.665, 0.665 / 0.735, -40.0), (0.735, None, -40.0),
                                                             (0.735, 1.0, -15.0)]


def test_window_margin_of_a_drifting_ring(tmp_path, capsys):
    print("window part on a ring with known supply and temperature slopes at tt")
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = DriftingRing(parameters, 25.0)
    points = lock_points(ring)
    margin = control_window.window_part(Corner("tt", 0.7, 25.0, tmp_path), parameters, points, ring)

    # the worst condition solved on the scaled table
    expected = {}
    for divide, point in points.items():
        target = divide * 250e6
        for supply, temperature in ((0.665, 25.0), (0.735, 25.0), (0.7, 0.0), (0.7, 50.0)):
            row = ring.table[point["band"]] * ring.scale(supply / 0.7, temperature)
            expected[divide, supply, temperature] = window_margin_pct(tuning_voltage(ring.taps, row, target), supply)
    assert margin == pytest.approx(min(expected.values()), abs=0.05)
    assert len(ring.asked) == 2 * len(expected)
    assert "window_margin_pct = " in capsys.readouterr().out


def test_window_margin_fails_when_the_ring_stops_tuning(tmp_path):
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = DriftingRing(parameters, 25.0)
    points = lock_points(ring)
    ring.measure = lambda points, temperature=None: [4e9 for _ in points]
    with pytest.raises(SimulationError):
        control_window.window_part(Corner("tt", 0.7, 25.0, tmp_path), parameters, points, ring)


def test_drift_hold_of_a_warming_ring(binary, tmp_path, monkeypatch, capsys):
    print("drift part on a ring 0.15 % faster a degree, against the whole cold table")
    monkeypatch.setattr(run_model, "prebuilt", lambda: binary)
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = DriftingRing(parameters, 25.0)
    points = lock_points(ring)
    rise = control_window.drift_part(Corner("tt", 0.7, 25.0, tmp_path), parameters, points, ring)

    # the logic's bands on the whole cold table, then the first temperature that leaves the window
    cold = {**parameters, "oscillator_hz": (ring.table * ring.scale(1.0, -40.0)).tolist()}
    expected = []
    for divide in DIVIDES:
        band = run_model.cold_start(cold, divide, tmp_path / "whole", binary)["band"]
        for temperature in np.arange(-40.0, 125.01, 0.05):
            row = ring.table[band] * ring.scale(1.0, temperature)
            if window_margin_pct(tuning_voltage(ring.taps, row, divide * 250e6), 0.7) <= 0:
                expected.append(temperature + 40)
                break
        else:
            expected.append(165.0)
    assert rise == pytest.approx(min(expected), abs=1.0)
    assert f"drift_hold_c = {rise:.1f}" in capsys.readouterr().out
    assert len({point for point in ring.asked if point[-1] == -40.0}) < 48


def test_drift_hold_of_a_steady_ring_is_the_whole_range(binary, tmp_path, monkeypatch, capsys):
    print("drift part on a ring that does not move with temperature")
    monkeypatch.setattr(run_model, "prebuilt", lambda: binary)
    parameters = json.loads((CASES / "tt.json").read_text())
    ring = DriftingRing(parameters, 25.0, per_degree=0.0)
    assert control_window.drift_part(Corner("tt", 0.7, 25.0, tmp_path), parameters, lock_points(ring), ring) == 165.0
    assert "up to 125 C" in capsys.readouterr().out


def test_drift_runs_at_tt_only(tmp_path):
    parameters = json.loads((CASES / "ss_hot.json").read_text())
    ring = DriftingRing(parameters, 125.0)
    assert control_window.drift_part(Corner("ss_hot", 0.665, 125.0, tmp_path), parameters, {}, ring) is None
    assert ring.asked == []
