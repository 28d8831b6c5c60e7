import math

import numpy as np
import pytest

from bench.common.measure import WaveformError
from bench.noise import loop_noise
from bench.noise.loop_noise import (Device, NoiseSplit, channel_current, channel_group, crossing, edge_phase,
                                    flicker_corner, gated_pump, largest, node_jitter, noise_split, path_crossings,
                                    read_flicker)
from model.noise_budget import NoiseError

FREQUENCY = np.logspace(3, 10, 71)


def write_raw(path, names, rows, points=None):
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, row in enumerate(rows):
        lines.append(f" {number}\t{row[0]:.9e}")
        lines += [f"\t{value}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_spectrum(path, frequency, amplitude):
    path.write_text("".join(f" {f:.9e}  {a:.9e} \n" for f, a in zip(frequency, amplitude)))


# edge timing

def test_node_jitter_is_the_noise_voltage_over_the_slew():
    white, window, current, capacitance = 4e-24, 10e-12, 20e-6, 10e-15
    voltage = math.sqrt(white * window / 2) / capacitance
    slew = current / capacitance
    assert node_jitter(white, current, window) == pytest.approx(voltage / slew, rel=1e-12)
    assert node_jitter(white, current, window) == pytest.approx(2.2361e-13, rel=1e-4)
    assert node_jitter(4 * white, current, window) == pytest.approx(2 * node_jitter(white, current, window))
    assert node_jitter(white, -current, window) == node_jitter(white, current, window)


@pytest.mark.parametrize("white, current, window", [(1e-24, 0.0, 1e-11), (1e-24, 1e-5, 0.0), (-1e-24, 1e-5, 1e-11),
                                                    (float("nan"), 1e-5, 1e-11)])
def test_node_jitter_rejects_bad_inputs(white, current, window):
    with pytest.raises(NoiseError):
        node_jitter(white, current, window)


def test_white_edge_jitter_integrates_back_to_its_sigma():
    sigma, edge = 1e-12, 250e6
    frequency = np.linspace(1, edge / 2, 1001)
    density = edge_phase(frequency, edge, sigma)
    assert np.trapezoid(density, frequency) == pytest.approx((2 * math.pi * edge * sigma) ** 2, rel=1e-3)
    assert edge_phase([1e6], 4e9, sigma)[0] == pytest.approx((2 * math.pi * 4e9) ** 2 * sigma ** 2 / 2e9)


def test_slow_timing_noise_adds_to_the_phase():
    density = edge_phase(FREQUENCY, 250e6, 0.0, 1e-30 / FREQUENCY)
    assert density[0] == pytest.approx((2 * math.pi * 250e6) ** 2 * 1e-33)


def test_crossing_gives_time_and_slope_in_both_directions():
    time = np.linspace(0, 100e-12, 101)
    ramp = 0.7 * time / 100e-12
    moment, slope = crossing(time, ramp, 0.35, True, after=0.0)
    assert moment == pytest.approx(50e-12) and slope == pytest.approx(0.7e10)
    moment, slope = crossing(time, 0.7 - ramp, 0.35, False, before=90e-12)
    assert moment == pytest.approx(50e-12) and slope == pytest.approx(-0.7e10)
    with pytest.raises(WaveformError):
        crossing(time, ramp, 0.35, False, after=0.0)
    with pytest.raises(WaveformError):
        crossing(time, ramp, 0.35, True, after=60e-12)


def test_path_crossings_walk_both_ways_from_the_anchor():
    time = np.linspace(0, 1e-9, 2001)

    def step(at, rising):
        wave = 0.7 / (1 + np.exp(-(time - at) / 3e-12))
        return wave if rising else 0.7 - wave

    path = (("a", "x", True), ("a", "y", False), ("a", "z", True))
    waves = [step(300e-12, True), step(320e-12, False), step(345e-12, True)]
    found = path_crossings(time, waves, path, 1, 0.0, 0.35)
    assert [moment for moment, _ in found] == pytest.approx([300e-12, 320e-12, 345e-12], abs=0.5e-12)
    assert found[1][1] < 0 < found[0][1]

    late = [step(300e-12, True), step(320e-12, False), step(600e-12, True)]
    with pytest.raises(WaveformError):
        path_crossings(time, late, path, 1, 0.0, 0.35)


def test_channel_current_flows_from_the_higher_end():
    assert channel_current(5e-6, 0.2, 0.7) == pytest.approx(5e-6)
    assert channel_current(-5e-6, 0.2, 0.7) == pytest.approx(5e-6)
    assert channel_current(5e-6, 0.5, 0.0) == pytest.approx(-5e-6)
    assert channel_current(-5e-6, 0.5, 0.0) == pytest.approx(-5e-6)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_largest_in_either_order(order):
    values = {"a": 1.0, "b": 3.0}
    assert largest({name: values[name] for name in order}) == ("b", 3.0)


def test_largest_of_nothing_fails():
    with pytest.raises(NoiseError):
        largest({})


def test_channel_group_follows_stacks_and_stops():
    devices = [Device("top", "out", "a", "mid", "vss", ""), Device("bottom", "mid", "b", "vss", "vss", ""),
               Device("pullup", "out", "a", "vdd", "vdd", ""), Device("next", "next", "out", "vss", "vss", ""),
               Device("pass", "out", "vdd", "other", "vss", ""), Device("beyond", "other", "c", "vss", "vss", "")]
    group = channel_group(devices, "out", {"vdd", "vss", "other"})
    assert sorted(device.name for device in group) == ["bottom", "pass", "pullup", "top"]


def test_copy_parameters_write_in_the_instance_values():
    block = object.__new__(loop_noise.Block)
    block.params = {"drive": "0.0625"}
    device = Device("nno", "out", "pd", "vss", "vss", "nmos_lvt l=21n nfin={max(1,nint(36*drive))} x={overdrive}")
    assert block.copy_parameters(device) == "nmos_lvt l=21n nfin={max(1,nint(36*0.0625))} x={overdrive}"


# flicker and white split

def test_read_flicker_sums_the_flicker_generators(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.x.m1_1overf", "onoise_n.x.m1_id", "onoise_n.x.m2_1overf"]
    rows = [[1e3, 5.0, 3.0, 1.0, 2.0], [1e6, 1.0, 0.1, 1.0, 0.2]]
    write_raw(tmp_path / "plot.raw", names, rows)
    frequency, flicker = read_flicker(tmp_path / "plot.raw")
    assert frequency.tolist() == [1e3, 1e6]
    assert flicker == pytest.approx([13.0, 0.05])


def test_read_flicker_fails_on_bad_files(tmp_path):
    with pytest.raises(NoiseError):
        read_flicker(tmp_path / "missing.raw")
    names = ["frequency", "onoise_n.x.m1_1overf"]
    write_raw(tmp_path / "short.raw", names, [[1e3, 1.0], [1e6, 1.0]], points=3)
    with pytest.raises(NoiseError):
        read_flicker(tmp_path / "short.raw")
    write_raw(tmp_path / "garbled.raw", names, [[1e3, "1.0x"], [1e6, 1.0]])
    with pytest.raises(NoiseError):
        read_flicker(tmp_path / "garbled.raw")
    write_raw(tmp_path / "white.raw", ["frequency", "onoise_n.x.m1_id"], [[1e3, 1.0], [1e6, 1.0]])
    with pytest.raises(NoiseError):
        read_flicker(tmp_path / "white.raw")
    (tmp_path / "text.raw").write_text("ngspice stopped\n")
    with pytest.raises(NoiseError):
        read_flicker(tmp_path / "text.raw")


def test_noise_split_checks_its_two_files(tmp_path):
    names = ["frequency", "onoise_n.x.m1_1overf"]
    write_raw(tmp_path / "plot.raw", names, [[1e3, 2.0], [1e6, 0.5]])
    write_spectrum(tmp_path / "spectrum.txt", [1e3, 1e6], [3.0, 1.0])
    split = noise_split(tmp_path / "spectrum.txt", tmp_path / "plot.raw")
    assert split.total == pytest.approx([9.0, 1.0]) and split.flicker == pytest.approx([4.0, 0.25])

    write_spectrum(tmp_path / "low.txt", [1e3, 1e6], [1.0, 1.0])
    with pytest.raises(NoiseError):
        noise_split(tmp_path / "low.txt", tmp_path / "plot.raw")
    write_spectrum(tmp_path / "other.txt", [1e3, 1e7], [3.0, 1.0])
    with pytest.raises(NoiseError):
        noise_split(tmp_path / "other.txt", tmp_path / "plot.raw")
    (tmp_path / "garbled.txt").write_text(" 1e3 3.0\n 1e6 nonsense\n")
    with pytest.raises(NoiseError):
        noise_split(tmp_path / "garbled.txt", tmp_path / "plot.raw")


def test_flicker_corner_of_a_known_spectrum():
    flicker = 1e4 / FREQUENCY
    split = NoiseSplit(FREQUENCY, 1.0 + flicker, flicker)
    assert flicker_corner(split) == pytest.approx(1e4, rel=1e-6)
    assert flicker_corner(NoiseSplit(FREQUENCY, np.ones_like(FREQUENCY), 1e-3 / FREQUENCY)) is None


# pump duty

def pump_states():
    white, flicker = 2e-24, 1e-20 / FREQUENCY
    on = NoiseSplit(FREQUENCY, white + flicker, flicker)
    off = NoiseSplit(FREQUENCY, np.full_like(FREQUENCY, 1e-28), np.zeros_like(FREQUENCY))
    return on, off, white, flicker


def test_gated_pump_weights_white_by_duty_and_flicker_by_its_square():
    on, off, white, flicker = pump_states()
    duty = 0.02
    expected = duty * white + duty ** 2 * flicker + (1 - duty) * 1e-28
    assert gated_pump(on, off, duty) == pytest.approx(expected, rel=1e-12)
    assert gated_pump(on, off, duty)[-1] == pytest.approx(4e-26 + 0.98e-28, rel=1e-6)
    assert gated_pump(on, off, duty)[0] == pytest.approx(4e-26 + 4e-4 * 1e-23 + 0.98e-28, rel=1e-6)


def test_gated_pump_tells_white_from_flicker():
    on, off, white, flicker = pump_states()
    swapped = NoiseSplit(FREQUENCY, on.total, white + 0 * flicker)
    assert not np.allclose(gated_pump(on, off, 0.02), gated_pump(swapped, off, 0.02), rtol=0.1, atol=0)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, 1.5])
def test_gated_pump_rejects_a_duty_outside_the_period(duty):
    on, off, _, _ = pump_states()
    with pytest.raises(NoiseError):
        gated_pump(on, off, duty)


def test_gated_pump_rejects_different_sweeps():
    on, off, _, _ = pump_states()
    shorter = NoiseSplit(FREQUENCY[:-1], off.total[:-1], off.flicker[:-1])
    with pytest.raises(NoiseError):
        gated_pump(on, shorter, 0.02)


# source format

def test_source_rejects_a_zero_or_a_short_sweep():
    assert loop_noise.source("pump", "pump", FREQUENCY, np.ones_like(FREQUENCY))["kind"] == "pump"
    density = np.ones_like(FREQUENCY)
    density[5] = 0.0
    with pytest.raises(NoiseError):
        loop_noise.source("pump", "pump", FREQUENCY, density)
    with pytest.raises(NoiseError):
        loop_noise.source("pump", "pump", FREQUENCY[:50], np.ones(50))


def test_sources_need_the_overlap():
    with pytest.raises(NoiseError):
        loop_noise.main(None, {"band": 8, "trim": 4, "vctrl": 0.33, "kvco": 7e9}, {})
