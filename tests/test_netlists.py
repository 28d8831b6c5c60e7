import re
from pathlib import Path

import pytest

SPICE = Path(__file__).resolve().parent.parent / "spice"
LOOP = SPICE.parent / "bench" / "loop"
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


def top_elements(path):
    """Element tokens outside every .subckt of a deck, keyed by element name."""
    text = re.sub(r"^\.subckt.*?^\.ends", "", path.read_text().replace("\n+", " "), flags=re.M | re.S | re.I)
    return {tokens[0]: tokens[1:] for _, tokens in elements(text)}


def leaf_supplies(level, connections, circuits):
    """(cell, net on its vdd pin) of every leaf block below level, with the level's ports on connections."""
    found = []
    for cell, pins in leaf_connections(level, connections, circuits):
        assert len(pins) == len(subcircuits(SPICE / f"{cell}.sp")[cell][0]), f"{level}: a {cell} lacks pins"
        if "vdd" in pins:
            found.append((cell, pins["vdd"]))
    return found


def test_txclk_pll_feeds_every_block_from_its_vdd_pin():
    from bench.loop.loop import POWER_GROUPS

    circuits = subcircuits(SPICE / "txclk_pll.sp")
    supplies = leaf_supplies("txclk_pll", circuits["txclk_pll"][0], circuits)
    print(f"txclk_pll: {len(supplies)} blocks with a supply pin")
    assert {cell for cell, _ in supplies} == {cell for cells in POWER_GROUPS.values() for cell in cells}
    assert {net for _, net in supplies} == {"vdd"}


def test_in_lock_deck_connects_exactly_as_txclk_pll():
    from bench.loop.loop import POWER_GROUPS

    ports, body = subcircuits(SPICE / "txclk_pll.sp")["txclk_pll"]
    deck = top_elements(LOOP / "loop_full.sp")
    supplies = {f"vdd_{group}": group for group in POWER_GROUPS}

    # one zero-volt source a group, from vdd
    sources = {name: tokens for name, tokens in deck.items() if name.upper().startswith("V")}
    assert sources == {f"Vsupply_{group}": [f"vdd_{group}", "vdd", "0"] for group in POWER_GROUPS}

    # the rest as txclk_pll's body, with the group supplies on vdd and vss on ground
    expected = {name: ["0" if net == "vss" else net for net in tokens] for name, tokens in
                [(tokens[0], tokens[1:]) for _, tokens in elements(body)]}
    placed = {name: ["vdd" if net in supplies else net for net in tokens] for name, tokens in deck.items()
              if name not in sources}
    print(f"loop_full.sp: {len(placed)} elements of txclk_pll and {len(sources)} group sources")
    assert placed == expected

    # txclk_pll's inner nets stay clear of the drive's
    inner = {net for tokens in expected.values() for net in tokens if "=" not in net and not net.startswith("{")}
    inner -= set(ports) | {"0"} | {tokens[-1] for name, tokens in expected.items() if name[0].upper() == "X"}
    drive = {net for tokens in top_elements(LOOP / "loop_drive.sp").values() for net in tokens}
    assert inner and not inner & drive


def test_in_lock_deck_feeds_each_group_its_own_blocks():
    from bench.loop.loop import POWER_GROUPS

    circuits = subcircuits(SPICE / "txclk_pll.sp")
    deck = top_elements(LOOP / "loop_full.sp")
    found = {}
    for name in ("Xcore", "Xoscillator"):
        words = [token for token in deck[name] if "=" not in token]
        for cell, net in leaf_supplies(words[-1], words[:-1], circuits):
            assert net.startswith("vdd_"), f"{name}: {cell} is fed from {net}, not a group's supply"
            found.setdefault(net.removeprefix("vdd_"), set()).add(cell)
    for group, cells in found.items():
        print(f"group {group}: {', '.join(sorted(cells))}")
    assert found == {group: set(cells) for group, cells in POWER_GROUPS.items()}


def leaf_connections(level, connections, circuits):
    """(cell, {pin: net}) of every leaf block below level, with the level's ports on connections."""
    ports, body = circuits[level]
    nets = dict(zip(ports, connections))
    found = []
    for _, tokens in elements(body):
        if tokens[0][0].upper() != "X":
            continue
        words = [token for token in tokens[1:] if "=" not in token]
        cell, outer = words[-1], [nets.get(net, f"{level}.{net}") for net in words[:-1]]
        if cell in circuits:
            found += leaf_connections(cell, outer, circuits)
        else:
            found.append((cell, dict(zip(subcircuits(SPICE / f"{cell}.sp")[cell][0], outer))))
    return found


def test_the_drift_tracker_sits_on_the_bias_chain_and_its_own_pin():
    circuits = subcircuits(SPICE / "txclk_pll.sp")
    ports = circuits["txclk_pll"][0]
    blocks = {}
    for cell, pins in leaf_connections("txclk_pll", ports, circuits):
        blocks.setdefault(cell, []).append(pins)
    (tracker,) = blocks["drift_tracker"]
    (force,) = blocks["vctrl_force"]
    (vtoi,) = blocks["vtoi"]
    (replica,) = blocks["replica_bias"]
    (band,) = blocks["band_dac"]
    print(f"drift_tracker: {tracker}")
    assert tracker["vctrl"] == "vctrl" and tracker["vmid"] == force["vmid"] != "vctrl"
    assert tracker["hold"] == "drift_hold" and "drift_hold" in ports and band["cal_en"] == "cal_en"
    assert tracker["vbn"] == vtoi["vbn"] and tracker["isum"] == vtoi["isum"] == replica["isum"]
    assert tracker["vdrift"] not in ports and tracker["vdd"] == "vdd"

    # vdrift is a port of the two levels that benches force it on
    for level in ("txclk_oscillator", "txclk_vco"):
        assert "vdrift" in circuits[level][0] and "drift_hold" in circuits[level][0]


@pytest.mark.parametrize("block", ["bias_gen", "pump", "replica_bias"])
def test_split_devices_are_equal_instances(block):
    groups = {}
    for _, (_, body) in subcircuits(SPICE / f"{block}.sp").items():
        for _, tokens in elements(body):
            numbered = re.fullmatch(r"(N\w+?)_(\d+)", tokens[0])
            if numbered:
                groups.setdefault(numbered.group(1), []).append((int(numbered.group(2)), tokens))
    assert groups, f"{block} has no split devices"
    for group, members in groups.items():
        assert sorted(number for number, _ in members) == list(range(1, len(members) + 1)), f"{block}: {group}"
        shapes = {(tokens[1], tokens[2], tokens[4], " ".join(tokens[5:])) for _, tokens in members}
        assert len(shapes) == 1, f"{block}: {group} instances differ in drain, gate, bulk or size"
        print(f"{block}: {group} is {len(members)} equal instances")
