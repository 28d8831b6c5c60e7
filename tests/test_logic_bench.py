import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
import logic  # noqa: E402
import run_model  # noqa: E402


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
