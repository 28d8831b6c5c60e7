import pytest

from divider import DIVIDES, FIRST_EDGE_CLOCKS, PERIODS, WARM_UP_CLOCKS, deck_params, schedule

PERIOD = 1 / 7.97e9


def test_schedule_steps_through_every_divide_in_order():
    print("windows of one divider run")
    windows = schedule(PERIOD)
    assert [window["divide"] for window in windows] == list(DIVIDES)
    for before, after in zip(windows, windows[1:]):
        assert before["stop"] == pytest.approx(after["reset"])
    for window in windows:
        assert window["reset"] < window["release"] < window["stop"]


def test_reset_is_one_locked_reference_cycle():
    windows = schedule(PERIOD)
    first = windows[0]
    assert (first["release"] - first["reset"]) / PERIOD == pytest.approx(DIVIDES[0] + WARM_UP_CLOCKS, abs=1)
    for window in windows[1:]:
        assert (window["release"] - window["reset"]) / PERIOD == pytest.approx(window["divide"], abs=1)


def test_each_window_holds_a_late_first_edge_and_the_counted_periods():
    for window in schedule(PERIOD):
        clocks = (window["stop"] - window["release"]) / PERIOD
        assert clocks >= FIRST_EDGE_CLOCKS + PERIODS * window["divide"]


def test_release_phases_differ():
    phases = {round((window["release"] / PERIOD) % 1, 3) for window in schedule(PERIOD)}
    assert len(phases) == len(DIVIDES)


def test_deck_gets_every_reset_and_release():
    params = deck_params(PERIOD, 0.38, 0.29, schedule(PERIOD))
    expected = {f"release{divide}" for divide in DIVIDES} | {f"start{divide}" for divide in DIVIDES[1:]}
    assert expected <= set(params)
    assert "start12" not in params
