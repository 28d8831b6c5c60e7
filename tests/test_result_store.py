"""Tests of the store of bench parts"""

import json
from types import SimpleNamespace

import numpy as np
import pytest

import result_store
from spice_run import SimulationError

REACHED = """* cell a
.subckt cell_a in out vdd vss w=1
Ninner out in vss vss nmos_lvt l=21n nfin={w*2}
Xdeeper out vss cell_c
.ends
"""
DEEPER = """* cell c
.subckt cell_c a b
R1 a b 1k
.ends
"""
UNREACHED = """* cell b
.subckt cell_b in out
R1 in out {10k*res_scale}
.ends
"""
DECK = """* a test deck
Xa in out vdd 0
+ cell_a w = {2 * 3}
"""


@pytest.fixture
def corner(tmp_path, monkeypatch):
    bench = tmp_path / "bench"
    bench.mkdir()
    (bench / "test.sp").write_text(DECK)
    (bench / "stimulus.sp").write_text("* stimulus\n")
    (bench / "code.py").write_text("# bench code\n")
    spice = tmp_path / "spice"
    spice.mkdir()
    for name, text in (("cell_a", REACHED), ("cell_b", UNREACHED), ("cell_c", DEEPER)):
        (spice / f"{name}.sp").write_text(text)
    (spice / "level.sp").write_text("* level\n")
    (tmp_path / "models.pm").write_text("* model cards\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {tmp_path / 'models.pm'}\n.temp 25\n.param vdd=0.7\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f'.include "{spice / name}.sp"\n' for name in ("cell_a", "cell_b", "cell_c")))
    osdi = tmp_path / "model.osdi"
    osdi.write_bytes(b"osdi")
    directory = tmp_path / "run"
    directory.mkdir()
    monkeypatch.setattr(result_store, "BENCH", bench)
    monkeypatch.setattr(result_store, "STIMULUS", bench / "stimulus.sp")
    monkeypatch.setattr(result_store, "LEVELS", (spice / "level.sp",))
    monkeypatch.setattr(result_store, "ROOT", tmp_path)
    return SimpleNamespace(name="tt", header=header, netlist=netlist, osdi=osdi, directory=directory,
                           spice=spice, root=tmp_path)


def key(corner, figures=None):
    return json.dumps(result_store.part_inputs(corner, ["test.sp"], figures or {}), sort_keys=True)


def test_instances_skip_parameters_braces_and_continuations():
    assert result_store.instantiated(DECK) == {"cell_a"}
    assert result_store.instantiated("Xb a b cell_b params: w=2\nR1 a b 1k\n") == {"cell_b"}


def test_subcircuits_split_from_the_top_level():
    top, subcircuits = result_store.split_subcircuits(REACHED + "R9 a b 1\n")
    assert set(subcircuits) == {"cell_a"}
    assert "R9" in top and "Ninner" not in top
    with pytest.raises(SimulationError):
        result_store.split_subcircuits(".subckt open a b\nR1 a b 1\n")


def test_digest_follows_reached_cells_only(corner):
    first = key(corner)
    assert "subckt/cell_c" in first and "subckt/cell_b" not in first

    # an unreached subcircuit may change
    (corner.spice / "cell_b.sp").write_text(UNREACHED.replace("10k", "30k"))
    assert key(corner) == first

    # a reached one, however deep, may not, nor a top level, nor a figure
    (corner.spice / "cell_c.sp").write_text(DEEPER.replace("1k", "2k"))
    second = key(corner)
    assert second != first
    (corner.spice / "cell_b.sp").write_text("* cell b, with a global line\n.param extra=1\n" + UNREACHED)
    assert key(corner) != second
    assert key(corner, {"taps_v": [0.2]}) != key(corner, {"taps_v": [0.3]})


def test_digest_follows_model_cards_and_bench_code(corner):
    first = key(corner)
    (corner.root / "models.pm").write_text("* other model cards\n")
    second = key(corner)
    assert second != first
    (corner.root / "bench" / "code.py").write_text("# changed bench code\n")
    assert key(corner) != second


def test_unknown_subcircuit_fails(corner):
    (corner.root / "bench" / "test.sp").write_text(DECK + "Xn a b cell_missing\n")
    with pytest.raises(SimulationError, match="cell_missing"):
        key(corner)


def test_second_call_reads_back_lines_files_and_value(corner, capsys):
    calls = []

    def compute():
        calls.append(1)
        print("running test at tt")
        print("fmin_ghz = 1.5193")
        (corner.directory / "tuning.txt").write_text("0 1.5\n")
        return {"curves": np.array([[1.5, 2.0]]), "fmax": np.float64(6.5)}

    store = corner.root / "build" / "results"
    first = result_store.remembered(corner, "part", ["test.sp"], {"taps_v": [0.2]}, compute, ("tuning.txt",), store)
    assert first == {"curves": [[1.5, 2.0]], "fmax": 6.5}
    capsys.readouterr()
    (corner.directory / "tuning.txt").unlink()

    second = result_store.remembered(corner, "part", ["test.sp"], {"taps_v": [0.2]}, compute, ("tuning.txt",), store)
    printed = capsys.readouterr().out.splitlines()
    assert second == first and len(calls) == 1
    assert "fmin_ghz = 1.5193" in printed
    assert "  stored | running test at tt" in printed and "running test at tt" not in printed
    assert (corner.directory / "tuning.txt").read_text() == "0 1.5\n"

    # other figures run again
    result_store.remembered(corner, "part", ["test.sp"], {"taps_v": [0.3]}, compute, ("tuning.txt",), store)
    assert len(calls) == 2


def test_garbled_record_fails(corner):
    store = corner.root / "build" / "results"
    result_store.remembered(corner, "part", ["test.sp"], {}, lambda: 1, store=store)
    (record,) = store.glob("part-tt-*.json")
    record.write_text(record.read_text()[:40])
    with pytest.raises(SimulationError, match="cannot be read"):
        result_store.remembered(corner, "part", ["test.sp"], {}, lambda: 1, store=store)
