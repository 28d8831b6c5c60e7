#!/usr/bin/env python3
"""Wire load table"""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

BENCHES = ("blocks", "model", "pump", "loop")
SCALES = (1, 2)
RING_ROWS = ("tuning_low", "tuning_high", "band_overlap", "supply_pushing", "jitter", "jitter_stretch", "duty_cycle")
NOT_RUN = "not run"
KINDS = {"schematic": "schematic simulations", "model": "model results", "estimate": "estimates"}


@dataclass
class Row:
    name: str
    bench: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    stretch: bool
    source: str

    def limit_text(self):
        bounds = []
        if self.minimum is not None:
            bounds.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            bounds.append(f"at most {self.maximum:g}")
        return " and ".join(bounds) + f" {self.unit}".rstrip() + " (stretch)" * self.stretch

    def margin(self, value):
        """(distance to the nearest limit, that limit), positive inside the limits."""
        bounds = [(value - self.minimum, self.minimum)] if self.minimum is not None else []
        if self.maximum is not None:
            bounds.append((self.maximum - value, self.maximum))
        return min(bounds, key=lambda pair: pair[0])

    def worst(self, values):
        if not values:
            raise ValueError(f"row {self.name} has no value to judge")
        return min(values, key=lambda value: self.margin(value)[0])


def percent_of(amount, limit):
    return None if limit == 0 else 100 * amount / abs(limit)


def read_rows(path, benches=BENCHES):
    """The [[spec]] rows of the limits file that the benches measure, ring rows first."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("spec", [])
    rows = []
    for entry in entries:
        bench = entry["figure"].split(".")[0]
        if bench not in benches:
            continue
        if "min" not in entry and "max" not in entry:
            raise ValueError(f"row {entry['name']} has neither min nor max")
        about = entry.get("about", "")
        source = re.search(r"\(([^()]*)\)\s*$", about)
        rows.append(Row(entry["name"], bench, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        tuple(entry.get("corners", ())), bool(entry.get("stretch")), source[1] if source else about))
    if not rows:
        raise ValueError(f"{path} holds no [[spec]] row of the benches {', '.join(benches)}")
    order = {name: index for index, name in enumerate(RING_ROWS)}
    return sorted(rows, key=lambda row: order.get(row.name, len(order)))


def read_values(path, corner, scale):
    """Values of one signoff sim run as {row: [value, ...]}, every printed value kept."""
    expected = corner if scale == 1 else f"{corner} wire_scale={float(scale)}"
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path} has no column {', '.join(sorted(missing))}")
        for record in reader:
            if None in record or None in record.values():
                raise ValueError(f"{path} has a line of {len(record)} fields: {list(record.values())}")
            where = " ".join(record["where"].split())
            if where != expected:
                raise ValueError(f"{path} holds a value at '{record['where']}', not at '{expected}'")
            value = float(record["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path} gives row {record['row']} as {record['value']}")
            values.setdefault(record["row"], []).append(value)
    if not values:
        raise ValueError(f"{path} holds no values")
    return values


def run_folder(runs, bench, corner, scale):
    return Path(runs) / f"{bench}_{corner}_{scale}"


def collect(runs, corners, benches=BENCHES):
    """({(bench, corner, scale): {row: values}}, [(run, reason)] for each run that gave nothing)."""
    found, failed = {}, []
    for bench in benches:
        for corner in corners:
            for scale in SCALES:
                path = run_folder(runs, bench, corner, scale) / "spec" / "values.csv"
                try:
                    found[bench, corner, scale] = read_values(path, corner, scale)
                except (OSError, ValueError) as error:
                    failed.append(((bench, corner, scale), str(error)))
    return found, failed


def figure_cells(row, values):
    """(figure, margin, margin in percent, limit) of the worst value, or None where the run did not print it."""
    if not values:
        return None
    value = row.worst(values)
    margin, limit = row.margin(value)
    return value, margin, percent_of(margin, limit), limit


def number(value, unit="", signed=False):
    text = f"{value:+.4g}" if signed else f"{value:.4g}"
    return text + f" {unit}".rstrip()


def amount(value, unit, percent, signed=False):
    text = number(value, unit, signed)
    if percent is not None:
        text += f" ({percent:+.1f} %)" if signed else f" ({percent:.1f} %)"
    return text


def table_lines(rows, found, corners):
    """One line for each row at each of its corners, with the largest move marked."""
    lines = []
    for row in rows:
        for corner in [corner for corner in corners if not row.corners or corner in row.corners]:
            at = [figure_cells(row, found.get((row.bench, corner, scale), {}).get(row.name)) for scale in SCALES]
            line = {"row": row, "corner": corner, "at": at, "move": None, "notes": []}
            if all(at):
                move = at[1][0] - at[0][0]
                line["move"] = (move, percent_of(move, at[0][3]))
            failing = [str(scale) for scale, cells in zip(SCALES, at) if cells and cells[1] < 0]
            if failing:
                line["notes"].append("fails at " + " and ".join(failing))
            lines.append(line)
    moved = [line for line in lines if line["move"] and line["move"][1] is not None]
    if moved:
        largest = max(moved, key=lambda line: abs(line["move"][1]))
        largest["notes"].append("largest move")
    return lines


def listed(words):
    words = list(words)
    return ", ".join(words[:-1]) + " and " * (len(words) > 1) + words[-1]


def kinds(rows):
    """What the figures are, from the words in parentheses at the end of each row's about text."""
    found = {}
    for row in rows:
        for word in re.findall(r"\w+", row.source.lower()):
            if word in KINDS:
                found[KINDS[word]] = True
    return list(found) or ["of no stated kind"]


def markdown(rows, found, failed, corners, commit, others, benches=BENCHES):
    lines = table_lines(rows, found, corners)
    text = [
        "# Wire load",
        "",
        f"This table was written by `bench/docs/wireload_table.py` from `make wireload` at commit {commit}, which ran the "
        f"{listed(benches)} bench{'es' * (len(benches) > 1)} at {listed(corners)} with wire_scale 1 and 2. "
        "Every wire load inside a block and between blocks is doubled at wire_scale 2. "
        f"The figures are {listed(kinds(rows))}, as each row's source says. "
        "Run `make wireload` again to renew it rather than editing it.",
        "",
        "Margin is the distance to the nearest limit, in the row's unit and in percent of that limit, and is negative "
        "where the row fails. Where a figure is printed several times, its worst value is given. "
        "Move is the figure at wire_scale 2 less the figure at 1, in percent of the limit nearest at 1.",
        "",
        "| Row | Source | Limit | Corner | At 1 | Margin at 1 | At 2 | Margin at 2 | Move | Note |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    shown = None
    for line in lines:
        row = line["row"]
        first = row.name != shown
        shown = row.name
        cells = [row.name, row.source, row.limit_text()] if first else ["", "", ""]
        cells.append(line["corner"])
        for at in line["at"]:
            if at:
                value, margin, percent, _ = at
                cells += [number(value, row.unit), amount(margin, row.unit, percent)]
            else:
                cells += [NOT_RUN, NOT_RUN]
        cells.append(amount(line["move"][0], row.unit, line["move"][1], signed=True) if line["move"] else NOT_RUN)
        cells.append(", ".join(line["notes"]))
        text.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    text.append("")
    if others:
        text += [f"The rows {listed(others)} were not run.", ""]
    if failed:
        text += ["These runs gave no figures, so their rows read not run:", ""]
        text += [f"- {bench} at {corner}, wire_scale {scale}: {reason}" for (bench, corner, scale), reason in failed]
        text.append("")
    return "\n".join(text)


def other_rows(path, benches):
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("spec", [])
    return [entry["name"] for entry in entries if entry["figure"].split(".")[0] not in benches]


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--limits", required=True, help="the limits file with the [[spec]] rows")
    parser.add_argument("--runs", required=True, help="folder holding one signoff sim --out folder per run")
    parser.add_argument("--corners", required=True, nargs="+", help="the corners that were run")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), choices=BENCHES, help="the benches that were run")
    parser.add_argument("--commit", required=True, help="the commit that was run")
    parser.add_argument("--out", required=True, help="the Markdown file to write")
    options = parser.parse_args(arguments)

    # Read the rows and runs
    benches = tuple(bench for bench in BENCHES if bench in options.benches)
    rows = read_rows(options.limits, benches)
    found, failed = collect(options.runs, options.corners, benches)
    for run, reason in failed:
        print(f"run {' '.join(map(str, run))} gave no figures: {reason}", file=sys.stderr)

    # Write the table
    text = markdown(rows, found, failed, options.corners, options.commit, other_rows(options.limits, benches), benches)
    Path(options.out).write_text(text)
    print(f"wrote {options.out} from {len(found)} of {len(found) + len(failed)} runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
