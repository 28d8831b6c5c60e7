from types import SimpleNamespace

import pytest

from bench.common.spice_run import SimulationError, failure_line
from bench.oscillator import replica_tail
from bench.oscillator.replica_tail import (ATTEMPTS, OPTRAN_OFF, SATURATION_MARGIN, attempt_lines,
                                           converged_segments, least_headroom, least_vsd, mirror_devices,
                                           mirror_ratio, parsed_points, saturated, tail_point, worst_ratio)

CELL = """.subckt replica_bias isum en vtail vbp vdd vss
Namp_tail_1 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ tail
Namp_tail_2 amp_tail amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ tail
Nbias_diode_1 amp_bias amp_bias vdd vdd pmos_lvt l=84n nfin=128 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ diode
Namp_isum_1 amp_mirror isum amp_tail vdd pmos_lvt l=21n nfin=64 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ pair
.ends"""


def devices(tail_currents, diode_currents, tail_vdsat=0.07, diode_vdsat=0.07):
    """Device entries as the run's log gives them, PMOS drain currents negative."""
    return ([("tail", f"namp_tail_{index}", current, tail_vdsat) for index, current in enumerate(tail_currents, 1)]
            + [("diode", f"nbias_diode_{index}", current, diode_vdsat)
               for index, current in enumerate(diode_currents, 1)])


def entry(vsd, vdsat=0.07, ratio=1.0, seed=None):
    return {"seed": seed, "band": 15, "vctrl": 0.4255, "vsd": vsd, "vdsat": vdsat, "ratio": ratio}


def test_mirror_ratio_from_the_fins():
    print("two tail instances of 128 fins against one diode of 128 fins: ratio 2")
    tails, diodes, length = mirror_devices(CELL)
    assert tails == {"namp_tail_1": 128, "namp_tail_2": 128}
    assert diodes == {"nbias_diode_1": 128}
    assert length == "84n"
    assert mirror_ratio(tails, diodes) == 2


def test_mirror_of_unequal_lengths_fails():
    print("a diode at another length than the tail gives no mirror ratio from fins")
    with pytest.raises(SimulationError, match="lengths"):
        mirror_devices(CELL.replace("Nbias_diode_1 amp_bias amp_bias vdd vdd pmos_lvt l=84n",
                                    "Nbias_diode_1 amp_bias amp_bias vdd vdd pmos_lvt l=42n"))


def test_cell_without_a_diode_or_without_fins_fails():
    print("a cell without a bias diode, and a tail without fins, must fail")
    without_diode = "\n".join(line for line in CELL.splitlines() if not line.startswith("Nbias_diode"))
    with pytest.raises(SimulationError, match="bias diode"):
        mirror_devices(without_diode)
    with pytest.raises(SimulationError, match="fins"):
        mirror_devices(CELL.replace("l=84n nfin=128 delvtrand", "l=84n delvtrand", 1))


def test_tail_at_its_share():
    print("eight tail instances of 7.5 uA against four diode instances of 7.5 uA at ratio 2: current ratio 1")
    vsd, vdsat, ratio = tail_point(0.12, devices([-7.5e-6] * 8, [-7.5e-6] * 4), 2.0)
    assert vsd == pytest.approx(0.12)
    assert vdsat == pytest.approx(0.07)
    assert ratio == pytest.approx(1.0)


def test_tail_at_twice_its_share():
    print("the same tail against a diode carrying half as much: current ratio 2")
    _, _, ratio = tail_point(0.12, devices([-7.5e-6] * 8, [-3.75e-6] * 4), 2.0)
    assert ratio == pytest.approx(2.0)


def test_vdsat_is_the_largest_instance():
    print("one tail instance at 80 mV of Vdsat among others at 65 mV sets the tail's Vdsat")
    entries = devices([-7.5e-6] * 3, [-7.5e-6], tail_vdsat=0.065)
    entries[1] = ("tail", "namp_tail_2", -9e-6, 0.080)
    _, vdsat, _ = tail_point(0.12, entries, 3.0)
    assert vdsat == pytest.approx(0.080)


def test_current_of_the_wrong_sign_fails():
    print("a tail instance whose drain current is positive, which a PMOS source cannot carry, must fail")
    entries = devices([-7.5e-6, 7.5e-6], [-7.5e-6])
    with pytest.raises(SimulationError, match="negative"):
        tail_point(0.12, entries, 2.0)


def test_garbled_values_fail():
    print("a value that is no number, a non-finite Vsd, a missing diode and a zero Vdsat must fail")
    with pytest.raises(SimulationError, match="not a number"):
        tail_point(0.12, [("tail", "namp_tail_1", "-7.5e-6x", 0.07), ("diode", "nbias_diode_1", -7.5e-6, 0.07)], 1.0)
    with pytest.raises(SimulationError, match="not finite"):
        tail_point(float("nan"), devices([-7.5e-6], [-7.5e-6]), 1.0)
    with pytest.raises(SimulationError, match="lacks"):
        tail_point(0.12, devices([-7.5e-6], []), 1.0)
    with pytest.raises(SimulationError, match="Vdsat"):
        tail_point(0.12, devices([-7.5e-6], [-7.5e-6], tail_vdsat=0.0), 1.0)


LOG = """replica_tail_start 0
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
replica_tail_vsd 0 1.205e-01
replica_tail_device 0 tail namp_tail_1 -7.5e-06 6.84e-02
replica_tail_device 0 diode nbias_diode_1 -7.6e-06 6.80e-02
replica_tail_point 0
replica_tail_start 1
Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
replica_tail_vsd 1 1.187e-01
replica_tail_device 1 tail namp_tail_1 -7.4e-06 6.85e-02
replica_tail_device 1 diode nbias_diode_1 -7.6e-06 6.80e-02
replica_tail_point 1
"""


def test_points_from_a_log():
    print("two points with their Vsd and devices read from the run's echo lines")
    points = parsed_points(LOG, range(2))
    assert points[0][0] == "1.205e-01"
    assert points[1][1] == [("tail", "namp_tail_1", "-7.4e-06", "6.85e-02"),
                            ("diode", "nbias_diode_1", "-7.6e-06", "6.80e-02")]


def test_log_with_a_missing_point_or_vsd_fails():
    print("a log that ends before its second point, or lacks a Vsd line, must fail")
    with pytest.raises(SimulationError, match="reported their end"):
        parsed_points(LOG.split("replica_tail_vsd 1")[0], range(2))
    with pytest.raises(SimulationError, match="Vsd"):
        parsed_points(LOG.replace("replica_tail_vsd 1 1.187e-01\n", ""), range(2))
    with pytest.raises(SimulationError, match="twice"):
        parsed_points(LOG.replace("replica_tail_vsd 1", "replica_tail_vsd 0"), range(2))


def test_least_vsd_in_both_orders():
    print("Vsd of 0.10 and 0.12 V in both orders: 0.10 V")
    for entries in ([entry(0.10), entry(0.12)], [entry(0.12), entry(0.10)]):
        assert least_vsd(entries)["vsd"] == pytest.approx(0.10)


def test_ratio_furthest_from_one_in_both_orders():
    print("ratios of 0.9 and 1.05 give 0.9, ratios of 1.2 and 0.85 give 1.2, in both orders")
    for pair, expected in (((0.9, 1.05), 0.9), ((1.2, 0.85), 1.2)):
        for ratios in (pair, pair[::-1]):
            assert worst_ratio([entry(0.12, ratio=value) for value in ratios])["ratio"] == pytest.approx(expected)


def test_least_headroom_in_both_orders():
    print("Vsd 0.12 V over 0.07 V and Vsd 0.20 V over 0.17 V: the second has the least headroom")
    for entries in ([entry(0.12, 0.07), entry(0.20, 0.17)], [entry(0.20, 0.17), entry(0.12, 0.07)]):
        assert least_headroom(entries)["vsd"] == pytest.approx(0.20)


def test_saturation_bound():
    print(f"Vsd 1 mV either side of Vdsat plus the {SATURATION_MARGIN * 1e3:.0f} mV margin")
    assert saturated(entry(0.07 + SATURATION_MARGIN + 0.001, 0.07))
    assert not saturated(entry(0.07 + SATURATION_MARGIN - 0.001, 0.07))
    assert not saturated(entry(0.05, 0.07))


def test_empty_selections_fail():
    print("no measured point gives no figure")
    for select in (least_vsd, worst_ratio, least_headroom):
        with pytest.raises(SimulationError):
            select([])


POINTS = [(0, 0.1928), (15, 0.4254)]
INDEXED = [(0, 0, 0.1928), (1, 15, 0.4254)]
TAILS = {"namp_tail_1": 128}
DIODES = {"nbias_diode_1": 128}
ZERO = "tracker_zero tracker_zero 0.3234\n"


def test_first_attempt_runs_without_optran():
    print("the first attempt turns optran off with a zero step ahead of its first op, the KLU retry keeps it")
    words = OPTRAN_OFF.split()
    assert words[0] == "optran" and len(words) == 7 and float(words[4]) == 0
    first = attempt_lines(ATTEMPTS[0][2], ATTEMPTS[0][1], INDEXED, TAILS, DIODES)
    assert first.index(OPTRAN_OFF) < first.index("op")
    retry = attempt_lines(ATTEMPTS[1][2], ATTEMPTS[1][1], INDEXED, TAILS, DIODES)
    assert not any(line.startswith("optran") for line in retry)


def test_every_op_follows_a_reset_and_its_options():
    print("each attempt's options stand between every reset and the op after it")
    for _, options, preamble in ATTEMPTS:
        lines = attempt_lines(preamble, options, INDEXED, TAILS, DIODES)
        ops = [index for index, line in enumerate(lines) if line == "op"]
        assert len(ops) == 1 + len(INDEXED)
        for index in ops:
            assert lines[index - 1] == options and lines[index - 2] == "reset"


MISSED = """replica_tail_start 1
Note: Starting source stepping
Warning: source stepping failed

Error: The operating point could not be simulated successfully.
xvco.xrindoAnalyses: Too many iterations without convergence

op simulation(s) aborted
Error: RHS "v(vdd) - v(xvco.xreplica.amp_tail)" invalid
replica_tail_vsd 1 1.205e-01
replica_tail_device 1 tail namp_tail_1 -7.5e-06 6.84e-02
replica_tail_device 1 diode nbias_diode_1 -7.6e-06 6.80e-02
replica_tail_point 1
"""


def test_missed_point_is_left_for_the_next_attempt():
    print("a point whose op failed, even with its old values echoed, is left out and the other one kept")
    log = ZERO + LOG.split("replica_tail_start 1")[0] + MISSED + "run_complete\n"
    assert sorted(converged_segments(log, [0, 1])) == [0]
    assert sorted(converged_segments(ZERO + LOG + "run_complete\n", [0, 1])) == [0, 1]


def test_broken_run_gives_no_point():
    print("a run that stopped early, or whose tracker zero point failed, gives no point at all")
    assert converged_segments(ZERO + LOG, [0, 1]) == {}
    failed_zero = "Error: The operating point could not be simulated successfully.\n"
    assert converged_segments(failed_zero + LOG + "run_complete\n", [0, 1]) == {}


def fake_runs(monkeypatch, directory, outcomes):
    """Replace the ngspice run by outcomes in turn, each (log, whether it raises), and keep every control."""
    controls = []

    def run(corner, name, title, body, control, extra=(), solver="klu", params=None, levels=()):
        controls.append((solver, control))
        log, raises = outcomes[len(controls) - 1]
        (directory / f"{name}.log").write_text(log)
        if raises:
            raise SimulationError(f"miss {len(controls)}")
        return log, None, 0.0

    monkeypatch.setattr(replica_tail, "run", run)
    return controls


def corner(directory):
    return SimpleNamespace(temperature=-40.0, directory=directory)


def test_no_attempt_converging_fails_loudly(monkeypatch, tmp_path):
    print("when every attempt misses a point the run must fail and name each attempt")
    missed = ZERO + LOG.split("replica_tail_start 1")[0] + MISSED + "run_complete\n"
    controls = fake_runs(monkeypatch, tmp_path, [(missed, True)] * len(ATTEMPTS))
    with pytest.raises(SimulationError, match="no operating point in any attempt at 1 of 2") as error:
        replica_tail.seed_run(corner(tmp_path), POINTS, TAILS, DIODES, 1.0)
    assert [solver for solver, _ in controls] == [solver for solver, _, _ in ATTEMPTS]
    assert all(f"miss {index}" in str(error.value) for index in range(1, len(ATTEMPTS) + 1))


def test_later_attempt_runs_only_the_missed_point(monkeypatch, tmp_path):
    print("point 1 missed on the first attempt comes from the second, which runs it alone")
    missed = ZERO + LOG.split("replica_tail_start 1")[0] + MISSED + "run_complete\n"
    second = ZERO + "replica_tail_start 1\n" + LOG.split("replica_tail_start 1\n")[1] + "run_complete\n"
    controls = fake_runs(monkeypatch, tmp_path, [(missed, True), (second, False)])
    entries = replica_tail.seed_run(corner(tmp_path), POINTS, TAILS, DIODES, 1.0)
    assert len(controls) == 2
    assert "replica_tail_start 0" in controls[0][1] and "replica_tail_start 1" in controls[0][1]
    assert "replica_tail_start 0" not in controls[1][1] and "replica_tail_start 1" in controls[1][1]
    assert [entry["band"] for entry in entries] == [0, 15]
    assert entries[0]["vsd"] == pytest.approx(0.1205)
    assert entries[1]["vsd"] == pytest.approx(0.1187)
    assert entries[1]["ratio"] == pytest.approx(7.4 / 7.6)


def test_run_at_another_temperature_fails(monkeypatch, tmp_path):
    print("a point that ran at 27 C in a -40 C corner must fail")
    log = ZERO + LOG.replace("TEMP = -40.000000", "TEMP = 27.000000") + "run_complete\n"
    fake_runs(monkeypatch, tmp_path, [(log, False)])
    with pytest.raises(SimulationError, match="27"):
        replica_tail.seed_run(corner(tmp_path), POINTS, TAILS, DIODES, 1.0)
