#!/usr/bin/env python3
"""Print the figures of one 'signoff sim' run as a table, with the cells it simulated.

Usage: results_table.py RUN_FOLDER [CONFIG [PENDING]]

Each row carries the status that signoff printed in the run's table.md, and
rows listed in the pending file are marked. The exit status is 1 when a row
was not measured, or missed without standing in the pending file.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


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


def row_abouts(config):
    """Map each [[spec]] row name of a configuration and its includes to (about, stretch)."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    # includes name paths from the project root, the folder above signoff/
    abouts = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        abouts.update(row_abouts(path.resolve().parent.parent / include))
    for spec in data.get("spec", []):
        if "name" not in spec or "about" not in spec:
            raise TableError(f"{path}: a [[spec]] row without name or about")
        abouts[spec["name"]] = (spec["about"], bool(spec.get("stretch", False)))
    return abouts


def read_statuses(folder):
    """Map each row label of the run's table.md to the status signoff gave it."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or "Status" not in lines[0]:
        raise TableError(f"{path}: no table with a Status column")
    header = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    column = header.index("Status")
    statuses = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: unparsed line {line!r}")
        statuses[cells[0]] = cells[column]
    return statuses


def read_pending(path, name):
    """Row names that stand in the pending file under NAME:spec:ROW."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    rows = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith(f"{name}:spec:"):
            rows.add(words[0].split(":", 2)[2])
    return rows


def judge(folder, config, pending):
    """Return (table lines, failures) of one run folder."""
    extracted, schematic = simulated_cells(folder)
    rows = read_rows(folder)
    abouts = row_abouts(config)
    statuses = read_statuses(folder)
    with open(config, "rb") as handle:
        name = tomllib.load(handle).get("name", Path(config).stem)
    waiting = read_pending(pending, name)

    # every row of the run's table, measured or not
    by_row = {}
    for row in rows:
        by_row.setdefault(row["row"], []).append(row)
    labels = {about: row for row, (about, _) in abouts.items()}
    failures = []
    lines = ["| Row | Where | Value | Unit | Status | Extracted cells | Schematic cells |",
             "|---|---|---|---|---|---|---|"]
    cells = f"{', '.join(extracted) or 'none'} | {', '.join(schematic) or 'none'}"
    for label, status in statuses.items():
        if label not in labels:
            raise TableError(f"no row of {config} is about {label!r}")
        row = labels[label]
        mark = f"{status}, pending" if row in waiting else status
        stretch = abouts[row][1]
        if status.startswith("not measured") or (status.startswith("missed") and row not in waiting and not stretch):
            failures.append(f"{row}: {status}")
        records = by_row.get(row) or [{"where": "", "value": "", "unit": ""}]
        for record in records:
            lines.append(f"| {row} | {record['where']} | {record['value']} | {record['unit']} | {mark} | {cells} |")
    return lines, failures


def main(arguments):
    if not 1 <= len(arguments) <= 3:
        print("usage: results_table.py RUN_FOLDER [CONFIG [PENDING]]", file=sys.stderr)
        return 2
    folder = arguments[0]
    config = arguments[1] if len(arguments) > 1 else str(ROOT / "signoff" / "nevlin.toml")
    pending = arguments[2] if len(arguments) > 2 else str(ROOT / "signoff" / "pending")
    try:
        lines, failures = judge(folder, config, pending)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
