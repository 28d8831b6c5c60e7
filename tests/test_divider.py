import pytest

from bench.divider.divider import (DIVIDES, FIRST_EDGE_CLOCKS, HALF_CLOCKS, PERIODS, RELEASE_PHASES, SELECTS,
                                   WARM_UP_CLOCKS, schedule, sequencer_sources)

PERIOD = 1 / 7.97e9


def test_schedule_steps_through_every_window_in_order():
    print("windows of one divider run")
    windows = schedule(PERIOD)
    assert len(windows) == RELEASE_PHASES
    assert [window["divide"] for window in windows] == list(DIVIDES) * (RELEASE_PHASES // len(DIVIDES))
    for before, after in zip(windows, windows[1:]):
        assert before["stop"] == pytest.approx(after["reset"])
    for window in windows:
        assert window["reset"] < window["release"] < window["stop"]


def test_reset_is_one_locked_reference_cycle_or_a_little_more():
    windows = schedule(PERIOD)
    first = windows[0]
    hold = (first["release"] - first["reset"]) / PERIOD
    assert DIVIDES[0] + WARM_UP_CLOCKS <= hold < DIVIDES[0] + WARM_UP_CLOCKS + HALF_CLOCKS
    for window in windows[1:]:
        hold = (window["release"] - window["reset"]) / PERIOD
        assert window["divide"] <= hold < window["divide"] + HALF_CLOCKS


def test_each_window_holds_a_late_first_edge_and_the_counted_periods():
    for window in schedule(PERIOD):
        clocks = (window["stop"] - window["release"]) / PERIOD
        assert clocks >= FIRST_EDGE_CLOCKS + PERIODS * window["divide"]


def test_release_phases_cover_a_half_clock_period_evenly():
    print("release phases against the half-rate clock")
    phases = sorted((window["release"] / PERIOD) % HALF_CLOCKS for window in schedule(PERIOD))
    step = HALF_CLOCKS / RELEASE_PHASES
    assert phases == pytest.approx([index * step for index in range(RELEASE_PHASES)], abs=1e-6)
    assert step <= 0.25


def test_every_divide_sees_both_halves_of_the_half_rate_clock():
    halves = {}
    for window in schedule(PERIOD):
        phase = (window["release"] / PERIOD) % HALF_CLOCKS
        halves.setdefault(window["divide"], set()).add(int(phase // (HALF_CLOCKS / 2)))
    assert all(seen == {0, 1} for seen in halves.values())


def test_sources_give_each_release_and_select():
    windows = schedule(PERIOD)
    lines = dict(line.split(" ", 1) for line in sequencer_sources(windows).splitlines())
    reset = lines["Vdiv_rst_src"]
    for window in windows:
        assert f"{window['release']:.6e} {{vdd}}" in reset
    changes = sum(SELECTS[a["divide"]][0] != SELECTS[b["divide"]][0] for a, b in zip(windows, windows[1:]))
    assert lines["Vn_sel1_src"].count("{vdd}") == changes


def test_divider_part_fails_above_the_first_edge_bound(monkeypatch, capsys):
    from bench.model import loop_parts
    from bench.divider.divider import FIRST_EDGE_BOUND
    from bench.common.spice_run import SimulationError

    print("first edge just under and just over the bound")
    result = ({12: 0, 14: 0}, 150e-12, ("N 14 released at 0.25 clocks", FIRST_EDGE_BOUND - 0.1e-12))
    monkeypatch.setattr(loop_parts, "divider_errors", lambda corner, clock_hz: result)
    assert loop_parts.measured_divider_part(None, 5e9) == pytest.approx(150e-12)
    assert f"divider_first_edge_ps = {(FIRST_EDGE_BOUND - 0.1e-12) * 1e12:.2f}" in capsys.readouterr().out
    late = (result[0], result[1], ("N 14 released at 0.25 clocks", FIRST_EDGE_BOUND + 0.1e-12))
    monkeypatch.setattr(loop_parts, "divider_errors", lambda corner, clock_hz: late)
    with pytest.raises(SimulationError):
        loop_parts.measured_divider_part(None, 5e9)
