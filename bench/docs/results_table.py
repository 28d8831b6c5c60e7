#!/usr/bin/env python3
"""Results table from a signoff run"""

import argparse
import sys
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


def markdown(table, sources):
    """One line for each row, one column for each corner, then the source that made the row."""
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " | Source |", "|---" * (len(CORNERS) + 3) + "|"]
    for row, values in table.items():
        unit = next(iter(values.values()))[1]
        cells = [f"{values[corner][0]:.4g}" if corner in values else "not run" for corner in CORNERS]
        lines.append(f"| {row} | {unit} | " + " | ".join(cells) + f" | {sources.get(row, '')} |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--source", action="append", default=[], metavar="ROW=TEXT",
                        help="the bench and kind (model or schematic) behind a row")
    options = parser.parse_args(arguments)
    sources = dict(item.split("=", 1) for item in options.source)
    print(markdown(read_values(Path(options.values)), sources))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
