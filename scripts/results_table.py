#!/usr/bin/env python3
"""Print the figures of one 'signoff sim' run as a table, with the cells it simulated.

Usage: results_table.py RUN_FOLDER
"""
import csv
import sys
from pathlib import Path


class TableError(Exception):
    """A run folder that cannot give its table."""


def simulated_cells(folder):
    """Return (extracted, schematic) cell names from the run's netlists folder."""
    netlists = Path(folder) / "netlists"
    files = sorted(netlists.glob("*.spice")) if netlists.is_dir() else []
    if not files:
        raise TableError(f"{netlists}: no cell netlists")
    extracted, schematic = [], []
    for path in files:
        name = path.name[:-len(".spice")]
        if name.endswith(".schematic"):
            schematic.append(name[:-len(".schematic")])
        else:
            extracted.append(name)
    return extracted, schematic


def read_rows(folder):
    """The rows of the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    needed = {"row", "where", "value", "unit"}
    if not rows or not needed <= set(rows[0]):
        raise TableError(f"{path}: no rows with the columns {', '.join(sorted(needed))}")
    return rows


def table(folder):
    """Markdown lines of the run's rows."""
    extracted, schematic = simulated_cells(folder)
    rows = read_rows(folder)
    lines = ["| Row | Where | Value | Unit | Extracted cells | Schematic cells |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['row']} | {row['where']} | {row['value']} | {row['unit']} | "
                     f"{', '.join(extracted) or 'none'} | {', '.join(schematic) or 'none'} |")
    return lines


def main(arguments):
    if len(arguments) != 1:
        print("usage: results_table.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print("\n".join(table(arguments[0])))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
