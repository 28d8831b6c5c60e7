"""SPICE netlist text"""

import re
from pathlib import Path

from bench.common.spice_run import SimulationError

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+[\"']?([^\"'\s]+)[\"']?", re.I)


def logical_lines(text):
    """The lines of a SPICE text with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_files(path, found=None):
    """path and every file that it includes, in order, as {path: text}."""
    found = {} if found is None else found
    path = Path(path).resolve()
    if path in found:
        return found
    if not path.is_file():
        raise SimulationError(f"{path} is included but does not exist")
    text = path.read_text(errors="replace")
    found[path] = text
    for line in logical_lines(text):
        match = INCLUDE.match(line)
        if match:
            spice_files(path.parent / match.group(1), found)
    return found


def split_subcircuits(text):
    """(the text outside any subcircuit, {lower-case name: the subcircuit's text})."""
    top, subcircuits, name, body = [], {}, None, []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise SimulationError(f"a .subckt line inside a subcircuit or without a name: '{line}'")
            name, body = words[1].lower(), [line]
        elif keyword == ".ends":
            if name is None:
                raise SimulationError("an .ends line outside a subcircuit")
            subcircuits[name] = "\n".join(body + [line])
            name = None
        elif name is not None:
            body.append(line)
        else:
            top.append(line)
    if name is not None:
        raise SimulationError(f"subcircuit {name} has no .ends")
    return "\n".join(top), subcircuits
