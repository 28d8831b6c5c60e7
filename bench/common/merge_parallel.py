"""Parallel branch merging for runs without mismatch"""

import re
from pathlib import Path
from collections import defaultdict

SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", re.M | re.S | re.I)
NFIN = re.compile(r"\bnfin=(\d+)\b")


class MergeError(ValueError):
    pass


def scaled(value, factor, operation):
    """A SPICE value or {expression} divided or multiplied by an integer factor, as an expression."""
    inner = value[1:-1] if value.startswith("{") and value.endswith("}") else value
    return f"{{({inner}){operation}{factor}}}"


def merge_body(ports, body):
    """One subcircuit body with every group of identical degenerated branches merged into one.

    A branch is a transistor whose source node is private to it, one resistor from that node and any
    capacitors on it. Branches that agree in every other node and value carry equal currents when
    mismatch is off, so a group of k becomes its first member with k times the fins, the resistor
    divided by k and the capacitors multiplied by k. Returns (body, number of elements removed).
    """
    lines = body.splitlines()
    elements = []
    for index, line in enumerate(lines):
        code = line.split("$")[0].strip()
        if code and code[0] not in "*.+":
            elements.append((index, code.split()))
    uses = defaultdict(list)
    for index, tokens in elements:
        kind = tokens[0][0].upper()
        nodes = tokens[1:5] if kind == "N" else tokens[1:3] if kind in "RC" else tokens[1:-1]
        for node in nodes:
            uses[node].append((index, tokens))

    groups = defaultdict(list)
    for index, tokens in elements:
        if tokens[0][0].upper() != "N" or len(tokens) < 6:
            continue
        source = tokens[3]
        if source in ports or source in ("0", "vss", "vdd"):
            continue
        others = [(other, words) for other, words in uses[source] if other != index]
        resistors = [(other, words) for other, words in others if words[0][0].upper() == "R"]
        capacitors = [(other, words) for other, words in others if words[0][0].upper() == "C"]
        if len(resistors) != 1 or len(resistors) + len(capacitors) != len(others):
            continue
        resistor = resistors[0][1]
        far = resistor[2] if resistor[1] == source else resistor[1]
        key = (tokens[1], tokens[2], tokens[4], " ".join(tokens[5:]), far, resistor[3],
               tuple(sorted(words[3] for _, words in capacitors)))
        groups[key].append((index, resistors[0][0], [other for other, _ in capacitors]))

    removed = set()
    replaced = {}
    for members in groups.values():
        if len(members) < 2:
            continue
        count = len(members)
        first, resistor, capacitors = members[0]
        device = lines[first].split("$")[0].split()
        match = NFIN.search(" ".join(device))
        if not match:
            raise MergeError(f"{device[0]} has no nfin to scale")
        replaced[first] = NFIN.sub(f"nfin={int(match.group(1)) * count}", " ".join(device))
        words = lines[resistor].split("$")[0].split()
        replaced[resistor] = " ".join(words[:3] + [scaled(words[3], count, "/")])
        for capacitor in capacitors:
            words = lines[capacitor].split("$")[0].split()
            replaced[capacitor] = " ".join(words[:3] + [scaled(words[3], count, "*")])
        for _, other_resistor, other_capacitors in members[1:]:
            removed.update([_ for _ in (other_resistor, *other_capacitors)])
        removed.update(index for index, _, _ in members[1:])

    kept = [replaced.get(index, line) for index, line in enumerate(lines) if index not in removed]
    return "\n".join(kept), len(removed)


def merge_devices(body):
    """One subcircuit body with every group of identical transistors on the same four nodes merged into one
    with the summed fins. Returns (body, number of elements removed)."""
    lines = body.splitlines()
    groups = {}
    for index, line in enumerate(lines):
        code = line.split("$")[0].strip()
        if not code or code[0].upper() != "N":
            continue
        tokens = code.split()
        groups.setdefault((tuple(tokens[1:5]), " ".join(tokens[5:])), []).append(index)
    removed, replaced = set(), {}
    for members in groups.values():
        if len(members) < 2:
            continue
        first = lines[members[0]].split("$")[0].split()
        match = NFIN.search(" ".join(first))
        if not match:
            raise MergeError(f"{first[0]} has no nfin to scale")
        replaced[members[0]] = NFIN.sub(f"nfin={int(match.group(1)) * len(members)}", " ".join(first))
        removed.update(members[1:])
    kept = [replaced.get(index, line) for index, line in enumerate(lines) if index not in removed]
    return "\n".join(kept), len(removed)


def merge_stacks(ports, body):
    """One subcircuit body with every group of identical transistor stacks merged into one.

    A stack is a chain of transistors joined drain to source through inner nodes that only the two transistors and
    capacitors touch, as a self-cascode or a cascoded source is drawn. Stacks that agree in every outer node and
    value, with their elements in the same order, carry equal currents when mismatch is off, so a group of k
    becomes its first member with k times the fins and its inner capacitors multiplied by k. Returns (body, number
    of elements removed).
    """
    lines = body.splitlines()
    elements = {}
    for index, line in enumerate(lines):
        code = line.split("$")[0].strip()
        if code and code[0] not in "*.+":
            elements[index] = code.split()
    touching = defaultdict(list)
    for index, tokens in elements.items():
        kind = tokens[0][0].upper()
        nodes = tokens[1:5] if kind == "N" else tokens[1:3] if kind in "RC" else tokens[1:-1]
        for position, node in enumerate(nodes):
            touching[node].append((index, kind, position))

    # inner nodes: two transistors on drain or source, and capacitors
    inner = set()
    for node, uses in touching.items():
        if node in ports or node in ("0", "vss", "vdd"):
            continue
        transistors = [(index, position) for index, kind, position in uses if kind == "N"]
        if (len(transistors) == 2 and all(position in (0, 2) for _, position in transistors)
                and len({index for index, _ in transistors}) == 2
                and all(kind in "NC" for _, kind, _ in uses)):
            inner.add(node)

    # stacks as the transistors and capacitors joined through inner nodes
    stacks, seen = [], set()
    for node in sorted(inner, key=lambda name: touching[name][0][0]):
        if node in seen:
            continue
        members, nodes, pending = set(), set(), [node]
        while pending:
            current = pending.pop()
            if current in nodes:
                continue
            nodes.add(current)
            for index, kind, _ in touching[current]:
                members.add(index)
                if kind == "N":
                    pending += [other for other in elements[index][1:5] if other in inner and other not in nodes]
        seen |= nodes
        stacks.append((sorted(members), nodes))

    # group the stacks by their text with the inner nodes renamed in order
    groups = defaultdict(list)
    for members, nodes in stacks:
        names, signature = {}, []
        for index in members:
            tokens = elements[index]
            renamed = [names.setdefault(token, f"<{len(names)}>") if token in nodes else token for token in tokens[1:]]
            signature.append((tokens[0][0].upper(), tuple(renamed)))
        groups[tuple(signature)].append(members)

    removed, replaced = set(), {}
    for members_list in groups.values():
        if len(members_list) < 2:
            continue
        count = len(members_list)
        for index in members_list[0]:
            tokens = elements[index]
            if tokens[0][0].upper() == "N":
                match = NFIN.search(" ".join(tokens))
                if not match:
                    raise MergeError(f"{tokens[0]} has no nfin to scale")
                replaced[index] = NFIN.sub(f"nfin={int(match.group(1)) * count}", " ".join(tokens))
            else:
                replaced[index] = " ".join(tokens[:3] + [scaled(tokens[3], count, "*")])
        for members in members_list[1:]:
            removed.update(members)

    kept = [replaced.get(index, line) for index, line in enumerate(lines) if index not in removed]
    return "\n".join(kept), len(removed)


def merge_netlist(text):
    """Every subcircuit of a netlist with its identical degenerated branches, stacks and parallel devices merged.

    Returns (text, elements removed).
    """
    total = 0

    def merge(match):
        nonlocal total
        ports = [port for port in match.group(2).split() if "=" not in port]
        body, removed = merge_body(ports, match.group(3))
        body, stacked = merge_stacks(ports, body)
        body, parallel = merge_devices(body)
        total += removed + stacked + parallel
        return f".subckt {match.group(1)} {match.group(2)}\n{body}\n.ends"

    return SUBCIRCUIT.sub(merge, text), total


def merge_cells(netlist, directory, keep=()):
    """A copy of a cells netlist of .include lines, each included file merged, written in directory.

    The files named in keep (by stem, such as pump) stay included as drawn. Returns (path of the new cells
    netlist, elements removed).
    """
    lines, total = [], 0
    for line in netlist.read_text().splitlines():
        include = re.match(r'^\.include\s+"?([^"\s]+)"?\s*$', line, re.I)
        if not include:
            lines.append(line)
            continue
        source = Path(include.group(1))
        if source.stem in keep:
            lines.append(line)
            continue
        merged, removed = merge_netlist(source.read_text())
        target = directory / f"merged_{source.name}"
        target.write_text(merged + "\n")
        lines.append(f'.include "{target}"')
        total += removed
    path = directory / ("cells_merged.spice" if not keep else f"cells_merged_but_{'_'.join(sorted(keep))}.spice")
    path.write_text("\n".join(lines) + "\n")
    return path, total
