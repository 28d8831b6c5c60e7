import json
from pathlib import Path

import numpy as np
import pytest

from bench.common import search
from bench.logic import logic
from model import make_cases, run_model

ROOT = Path(__file__).resolve().parent.parent


def table(middles):
    return {"oscillator_hz": [[middle - 0.25e9, middle, middle + 0.25e9] for middle in middles]}


@pytest.mark.parametrize("middles, divide, band", [
    ([3.90e9, 4.05e9, 4.30e9], 16, 1),
    ([3.97e9, 4.05e9, 4.30e9], 16, 0),
    ([2.85e9, 3.05e9, 3.2e9], 12, 1),
    ([3.2e9, 3.05e9, 2.85e9], 12, 1),
])
def test_expected_band_is_the_nearest_middle_tap(middles, divide, band):
    assert logic.expected_band(table(middles), divide) == band


def test_search_windows_leave_out_gain_and_tracking_windows():
    result = {"detector_release_s": 5e-6, "counts": [
        {"time": 1e-6, "length": 64, "tracking": 0, "count": 63},
        {"time": 2e-6, "length": 256, "tracking": 0, "count": 250},
        {"time": 4e-6, "length": 64, "tracking": 0, "count": 0},
        {"time": 6e-6, "length": 64, "tracking": 1, "count": 64},
    ]}
    assert [window["count"] for window in logic.search_windows(result)] == [63, 0]


def test_control_word_puts_start_n_sel_and_auto_recal_in_place():
    assert logic.control(16) == 0b00101
    assert logic.control(12, start=False) == 0
    assert logic.control(18, auto_recal=True) == 0b10111
    with pytest.raises(run_model.ModelError):
        logic.control(15)


def test_checks_count_failures_and_print_each(capsys):
    check = logic.Checks()
    check("first", True, "fine")
    check("second", [], "empty counts as a failure")
    check("third", False, "missed")
    assert check.failures == 2
    assert "check second: fail (empty counts as a failure)" in capsys.readouterr().out


PERIOD = 4e-9


@pytest.mark.parametrize("held, locks, rises, falls, passed", [
    (True, [5e-6], [], [5e-6 + PERIOD + 30e-12], True),
    (True, [5e-6], [], [5e-6 + 2 * PERIOD], True),
    (True, [5e-6], [], [5e-6 + 3 * PERIOD], False),
    (True, [5e-6], [], [4e-6], False),
    (True, [5e-6], [], [5e-6], False),
    (False, [5e-6], [], [5e-6 + PERIOD], False),
    (True, [5e-6], [6e-6], [5e-6 + PERIOD], False),
    (True, [5e-6], [], [5e-6 + PERIOD, 6e-6], False),
    (True, [5e-6], [], [], False),
    (True, [], [], [5e-6], False),
])
def test_release_after_lock_needs_a_hold_until_lock_and_one_fall_within_two_cycles(held, locks, rises, falls,
                                                                                    passed):
    verdict, detail = logic.release_after_lock(held, locks, rises, falls)
    print(f"held {held}, locks {locks}, rises {rises}, falls {falls}: {verdict} ({detail})")
    assert verdict == passed


def status_log(pairs):
    """A log whose drift_hold changes 30 ps after rising edges and whose STATUS reads return the given drift_on."""
    lines, time = ["state 0.000 lock 0 drift_hold 1"], 1000.0
    for held, drift_on in pairs:
        time += 8000.0
        lines.append(f"state {time + 30:.3f} lock 0 drift_hold {held}")
        lines.append(f"read {time + 8000 + 2000:.3f} address 2 data {drift_on << 6 | 0x20}")
        time += 8000.0
    return run_model.ModelLog("\n".join([*lines, f"complete {time + 9000:.3f}"]), 0.0)


def test_status_follows_hold_reads_each_read_at_its_sampling_edge():
    assert logic.status_follows_hold(status_log([(1, 0), (0, 1), (1, 0)]))[0]
    assert not logic.status_follows_hold(status_log([(1, 0), (0, 0)]))[0]
    assert not logic.status_follows_hold(status_log([(0, 1), (1, 1)]))[0]
    assert not logic.status_follows_hold(status_log([(1, 0), (1, 0)]))[0]
    assert not logic.status_follows_hold(run_model.ModelLog("state 0.000 lock 0 drift_hold 1\n", 0.0))[0]


def test_status_follows_hold_takes_the_level_before_the_sampling_edge():
    # drift_hold falls 30 ps after the edge at 8 ns that samples the second read, so that read still shows it high
    text = "\n".join(["state 0.000 lock 0 drift_hold 1", "read 6000.000 address 2 data 0",
                      "state 8030.000 lock 1 drift_hold 0", "read 10000.000 address 2 data 0",
                      "read 14000.000 address 2 data 64", "complete 20000.000"])
    log = run_model.ModelLog(text, 0.0)
    print(logic.status_follows_hold(log))
    assert logic.status_follows_hold(log)[0]
    shifted = text.replace("state 8030.000", "state 7990.000")
    assert not logic.status_follows_hold(run_model.ModelLog(shifted, 0.0))[0]


def test_log_rises_and_falls_of_a_control():
    text = "\n".join([
        "state 0.000 lock 0 pfd_rst 1",
        "state 1000.000 lock 1 pfd_rst 0",
        "state 2000.000 lock 0 pfd_rst 0",
        "state 3000.000 lock 1 pfd_rst 1",
        "complete 4000.000",
    ])
    log = run_model.ModelLog(text, 0.0)
    assert log.rises("lock") == [1e-9, 3e-9]
    assert log.falls("lock") == [2e-9]
    assert log.falls("pfd_rst") == [1e-9]
    assert log.complete


def test_log_level_of_a_control_at_a_time():
    text = "\n".join(["state 0.000 lock 0 drift_hold 1", "state 1000.000 lock 1 drift_hold 1",
                      "state 5030.000 lock 1 drift_hold 0", "complete 9000.000"])
    log = run_model.ModelLog(text, 0.0)
    assert [log.level_at("drift_hold", time) for time in (0.0, 5.0e-9, 5.03e-9, 8e-9)] == [1, 1, 0, 0]
    assert log.falls("drift_hold") == [5.03e-9] and log.rises("drift_hold") == []
    with pytest.raises(run_model.ModelError, match="no state of drift_hold"):
        run_model.ModelLog("state 2000.000 lock 0 drift_hold 1\n", 0.0).level_at("drift_hold", 1e-9)


def test_log_of_a_control_missing_from_a_state_line_fails():
    log = run_model.ModelLog("state 0.000 lock 0 drift_hold 1\nstate 1000.000 lock 1\ncomplete 2000.000\n", 0.0)
    with pytest.raises(run_model.ModelError, match="state line at 1e-09 s has no drift_hold"):
        log.falls("drift_hold")


def test_log_pairs_each_reference_edge_with_its_feedback_edge():
    text = "\n".join([f"ref {4000.0 * k:.3f}" for k in range(1, 6)]
                     + [f"fb {4000.0 * k + 12.5:.3f}" for k in range(1, 6)] + ["complete 30000.000"])
    times, errors = run_model.ModelLog(text, 0.0).phase_errors(0.0)
    assert list(times) == pytest.approx([4e-9 * k for k in range(1, 6)])
    assert list(errors) == pytest.approx([12.5e-12] * 5)


def test_log_without_its_end_or_with_a_bad_time_fails():
    with pytest.raises(run_model.ModelError, match="unparsed"):
        run_model.ModelLog("ref twelve\n", 0.0)
    log = run_model.ModelLog("ref 4000.000\n", 0.0)
    assert not log.complete
    with pytest.raises(run_model.ModelError, match="no STATUS"):
        log.last_read("STATUS")


# band and gain count difference for N = 12, 14, 16 and 18 in the tuning-gain table of the plan changes
PLAN_LOCKS = {
    "tt": [(4, 117), (6, 114), (8, 112), (11, 114)],
    "ss_hot": [(4, 93), (6, 90), (9, 89), (11, 85)],
    "ss_cold": [(7, 127), (9, 122), (12, 121), (15, 120)],
    "ff_cold": [(3, 134), (4, 125), (6, 126), (8, 126)],
    "ff_hot": [(0, 96), (1, 91), (3, 95), (5, 95)],
}

# The trim table is generated for the rebuilt chain's 8.2 kOhm filter and a 3.7 MHz crossover, so the first band
# plan's counts of 85 to 134 fall on its three lowest codes, 2 up to a count of 86, 1 up to 105 and 0 from 106.
PLAN_TRIMS = {"tt": [0, 0, 0, 0], "ss_hot": [1, 1, 1, 2], "ss_cold": [0, 0, 0, 0], "ff_cold": [0, 0, 0, 0],
              "ff_hot": [1, 1, 1, 1]}


def table_oscillator(parameters):
    taps = ("low", "mid", "high")
    return lambda band, tap: parameters["oscillator_hz"][band][taps.index(tap)]


@pytest.mark.parametrize("corner", make_cases.CORNERS)
def test_provisional_case_takes_the_plan_band_and_gain_count(corner):
    oscillator = table_oscillator(make_cases.provisional(corner))
    for divide, (band, count), trim in zip(run_model.DIVIDES, PLAN_LOCKS[corner], PLAN_TRIMS[corner], strict=True):
        result = search.calibrate(oscillator, divide)
        print(f"{corner} N={divide}: band {result['band']}, delta {result['delta']} and trim {result['trim']}, "
              f"plan {band} and {count}")
        assert result["band"] == band and abs(result["delta"] - count) <= 2
        assert result["trim"] == trim


def test_provisional_case_meets_the_plan_reach_and_gain():
    table = make_cases.provisional("ss_cold")["oscillator_hz"]
    assert table[0][0] == pytest.approx(1.196e9, rel=0.01) and table[15][2] == pytest.approx(5.525e9, rel=0.01)
    chord = (table[7][2] - table[7][0]) / (0.35 * 0.665)
    assert chord == pytest.approx(6.40e9, rel=0.01)
    assert all(low < middle < high for low, middle, high in table)


def test_provisional_case_without_a_plan_figure_fails(monkeypatch):
    lowest, highest, gains = make_cases.PLAN_FIGURES["tt"]
    monkeypatch.setitem(make_cases.PLAN_FIGURES, "tt", (lowest, highest, gains[:4]))
    with pytest.raises(ValueError, match="incomplete"):
        make_cases.provisional("tt")


@pytest.mark.parametrize("corner", make_cases.CORNERS)
def test_committed_case_names_the_run_it_was_written_from(corner):
    committed = logic.corner_parameters(corner)
    generated = committed["generated"]
    print(f"{corner}: {generated}")
    assert generated.startswith("by model/make_cases.py from ") and "provisional" not in generated
    assert f"bench blocks, corner {corner}, commit " in generated
    assert committed["corner"] == corner and committed["source"]["corner"] == corner
    for key in ("vdd", "reference_hz", "taps_v", "oscillator_hz", "pushing_per_pct", "pump_up_a", "pump_dn_a",
                "pump_leakage_a", "filter", "pfd_overlap_s", "divider_delay_s", "force_resistance_ohm",
                "bias_startup_s", "band_settle_s"):
        assert key in committed, key
    assert np.shape(committed["oscillator_hz"]) == (16, 3) and np.shape(committed["pushing_per_pct"]) == (16, 3)


def write_run(directory, corner_of_file=None):
    for corner in make_cases.CORNERS:
        parameters = {key: value for key, value in logic.corner_parameters(corner).items() if key != "generated"}
        if corner_of_file:
            parameters["corner"] = corner_of_file
        (directory / corner).mkdir(parents=True)
        (directory / corner / "model_parameters.json").write_text(json.dumps(parameters))


def test_case_from_a_run_names_the_run(tmp_path, monkeypatch):
    write_run(tmp_path / "blocks")
    monkeypatch.setattr(make_cases, "ROOT", tmp_path)
    monkeypatch.setattr(make_cases, "CASES", tmp_path / "corners")
    assert make_cases.main(["--from-run", str(tmp_path / "blocks")]) == 0
    for corner in make_cases.CORNERS:
        written = json.loads((tmp_path / "corners" / f"{corner}.json").read_text())
        source = logic.corner_parameters(corner)["source"]
        path = tmp_path / "blocks" / corner / "model_parameters.json"
        print(f"{corner}: {written['generated']}")
        assert written["generated"] == (f"by model/make_cases.py from {path}, bench {source['bench']}, "
                                        f"corner {corner}, commit {source['commit']}")
        assert written["oscillator_hz"] == logic.corner_parameters(corner)["oscillator_hz"]


def test_case_from_a_run_writes_only_the_named_corner(tmp_path, monkeypatch):
    write_run(tmp_path / "blocks")
    monkeypatch.setattr(make_cases, "ROOT", tmp_path)
    monkeypatch.setattr(make_cases, "CASES", tmp_path / "corners")
    assert make_cases.main(["--from-run", str(tmp_path / "blocks"), "--corner", "tt"]) == 0
    assert sorted(path.name for path in (tmp_path / "corners").iterdir()) == ["tt.json"]
    with pytest.raises(SystemExit):
        make_cases.main(["--from-run", str(tmp_path / "blocks"), "--corner", "nocorner"])


def test_case_from_a_run_of_another_corner_or_a_missing_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(make_cases, "ROOT", tmp_path)
    monkeypatch.setattr(make_cases, "CASES", tmp_path / "corners")
    write_run(tmp_path / "swapped", corner_of_file="ss_hot")
    with pytest.raises(SystemExit, match="holds corner 'ss_hot', not tt"):
        make_cases.main(["--from-run", str(tmp_path / "swapped")])
    with pytest.raises(FileNotFoundError):
        make_cases.main(["--from-run", str(tmp_path / "missing")])
    garbled = tmp_path / "garbled" / "tt"
    garbled.mkdir(parents=True)
    (garbled / "model_parameters.json").write_text('{"corner": "tt", "oscillator_hz": [[')
    with pytest.raises(json.JSONDecodeError):
        make_cases.main(["--from-run", str(tmp_path / "garbled")])


@pytest.mark.parametrize("corner", make_cases.CORNERS)
def test_provisional_case_says_so_and_is_complete(corner):
    expected = make_cases.provisional(corner)
    assert expected["generated"].startswith("by model/make_cases.py") and "provisional" in expected["generated"]
    assert expected["corner"] == corner and np.shape(expected["oscillator_hz"]) == (16, 3)
    assert np.all(np.diff(np.asarray(expected["oscillator_hz"]), axis=1) > 0)
