import numpy as np
import pytest

from bench.common import measure
from bench.common.measure import (WaveformError, average_power, count_errors, falling_edges, frequency, load_columns,
                                  lock_state, phase_errors, rising_edges)


def square(frequency_hz, duration, delay=0.0, points_per_period=200):
    time = np.linspace(0, duration, int(duration * frequency_hz * points_per_period) + 1)
    value = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * frequency_hz * (time - delay)) + 1e-12)
    return time, value


def test_frequency_of_known_square():
    time, value = square(4e9, 10e-9)
    assert frequency(time, value, 0.35) == pytest.approx(4e9, rel=1e-3)


def test_frequency_tells_half_from_whole():
    time, value = square(2e9, 10e-9)
    assert frequency(time, value, 0.35) == pytest.approx(2e9, rel=1e-3)


def test_rising_and_falling_edges_differ():
    time = np.array([0, 1, 2, 3, 4.0])
    value = np.array([0, 1, 1, 0, 0.0])
    assert rising_edges(time, value, 0.5) == pytest.approx([0.5])
    assert falling_edges(time, value, 0.5) == pytest.approx([2.5])


def test_phase_error_sign_follows_the_late_edge():
    reference = np.arange(10) * 4e-9
    assert phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert phase_errors(reference + 30e-12, reference) == pytest.approx(np.full(10, -30e-12))


def test_phase_error_marks_missing_feedback():
    reference = np.arange(10) * 4e-9
    feedback = np.delete(reference + 10e-12, 4)
    errors = phase_errors(reference, feedback)
    assert np.isnan(errors[4])
    assert errors[3] == pytest.approx(10e-12)


def test_lock_on_settled_error():
    errors = np.concatenate([np.linspace(400e-12, 20e-12, 100), np.full(150, 20e-12)])
    locked, final, worst = lock_state(errors)
    assert locked and final == pytest.approx(20e-12) and worst == pytest.approx(0, abs=1e-15)


def test_no_lock_while_error_still_moves():
    errors = np.linspace(400e-12, 0, 250)
    locked, _, worst = lock_state(errors)
    assert not locked and worst > 10e-12


def test_no_lock_with_a_late_slip_in_either_half():
    for slip_at in (205, 245):
        errors = np.full(250, 5e-12)
        errors[slip_at] = 40e-12
        assert not lock_state(errors)[0]


def test_lock_needs_the_whole_window():
    with pytest.raises(WaveformError):
        lock_state(np.zeros(20))


def test_power_of_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -2e-3)
    assert average_power(time, current, 0.7, 0.5e-6, 1e-6) == pytest.approx(1.4e-3)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError):
        average_power(time, np.zeros(11), 0.7, 0.5e-6, 2e-6)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0 0 0\n1e-12 0.1 1e-12\n")
    with pytest.raises(WaveformError):
        load_columns(path, ["ref", "fb"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        load_columns(tmp_path / "absent.txt", ["ref"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 0\nnan 0.7\n")
    with pytest.raises(WaveformError):
        load_columns(path, ["ref"])


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(WaveformError):
        frequency(time, np.zeros_like(time), 0.35)


def test_count_is_clean_for_one_edge_a_period():
    reference = np.arange(10) * 4e-9
    assert count_errors(reference, reference + 50e-12, 4e-9) == 0


def test_count_sees_an_extra_and_a_missing_edge():
    reference = np.arange(10) * 4e-9
    feedback = np.sort(np.append(reference + 50e-12, 3 * 4e-9 + 1e-9))
    assert count_errors(reference, feedback, 4e-9) == 1
    assert count_errors(reference, np.delete(reference, 6), 4e-9) == 1


def test_count_sees_a_feedback_at_half_the_rate():
    reference = np.arange(10) * 4e-9
    assert count_errors(reference, reference[::2], 4e-9) == 5


def test_count_needs_reference_edges():
    with pytest.raises(WaveformError):
        count_errors([], [1e-9], 4e-9)


def test_finite_number_raises_the_given_error():
    class OwnError(ValueError):
        pass

    assert measure.finite_number("x", "2.5e-3") == 2.5e-3
    for bad in ("garbled", None, float("inf"), float("nan")):
        with pytest.raises(OwnError):
            measure.finite_number("x", bad, OwnError)
