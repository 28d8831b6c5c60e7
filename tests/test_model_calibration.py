import json
from pathlib import Path

import numpy as np
import pytest

from bench.common.spice_run import SimulationError
from bench.loop import measure_loop
from bench.model import calibration, loop_parts
from model import loop_model, run_model

CASES = Path(__file__).resolve().parent / "cases" / "corners"
TAPS = [0.203, 0.3253, 0.4478]
DIVIDES = (12, 14, 16, 18)


def law_table(scale=5.5e8, slope=0.8, ratio=10.5, taps=TAPS):
    bands = np.arange(16)[:, None]
    return scale * (2 + bands + ratio * np.asarray(taps)[None, :]) ** slope


def seeds_of(table):
    return {point: float(table[point]) for point in calibration.SEED_POINTS}


class TableOscillator:
    """Answers oscillator points from a known table, and keeps every batch it was asked."""

    def __init__(self, parameters):
        self.taps = list(parameters["taps_v"])
        self.table = np.asarray(parameters["oscillator_hz"])
        self.batches = []

    def measure(self, points):
        self.batches.append(list(points))
        return [self.table[band, self.taps.index(vctrl)] for band, vctrl in points]


def test_fill_reproduces_a_table_on_the_law():
    print("fill from the seven seed points of a table that follows the chain's law exactly")
    truth = law_table()
    table = calibration.filled_table(seeds_of(truth), TAPS)
    assert table == pytest.approx(truth, rel=1e-6)

    # the same law at other constants
    other = law_table(scale=2e8, slope=1.1, ratio=24.0)
    assert calibration.filled_table(seeds_of(other), TAPS) == pytest.approx(other, rel=1e-6)


def test_fill_tells_the_chain_s_law_from_the_former_one():
    print("a table on the former law (6 + band) x (1 + k vctrl) is not the chain's, and the fill shows it")
    bands = np.arange(16)[:, None]
    former = 4e8 * ((6 + bands) * (1 + 2.0 * np.asarray(TAPS)[None, :])) ** 0.8
    table = calibration.filled_table(seeds_of(former), TAPS)
    assert np.max(np.abs(table / former - 1)) > 1e-3


def test_fill_keeps_measured_points_and_follows_them():
    truth = law_table()
    measured = seeds_of(truth)
    measured[(8, 1)] = truth[8, 1] * 1.01
    measured[(4, 1)] = truth[4, 1] * 0.99
    table = calibration.filled_table(measured, TAPS)
    assert table[8, 1] == truth[8, 1] * 1.01 and table[4, 1] == truth[4, 1] * 0.99
    assert table[0, 2] == truth[0, 2]
    assert table[6, 1] == pytest.approx(truth[6, 1], rel=2e-2)
    assert table[6, 1] / truth[6, 1] == pytest.approx(1.0, abs=1e-2)
    assert np.all(np.diff(table, axis=1) > 0) and np.all(np.diff(table[:, 1]) > 0)


def test_fill_of_the_tt_corner_set_from_its_seeds():
    parameters = json.loads((CASES / "tt.json").read_text())
    truth = np.asarray(parameters["oscillator_hz"])
    table = calibration.filled_table(seeds_of(truth), parameters["taps_v"])
    worst = np.max(np.abs(table / truth - 1))
    print(f"tt set filled from 7 points: worst entry {100 * worst:.2f} % off")
    assert worst < 0.025


def test_fill_needs_two_whole_bands():
    with pytest.raises(SimulationError):
        calibration.filled_table({(0, 0): 1e9, (0, 1): 1.1e9, (0, 2): 1.2e9, (15, 0): 5e9, (8, 1): 3e9}, TAPS)
    with pytest.raises(SimulationError):
        calibration.filled_table({}, TAPS)


@pytest.mark.parametrize("damage", [
    {(0, 1): float("nan")}, {(0, 1): -2e9}, {(0, 1): 0.0}, {(0, 1): "2e9"}, {(0, 1): True},
    {(16, 1): 3e9}, {(-1, 1): 3e9}, {(4, 3): 3e9}, {(4,): 3e9}, {"band 4": 3e9}, {(4.0, 1): 3e9},
])
def test_fill_refuses_garbled_points(damage):
    measured = {**seeds_of(law_table()), **damage}
    with pytest.raises(SimulationError):
        calibration.filled_table(measured, TAPS)


@pytest.mark.parametrize("taps", [[0.2, 0.3], [0.3, 0.2, 0.4], [0.2, float("nan"), 0.4], ["low", "mid", "high"]])
def test_fill_refuses_garbled_taps(taps):
    with pytest.raises(SimulationError):
        calibration.filled_table(seeds_of(law_table()), taps)


def window(band, select, tracking=0):
    return {"band": band, "cal_sel": select, "tracking": tracking, "count": 64}


def test_visited_points_are_the_counted_taps_and_the_chosen_band():
    result = {"band": 6, "counts": [window(8, 1), window(4, 1), window(6, 3), window(6, 0), window(6, 2),
                                    window(7, 1, tracking=1)]}
    assert calibration.visited_points(result) == {(8, 1), (4, 1), (6, 0), (6, 1), (6, 2)}
    assert calibration.visited_points({"band": 15, "counts": []}) == {(15, 0), (15, 1), (15, 2)}


@pytest.mark.parametrize("result", [
    {"band": 6, "counts": [window(16, 1)]},
    {"band": 6, "counts": [window(-1, 1)]},
    {"band": 6, "counts": [window(6, 4)]},
    {"band": 16, "counts": []},
    {"band": 6},
    {"counts": []},
    {"band": 6, "counts": [{"band": 6, "tracking": 0}]},
    {"band": 6, "counts": None},
])
def test_visited_points_outside_the_table_or_garbled_fail(result):
    with pytest.raises(SimulationError):
        calibration.visited_points(result)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_calibration_of_every_n_matches_the_whole_table(corner, model_binary, tmp_path, capsys):
    parameters = json.loads((CASES / f"{corner}.json").read_text())
    oscillator = TableOscillator(parameters)
    base = {key: value for key, value in parameters.items() if key != "oscillator_hz"}
    found = calibration.calibrate(oscillator, base, DIVIDES, tmp_path, binary=model_binary)
    print(capsys.readouterr().out)
    asked = [point for batch in oscillator.batches for point in batch]
    print(f"{corner}: {found['rounds']} rounds, {len(asked)} points in {len(oscillator.batches)} batches")

    # every point once, one batch a round, fewer than the whole table
    assert len(asked) == len(set(asked)) == len(found["measured"]) < 48
    assert len(oscillator.batches) == found["rounds"]
    for divide in DIVIDES:
        whole = run_model.cold_start(parameters, divide, tmp_path / "whole", model_binary)
        result = found["results"][divide]
        assert (result["band"], result["trim"], result["delta"]) == (whole["band"], whole["trim"], whole["delta"])
        assert calibration.visited_points(result) <= set(found["measured"])
        assert result["lock_rise_s"] == whole["lock_rise_s"]

    # the measured entries stand in the returned table
    table = np.asarray(found["parameters"]["oscillator_hz"])
    truth = np.asarray(parameters["oscillator_hz"])
    assert all(table[point] == truth[point] for point in found["measured"])


def test_calibration_fails_while_it_still_visits_unmeasured_points(model_binary, tmp_path):
    parameters = json.loads((CASES / "tt.json").read_text())
    base = {key: value for key, value in parameters.items() if key != "oscillator_hz"}
    with pytest.raises(SimulationError, match="after 1 rounds"):
        calibration.calibrate(TableOscillator(parameters), base, DIVIDES, tmp_path, binary=model_binary, rounds=1)


def test_model_rows_print_the_least_margin_of_every_n(model_binary, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(run_model, "prebuilt", lambda: model_binary)
    parameters = json.loads((CASES / "tt.json").read_text())
    results = loop_parts.cold_starts(parameters, tmp_path)
    points = loop_parts.model_rows(parameters, results)
    text = capsys.readouterr().out
    print(text)

    # the rows from the loop model at each N's own lock point
    icp = 0.5 * (np.asarray(parameters["pump_up_a"]) + np.asarray(parameters["pump_dn_a"]))
    loop = parameters["filter"]
    margins = {}
    for divide, point in points.items():
        row = np.asarray(parameters["oscillator_hz"][point["band"]])
        fit = np.polyfit(parameters["taps_v"], row, 2)
        assert np.polyval(fit, point["vctrl"]) == pytest.approx(divide * 250e6, rel=1e-9)
        assert point["kvco"] == pytest.approx(np.polyval(np.polyder(fit), point["vctrl"]), rel=1e-9)
        figures = loop_model.loop_figures(icp[point["trim"]], loop["r_ohm"], loop["c1_f"], loop["c2_f"],
                                          point["kvco"], divide)
        margins[divide] = figures.phase_margin_deg
    assert f"phase_margin_deg = {min(margins.values()):.3f}" in text
    lock = max(measure_loop.lock_time(result["reference_times"], result["phase_errors"], result["lock_rise_s"])
               for result in results.values())
    assert f"lock_time_us = {lock * 1e6:.4f}" in text
    assert "loop_bw_mhz = " in text


def test_lock_points_refuse_a_calibration_that_did_not_lock(model_binary, tmp_path, monkeypatch):
    monkeypatch.setattr(run_model, "prebuilt", lambda: model_binary)
    parameters = json.loads((CASES / "tt.json").read_text())
    results = loop_parts.cold_starts(parameters, tmp_path)
    results[14] = {**results[14], "lock": False}
    with pytest.raises(SimulationError, match="N = 14"):
        loop_parts.lock_points(parameters, results)
