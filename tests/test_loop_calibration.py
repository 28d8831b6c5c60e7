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
