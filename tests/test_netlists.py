import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
MISMATCH = "delvtrand={mismatch*agauss(0,vth_sigma,1)}"
PORTS = {
    "bias_gen": "en vbn vbn_pump vdd vss",
    "pfd": "ref fb rst up upb dn dnb vdd vss",
    "pump": "up upb dn dnb trim0 trim1 trim2 trim3 vbn_pump vctrl vdd vss",
    "loop_filter": "vctrl vc1 vss",
    "vctrl_force": "cal_en cal_sel0 cal_sel1 vctrl vc1 vdd vss vmid",
    "vtoi": "vctrl vbn isum vdd vss",
    "band_dac": "band0 band1 band2 band3 cal_en vbn isum vdd vss",
    "drift_tracker": "vctrl vmid hold vbn isum vdrift vdd vss",
    "replica_bias": "isum en vtail vbp vdd vss",
    "delay_cell": "inp inn outp outn vtail vbp vdd vss",
    "buffer": "inp inn out vdd vss",
    "div2_tspc": "clk rst out vdd vss",
    "prog_div": "clk n_sel0 n_sel1 rst out vdd vss",
}
LEVELS = ["ring", "txclk_pll"]


def subcircuits(path):
    text = path.read_text().replace("\n+", " ")
    return {match.group(1): ([port for port in match.group(2).split() if "=" not in port], match.group(3))
            for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", text, re.M | re.S)}


def elements(body):
    for line in body.splitlines():
        code = line.split("$")[0].strip()
        if code and code[0] not in "*.":
            yield line, code.split()


@pytest.mark.parametrize("block", sorted(PORTS))
def test_block_has_the_plan_ports(block):
    circuits = subcircuits(SPICE / f"{block}.sp")
    assert list(circuits) == [block]
    assert circuits[block][0] == PORTS[block].split()


@pytest.mark.parametrize("block", sorted(PORTS) + LEVELS)
def test_every_device_follows_the_conventions(block):
    for name, (ports, body) in subcircuits(SPICE / f"{block}.sp").items():
        nets, loaded = set(), set()
        for line, tokens in elements(body):
            kind = tokens[0][0].upper()
            assert kind in "NRCX", f"{name}: {tokens[0]} is not a transistor, R, C or instance"
            if kind == "N":
                assert tokens[5] in ("nmos_lvt", "pmos_lvt"), f"{name}: {tokens[0]} is not a low-threshold device"
                assert MISMATCH in line, f"{name}: {tokens[0]} has no mismatch hook"
                assert "$" in line, f"{name}: {tokens[0]} gives no reason for its size"
                nets.update(tokens[1:5])
            elif kind in "RC":
                scale = "res_scale" if kind == "R" else "cap_scale"
                assert scale in line, f"{name}: {tokens[0]} is not scaled by {scale}"
                nets.update(tokens[1:3])
                if kind == "C" and "wire_" in line:
                    loaded.add(tokens[1])
                else:
                    assert "$" in line, f"{name}: {tokens[0]} gives no reason for its value"
            else:
                connections = [token for token in tokens[1:] if "=" not in token]
                nets.update(connections[:-1])
        unloaded = nets - set(ports) - loaded - {"0"}
        assert not unloaded, f"{name}: nets without a wire load: {sorted(unloaded)}"


def test_levels_load_nets_between_blocks_with_the_between_wire():
    for level in LEVELS:
        for name, (_, body) in subcircuits(SPICE / f"{level}.sp").items():
            for line, tokens in elements(body):
                if tokens[0][0].upper() == "C":
                    assert "wire_between*wire_scale*cap_scale" in line, f"{name}: {tokens[0]}"


def test_no_block_sets_corner_parameters():
    for path in SPICE.glob("*.sp"):
        assert not re.search(r"^\.(param|include|model|lib|option)", path.read_text(), re.M | re.I), path.name


def stage_devices(body, prefix):
    """Sizes of the N and C devices whose names start with prefix, keyed by the rest of the name."""
    sizes = {}
    for _, tokens in elements(body):
        name = tokens[0]
        if name[0] in "NC" and name[1:].startswith(prefix) and not name.startswith("Cw_"):
            values = tokens[5:] if name[0] == "N" else tokens[3:]
            sizes[name[0] + name[1 + len(prefix):]] = [value for value in values if not value.startswith("delvtrand")]
    return sizes


def test_replica_stage_equals_the_delay_cell():
    _, cell = subcircuits(SPICE / "delay_cell.sp")["delay_cell"]
    _, replica = subcircuits(SPICE / "replica_bias.sp")["replica_bias"]
    stage = stage_devices(cell, "")
    assert len(stage) == 9
    assert stage_devices(replica, "rep_") == stage


def test_opened_ring_matches_the_closed_ring():
    opened = subcircuits(SPICE.parent / "bench" / "oscillator" / "ring_loop.sp")["ring"][1]
    closed = subcircuits(SPICE / "ring.sp")["ring"][1]

    def stages(body):
        return {words[0]: words[1:] for _, words in elements(body) if words[0].startswith(("Xstage", "Cw_s"))}

    expected = stages(closed)
    expected["Xstage1"] = ["break_p", "break_n"] + expected["Xstage1"][2:]
    assert stages(opened) == expected
