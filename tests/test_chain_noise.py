import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from bench.common import measure
from bench.common.spice_run import ROOT, SimulationError
from bench.noise import chain_noise
from bench.noise.chain_noise import (GAIN_POINTS, NOISE_PLOT, at, block_devices, block_shares, checked_run, echoed,
                                     leaf_devices, oscillator_phase, read_raw, referred, ring_gains,
                                     solved_gains, window_point)

FREQUENCY = np.logspace(3, 9, 61)


def raw_text(names, rows, plot=NOISE_PLOT, flags="real"):
    """An ngspice ASCII raw file of one row of values a point."""
    lines = ["Title: * test", f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def write_raw(tmp_path, *arguments, **keywords):
    path = tmp_path / "run.raw"
    path.write_text(raw_text(*arguments, **keywords))
    return path


# raw files

def test_raw_file_gives_each_vector_in_order(tmp_path):
    path = write_raw(tmp_path, ["frequency", "onoise_spectrum", "onoise_n.xa.n1"], [[1e3, 2e-9, 1e-9], [1e4, 4e-9, 3e-9]])
    names, data = read_raw(path, NOISE_PLOT)
    print(names, data)
    assert names == ["frequency", "onoise_spectrum", "onoise_n.xa.n1"]
    assert data[0].tolist() == [1e3, 1e4]
    assert data[1].tolist() == [2e-9, 4e-9]
    assert data[2].tolist() == [1e-9, 3e-9]


def test_raw_file_that_is_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SimulationError, match="cannot read"):
        read_raw(tmp_path / "absent.raw", NOISE_PLOT)
    good = raw_text(["frequency", "onoise_spectrum"], [[1e3, 2e-9], [1e4, 4e-9]])
    for broken, message in ((good.replace("\t4.000000000000000e-09", "\tnan?"), "not a number"),
                            (good.replace("No. Points: 2", "No. Points: 3"), "values against"),
                            (good.replace("Values:", "Valuez:"), "Values line"),
                            (good.replace("\t1\tonoise_spectrum", "\t7\tonoise_spectrum"), "garbled variable"),
                            (good.replace("Flags: real", "Flags: complex"), "real ASCII"),
                            (good.replace(NOISE_PLOT, "Integrated Noise"), "plot"),
                            (good.split("Values:")[0], "Values line")):
        path = tmp_path / "broken.raw"
        path.write_text(broken)
        with pytest.raises(SimulationError, match=message):
            read_raw(path, NOISE_PLOT)
        print(f"refused: {message}")


# device names from the netlist

LIBRARY = {
    "outer": ".subckt outer a b\nNone a b 0 0 nmos_lvt l=42n nfin=2\nRtop a b 1k\nCtop a 0 1f\n"
             "* a comment\nXinner a b inner\n.ends",
    "inner": ".subckt inner a b\nNtwo a b 0 0 pmos_lvt l=42n nfin={2*fins}\nVmeter a b 0\n.ends",
}


def test_leaf_devices_follow_the_hierarchy():
    devices = leaf_devices(LIBRARY, "outer", "xblock")
    print(devices)
    assert devices == {"onoise_n.xblock.none": "n", "onoise_r.xblock.rtop": "r", "onoise_n.xblock.xinner.ntwo": "n"}


def test_leaf_devices_of_an_unknown_cell_fail():
    with pytest.raises(SimulationError, match="missing"):
        leaf_devices(LIBRARY, "missing", "xblock")


def test_block_devices_of_the_project_cells(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text("".join(f'.include "{ROOT}/spice/{name}.sp"\n'
                             for name in ("bias_gen", "vtoi", "band_dac", "replica_bias", "delay_cell")))
    devices = block_devices(SimpleNamespace(netlist=cells), ("xbias", "xvtoi", "xband", "xreplica", "xring"))
    for block, leaves in devices.items():
        print(f"{block}: {len(leaves)} devices")
        assert leaves and all(name.startswith(f"onoise_{letter}.{block}.") for name, letter in leaves.items())
    assert sum(name.startswith("onoise_n.xring.xstage") for name in devices["xring"]) == 28
    with pytest.raises(SimulationError, match="no instance xmissing"):
        block_devices(SimpleNamespace(netlist=cells), ("xmissing",))


# per-block shares

DEVICES = {"xa": {"onoise_n.xa.n1": "n", "onoise_r.xa.r1": "r"}, "xb": {"onoise_n.xb.n1": "n"}}


def test_block_shares_add_powers_of_their_own_devices():
    names = ["frequency", "onoise_n.xa.n1", "onoise_n.xa.n1_id", "onoise_r.xa.r1", "onoise_n.xb.n1"]
    data = np.array([[1e3, 1e4], [3.0, 1.0], [3.0, 1.0], [4.0, 2.0], [2.0, 5.0]])
    shares = block_shares(names, data, DEVICES)
    print(shares)
    assert shares["xa"].tolist() == [25.0, 5.0]
    assert shares["xb"].tolist() == [4.0, 25.0]


def test_block_shares_allow_a_silent_resistor_only():
    data = np.array([[1e3], [3.0], [2.0]])
    assert block_shares(["frequency", "onoise_n.xa.n1", "onoise_n.xb.n1"], data, DEVICES)["xa"].tolist() == [9.0]
    with pytest.raises(SimulationError, match="no share for onoise_n.xb.n1"):
        block_shares(["frequency", "onoise_n.xa.n1", "onoise_r.xa.r1"], data, DEVICES)
    with pytest.raises(SimulationError, match="ambiguous"):
        block_shares(["frequency", "onoise_n.xa.n1", "onoise_n.xa.n1"], data, {"xa": DEVICES["xa"]})
    with pytest.raises(SimulationError, match="no device of xa"):
        block_shares(["frequency", "onoise_n.xb.n1"], data[:2], {"xa": {"onoise_r.xa.r1": "r"}})


def noise_run(first, second, missing=0.0, frequency=FREQUENCY):
    """Names and data of a noise run with two blocks of given amplitude shares, and some unassigned noise."""
    first, second = np.full(frequency.size, first), np.full(frequency.size, second)
    output = np.sqrt(first ** 2 + second ** 2 + missing ** 2)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xa.n1", "onoise_n.xb.n1", "onoise_n.xc.n1"]
    return names, np.array([frequency, output / 10, output, first, second, np.full(frequency.size, missing)])


def test_checked_run_splits_a_covered_run():
    devices = {"xa": {"onoise_n.xa.n1": "n"}, "xb": {"onoise_n.xb.n1": "n"}}
    frequency, output, given, shares = checked_run(*noise_run(3.0, 4.0), devices)
    print(f"shares at 1 kHz: {shares['xa'][0]:.3f} and {shares['xb'][0]:.3f} of {output[0]:.3f}")
    assert frequency.tolist() == FREQUENCY.tolist()
    assert output[0] == pytest.approx(25.0) and given[0] == pytest.approx(0.25)
    assert shares["xa"][0] == pytest.approx(9.0) and shares["xb"][-1] == pytest.approx(16.0)


def test_checked_run_fails_when_noise_is_left_out():
    devices = {"xa": {"onoise_n.xa.n1": "n"}, "xb": {"onoise_n.xb.n1": "n"}}
    checked_run(*noise_run(3.0, 4.0, missing=0.3), devices)
    with pytest.raises(SimulationError, match="carry"):
        checked_run(*noise_run(3.0, 4.0, missing=1.0), devices)


def test_checked_run_fails_on_a_short_sweep():
    devices = {"xa": {"onoise_n.xa.n1": "n"}, "xb": {"onoise_n.xb.n1": "n"}}
    with pytest.raises(SimulationError, match="covers"):
        checked_run(*noise_run(3.0, 4.0, frequency=np.logspace(3, 8, 51)), devices)
    with pytest.raises(SimulationError, match="no output noise"):
        checked_run(*noise_run(0.0, 0.0), devices)


# referral

def test_referral_divides_by_the_power_gain():
    # 400 Ohm from isum to vtail: 4 nV/rtHz at vtail is 10 pA/rtHz at isum
    output, given = (4e-9) ** 2, (4e-9 / 400) ** 2
    value = referred((4e-9) ** 2, output, given)
    print(f"referred: {math.sqrt(value) * 1e12:.3f} pA/rtHz")
    assert math.sqrt(value) == pytest.approx(10e-12, rel=1e-12)
    assert math.sqrt(referred((1e-9) ** 2, output, given)) == pytest.approx(2.5e-12, rel=1e-12)


def test_oscillator_phase_of_a_frequency_noise():
    # 240 Hz/rtHz at 1 MHz is S_phi = 240^2 / 1e12
    density = oscillator_phase([1e6, 2e6], [240.0 ** 2, 240.0 ** 2])
    print(f"S_phi at 1 MHz: {density[0]:.4e} rad^2/Hz")
    assert density[0] == pytest.approx(240.0 ** 2 / 1e12, rel=1e-12)
    assert density[1] == pytest.approx(density[0] / 4, rel=1e-12)


def test_density_between_points_on_a_log_log_line():
    frequency = np.array([1e5, 1e7])
    assert at(frequency, 1 / frequency, 1e6) == pytest.approx(1e-6, rel=1e-12)
    assert at(frequency, np.array([2.0, 2.0]), 3e6) == pytest.approx(2.0)


# echoed figures

def test_echoed_pairs_from_the_last_line():
    log = "chain_point isum_v=0.1 gain=1\nother line\nchain_point isum_v=0.3737 gain=3.06e-4\n"
    values = echoed(log, "chain_point")
    print(values)
    assert values == {"isum_v": 0.3737, "gain": 3.06e-4}


def test_echoed_fails_when_missing_or_garbled():
    with pytest.raises(SimulationError, match="no 'chain_point'"):
        echoed("chain_points isum_v=1\n", "chain_point")
    for line in ("chain_point isum_v= gain=1", "chain_point isum_v=nan", "chain_point isum_v", "chain_point g=1e"):
        with pytest.raises(SimulationError, match="not a finite"):
            echoed(line, "chain_point")
        print(f"refused: {line!r}")


def test_lock_point_is_checked():
    for lock in ({"band": 16, "vctrl": 0.33, "kvco": 7e9}, {"band": 8, "vctrl": 0.33, "kvco": 0}):
        with pytest.raises(SimulationError, match="no lock point"):
            chain_noise.chain_part(None, lock)


# ring gains

TAIL_GAIN, BIAS_GAIN = 40e9, -15e9
NOMINAL = (4.0e9, 0.3136, 0.3600)


def gain_point(tail_move, bias_move, curvature=0.0):
    """(frequency, vtail, vbp) of a ring with the test gains, moved from NOMINAL, with a bend in the vbp path."""
    move = TAIL_GAIN * tail_move + BIAS_GAIN * bias_move + curvature * bias_move ** 2
    return NOMINAL[0] + move, NOMINAL[1] + tail_move, NOMINAL[2] + bias_move


def injected_points(curvature=0.0):
    """The gain points: the current into vtail moves vtail 0.55 mV and vbp -0.68 mV, into vbp 2 mV, and twice."""
    moves = [(0, 0), (0.55e-3, -0.68e-3), (0, 2e-3), (0, 4e-3)]
    return [gain_point(*move, curvature=curvature) for move in moves]


def test_window_point_counts_periods_and_averages_the_window():
    frequency = 4.1e9
    time = np.arange(0, 15.5 / frequency, 1e-12)
    diff = np.sin(2 * np.pi * frequency * time)
    # a ripple at twice the ring frequency and a slow ramp, whose mean is that of the window's middle
    vtail = 0.31 + 5e-3 * np.sin(4 * np.pi * frequency * time + 0.3) + 1e6 * time
    vbp = 0.36 + 3e-3 * np.cos(4 * np.pi * frequency * time)
    measured, tail, bias = window_point(time, diff, vtail, vbp, settle=4, count=9)
    middle = (5 + 14) / 2 / frequency
    print(f"{measured / 1e9:.6f} GHz, vtail {tail * 1e3:.4f} mV, vbp {bias * 1e3:.4f} mV")
    assert measured == pytest.approx(frequency, rel=1e-6)
    assert tail == pytest.approx(0.31 + 1e6 * middle, abs=2e-6)
    assert bias == pytest.approx(0.36, abs=2e-6)


def test_window_point_of_a_short_or_garbled_waveform_fails():
    time = np.arange(0, 10 / 4e9, 1e-12)
    diff = np.sin(2 * np.pi * 4e9 * time)
    flat = np.full(time.size, 0.3)
    with pytest.raises(measure.WaveformError, match="rising crossings"):
        window_point(time, diff, flat, flat, settle=4, count=9)
    broken = flat.copy()
    broken[5] = np.nan
    with pytest.raises(measure.WaveformError, match="vtail"):
        window_point(time, diff, broken, flat, settle=1, count=2)
    with pytest.raises(measure.WaveformError):
        window_point(time, diff, flat[:-1], flat, settle=1, count=2)


def test_solved_gains_give_the_known_gains():
    points = injected_points()
    tail, bias = solved_gains(*points[:3])
    print(f"{tail / 1e9:.4f} GHz/V in vtail, {bias / 1e9:.4f} GHz/V in vbp")
    assert tail == pytest.approx(TAIL_GAIN, rel=1e-9) and bias == pytest.approx(BIAS_GAIN, rel=1e-9)
    assert solved_gains(points[0], points[2], points[1]) == pytest.approx((TAIL_GAIN, BIAS_GAIN), rel=1e-9)


def test_solved_gains_follow_their_columns():
    swapped = [(frequency, bias, tail) for frequency, tail, bias in injected_points()[:3]]
    tail, bias = solved_gains(*swapped)
    assert tail == pytest.approx(BIAS_GAIN, rel=1e-9) and bias == pytest.approx(TAIL_GAIN, rel=1e-9)


def test_solved_gains_of_dependent_or_garbled_points_fail():
    nominal, first, _ = injected_points()[:3]
    double = gain_point(1.1e-3, -1.36e-3)
    with pytest.raises(SimulationError, match="alike"):
        solved_gains(nominal, first, double)
    with pytest.raises(SimulationError, match="neither"):
        solved_gains(nominal, first, (4.01e9, *nominal[1:]))
    for broken in ((math.nan, 0.31, 0.36), (-4e9, 0.31, 0.36), (4e9, 0.31), ("fast", 0.31, 0.36)):
        with pytest.raises(SimulationError):
            solved_gains(nominal, first, broken)
        print(f"refused: {broken!r}")


def test_ring_gains_check_linearity_and_reach():
    gains = ring_gains(injected_points())
    assert gains["tail_hz_per_v"] == pytest.approx(TAIL_GAIN, rel=1e-9)
    assert gains["bias_hz_per_v"] == pytest.approx(BIAS_GAIN, rel=1e-9)
    assert gains["linearity"] == pytest.approx(0, abs=1e-9)

    # a bend that adds a twelfth of the single vbp point's move puts the double one 10 % off
    bend = abs(BIAS_GAIN) / (12 * 2e-3)
    ring_gains(injected_points(curvature=0.8 * bend))
    with pytest.raises(SimulationError, match="predict"):
        ring_gains(injected_points(curvature=1.2 * bend))

    # a current that does not reach its node, a move too small, and too few points
    points = injected_points()
    points[1] = (points[1][0], NOMINAL[1], points[1][2])
    with pytest.raises(SimulationError, match="into vtail .* did not reach"):
        ring_gains(points)
    points = injected_points()
    points[3] = (points[3][0], points[3][1], NOMINAL[2] - 1e-4)
    with pytest.raises(SimulationError, match="into vbp .* did not reach"):
        ring_gains(points)
    points = injected_points()
    points[2] = gain_point(0, 0.2e-3)
    with pytest.raises(SimulationError, match="into vbp moved the ring by 0.075"):
        ring_gains(points)
    with pytest.raises(SimulationError, match="shape"):
        ring_gains(injected_points()[:3])


def write_gain_runs(tmp_path, monkeypatch, skip=None):
    """Replace ngspice by waveforms of a ring with the test gains, in which a current into vtail moves vtail by
    60 Ohm and vbp by -75 Ohm, and a current into vbp moves vbp by 52 Ohm."""
    monkeypatch.setattr(chain_noise, "merge_cells", lambda netlist, directory: (netlist, 0))

    def run(corner, name, title, body, control, **settings):
        assert name == "ring_gain" and title == "oscillator tuning" and "Iinject_tail 0 xvco.vtail" in body
        assert settings["params"] == {"inject_tail": 0, "inject_bias": 0}
        lines = control.splitlines()
        log = []
        tail = bias = 0.0
        for line in lines:
            if line.startswith("alterparam inject_tail="):
                tail = float(line.split("=")[1])
            elif line.startswith("alterparam inject_bias="):
                bias = float(line.split("=")[1])
            elif line.startswith("wrdata "):
                frequency, vtail, vbp = gain_point(60 * tail, -75 * tail + 52 * bias)
                time = np.arange(0, 15.5 / frequency, 1e-12)
                columns = [time, np.sin(2 * np.pi * frequency * time), time, np.full(time.size, vtail), time,
                           np.full(time.size, vbp)]
                np.savetxt(tmp_path / line.split()[1], np.column_stack(columns))
            elif line.startswith("echo gain_point") and line.split()[-1] != str(skip):
                log.append(line[5:])
            elif line.startswith("echo tracker_zero"):
                log.append("tracker_zero tracker_zero 0.337")
        return "\n".join(log) + "\n", None, 3.0

    monkeypatch.setattr(chain_noise, "run", run)
    return SimpleNamespace(directory=tmp_path, name="test", netlist=tmp_path / "cells.spice")


def test_measured_ring_gains_from_injected_points(tmp_path, monkeypatch):
    corner = write_gain_runs(tmp_path, monkeypatch)
    gains = chain_noise.measured_ring_gains(corner, 8, 0.3286)
    print(gains)
    assert gains["tail_hz_per_v"] == pytest.approx(TAIL_GAIN, rel=1e-4)
    assert gains["bias_hz_per_v"] == pytest.approx(BIAS_GAIN, rel=1e-4)
    assert len(gains["points"]) == len(GAIN_POINTS) and gains["cpu_s"] == 3.0
    assert not list(tmp_path.glob("ring_gain_point*.txt"))


def test_measured_ring_gains_fail_when_a_point_did_not_end(tmp_path, monkeypatch):
    corner = write_gain_runs(tmp_path, monkeypatch, skip=3)
    with pytest.raises(SimulationError, match="points \\[0, 1, 2\\] ended"):
        chain_noise.measured_ring_gains(corner, 8, 0.3286)


# the part on a stand-in for ngspice

BLOCKS = ("xbias", "xvtoi", "xband", "xdrift", "xforce", "xreplica", "xring")
GAIN = 300e-6
KVCO = 7.2e9
# The force's noise reaches isum through the tracker, so the tracker's source carries both: 10 and 1 pA/rtHz.
CHAIN = {"xbias": 3e-12, "xvtoi": 4e-12, "xband": 12e-12, "xdrift": 10e-12, "xforce": 1e-12}
TRACKER_SHARE = math.hypot(10e-12, 1e-12)

# 40 GHz/V through 400 Ohm and -15 GHz/V through -500 Ohm give 23.5 MHz/uA, 2 % under Kvco / G
PATH_GAIN = TAIL_GAIN * 400 + BIAS_GAIN * -500


def fake_runs(tmp_path, monkeypatch, gains=(TAIL_GAIN, BIAS_GAIN), chain_scale=1.0, transfer_scale=1.0):
    """Replace ngspice by files of known shares: bias_gen, vtoi, band_dac, the tracker and the force give 3, 4, 12,
    10 and 1 pA/rtHz into isum, and replica_bias 700 Hz/rtHz at the weighted frequency."""
    monkeypatch.setattr(chain_noise, "block_devices",
                        lambda corner, blocks: {block: {f"onoise_n.{block}.n1": "n"} for block in blocks})
    monkeypatch.setattr(chain_noise, "measured_ring_gains",
                        lambda corner, band, vctrl: {"tail_hz_per_v": gains[0], "bias_hz_per_v": gains[1],
                                                     "cpu_s": 30.0})
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *(f"onoise_n.{block}.n1" for block in BLOCKS)]

    def noise_file(name, scale, transfer, replica, ring, chain_scale=1.0):
        shares = [CHAIN[block] * scale * chain_scale for block in CHAIN] + [replica, ring]
        output = math.sqrt(sum(share ** 2 for share in shares))
        rows = [[frequency, output / transfer, output, *shares] for frequency in FREQUENCY]
        (tmp_path / name).write_text(raw_text(names, rows))

    def run(corner, name, title, body, control, **settings):
        assert title == "isum chain noise" and settings["params"]["band_bit3"] == 1
        assert float(settings["params"]["tail_ghz_per_v"]) == pytest.approx(gains[0] / 1e9, rel=1e-8)
        assert float(settings["params"]["bias_ghz_per_v"]) == pytest.approx(gains[1] / 1e9, rel=1e-8)
        assert name == "chain_noise" and not body
        assert control.index("alterparam drift_hold_level=1") < control.index("tf i(vsense) vctl")
        assert "noise v(ring_frequency) iprobe" in control
        noise_file("chain_isum.raw", 1.0, GAIN, 0.0, 0.0)
        weight = PATH_GAIN / 1e9
        noise_file("chain_frequency.raw", weight, weight * transfer_scale, 700e-9, 100e-9, chain_scale)
        return ("tracker_zero tracker_zero 0.337\n"
                "chain_point isum_v=0.37 isum_a=1.3e-4 gain=3e-4 vtail=0.31 vbp=0.36 tail_gain=400 "
                "vbp_gain=-500\n"), None, 2.0

    monkeypatch.setattr(chain_noise, "run", run)
    return SimpleNamespace(directory=tmp_path, name="test")


def test_part_gives_one_oscillator_source_a_block(tmp_path, monkeypatch):
    corner = fake_runs(tmp_path, monkeypatch)
    sources = chain_noise.measured_chain_noise(corner, 8, 0.3286, KVCO)
    expected = {"bias_gen": 3e-12 * PATH_GAIN, "vtoi": 4e-12 * PATH_GAIN, "band_dac": 12e-12 * PATH_GAIN,
                "drift_tracker": TRACKER_SHARE * PATH_GAIN, "replica_bias": 700.0}
    assert [source["source"] for source in sources] == list(expected)
    for source in sources:
        assert source["kind"] == "oscillator"
        density = np.asarray(source["density"])
        print(f"{source['source']}: {math.sqrt(density[0]) * FREQUENCY[0]:.3f} Hz/rtHz")
        assert density == pytest.approx(expected[source["source"]] ** 2 / FREQUENCY ** 2, rel=1e-9)
    spectra = np.loadtxt(tmp_path / "chain_noise.txt")
    assert spectra.shape == (FREQUENCY.size, 6)
    assert spectra[0, 5] == pytest.approx(700.0 ** 2, rel=1e-9)
    assert not (tmp_path / "chain_isum.raw").exists()


def test_part_fails_when_the_path_misses_kvco_over_g(tmp_path, monkeypatch):
    # 30 % low in both gains, and the vbp gain's sign flipped
    for gains in ((0.7 * TAIL_GAIN, 0.7 * BIAS_GAIN), (TAIL_GAIN, -BIAS_GAIN)):
        corner = fake_runs(tmp_path, monkeypatch, gains=gains)
        with pytest.raises(SimulationError, match="K_I through the ring gains, .* is off Kvco / G, 24.0000 MHz/uA"):
            chain_noise.measured_chain_noise(corner, 8, 0.3286, KVCO)


def test_part_fails_when_a_referral_does_not_return_the_chain(tmp_path, monkeypatch):
    corner = fake_runs(tmp_path, monkeypatch, chain_scale=1.05)
    with pytest.raises(SimulationError, match="referred back from the weighted frequency"):
        chain_noise.measured_chain_noise(corner, 8, 0.3286, KVCO)


def test_part_fails_when_the_weighting_misses_the_gains(tmp_path, monkeypatch):
    corner = fake_runs(tmp_path, monkeypatch, transfer_scale=0.95)
    with pytest.raises(SimulationError, match="weighted frequency moves"):
        chain_noise.measured_chain_noise(corner, 8, 0.3286, KVCO)
