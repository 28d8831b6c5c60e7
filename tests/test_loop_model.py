import math

import pytest

from model.loop_model import LoopError, curve_slope, loop_figures, open_loop, tracker_crossover_hz

PLAN = {"icp_a": 15e-6, "r_ohm": 10e3, "c1_f": 19e-12, "c2_f": 1.3e-12, "kvco_hz_per_v": 2.2e9, "divide": 16}


def second_order(icp_a, r_ohm, c1_f, kvco_hz_per_v, divide):
    """Closed forms of the loop with C2 = 0: crossover, phase margin and -3 dB point in Hz and degrees."""
    natural = math.sqrt(icp_a * kvco_hz_per_v / (divide * c1_f))
    damping = r_ohm * c1_f * natural / 2
    crossover = natural * math.sqrt(2 * damping ** 2 + math.sqrt(4 * damping ** 4 + 1))
    margin = math.degrees(math.atan(crossover * r_ohm * c1_f))
    corner = natural * math.sqrt(1 + 2 * damping ** 2 + math.sqrt((1 + 2 * damping ** 2) ** 2 + 1))
    return crossover / (2 * math.pi), margin, corner / (2 * math.pi)


@pytest.mark.parametrize("icp_a, r_ohm", [(15e-6, 10e3), (6e-6, 4e3), (28.5e-6, 20e3)])
def test_second_order_loop_matches_its_closed_forms(icp_a, r_ohm):
    figures = loop_figures(icp_a, r_ohm, 19e-12, 0, 2.2e9, 16)
    crossover, margin, bandwidth = second_order(icp_a, r_ohm, 19e-12, 2.2e9, 16)
    print(f"Icp {icp_a * 1e6:.1f} uA, R {r_ohm / 1e3:.0f} kOhm: {figures}")
    assert figures.crossover_hz == pytest.approx(crossover, rel=1e-6)
    assert figures.phase_margin_deg == pytest.approx(margin, rel=1e-6)
    assert figures.bandwidth_hz == pytest.approx(bandwidth, rel=1e-6)


def test_third_order_margin_is_the_zero_less_the_pole():
    figures = loop_figures(**PLAN)
    zero = PLAN["r_ohm"] * PLAN["c1_f"]
    pole = zero * PLAN["c2_f"] / (PLAN["c1_f"] + PLAN["c2_f"])
    omega = 2 * math.pi * figures.crossover_hz
    print(f"planned loop: {figures}")
    assert abs(open_loop(figures.crossover_hz, **PLAN)) == pytest.approx(1, rel=1e-9)
    assert figures.phase_margin_deg == pytest.approx(math.degrees(math.atan(omega * zero) - math.atan(omega * pole)),
                                                     rel=1e-9)
    assert figures.phase_margin_deg < loop_figures(**{**PLAN, "c2_f": 0}).phase_margin_deg


def test_planned_loop_lands_inside_the_limits():
    figures = loop_figures(**PLAN)
    assert 2.9e6 < figures.crossover_hz < 3.3e6
    assert 4.5e6 < figures.bandwidth_hz < 5.1e6
    assert 60 < figures.phase_margin_deg < 63


def test_bandwidth_rises_with_pump_current_and_gain():
    base = loop_figures(**PLAN).bandwidth_hz
    assert loop_figures(**{**PLAN, "icp_a": 2 * PLAN["icp_a"]}).bandwidth_hz > base
    assert loop_figures(**{**PLAN, "kvco_hz_per_v": 2 * PLAN["kvco_hz_per_v"]}).bandwidth_hz > base
    assert loop_figures(**{**PLAN, "icp_a": 0.5 * PLAN["icp_a"]}).bandwidth_hz < base


def test_bandwidth_falls_with_the_divide_ratio():
    bandwidths = [loop_figures(**{**PLAN, "divide": divide}).bandwidth_hz for divide in (12, 14, 16, 18)]
    print("bandwidth at N = 12, 14, 16, 18: " + ", ".join(f"{value / 1e6:.3f} MHz" for value in bandwidths))
    assert all(later < earlier for earlier, later in zip(bandwidths, bandwidths[1:]))


@pytest.mark.parametrize("name", sorted(PLAN))
@pytest.mark.parametrize("value", [-1.0, math.nan, math.inf, None, "fast"])
def test_bad_input_fails(name, value):
    with pytest.raises(LoopError):
        loop_figures(**{**PLAN, name: value})


@pytest.mark.parametrize("name", sorted(set(PLAN) - {"c2_f"}))
def test_zero_input_fails(name):
    with pytest.raises(LoopError):
        loop_figures(**{**PLAN, name: 0})


def test_loop_outside_the_search_range_fails():
    with pytest.raises(LoopError, match="crossover"):
        loop_figures(**{**PLAN, "icp_a": 1e-15})
    with pytest.raises(LoopError, match="crossover"):
        loop_figures(**{**PLAN, "icp_a": 1.0})


def test_bandwidth_above_half_the_reference_fails():
    with pytest.raises(LoopError, match="-3 dB"):
        loop_figures(**{**PLAN, "icp_a": 3e-3})


def test_slow_tracker_takes_its_phase_at_the_crossover_and_leaves_the_bandwidth():
    plain = loop_figures(**PLAN)
    tracked = loop_figures(**PLAN, tracker_hz=plain.crossover_hz / 1000)
    print(f"without the tracker {plain}, with it {tracked}")
    assert plain.phase_margin_deg - tracked.phase_margin_deg == pytest.approx(math.degrees(math.atan(1e-3)), rel=0.01)
    assert tracked.bandwidth_hz == pytest.approx(plain.bandwidth_hz, rel=2e-3)
    assert loop_figures(**PLAN, tracker_hz=0) == plain


def test_tracker_adds_its_integrator_to_the_open_loop():
    frequency = 20e3
    ratio = open_loop(frequency, **PLAN, tracker_hz=5e3) / open_loop(frequency, **PLAN)
    assert ratio == pytest.approx(1 - 0.25j, rel=1e-12)


def test_tracker_crossover_from_its_slopes():
    # 0.2 uS into 20 pF, a correction of 2 mA/V against G of 2.25 mA/V: 8889 rad/s
    crossover = tracker_crossover_hz(0.2e-6, 2e-3, 20e-12, 2.25e-3)
    assert crossover == pytest.approx(0.2e-6 * 2e-3 / (20e-12 * 2.25e-3) / (2 * math.pi), rel=1e-12)
    assert crossover == pytest.approx(1414.7, abs=0.1)
    for bad in (0, -1e-6, math.nan, "fast"):
        with pytest.raises(LoopError):
            tracker_crossover_hz(bad, 2e-3, 20e-12, 2.25e-3)


def test_curve_slope_takes_the_segment_or_the_chord_about_a_point():
    grid, values = [-0.2, -0.1, 0.0, 0.1, 0.3], [-30e-9, -20e-9, 0.0, 30e-9, 40e-9]
    assert curve_slope(grid, values, 0.05) == pytest.approx(3e-7, rel=1e-12)
    assert curve_slope(grid, values, -0.15) == pytest.approx(1e-7, rel=1e-12)
    assert curve_slope(grid, values, 0.0) == pytest.approx(2.5e-7, rel=1e-12)
    assert curve_slope(grid, values, 0.3) == pytest.approx(0.5e-7, rel=1e-12)
    with pytest.raises(LoopError, match="outside"):
        curve_slope(grid, values, 0.5)
    with pytest.raises(LoopError, match="rising grid"):
        curve_slope(grid[::-1], values, 0.0)
    with pytest.raises(LoopError, match="rising grid"):
        curve_slope(grid, values[:4], 0.0)


@pytest.mark.parametrize("value", [-1.0, math.nan, math.inf, "slow"])
def test_bad_tracker_crossover_fails(value):
    with pytest.raises(LoopError):
        loop_figures(**PLAN, tracker_hz=value)
