import math

import numpy as np
import pytest

from bench.common import measure
from bench.common.spice_run import SimulationError
from bench.noise.ring_noise import (KICK_CHARGE, bias_points, kick_charges, kick_list, kick_plan, kick_shifts,
                                    kick_sources, settled_period)
from model.noise_budget import NoiseError

PERIOD = 250e-12


def edge_train(count, kicks=(), drift=0.0, recovery=0.0):
    """Rising crossings of a ring at PERIOD with kicks of (time, excess phase), each settling from recovery times
    its shift over the first period after it, and the period drifting by drift per period."""
    index = np.arange(count)
    edges = 1e-9 + index * PERIOD + 0.5 * drift * index ** 2
    for time, shift in kicks:
        after = edges > time
        settle = np.exp(-(edges[after] - time) / (0.25 * PERIOD))
        edges[after] -= shift / (2 * np.pi) * PERIOD * (1 + recovery * settle)
    return edges


def test_kick_shift_has_its_size_sign_and_phase():
    kicks = [(1e-9 + 6.3 * PERIOD, 4e-3), (1e-9 + 10.7 * PERIOD, -2e-3)]
    measured = kick_shifts(edge_train(16, kicks), [time for time, _ in kicks], 0.0)
    print(f"shifts {measured.shift} rad at phases {measured.phase}")
    assert measured.shift == pytest.approx([4e-3, -2e-3], rel=1e-6)
    # the second kick's phase is counted from crossings that the first kick has moved
    assert measured.phase == pytest.approx([0.3, 0.7 + 4e-3 / (2 * np.pi)], abs=1e-6)
    assert measured.residual == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3e-3, -1e-3), (-1e-3, 3e-3)])
def test_each_kick_keeps_its_own_shift_in_either_order(first, second):
    kicks = [(1e-9 + 6.5 * PERIOD, first), (1e-9 + 10.2 * PERIOD, second)]
    measured = kick_shifts(edge_train(16, kicks), [time for time, _ in kicks], 0.0)
    assert measured.shift == pytest.approx([first, second], rel=1e-6)


def test_earlier_output_is_a_positive_shift():
    kick = 1e-9 + 6.5 * PERIOD
    edges = edge_train(14)
    edges[edges > kick] -= 1e-15
    assert kick_shifts(edges, [kick], 0.0).shift[0] == pytest.approx(2 * np.pi * 1e-15 / PERIOD, rel=1e-6)


def test_recovery_and_slow_drift_are_left_out():
    kicks = [(1e-9 + 6.4 * PERIOD, 5e-3), (1e-9 + 10.6 * PERIOD, -3e-3)]
    edges = edge_train(16, kicks, drift=2e-16, recovery=0.5)
    measured = kick_shifts(edges, [time for time, _ in kicks], 0.0)
    assert measured.shift == pytest.approx([5e-3, -3e-3], rel=5e-3)


def test_too_few_settled_crossings_fail():
    kicks = [1e-9 + 6.4 * PERIOD, 1e-9 + 8.1 * PERIOD]
    with pytest.raises(measure.WaveformError):
        kick_shifts(edge_train(16), kicks, 0.0)


@pytest.mark.parametrize("case", ["lost crossing", "unordered kicks", "nan", "backwards", "empty", "no kick"])
def test_garbled_crossings_fail(case):
    edges, kicks = edge_train(16), [1e-9 + 6.4 * PERIOD, 1e-9 + 10.6 * PERIOD]
    if case == "lost crossing":
        edges = np.delete(edges, 12)
    elif case == "unordered kicks":
        kicks = kicks[::-1]
    elif case == "nan":
        edges[3] = math.nan
    elif case == "backwards":
        edges[[4, 5]] = edges[[5, 4]]
    elif case == "empty":
        edges = []
    elif case == "no kick":
        kicks = []
    with pytest.raises((measure.WaveformError, NoiseError)):
        kick_shifts(edges, kicks, 0.0)


def test_plan_leaves_settled_crossings_between_kicks():
    phases = [0.05, 0.5, 0.95, 0.3, 0.0]
    times = kick_plan(1e-9, PERIOD, phases, settle=3)
    assert ((times - 1e-9) / PERIOD) % 1 == pytest.approx(phases, abs=1e-9)
    measured = kick_shifts(edge_train(40), times, 0.0)
    assert all(count >= 2 for pair in measured.windows for count in pair)
    with pytest.raises(Exception):
        kick_plan(1e-9, PERIOD, [1.2])


def test_kick_tables_hold_their_charge_and_end_on_zero():
    lines = kick_sources([1e-9, 2e-9], ["a", "a"], [1e-16, 2e-16])
    assert lines[0].startswith("Bkick0 0 a I=pwl(time")
    points = np.array([[float(value) for value in line[3:].split(",")] for line in lines[1:-1]])
    time, current = points.T
    assert np.all(np.diff(time) > 0)
    assert current[-2:] == pytest.approx([0, 0], abs=0)
    charge = np.sum((current[1:] + current[:-1]) / 2 * np.diff(time))
    assert charge == pytest.approx(3e-16, rel=1e-9)
    assert time[np.argmax(current)] == pytest.approx(2e-9, abs=1e-15)


def test_settled_period_is_the_slope_of_the_last_crossings():
    edges = 1e-9 + np.arange(12) * PERIOD
    edges[:3] += 1e-12
    period, last = settled_period(edges, 5)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert last == pytest.approx(edges[-1], abs=1e-18)


def test_bias_points_sample_one_period():
    time = np.linspace(0, 1e-9, 1001)
    points = bias_points(time, {"ramp": time * 1e9}, 0.2e-9, 0.6e-9, 4)
    assert points["ramp"] == pytest.approx([0.2, 0.3, 0.4, 0.5], abs=1e-12)
    with pytest.raises(measure.WaveformError):
        bias_points(time, {"ramp": time}, 0.8e-9, 1.2e-9, 4)


CELL = """* delay cell
.subckt delay_cell inp inn outp outn vtail vbp vdd vss
Npair_p outn inp tail vss nmos_lvt l=21n nfin=1280
Ntail tail vtail vss vss nmos_lvt l=42n nfin={fins} $ tail
Cload_n outn vss {{80f*cap_scale}}
.ends
"""


def cells(tmp_path, text):
    (tmp_path / "delay_cell.sp").write_text(text)
    (tmp_path / "cells.spice").write_text(f'.include "{tmp_path / "delay_cell.sp"}"\n')
    return tmp_path / "cells.spice"


@pytest.mark.parametrize("fins, scale", [(160, 1), (640, 4), (80, 0.5)])
def test_kicks_follow_the_tail_fins(tmp_path, fins, scale):
    charges = kick_charges(cells(tmp_path, CELL.format(fins=fins)))
    assert charges["outp"] == pytest.approx(KICK_CHARGE["outp"] * scale, rel=1e-12)
    assert charges["tail"] == pytest.approx(KICK_CHARGE["tail"] * scale, rel=1e-12)
    assert {kick[3] for kick in kick_list(charges)} == {charges["outp"], 2 * charges["outp"], charges["tail"],
                                                         2 * charges["tail"]}


def test_kicks_need_one_tail(tmp_path):
    with pytest.raises(SimulationError, match="2 tails"):
        kick_charges(cells(tmp_path, CELL.format(fins=160).replace("$ tail\n", "$ tail\nNtail tail vtail vss vss nmos_lvt l=42n nfin=9\n")))
    with pytest.raises(SimulationError, match="no delay_cell"):
        kick_charges(cells(tmp_path, "* empty\n"))
