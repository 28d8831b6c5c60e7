"""Bench parts kept under a digest of their inputs

A part of a bench whose inputs are all unchanged reads its result back from build/results instead of
running again. In the filter fault's copy, for example, the blocks bench reruns the detector parts and the
model, which the filter reaches, and reads back the oscillator and divider parts, which it does not.

The digest covers everything that the part's ngspice runs read or that its code computes from:
- the corner's header and every file that it includes (the kit's model cards);
- of each cell file, the statements of its top level and the subcircuits that the part's decks reach
  through their instances;
- every other deck file whole (the part's decks and what they include, the stimulus and the levels);
- every file in bench/, the Python and numpy versions, ngspice's version, the OSDI model and ngspice's
  start-up file;
- the figures handed to the part, in the form in which its decks write them.

A record that cannot be read fails the bench; delete build/results to run every part again.
"""

import contextlib
import fcntl
import hashlib
import io
import json
import os
import platform
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from spice_run import BENCH, LEVELS, ROOT, STIMULUS, SimulationError

STORE = ROOT / "build" / "results"
FIGURE_LINE = re.compile(r"^[A-Za-z_][A-Za-z0-9_]* = \S+$")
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


def instantiated(text):
    """Lower-case names of the subcircuits that the X lines of text instantiate."""
    names = set()
    for line in logical_lines(text):
        if not line[:1] in ("X", "x"):
            continue
        line = re.sub(r"\{[^}]*\}", "{}", line)
        line = re.sub(r"\s*=\s*", "=", line.split(" params:")[0])
        words = [word for word in line.split()[1:] if "=" not in word]
        if not words:
            raise SimulationError(f"an instance without a subcircuit: '{line}'")
        names.add(words[-1].lower())
    return names


def digest_text(text):
    return hashlib.sha256(text.replace(str(ROOT), "<root>").encode()).hexdigest()


def digest_file(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def tool_inputs(corner):
    """The digests of the code, the tools and the corner that every part depends on."""
    inputs = {f"bench/{path.name}": digest_file(path) for path in sorted(BENCH.iterdir()) if path.is_file()}
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if version.returncode != 0 or "ngspice" not in version.stdout:
        raise SimulationError("ngspice -v did not give its version")
    inputs["ngspice"] = digest_text(version.stdout)
    inputs["python"] = f"{platform.python_version()} numpy {np.__version__}"
    inputs["osdi"] = digest_file(corner.osdi)
    start_up = Path(os.environ.get("HOME", "/nonexistent")) / ".spiceinit"
    inputs["spiceinit"] = digest_text(start_up.read_text()) if start_up.is_file() else "none"
    for path, text in spice_files(corner.header).items():
        inputs[f"header/{path.name}"] = digest_text(text)
    return inputs


def part_inputs(corner, decks, figures):
    """{input: digest} of a part that runs the bench decks named in decks with the corner's cells."""
    inputs = tool_inputs(corner)

    # cells: the statements of their top level, subcircuits only where reached
    # Comments are left out of the top level, so that benches whose cell lists differ share a part.
    library = {}
    cells = spice_files(corner.netlist)
    for path, text in cells.items():
        if path == Path(corner.netlist).resolve():
            continue
        top, subcircuits = split_subcircuits(text)
        statements = [line for line in top.splitlines() if line.strip() and not line.lstrip().startswith("*")]
        if statements:
            inputs[f"cells/{path.name}"] = digest_text("\n".join(statements))
        library.update(subcircuits)

    # decks whole, and the subcircuits that they define
    deck_texts = {}
    for deck in (*(BENCH / name for name in decks), STIMULUS, *LEVELS):
        deck_texts.update(spice_files(deck))
    tops = []
    for path, text in deck_texts.items():
        inputs[f"decks/{path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}"] = digest_text(text)
        top, subcircuits = split_subcircuits(text)
        tops.append(top)
        library.update(subcircuits)

    # the subcircuits reached from the decks' own instances
    wanted = set().union(*(instantiated(top) for top in tops if top))
    reached = set()
    while wanted:
        name = wanted.pop()
        if name in reached:
            continue
        if name not in library:
            raise SimulationError(f"a deck of this part instantiates {name}, which no cell or level defines")
        reached.add(name)
        wanted |= instantiated(library[name]) - reached
    for name in sorted(reached):
        inputs[f"subckt/{name}"] = digest_text(library[name])
    inputs["figures"] = digest_text(json.dumps(figures, sort_keys=True))
    return inputs


def plain(value):
    """value with numpy arrays and numbers made lists and Python numbers, for JSON."""
    if isinstance(value, dict):
        return {str(key): plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, np.ndarray):
        return plain(value.tolist())
    if isinstance(value, np.generic):
        return value.item()
    return value


class Tee(io.TextIOBase):
    def __init__(self, stream):
        self.stream, self.parts = stream, []

    def write(self, text):
        self.stream.write(text)
        self.parts.append(text)
        return len(text)

    def flush(self):
        self.stream.flush()


def remembered(corner, part, decks, figures, compute, files=(), store=None):
    """The result of compute(), from the store when a run with the same inputs made it, else computed and kept.

    compute's printed lines are kept with it. Read back, they are printed again, figure lines as they were and
    every other line marked as stored, and the files that it wrote in the corner's folder are written again.
    The result is given as JSON gives it back, in both cases.
    """
    store = STORE if store is None else Path(store)
    inputs = part_inputs(corner, decks, figures)
    key = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()
    store.mkdir(parents=True, exist_ok=True)
    record_path = store / f"{part}-{corner.name}-{key[:20]}.json"
    with open(record_path.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if record_path.is_file():
            try:
                record = json.loads(record_path.read_text())
                value, lines, kept = record["value"], record["lines"], record["files"]
                made, cpu = record["made"], float(record["cpu_s"])
                if record["digest"] != key:
                    raise KeyError("digest")
            except (ValueError, KeyError, TypeError) as error:
                raise SimulationError(f"the stored record {record_path} cannot be read ({error}); delete it to "
                                      "run the part again") from error
            shown = str(record_path).replace(str(ROOT) + "/", "")
            print(f"{part}: read back from {shown}, made by {made} in "
                  f"{cpu:.1f} s of CPU with the same inputs; its lines then:", flush=True)
            for line in lines:
                print(line if FIGURE_LINE.match(line) else f"  stored | {line}", flush=True)
            for name, text in kept.items():
                (corner.directory / name).write_text(text)
            return value

        before = os.times()
        tee = Tee(sys.stdout)
        with contextlib.redirect_stdout(tee):
            value = json.loads(json.dumps(plain(compute())))
        after = os.times()
        cpu = sum(after[:4]) - sum(before[:4])
        record = {"digest": key, "part": part, "corner": corner.name, "made": f"the run in {corner.directory}",
                  "cpu_s": cpu, "inputs": inputs, "value": value, "lines": "".join(tee.parts).splitlines(),
                  "files": {name: (corner.directory / name).read_text() for name in files}}
        partial = record_path.with_suffix(".part")
        partial.write_text(json.dumps(record, indent=1) + "\n")
        partial.replace(record_path)
        return value
