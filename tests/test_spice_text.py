"""Tests of the netlist text reader"""

import pytest

from bench.common import spice_text
from bench.common.spice_run import SimulationError

CELL = """* cell a
.subckt cell_a in out vdd vss w=1
Ninner out in vss vss nmos_lvt l=21n nfin={w*2}
+ delvtrand=0
Xdeeper out vss cell_c
.ends
"""


def test_continuations_join_the_line_above():
    lines = spice_text.logical_lines(CELL)
    assert lines[2] == "Ninner out in vss vss nmos_lvt l=21n nfin={w*2}  delvtrand=0"
    assert len(lines) == 5


def test_subcircuits_split_from_the_top_level():
    top, subcircuits = spice_text.split_subcircuits(CELL + "R9 a b 1\n")
    assert set(subcircuits) == {"cell_a"}
    assert "R9" in top and "Ninner" not in top
    assert subcircuits["cell_a"].splitlines()[-1] == ".ends"


def test_an_open_or_stray_subcircuit_fails():
    with pytest.raises(SimulationError):
        spice_text.split_subcircuits(".subckt open a b\nR1 a b 1\n")
    with pytest.raises(SimulationError):
        spice_text.split_subcircuits("R1 a b 1\n.ends\n")
    with pytest.raises(SimulationError):
        spice_text.split_subcircuits(".subckt a x\n.subckt b y\n.ends\n.ends\n")


def test_includes_are_followed_in_order(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "a.sp").write_text(CELL)
    (tmp_path / "cells" / "b.sp").write_text("* b\n.include a.sp\n")
    top = tmp_path / "top.sp"
    top.write_text('* top\n.include "cells/b.sp"\n.inc cells/a.sp\n')
    assert [path.name for path in spice_text.spice_files(top)] == ["top.sp", "b.sp", "a.sp"]


def test_a_missing_include_fails(tmp_path):
    top = tmp_path / "top.sp"
    top.write_text("* top\n.include nowhere.sp\n")
    with pytest.raises(SimulationError):
        spice_text.spice_files(top)
