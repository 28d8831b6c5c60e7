import pytest

from bench.common.merge_parallel import MergeError, merge_cells, merge_netlist

BRANCHES = """.subckt cell out bias vss
Na_1 out bias a_1 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight
Ra_1 a_1 vss {100k*res_scale} $ degeneration
Cw_a_1 a_1 vss {wire_local*wire_scale*cap_scale}
Na_2 out bias a_2 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight
Ra_2 a_2 vss {100k*res_scale} $ degeneration
Cw_a_2 a_2 vss {wire_local*wire_scale*cap_scale}
Na_3 out bias a_3 vss nmos_lvt l=42n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ weight
Ra_3 a_3 vss {100k*res_scale} $ degeneration
Cw_a_3 a_3 vss {wire_local*wire_scale*cap_scale}
Nb_1 out bias b_1 vss nmos_lvt l=42n nfin=2 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ other weight
Rb_1 b_1 vss {200k*res_scale} $ degeneration
.ends
"""


def test_identical_branches_become_one_with_their_sum():
    merged, removed = merge_netlist(BRANCHES)
    print(merged)
    assert removed == 6
    lines = merged.splitlines()
    assert "Na_1 out bias a_1 vss nmos_lvt l=42n nfin=12 delvtrand={mismatch*agauss(0,vth_sigma,1)}" in lines
    assert "Ra_1 a_1 vss {(100k*res_scale)/3}" in lines
    assert "Cw_a_1 a_1 vss {(wire_local*wire_scale*cap_scale)*3}" in lines
    assert not any(line.startswith(("Na_2", "Ra_3", "Cw_a_2")) for line in lines)


def test_a_different_branch_is_kept_apart():
    merged, _ = merge_netlist(BRANCHES)
    assert "Nb_1 out bias b_1 vss nmos_lvt l=42n nfin=2" in merged
    assert "Rb_1 b_1 vss {200k*res_scale}" in merged


def test_branches_with_a_shared_source_keep_their_resistors():
    shared = BRANCHES.replace("a_2 vss nmos_lvt", "a_1 vss nmos_lvt")
    merged, removed = merge_netlist(shared)
    print(merged)
    assert "Ra_1 a_1 vss {100k*res_scale}" in merged and "Ra_3 a_3 vss {100k*res_scale}" in merged
    assert "Na_1 out bias a_1 vss nmos_lvt l=42n nfin=8" in merged and "Na_2" not in merged
    assert removed == 1


def test_a_branch_without_fins_fails():
    with pytest.raises(MergeError):
        merge_netlist(BRANCHES.replace("nfin=4", "w=4"))


def test_parallel_devices_become_one_with_their_fins_summed():
    cell = """.subckt copies out gate vdd
Nunit_0 out gate vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ unit
Nunit_1 out gate vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ unit
Nother other gate vdd vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ unit elsewhere
.ends
"""
    merged, removed = merge_netlist(cell)
    print(merged)
    assert removed == 1
    assert "Nunit_0 out gate vdd vdd pmos_lvt l=42n nfin=32" in merged
    assert "Nunit_1" not in merged and "Nother other gate vdd vdd pmos_lvt l=42n nfin=16" in merged


STACKS = """.subckt copies out gate vdd
Ntop_0 out gate mid_0 vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ cascode
Nrail_0 mid_0 gate vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ rail
Cw_mid_0 mid_0 vdd {wire_local*wire_scale*cap_scale}
Ntop_1 out gate mid_1 vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ cascode
Nrail_1 mid_1 gate vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ rail
Cw_mid_1 mid_1 vdd {wire_local*wire_scale*cap_scale}
Ntop_2 out gate mid_2 vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ cascode
Nrail_2 mid_2 gate vdd vdd pmos_lvt l=84n nfin=4 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ rail
Cw_mid_2 mid_2 vdd {wire_local*wire_scale*cap_scale}
Nshort_0 other gate short_0 vdd pmos_lvt l=42n nfin=16 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ elsewhere
Nshort_rail_0 short_0 gate vdd vdd pmos_lvt l=84n nfin=8 delvtrand={mismatch*agauss(0,vth_sigma,1)} $ other rail
.ends
"""


def test_identical_stacks_become_one_with_their_fins_summed():
    merged, removed = merge_netlist(STACKS)
    print(merged)
    lines = merged.splitlines()
    assert removed == 6
    assert "Ntop_0 out gate mid_0 vdd pmos_lvt l=42n nfin=48 delvtrand={mismatch*agauss(0,vth_sigma,1)}" in lines
    assert "Nrail_0 mid_0 gate vdd vdd pmos_lvt l=84n nfin=12 delvtrand={mismatch*agauss(0,vth_sigma,1)}" in lines
    assert "Cw_mid_0 mid_0 vdd {(wire_local*wire_scale*cap_scale)*3}" in lines
    assert not any(line.startswith(("Ntop_1", "Nrail_2", "Cw_mid_1")) for line in lines)


def test_a_stack_that_differs_in_a_value_or_an_outer_node_is_kept_apart():
    merged, _ = merge_netlist(STACKS)
    assert "Nshort_rail_0 short_0 gate vdd vdd pmos_lvt l=84n nfin=8" in merged
    moved, removed = merge_netlist(STACKS.replace("Ntop_1 out gate", "Ntop_1 other gate"))
    print(moved)
    assert removed == 3
    assert "Ntop_1 other gate mid_1 vdd" in moved and "Ntop_0 out gate mid_0 vdd pmos_lvt l=42n nfin=32" in moved


def test_a_node_that_a_gate_touches_is_not_inside_a_stack():
    tapped = STACKS.replace("Nshort_0 other gate short_0", "Nshort_0 other mid_2 short_0")
    merged, removed = merge_netlist(tapped)
    print(merged)
    assert "Ntop_2 out gate mid_2 vdd pmos_lvt l=42n nfin=16" in merged
    assert "Ntop_0 out gate mid_0 vdd pmos_lvt l=42n nfin=32" in merged
    assert removed == 3


def test_a_kept_cell_stays_as_drawn(tmp_path):
    print("merge_cells with the pump kept as drawn")
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "pump.sp").write_text(BRANCHES)
    (cells / "vtoi.sp").write_text(BRANCHES)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* cells\n.include "{cells / "pump.sp"}"\n.include "{cells / "vtoi.sp"}"\n')
    path, removed = merge_cells(netlist, tmp_path, keep=("pump",))
    assert path.name == "cells_merged_but_pump.spice"
    text = path.read_text()
    assert f'.include "{cells / "pump.sp"}"' in text
    assert f'.include "{tmp_path / "merged_vtoi.sp"}"' in text
    assert not (tmp_path / "merged_pump.sp").exists()
    assert removed > 0
    everything, all_removed = merge_cells(netlist, tmp_path)
    assert everything.name == "cells_merged.spice"
    assert all_removed == 2 * removed
