#!/usr/bin/env python3
"""Results table from a signoff run"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from bench.docs import record_run

CORNERS = tuple(record_run.corners_of())


def read_values(path):
    """Rows of a signoff values.csv as {row: {corner: (value, unit)}}, in the file's row order."""
    try:
        lines = record_run.read_values(path)
    except record_run.RecordError as error:
        raise ValueError(str(error)) from None
    table = {}
    for line in lines:
        table.setdefault(line["row"], {})[line["where"]] = (float(line["value"]), line["unit"])
    return table


def read_benches(path=record_run.LIMITS):
    """{row: (bench, kind)} of every [[spec]] row, the bench from its figure and the kind from its about text."""
    with open(path, "rb") as handle:
        entries = tomllib.load(handle).get("spec", [])
    benches = {}
    for entry in entries:
        kind = re.search(r"\(([^()]*)\)\s*$", entry.get("about", ""))
        benches[entry["name"]] = (entry["figure"].split(".")[0], kind[1] if kind else "")
    if not benches:
        raise ValueError(f"{path} holds no [[spec]] row")
    return benches


def markdown(table, sources, benches):
    """One line for each row, one column for each corner, then the bench that printed the row and its source."""
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for row, values in table.items():
        if row not in benches:
            raise ValueError(f"the limits hold no row {row}, so its bench is unknown")
        bench, kind = benches[row]
        unit = next(iter(values.values()))[1]
        cells = [f"{values[corner][0]:.4g}" if corner in values else "not run" for corner in CORNERS]
        source = ", ".join(part for part in (bench, sources.get(row, kind)) if part)
        lines.append(f"| {row} | {unit} | " + " | ".join(cells) + f" | {source} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--limits", default=str(record_run.LIMITS), help="the limits file that names each row's bench")
    parser.add_argument("--source", action="append", default=[], metavar="ROW=TEXT",
                        help="what follows the row's bench in its source column (default: the kind at the end of "
                             "the row's about text)")
    options = parser.parse_args(arguments)
    sources = dict(item.split("=", 1) for item in options.source)
    print(markdown(read_values(Path(options.values)), sources, read_benches(options.limits)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
