import json
from pathlib import Path

import numpy as np
import pytest

import loop
import run_model
from spice_run import SimulationError

CASES = Path(__file__).resolve().parent / "cases" / "corners"


class TableOscillator:
    """Answers oscillator points from a known table, and counts what it was asked."""

    def __init__(self, parameters):
        self.taps = list(parameters["taps_v"])
        self.table = np.asarray(parameters["oscillator_hz"])
        self.asked = []

    def measure(self, points):
        self.asked += list(points)
        return [self.table[band, self.taps.index(vctrl)] for band, vctrl in points]


class Folder:
    def __init__(self, directory):
        self.directory = directory


@pytest.fixture(scope="module")
def binary():
    try:
        return run_model.prebuilt()
    except run_model.ModelError:
        return run_model.build(Path(__file__).resolve().parent.parent / "build" / "model")


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_lazy_calibration_matches_the_whole_table(corner, binary, tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "prebuilt", lambda: binary)
    parameters = json.loads((CASES / f"{corner}.json").read_text())
    whole = run_model.cold_start(parameters, 16, tmp_path / "whole", binary)
    oscillator = TableOscillator(parameters)
    base = {key: value for key, value in parameters.items() if key != "oscillator_hz"}
    result, _, points = loop.calibrate(Folder(tmp_path), oscillator, base)
    assert (result["band"], result["trim"]) == (whole["band"], whole["trim"])
    assert points == len(set(oscillator.asked)) < 48


def test_filled_table_keeps_measured_points_and_interpolates_the_rest():
    truth = np.array([[2e9 * (6 + band) ** 0.7 * (1 + 0.2 * tap) for tap in range(3)] for band in range(16)])
    measured = {(band, tap): truth[band, tap] for band in (0, 15) for tap in range(3)}
    measured[(8, 1)] = truth[8, 1] * 1.01
    table = loop.filled_table(measured)
    assert table[8, 1] == truth[8, 1] * 1.01
    assert table[0, 2] == truth[0, 2]
    assert table[5, 0] == pytest.approx(truth[5, 0], rel=1e-2)
    assert table[5, 0] < table[5, 1] < table[5, 2]


def test_filled_table_needs_two_whole_bands():
    with pytest.raises(SimulationError):
        loop.filled_table({(0, 0): 1e9, (0, 1): 1.1e9, (0, 2): 1.2e9, (15, 0): 5e9, (8, 1): 3e9})


def decaying(cycles=250, amplitude=400e-12, decay=25.0, final=-8e-12):
    index = np.arange(cycles)
    return final + amplitude * np.exp(-index / decay) * np.cos(index / 15.0)


def test_settling_cycles_follow_the_model_with_the_lock_window_after():
    errors = decaying()
    cycles, settled = loop.settling_cycles(errors)
    tail = np.abs(errors[settled:] - np.mean(errors[-10:]))
    assert tail.max() <= 10e-12 < abs(errors[settled - 1] - np.mean(errors[-10:]))
    assert cycles == round(1.2 * settled) + 50


def test_settling_cycles_tell_a_slow_model_from_a_fast_one():
    fast, _ = loop.settling_cycles(decaying(decay=10.0))
    slow, _ = loop.settling_cycles(decaying(decay=40.0))
    assert fast == 110 and 110 < slow <= 250


def test_settling_cycles_need_the_whole_model_run():
    with pytest.raises(SimulationError):
        loop.settling_cycles(decaying(cycles=200))
    broken = decaying()
    broken[40] = np.nan
    with pytest.raises(SimulationError):
        loop.settling_cycles(broken)
