#!/usr/bin/env python3
"""Results table from a signoff run"""

import argparse
import csv
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")


def read_values(path):
    """Rows of a signoff values.csv as {row: {corner: (value, unit)}}, in the file's row order."""
    table = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or ())
        if missing:
            raise ValueError(f"{path} has no column {', '.join(sorted(missing))}")
        for record in reader:
            value = float(record["value"])
            table.setdefault(record["row"], {})[record["where"]] = (value, record["unit"])
    if not table:
        raise ValueError(f"{path} holds no values")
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
