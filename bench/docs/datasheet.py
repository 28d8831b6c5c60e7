#!/usr/bin/env python3
"""Datasheet generator"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from bench.docs.record_run import RecordError, parse_values
from bench.docs.wireload_table import Row, listed, number

ROOT = Path(__file__).resolve().parents[2]
NOT_RECORDED = "not in the recorded run"
REFERENCE_HZ = 250e6
DIVIDES = (12, 14, 16, 18)
PLOTS = {"tuning": "tuning_tt.png", "lock": "lock_transient_tt.png", "noise": "phase_noise_tt.png"}

# Analog macro pins, by bus or pin name
ANALOG_PINS = {
    "ref": ("in", "Reference clock, 250 MHz, into the detector"),
    "pll_en": ("in", "Bias enable, high to start the bias chain"),
    "pfd_rst": ("in", "Detector reset, high while the detector is held"),
    "div_rst": ("in", "Divider reset, high while the divided clock is held low"),
    "cal_en": ("in", "vctrl force enable, high during calibration"),
    "cal_sel": ("in", "Force tap (00 low, 01 middle, 10 high)"),
    "drift_hold": ("in", "Drift tracker hold, high to hold the tracker at its zero point"),
    "band": ("in", "Tail-current band, 0 to 15"),
    "trim": ("in", "Pump current code, Icp = 1.5 µA × (trim + 4) at 0.7 V"),
    "n_sel": ("in", "Divider code, N = 2 × (6 + n_sel)"),
    "fb": ("out", "Divided clock, ring frequency / N, to the logic's fb_clk"),
    "clk_out": ("out", "Half-rate clock to the serializer, rated into 20 fF"),
    "vctrl": ("analog", "Loop control voltage, brought out for observation (a load on it adds to the filter's shunt C)"),
    "vdd": ("supply", "Analog supply, 0.7 V ± 5 %"),
    "vss": ("ground", "Analog ground"),
}

# What a row's recorded figure does not show, printed below the results table
ROW_NOTES = {
    "static_phase_error": "static_phase_error comes from the settling run, whose behavioural divider drives fb with a "
                          "faster edge than prog_div. prog_div's slower edge delays the detector's DN, so on "
                          "transistors fb settles earlier and the error is larger than this figure.",
}

# Control logic ports, with the analog pins they drive or come from
LOGIC_PORTS = {
    "ref_clk": ("Reference clock, 250 MHz", "ref (the same clock)"),
    "rst_n": ("Asynchronous reset, low active, released on the second edge of each clock", ""),
    "fb_clk": ("Divided clock", "fb"),
    "reg_addr": ("Register address", ""),
    "reg_wdata": ("Write data", ""),
    "reg_we": ("Write enable, sampled on the rising reference edge", ""),
    "reg_re": ("Read enable, sampled on the rising reference edge", ""),
    "reg_rdata": ("Read data, held until the next read", ""),
    "band": ("Band code", "band3 to band0"),
    "trim": ("Pump current code", "trim3 to trim0"),
    "n_sel": ("Divider code", "n_sel1, n_sel0"),
    "cal_en": ("vctrl force enable", "cal_en"),
    "cal_sel": ("Force tap", "cal_sel1, cal_sel0"),
    "pll_en": ("Bias enable", "pll_en"),
    "pfd_rst": ("Detector reset", "pfd_rst"),
    "div_rst": ("Divider reset", "div_rst"),
    "drift_hold": ("Drift tracker hold, high until the first lock after a calibration", "drift_hold"),
    "lock": ("Lock flag, also STATUS bit 0", ""),
    "fail": ("Calibration failed, also STATUS bit 3", ""),
}

# power budget at tt and 4 GHz
POWER_BUDGET = (("Ring, replica and bias", 3.0), ("Clock and divider buffers", 1.0), ("Dividers", 0.6),
                ("Detector and pump", 0.3))
LOGIC_BUDGET = 0.5

KIND_WORDS = ("model", "schematic", "routed", "synthesis", "RTL")
SIGNOFF_STATUS = {"pass": "passed", "fail": "failed", "stretch met": "met, stretch", "stretch missed": "missed, stretch"}


class DatasheetError(RuntimeError):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def load_record(folder):
    """The recorded run: run.json, status.json, values.csv and every corner's parameters and noise budget."""
    folder = Path(folder)
    run = read_json(folder / "run.json")
    status = read_json(folder / "status.json")
    for key in ("commit_short", "command", "date", "corners"):
        if key not in run:
            raise DatasheetError(f"{folder / 'run.json'} has no {key}")
    for key in ("verdict", "rows", "goals"):
        if key not in status:
            raise DatasheetError(f"{folder / 'status.json'} has no {key}")
    try:
        lines = parse_values((folder / "values.csv").read_text(), folder / "values.csv")
    except (OSError, RecordError) as error:
        raise DatasheetError(str(error)) from error
    values, units = {}, {}
    for line in lines:
        values.setdefault(line["row"], {}).setdefault(line["where"], []).append(float(line["value"]))
        units[line["row"]] = line["unit"]
    parameters = {corner: read_json(folder / f"model_parameters_{corner}.json") for corner in run["corners"]}
    noise = {corner: read_json(folder / f"noise_budget_{corner}.json") for corner in run["corners"]}
    split_path = folder / "power_split_tt.json"
    split = read_json(split_path)["groups_mw"] if split_path.exists() else None
    return {"run": run, "status": status, "values": values, "units": units, "parameters": parameters,
            "noise": noise, "power_split": split}


def read_limits(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = limits.get("corner", [])
    if not corners:
        raise DatasheetError(f"{path} names no corner")
    entries = {entry["name"]: entry for entry in limits.get("spec", [])}
    rows = []
    for entry in limits.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise DatasheetError(f"row {entry['name']} has neither min nor max")
        source = re.search(r"\(([^()]*)\)\s*$", entry.get("about", ""))
        if not source:
            raise DatasheetError(f"row {entry['name']} names no kind in parentheses at the end of its about text")
        rows.append(Row(entry["name"], entry["figure"].split(".")[0], entry.get("unit", ""), entry.get("min"),
                        entry.get("max"), tuple(entry.get("corners", ())), bool(entry.get("stretch")), source[1]))
    return {"corners": corners, "rows": rows, "entries": entries, "goals": limits.get("goal", [])}


def kind_of(row):
    """estimate, or the model, schematic, routed, synthesis and RTL words of the row's about text."""
    words = re.findall(r"[\w.]+", row.source)
    if "estimate" in words:
        return "estimate"
    found = [kind for kind in KIND_WORDS if kind in words]
    if not found:
        raise DatasheetError(f"row {row.name} has no known kind in '({row.source})'")
    return " and ".join(found)


def section(text, heading, path="README.md"):
    """The lines under a ## heading, up to the next heading of that level or above."""
    lines = text.splitlines()
    marker = f"## {heading}"
    if marker not in lines:
        raise DatasheetError(f"{path} has no section {heading}")
    start = lines.index(marker) + 1
    stop = next((index for index in range(start, len(lines)) if re.match(r"#{1,2} ", lines[index])), len(lines))
    return lines[start:stop]


def block_diagram(readme):
    body = section(readme, "Block diagram")
    fences = [index for index, line in enumerate(body) if line.startswith("```")]
    if len(fences) < 2:
        raise DatasheetError("README.md's Block diagram section holds no fenced diagram")
    return body[fences[0]:fences[1] + 1]


def table_in(lines, first_cell, path):
    """The first Markdown table whose header begins with first_cell."""
    for index, line in enumerate(lines):
        if line.startswith(f"| {first_cell} |"):
            stop = index
            while stop < len(lines) and lines[stop].startswith("|"):
                stop += 1
            if stop - index < 3:
                raise DatasheetError(f"{path}'s {first_cell} table has no rows")
            return lines[index:stop]
    raise DatasheetError(f"{path} has no table that begins with {first_cell}")


def spice_ports(path, name="txclk_pll"):
    text = Path(path).read_text()
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise DatasheetError(f"{path} has no subcircuit {name}")
    return found[1].split()


def rtl_ports(path, module="txclk_ctrl"):
    """(name, direction, width) of each port of an ANSI module header."""
    text = Path(path).read_text()
    header = re.search(rf"module\s+{module}\s*\((.*?)\);", text, re.DOTALL)
    if not header:
        raise DatasheetError(f"{path} has no module {module}")
    ports = []
    for line in header[1].splitlines():
        line = line.split("//")[0].strip().rstrip(",")
        if not line:
            continue
        found = re.fullmatch(r"(input|output|inout)\s+(?:logic|wire)?\s*(\[(\d+):(\d+)\])?\s*(\w+)", line)
        if not found:
            raise DatasheetError(f"{path}: unparsed port line '{line}'")
        width = abs(int(found[3]) - int(found[4])) + 1 if found[2] else 1
        ports.append((found[5], {"input": "in", "output": "out"}.get(found[1], found[1]), width))
    return ports


def pin_groups(ports):
    """Pins with a common stem and a bit number as one bus, in the order of their first pin."""
    groups = {}
    for port in ports:
        stem = re.fullmatch(r"(.*?[a-z_])(\d+)", port)
        name = stem[1] if stem and stem[1] in ANALOG_PINS else port
        groups.setdefault(name, []).append(port)
    return groups


def read_pending(path):
    items = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            items.append((key, reason.strip()))
    return items


class Move:
    """A move of the wire-load table, sized by its percent of the limit where it has one."""

    def __init__(self, text, size):
        self.text = text
        self.size = size

    @classmethod
    def parse(cls, text, path):
        if text == "not run":
            return None
        percent = re.search(r"\(([-+]?\d+(?:\.\d+)?) %\)$", text)
        amount = re.match(r"[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?", text)
        if not amount:
            raise DatasheetError(f"{path}: unparsed move '{text}'")
        if percent:
            return cls(f"{float(percent[1]):+.1f} %", abs(float(percent[1])))
        return cls(text, abs(float(amount[0])))


def read_wireload(path):
    """The run that the wire-load document names, and its table as (row, corner, move percent, note)."""
    text = Path(path).read_text()
    run = re.search(r"from `make wireload` at commit (\w+), which ran (.*?) with wire_scale 1 and 2", text)
    if not run:
        raise DatasheetError(f"{path} names no make wireload run")
    lines = table_in(text.splitlines(), "Row", path)
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header[:4] != ["Row", "Source", "Limit", "Corner"] or "Move" not in header or "Note" not in header:
        raise DatasheetError(f"{path}'s table has the columns {header}")
    entries, row = [], None
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: a table line has {len(cells)} cells, not {len(header)}: {line}")
        row = cells[0] or row
        entries.append((row, cells[3], Move.parse(cells[header.index("Move")], path), cells[header.index("Note")]))
    return {"commit": run[1], "ran": run[2], "entries": entries}


class Datasheet:
    def __init__(self, record, limits, root=ROOT):
        self.record = record
        self.limits = limits
        self.root = Path(root)
        self.run = record["run"]
        self.commit = self.run["commit_short"]
        self.corners = [corner["name"] for corner in limits["corners"]]
        self.recorded = set(self.run["corners"])
        self.pending = dict(read_pending(self.root / "signoff" / "pending"))

    # figures

    def values(self, row, corner):
        return self.record["values"].get(row.name, {}).get(corner)

    def judged(self, row, corner):
        """(worst value, met) of a row at a corner, or None where the record does not hold it."""
        values = self.values(row, corner)
        if not values:
            return None
        worst = row.worst(values)
        return worst, row.margin(worst)[0] >= 0

    def signoff_status(self, row):
        item = self.record["status"]["rows"].get(row.name)
        if item is None:
            return NOT_RECORDED
        status = SIGNOFF_STATUS.get(item["status"], item["status"])
        names = {self.record["status"].get("name") or "txclk", "txclk"}
        if item["status"] == "fail" and any(f"{name}:spec:{row.name}" in self.pending for name in names):
            status += ", pending"
        return status

    def row_corners(self, row):
        return [corner for corner in self.corners if not row.corners or corner in row.corners]

    def check_consistency(self):
        """A row that sign-off passed must be inside its limits at every recorded corner."""
        for row in self.limits["rows"]:
            if row.stretch or self.signoff_status(row) != "passed":
                continue
            missed = [corner for corner in self.row_corners(row) if (self.judged(row, corner) or (0, True))[1] is False]
            if missed:
                raise DatasheetError(f"the record passes {row.name} but its values miss the limit at "
                                     f"{', '.join(missed)}")

    def figure(self, name, corner="tt"):
        """(text, value) of a row's worst figure at a corner, or (not in the recorded run, None)."""
        row = self.row_named(name)
        judged = self.judged(row, corner)
        if judged is None:
            return NOT_RECORDED, None
        return number(judged[0], row.unit), judged[0]

    def row_named(self, name):
        for row in self.limits["rows"]:
            if row.name == name:
                return row
        raise DatasheetError(f"the limits hold no row {name}")

    def run_of(self, row, corner):
        return f"{row.bench}, {corner}, {self.commit}"

    # sections

    def heading(self):
        run, status = self.run, self.record["status"]
        text = [
            "# nestring-txclk datasheet",
            "",
            f"This datasheet is generated by `make datasheet` (`bench/docs/datasheet.py`) from the sign-off run recorded "
            f"in `doc/results/`, which is `{run['command']}` at commit {self.commit}, with files dated "
            f"{run['date']} and the verdict SIGNOFF {status['verdict']}. Do not edit it. To renew it, record a new run "
            "with `make record RUN=DIR` and run `make datasheet` again.",
        ]
        checks = status.get("checks", {})
        if checks:
            outcome = [f"{name} {SIGNOFF_STATUS.get(state, state)}" for name, state in checks.items()]
            text += ["", f"The report's checks came out as follows: {listed(outcome)}."]
        if run.get("worktree") == "modified":
            text.append("")
            text.append("Note that the clone that made this run had uncommitted changes.")
        missing = [corner for corner in self.corners if corner not in self.recorded]
        if missing:
            text += ["", f"The record holds the {listed(self.run['corners'])} corner{'s' * (len(self.recorded) > 1)} "
                     f"only, so every figure at {listed(missing)} reads {NOT_RECORDED}."]
        return text

    def overview(self):
        parameters = self.record["parameters"].get("tt") or next(iter(self.record["parameters"].values()))
        loop_filter = parameters.get("filter", {})
        filter_text = ""
        if {"r_ohm", "c1_f", "c2_f"} <= set(loop_filter):
            filter_text = (f" The series R-C filter is {loop_filter['r_ohm'] / 1e3:.3g} kOhm and "
                           f"{loop_filter['c1_f'] * 1e12:.3g} pF with a {loop_filter['c2_f'] * 1e12:.3g} pF shunt "
                           f"at {parameters.get('corner')}.")
        return [
            "## Overview",
            "",
            "nestring-txclk is the transmit clock PLL of a multi-lane serial PHY. It multiplies a 250 MHz reference "
            "by N = 12, 14, 16 or 18 to a half-rate clock of 3.0, 3.5, 4.0 or 4.5 GHz, for line rates of 6 to "
            "9 Gb/s. You integrate two parts: the analog macro `txclk_pll`, hand-written SPICE on the ASAP7 "
            "predictive FinFET models with low-threshold devices, and its control logic `txclk_ctrl`, synthesisable "
            "SystemVerilog clocked by the reference.",
            "",
            "The oscillator is a four-stage differential ring of source-coupled pairs with symmetric loads. A replica "
            "bias holds the swing to the tail current, so serializer ripple on vdd cancels to first order and no "
            "regulator is needed. Coarse frequency comes from 16 tail-current bands and fine frequency from vctrl. "
            "The loop is a third-order charge-pump PLL with a tri-state detector and a pump of 16 current codes."
            + filter_text,
            "",
            "After you start it, the logic brings up the bias, finds the band by a binary search over 64-cycle "
            "windows, sets the pump current from two 256-cycle counts at the ends of the control window, and then "
            "releases the loop. lock is asserted after six windows of exactly 64 divided-clock cycles in a row.",
            "",
            "The macro is not laid out. Every figure in this datasheet says whether it comes from the schematic, "
            "from the real-number model around the RTL, from the routed logic or is an estimate.",
        ]

    def diagram(self):
        readme = (self.root / "README.md").read_text()
        return ["## Block diagram", "",
                "The analog macro contains every block below. The control logic sets band, trim, n_sel and the "
                "calibration controls, and counts fb.", "", *block_diagram(readme)]

    def pins(self):
        analog = spice_ports(self.root / "spice" / "txclk_pll.sp")
        groups = pin_groups(analog)
        if set(groups) != set(ANALOG_PINS):
            raise DatasheetError("txclk_pll's pins and the datasheet's pin table differ: "
                                 f"{sorted(set(groups) ^ set(ANALOG_PINS))}")
        logic = rtl_ports(self.root / "rtl" / "txclk_ctrl.sv")
        if {name for name, _, _ in logic} != set(LOGIC_PORTS):
            raise DatasheetError("txclk_ctrl's ports and the datasheet's port table differ: "
                                 f"{sorted({name for name, _, _ in logic} ^ set(LOGIC_PORTS))}")
        text = ["## Pins", "", "### Analog macro txclk_pll", "",
                "The pins are listed in the order of the subcircuit `txclk_pll` in `spice/txclk_pll.sp`. Bit 0 of "
                "each bus (band0, for example) is its least significant bit.", "",
                "| Pin | Direction | Use |", "|---|---|---|"]
        for name, members in groups.items():
            direction, use = ANALOG_PINS[name]
            label = members[0] if len(members) == 1 else listed(members) if len(members) == 2 else \
                f"{members[0]} to {members[-1]}"
            text.append(f"| {label} | {direction} | {use} |")
        text += ["", "### Control logic txclk_ctrl", "",
                 "Every output that drives the macro comes from a flop, so none of them glitches. Connect each to the "
                 "macro pin named beside it.", "",
                 "| Port | Direction | Width | Use | Macro pin |", "|---|---|---|---|---|"]
        for name, direction, width in logic:
            use, pin = LOGIC_PORTS[name]
            label = f"{name}[{width - 1}:0]" if width > 1 else name
            text.append(f"| {label} | {direction} | {width} | {use} | {pin} |")
        return text

    def registers(self):
        readme = (self.root / "README.md").read_text()
        table = table_in(section(readme, "Registers"), "Register", "README.md's Registers section")
        text = ["## Registers", "",
                "The registers are read and written on the reference clock's register bus. A write takes effect on "
                "the rising edge at which reg_we is high, and a read returns the register on reg_rdata from the "
                "rising edge at which reg_re is high.", "", *table, "",
                "### Starting the PLL", "",
                "You release rst_n with the reference running, then write CTRL with start set and the n_sel of the "
                "rate you want. Write start at least 20 us after vdd has reached its operating range. vmid's filter "
                "on the force string holds every force tap low for several microseconds after the supply rises, and "
                "a calibration started earlier counts at low taps, picks a faster band and locks near the bottom of "
                "the control window. The logic runs its calibration and asserts lock, which you can poll in STATUS "
                "bit 0. If STATUS bit 3 (fail) is set, no band reaches the rate and the loop stays open until the "
                "next start. A loss of lock sets loss_of_lock, and with auto_recal set it starts a new calibration.",
                "",
                "| n_sel | N | Output clock | Line rate |", "|---|---|---|---|"]
        for code, divide in enumerate(DIVIDES):
            output = divide * REFERENCE_HZ
            text.append(f"| {code} | {divide} | {output / 1e9:.1f} GHz | {2 * output / 1e9:.0f} Gb/s |")
        lock, corner = self.worst_over_corners("lock_time")
        if corner is None:
            sentence = f"The lock time (lock_time) is {NOT_RECORDED}."
        else:
            sentence = (f"Lock comes within {lock} of the reset release, calibration included, for a start written "
                        f"after that wait (lock_time from the model, the worst N and corner of the record, which is "
                        f"{corner}).")
        text += ["", sentence + " The plot below shows a cold start at N = 16 in the model with the recorded "
                 "parameters at tt.", "",
                 f"![Cold start to lock at N = 16, tt]({PLOTS['lock']})"]
        if (self.root / "sw").is_dir():
            text += ["", "The bring-up code in `sw/` runs this sequence against the model (`make bringup`)."]
        text += ["", "### Drift after calibration", "",
                 "Calibration sets the band and trim once, at the supply and temperature of the start, and the loop "
                 "then tracks with those codes. The blocks bench gives window_margin_pct for the supply drift that "
                 "the codes can take. It is the part of the control window (0.29 to 0.64 of vdd) left between the "
                 "lock voltage and the nearer window end, at the worst N, with the supply at 0.665 V and 0.735 V and "
                 "the temperature of the calibration. The figure has no row in the specification, so the recorded "
                 "run does not hold it, and the README gives its values.",
                 "",
                 "The temperature is followed by the drift tracker. From the first lock after a calibration it "
                 "integrates vctrl against the window's middle and adds a slow correction to isum, with a crossover "
                 "of a few kilohertz, so vctrl stays near the middle from -40 to 125 C with the codes held. "
                 "drift_hold holds the tracker at its zero point from a start until that first lock, and a loss of "
                 "lock does not hold it again. The tracking bench ramps the temperature over the whole range in 1 ms "
                 "after a calibration at each corner, and the rows drift_hold, drift_phase_error, "
                 "drift_loop_bandwidth and drift_phase_margin give the result. With auto_recal set, a loss of lock or "
                 "a lost reference while locked starts a new calibration, which leaves the loop out of lock for about "
                 "one lock time. The tracker's correction is bounded, so while vctrl stays inside the control window "
                 "the ring stays under the frequency to which the divider is verified. vtoi is not bounded above the "
                 "window (vtoi-above-window in the pending list), and a loss of lock with vctrl at 0 V at the lowest "
                 "band can stall the ring for about 0.5 ms (tracker-sink-stalls-ring). You should therefore set "
                 "auto_recal."]
        return text

    def worst_over_corners(self, name):
        row = self.row_named(name)
        found = [(self.judged(row, corner)[0], corner) for corner in self.row_corners(row) if self.judged(row, corner)]
        if not found:
            return NOT_RECORDED, None
        value, corner = min(found, key=lambda pair: row.margin(pair[0])[0])
        return number(value, row.unit), corner

    def conditions(self):
        corners = self.limits["corners"]
        supplies = [corner["vdd"] for corner in corners]
        temperatures = [corner["temp"] for corner in corners]
        typical = next(corner for corner in corners if corner["name"] == "tt")["params"]
        text = ["## Operating conditions", "",
                "| Condition | Value |", "|---|---|",
                f"| Supply vdd | {min(supplies):g} to {max(supplies):g} V (0.7 V ± 5 %) |",
                f"| Temperature | {min(temperatures):g} to {max(temperatures):g} °C |",
                f"| Reference | {REFERENCE_HZ / 1e6:.0f} MHz |",
                "| Output clock | " + ", ".join(f"{divide * REFERENCE_HZ / 1e9:.1f}" for divide in DIVIDES)
                + " GHz at N = " + ", ".join(map(str, DIVIDES)) + " |",
                "| Load on clk_out | 20 fF (serializer clock input) |",
                f"| Wire load | {typical['wire_local'] * 1e15:g} fF on each net inside a block, "
                f"{typical['wire_between'] * 1e15:g} fF on each net between blocks |",
                f"| Device mismatch | {typical['vth_sigma'] * 1e3:g} mV one-sigma threshold offset |",
                "", "The figures are given at the five corners below. Resistors and capacitors are ideal and take "
                "their spread as res_scale and cap_scale.", "",
                "| Corner | Process | vdd (V) | Temperature (°C) | res_scale | cap_scale |", "|---|---|---|---|---|---|"]
        for corner in corners:
            params = corner.get("params", {})
            text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                        f"{params.get('res_scale', 1):g} | {params.get('cap_scale', 1):g} |")
        return text

    def results(self):
        rows = self.limits["rows"]
        text = ["## Results", "",
                "Every row of the specification is given below at each corner that it applies to, with the recorded "
                "value (the worst where the bench prints it several times), whether it meets the limit, and the run "
                f"as bench, corner and commit. A value that the record does not hold reads {NOT_RECORDED}. The "
                "sign-off column gives the row's status in the recorded run's report. Stretch rows gate nothing.",
                "", "| Row | Kind | Limit | Sign-off | Corner | Value | Result | Run |",
                "|---|---|---|---|---|---|---|---|"]
        for row in rows:
            first = True
            corners = self.row_corners(row)
            if not any(self.judged(row, corner) for corner in corners):
                where = "every corner" if corners == self.corners else listed(corners)
                text.append("| " + " | ".join([row.name, kind_of(row), row.limit_text(), self.signoff_status(row),
                                               where, NOT_RECORDED, "", ""]) + " |")
                continue
            for corner in corners:
                judged = self.judged(row, corner)
                if judged is None:
                    value, result, run = NOT_RECORDED, "", ""
                else:
                    value = number(judged[0], row.unit)
                    result = ("met" if judged[1] else "not met") + " (stretch)" * row.stretch
                    run = self.run_of(row, corner)
                cells = ([row.name, kind_of(row), row.limit_text(), self.signoff_status(row)] if first
                         else ["", "", "", ""])
                text.append("| " + " | ".join([*cells, corner, value, result, run]) + " |")
                first = False
        text += [line for row in rows if row.name in ROW_NOTES for line in ("", ROW_NOTES[row.name])]
        single = [row for row in rows if row.corners]
        if single:
            text += ["", "These rows are held at fewer corners:", ""]
            text += [f"- {row.name} at {listed(row.corners)}, because {self.limits['entries'][row.name]['reason']}"
                     for row in single]
        text += ["", "Each row measures:", "", "| Row | Figure | What it measures |", "|---|---|---|"]
        for row in rows:
            entry = self.limits["entries"][row.name]
            text.append(f"| {row.name} | {entry['figure']} | {entry.get('about', '')} |")
        others = sorted(set(self.record["values"]) - {row.name for row in rows})
        if others:
            text += ["", "The record also holds these figures, which no row of the specification judges:", "",
                     "| Figure | Corner | Value |", "|---|---|---|"]
            for name in others:
                for corner, values in sorted(self.record["values"][name].items()):
                    shown = ", ".join(number(value, self.record["units"].get(name, "")) for value in values)
                    text.append(f"| {name} | {corner} | {shown} |")
        text += ["", "The tuning curves of every band at tt:", "", f"![Tuning curves at tt]({PLOTS['tuning']})"]
        return text

    def power(self):
        analog_text, analog = self.figure("power_analog")
        logic_text, logic = self.figure("power_logic")
        goal = self.record["status"]["goals"].get("power_total_mw")
        limit = next((entry.get("max") for entry in self.limits["goals"] if entry["figure"] == "power_total_mw"), None)
        if goal is not None and "value" in goal:
            total = f"{goal['value']:.4g} mW, {SIGNOFF_STATUS.get(goal['status'], goal['status'])} in sign-off"
        elif analog is not None and logic is not None:
            total = f"{analog + logic:.4g} mW, the sum of the two rows"
        else:
            total = f"not known, because {'power_analog' if analog is None else 'power_logic'} is {NOT_RECORDED}"
        budget_analog = sum(share for _, share in POWER_BUDGET)
        split = self.record.get("power_split")
        text = ["## Power", "",
                "Power is given at tt and 4 GHz (N = 16). The analog part comes from the closed-loop run on "
                "transistors with the clock buffer into 20 fF, and the logic from the flow's power report. The "
                "design's power budget for each part is given beside it and is marked as a budget.", "",
                "| Part | Budget | Recorded | Run |", "|---|---|---|---|"]
        for part, share in POWER_BUDGET:
            text.append(f"| {part} | {share:.1f} mW (budget) | not measured apart | |")
        text.append(f"| Analog in all (power_analog) | {budget_analog:.1f} mW (budget) | {analog_text} | "
                    f"{'loop, tt, ' + self.commit if analog is not None else ''} |")
        text.append(f"| Logic (power_logic) | {LOGIC_BUDGET:.1f} mW (budget) | {logic_text} | "
                    f"{'flow, tt, ' + self.commit if logic is not None else ''} |")
        text.append(f"| Total (power_total_mw) | {budget_analog + LOGIC_BUDGET:.1f} mW (budget) | {total} | |")
        if limit is not None:
            text += ["", f"The specification's limit on the total is {limit:g} mW."]
        if split:
            text += ["", "The in-lock run feeds each block group from its own supply source, which gives this split "
                     "of power_analog.", "", "| Block group | Power | Run |", "|---|---|---|"]
            for group, power in sorted(split.items(), key=lambda item: -item[1]):
                text.append(f"| {group} | {power:.4g} mW | loop, tt, {self.commit} |")
        return text

    def jitter(self):
        noise = self.record["noise"]
        recorded = [corner for corner in self.corners if corner in noise]
        sources = {}
        for corner in recorded:
            for share in noise[corner]["shares"]:
                sources.setdefault(share["source"], {"kind": share["kind"], "values": {}})["values"][corner] = \
                    share["jitter_ps"]
        order = sorted(sources, key=lambda source: (-max(sources[source]["values"].values()), source))
        carrier = {noise[corner]["carrier_hz"] for corner in recorded}
        carrier_text = listed(f"{hertz / 1e9:g} GHz" for hertz in sorted(carrier))
        text = ["## Jitter estimate", "",
                f"ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter is "
                f"an estimate from simulated sensitivities and device noise through the linear loop after trim. It is "
                f"taken at {carrier_text} (N = 16) and integrated from 10 kHz to 100 MHz, and the sources add in "
                f"power to the total. The reference is assumed flat at -150 dBc/Hz, because no reference noise is "
                f"specified. Each figure is from the blocks bench at its corner, commit {self.commit}.", "",
                "| Source | Path | " + " | ".join(self.corners) + " |", "|---|---|" + "---|" * len(self.corners)]
        for source in order:
            cells = [f"{sources[source]['values'][corner]:.3g} ps" if corner in sources[source]["values"]
                     else NOT_RECORDED for corner in self.corners]
            text.append(f"| {source} | {sources[source]['kind']} | " + " | ".join(cells) + " |")
        totals = [f"{noise[corner]['jitter_ps']:.3g} ps" if corner in noise else NOT_RECORDED
                  for corner in self.corners]
        text.append("| total | | " + " | ".join(totals) + " |")
        text += ["", "The phase noise by source at tt:", "", f"![Phase noise by source at tt]({PLOTS['noise']})"]
        return text

    def wireload(self):
        path = self.root / "doc" / "wireload.md"
        table = read_wireload(path)
        largest, fails = {}, {}
        for row, corner, move, note in table["entries"]:
            if move is not None and (row not in largest or move.size > largest[row][0].size):
                largest[row] = (move, corner)
            for scale in ("1", "2"):
                if re.search(rf"fails at (\d and )?{scale}\b", note):
                    fails.setdefault((row, scale), []).append(corner)
        text = ["## Wire load", "",
                f"No block is drawn, so `make wireload` doubles every wire load in place of a layout. The table below "
                f"summarises `doc/wireload.md`, which was written from `make wireload` at commit {table['commit']} "
                f"and ran {table['ran']}. It gives each row's largest move from wire_scale 1 to 2 (in percent of "
                "its limit where the limit is not zero) and the corners where the row fails at each scale.", "",
                "| Row | Largest move | At | Fails at wire_scale 1 | Fails at wire_scale 2 |", "|---|---|---|---|---|"]
        for row in dict.fromkeys(row for row, _, _, _ in table["entries"]):
            move = largest.get(row)
            cells = [move[0].text, move[1]] if move else ["not run", ""]
            failing = [listed(fails[row, scale]) if (row, scale) in fails else "none" for scale in ("1", "2")]
            text.append("| " + " | ".join([row, *cells, *failing]) + " |")
        return text

    def open_items(self):
        rows = self.limits["rows"]
        missed, absent = [], []
        for row in rows:
            corners = [corner for corner in self.row_corners(row)
                       if self.judged(row, corner) and not self.judged(row, corner)[1]]
            if corners:
                missed.append(f"- {row.name}, {row.limit_text()}, is missed at "
                              f"{listed(corners)} ({' at '.join(self.worst_over_corners(row.name))})")
            unrecorded = [corner for corner in self.row_corners(row) if self.judged(row, corner) is None]
            if unrecorded:
                absent.append(f"- {row.name} at {listed(unrecorded)}")
        failed = [row.name for row in rows if self.record["status"]["rows"].get(row.name, {}).get("status") == "fail"]
        open_rows = [row.name for row in rows if self.signoff_status(row).endswith(", pending")]
        text = ["## Limits not met", ""]
        if missed:
            text += ["These rows miss their limits in the recorded run:", "", *missed, ""]
        else:
            text += ["Every recorded value meets its limit.", ""]
        if failed:
            text += [f"The recorded report does not pass {listed(failed)}."]
            if open_rows:
                text[-1] += f" Of these, {listed(open_rows)} {'is' if len(open_rows) == 1 else 'are'} on the pending list."
            text.append("")
        if absent:
            text += [f"These rows are {NOT_RECORDED}:", "", *absent, ""]
        text += ["The pending list (`signoff/pending`) holds what is not met or not built yet:", "",
                 "| Item | Reason |", "|---|---|"]
        text += [f"| `{key}` | {reason} |" for key, reason in self.pending.items()]
        return text

    def layout(self):
        images = sorted(path.name for path in (self.root / "doc").glob("*layout*.png"))
        if not images:
            return []
        return ["## Layout", "", *(f"![{Path(image).stem.replace('_', ' ')}]({image})" for image in images)]

    def markdown(self):
        for name in PLOTS.values():
            if not (self.root / "doc" / name).is_file():
                raise DatasheetError(f"the plot doc/{name} is missing")
        self.check_consistency()
        parts = [self.heading(), self.overview(), self.diagram(), self.pins(), self.registers(), self.conditions(),
                 self.results(), self.power(), self.jitter(), self.wireload(), self.layout(), self.open_items()]
        return "\n\n".join("\n".join(part) for part in parts if part) + "\n"


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", default=str(ROOT / "doc" / "results"), help="the record that make record wrote")
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "txclk.limits.toml"))
    parser.add_argument("--root", default=str(ROOT), help="the project whose documents the datasheet reads")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    options = parser.parse_args(arguments)
    # read the record and the limits, then write the datasheet
    try:
        print(f"reading the record in {options.results}", flush=True)
        sheet = Datasheet(load_record(options.results), read_limits(options.limits), options.root)
        text = sheet.markdown()
    except (OSError, KeyError, DatasheetError) as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        return 1
    Path(options.out).write_text(text)
    print(f"wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
