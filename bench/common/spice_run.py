"""ngspice runs"""

import copy
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench through its environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not started by signoff, missing " + ", ".join(missing))
        self.name = environ["SIGNOFF_CORNER"]
        self.directory = Path(environ["SIGNOFF_DIR"])
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        self.osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
        if not self.osdi.is_file():
            raise SimulationError(f"{self.osdi} does not exist")

    @property
    def temperature(self):
        """The corner's temperature in C, from the header's .temp line."""
        found = re.findall(r"^\.temp\s+(\S+)\s*$", self.header.read_text(), re.M | re.I)
        if len(found) != 1:
            raise SimulationError(f"{self.header} holds {len(found)} .temp lines, one expected")
        try:
            return float(found[0])
        except ValueError:
            raise SimulationError(f"{self.header} sets .temp {found[0]}, not a number") from None

def header_with_line(corner, pattern, replacement, name):
    """The corner, with a copy of its header named name in which the one line matching pattern is replacement."""
    lines = corner.header.read_text().splitlines()
    found = [line for line in lines if re.match(pattern, line, re.I)]
    if len(found) != 1:
        raise SimulationError(f"{corner.header} holds {len(found)} lines matching {pattern!r}, one expected")
    path = corner.directory / name
    path.write_text("\n".join(replacement if line in found else line for line in lines) + "\n")
    changed = copy.copy(corner)
    changed.header = path
    return changed



def commit():
    """The short commit of the work tree, for a bench's parameter file."""
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


LEVELS = (ROOT / "spice" / "ring.sp", ROOT / "spice" / "txclk_pll.sp")
BENCH = ROOT / "bench"
STIMULUS = BENCH / "common" / "stimulus.sp"


def deck_path(name):
    """The bench deck of that file name, in whichever bench folder holds it."""
    found = sorted(BENCH.glob(f"*/{name}"))
    if len(found) != 1:
        raise SimulationError(f"{len(found)} bench folders hold a deck {name}, one is expected")
    return found[0]


def deck_text(corner, title, body, control, extra=(), solver="klu", params=None, levels=LEVELS, netlist=None):
    includes = [f".include {path}" for path in (corner.header, netlist or corner.netlist, STIMULUS, *levels, *extra)]
    settings = {"mismatch": 0, **(params or {})}
    return "\n".join([
        f"* {title}",
        *includes,
        *(f".param {name}={value}" for name, value in settings.items()),
        ".option method=trap",
        "* Shunt every node with 10 GOhm, because the TSPC divider's dynamic nodes leave the DC operating point",
        "* singular. It adds 33 pA on vctrl, about 0.02 ps of static phase error.",
        ".option rshunt=1e10" + (" klu" if solver == "klu" else ""),
        body,
        ".control",
        "set num_threads=1",
        f"pre_osdi {corner.osdi}",
        control,
        "rusage all",
        "echo run_complete",
        ".endc",
        ".end",
        "",
    ])


class RunStatistics:
    def __init__(self, log):
        def number(label):
            match = re.findall(rf"^{label}\s*=\s*([0-9.eE+-]+)", log, re.M)
            if not match:
                raise SimulationError(f"ngspice log has no line '{label}'")
            return float(match[-1])

        self.steps = int(number("Transient timepoints"))
        self.iterations = int(number("Transient iterations"))


def run_deck(corner, name, deck, control, params=None, solver="klu", netlist=None, body=""):
    """Run a plain bench deck with the corner's models and cells, its .param values set by params and body's
    elements added.

    The deck's own .param lines give the defaults, and the lines written after its include override them.
    """
    path = deck_path(deck)
    title = path.read_text().splitlines()[0].lstrip("* ").strip()
    return run(corner, name, title, body, control, extra=(path,), solver=solver, params=params, levels=(),
               netlist=netlist)


ERROR_PATTERNS = (r"^Error", r"simulation\(s\) aborted", r"Timestep too small", r"doAnalyses: ")


def failure_line(log):
    """The first line of an ngspice log that matches an error pattern, or None."""
    for pattern in ERROR_PATTERNS:
        hit = re.search(pattern, log, re.M | re.I)
        if hit:
            return hit.group(0)
    return None


def run(corner, name, title, body, control, extra=(), solver="klu", params=None, levels=LEVELS, netlist=None,
        check=failure_line):
    """Write a deck in the corner's folder, run ngspice on it and return (log text, statistics, cpu seconds).

    check(log) gives the line that reports a failure, or None. KLU keeps the whole loop's transient from
    collapsing its time step at divider edges, where the default solver fails, but it misses the oscillator
    bench's operating point at some bands and supplies, where the default solver finds it.
    """
    deck = corner.directory / f"{name}.sp"
    log_path = corner.directory / f"{name}.log"
    if netlist is not None and (params or {}).get("mismatch", 0) != 0:
        raise SimulationError(f"{name}: a merged netlist holds only without mismatch")
    deck.write_text(deck_text(corner, title, body, control, extra, solver, params, levels, netlist))
    print(f"running {name} at {corner.name}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log_path, "w") as log_file:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=corner.directory, stdout=log_file,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = log_path.read_text(errors="replace")
    failure = check(log)
    if failure and solver == "klu" and "operating point could not be simulated" in log:
        # KLU misses some operating points that the default solver finds (the spur deck at ss_cold and a
        # mismatch seed of the pump bench at ff_cold with the rebuilt chain), so such a run is made once more
        # with the default solver.
        print(f"{name}: no operating point with KLU, rerunning with the default solver", flush=True)
        return run(corner, name, title, body, control, extra, "sparse", params, levels, netlist, check)
    if failure:
        raise SimulationError(f"{name}: '{failure}' in {log_path}")
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log_path}")
    if "run_complete" not in log:
        raise SimulationError(f"{name}: ngspice stopped before the end of its control block, see {log_path}")
    print(f"finished {name}: {cpu:.1f} s of CPU", flush=True)
    return log, RunStatistics(log), cpu
