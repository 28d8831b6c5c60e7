import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import chain_noise
from chain_noise import (NOISE_PLOT, at, block_devices, block_shares, checked_run, echoed, larger, leaf_devices,
                         nodeset_lines, oscillator_phase, read_raw, referred)
from spice_run import ROOT, SimulationError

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


def test_nodesets_take_node_voltages_only():
    names = ["v(vdd)", "v(xbias.mirror)", "i(vsense)", "v(n.xbias.nncore1#dint)"]
    lines = nodeset_lines(names, np.array([[0.7], [0.41], [1e-4], [0.2]]))
    print(lines)
    assert lines == [".nodeset v(vdd)=0.7", ".nodeset v(xbias.mirror)=0.41"]
    with pytest.raises(SimulationError):
        nodeset_lines(["i(vsense)"], np.array([[1e-4]]))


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


# referral and the larger of two nodes

def test_referral_divides_by_the_power_gain():
    # 400 Ohm from isum to vtail: 4 nV/rtHz at vtail is 10 pA/rtHz at isum
    output, given = (4e-9) ** 2, (4e-9 / 400) ** 2
    value = referred((4e-9) ** 2, output, given)
    print(f"referred: {math.sqrt(value) * 1e12:.3f} pA/rtHz")
    assert math.sqrt(value) == pytest.approx(10e-12, rel=1e-12)
    assert math.sqrt(referred((1e-9) ** 2, output, given)) == pytest.approx(2.5e-12, rel=1e-12)


def test_larger_takes_each_point_in_both_orders():
    low, high = np.array([1.0, 5.0, 2.0]), np.array([3.0, 4.0, 2.5])
    value, second = larger(low, high)
    assert value.tolist() == [3.0, 5.0, 2.5] and second.tolist() == [True, False, True]
    value, second = larger(high, low)
    assert value.tolist() == [3.0, 5.0, 2.5] and second.tolist() == [False, True, False]
    with pytest.raises(SimulationError):
        larger(low, high[:2])


def test_oscillator_phase_of_a_current_noise():
    # 10 pA/rtHz at 24 MHz/uA is 240 Hz/rtHz, and at 1 MHz S_phi = 240^2 / 1e12
    density = oscillator_phase([1e6, 2e6], [1e-22, 1e-22], 24e12)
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


# the part on a stand-in for ngspice

BLOCKS = ("xbias", "xvtoi", "xband", "xreplica", "xring")
GAIN = 300e-6
KVCO = 7.2e9


def fake_runs(tmp_path, monkeypatch, vbp_chain_scale=1.0):
    """Replace ngspice by files of known shares: the chain gives 3, 4 and 12 pA/rtHz into isum, and replica_bias
    4 nV/rtHz at vtail (400 Ohm from isum) and 6 nV/rtHz at vbp (-500 Ohm)."""
    chain = {"xbias": 3e-12, "xvtoi": 4e-12, "xband": 12e-12}
    monkeypatch.setattr(chain_noise, "block_devices",
                        lambda corner, blocks: {block: {f"onoise_n.{block}.n1": "n"} for block in blocks})
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", *(f"onoise_n.{block}.n1" for block in BLOCKS)]

    def noise_file(name, scale, transfer, replica, ring, chain_scale=1.0):
        shares = [chain[block] * scale * chain_scale for block in chain] + [replica, ring]
        output = math.sqrt(sum(share ** 2 for share in shares))
        rows = [[frequency, output / transfer, output, *shares] for frequency in FREQUENCY]
        (tmp_path / name).write_text(raw_text(names, rows))

    def run(corner, name, title, body, control, **settings):
        assert title == "isum chain noise" and settings["params"]["band_bit3"] == 1
        if name == "chain_noise_op":
            (tmp_path / "chain_op.raw").write_text(raw_text(["v(vdd)", "v(isum)"], [[0.7, 0.37]],
                                                            plot="Operating Point"))
            return "", None, 1.0
        assert ".nodeset v(isum)=0.37" in body and "option reltol=1e-6" in control
        noise_file("chain_isum.raw", 1.0, GAIN, 0.0, 0.0)
        noise_file("chain_vtail.raw", 400.0, 400.0, 4e-9, 1e-9)
        noise_file("chain_vbp.raw", 500.0, 500.0, 6e-9, 2e-9, vbp_chain_scale)
        return ("chain_point isum_v=0.37 isum_a=1.3e-4 gain=3e-4 vtail=0.31 vbp=0.36 tail_gain=400 "
                "vbp_gain=-500\n"), None, 2.0

    monkeypatch.setattr(chain_noise, "run", run)
    return SimpleNamespace(directory=tmp_path, name="test")


def test_part_gives_one_oscillator_source_a_block(tmp_path, monkeypatch):
    corner = fake_runs(tmp_path, monkeypatch)
    sources = chain_noise.measured_chain_noise(corner, 8, 0.3286, KVCO)
    current_gain = KVCO / GAIN
    expected = {"bias_gen": 3e-12, "vtoi": 4e-12, "band_dac": 12e-12, "replica_bias": 6e-9 / 500}
    assert [source["source"] for source in sources] == list(expected)
    for source in sources:
        assert source["kind"] == "oscillator"
        density = np.asarray(source["density"])
        noise = math.sqrt(density[0]) * FREQUENCY[0] / current_gain
        print(f"{source['source']}: {noise * 1e12:.3f} pA/rtHz at isum")
        assert density == pytest.approx(current_gain ** 2 * expected[source["source"]] ** 2 / FREQUENCY ** 2,
                                        rel=1e-9)
    spectra = np.loadtxt(tmp_path / "chain_noise.txt")
    assert spectra.shape == (FREQUENCY.size, 5)
    assert not (tmp_path / "chain_isum.raw").exists()


def test_part_fails_when_a_referral_does_not_return_the_chain(tmp_path, monkeypatch):
    corner = fake_runs(tmp_path, monkeypatch, vbp_chain_scale=1.05)
    with pytest.raises(SimulationError, match="referred back from vbp"):
        chain_noise.measured_chain_noise(corner, 8, 0.3286, KVCO)
