#!/usr/bin/env python3
"""Print the datasheet table from the bench runs of `make sheet`.

Reads build/sheet/BENCH-CORNER/spec/table.md and values.csv, one run of
one bench at one corner each, and prints for each row its limit, its value
at typical and its worst value over the runs with where it was found. The
worst value is the one with the least margin to its limit. A missing run
folder, table or value, or a limit that cannot be read, is an error.
"""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class SheetError(Exception):
    """A run that cannot give its figures."""


def parse_limit(text):
    """Return (least, greatest) from 'at least A, at most B'; either may be None."""
    least = re.search(r"at least (-?[0-9.eE+-]+)", text)
    greatest = re.search(r"at most (-?[0-9.eE+-]+)", text)
    if not least and not greatest:
        raise SheetError(f"limit {text!r} names no bound")
    return (float(least.group(1)) if least else None, float(greatest.group(1)) if greatest else None)


def margin(value, limit):
    """Distance of value inside its limit; negative when it is outside."""
    least, greatest = limit
    margins = []
    if least is not None:
        margins.append(value - least)
    if greatest is not None:
        margins.append(greatest - value)
    return min(margins)


def read_run(folder):
    """Return ({row: limit text}, [(row, where, value, unit)]) of one run folder."""
    table = folder / "spec" / "table.md"
    values = folder / "spec" / "values.csv"
    for path in (table, values):
        if not path.is_file():
            raise SheetError(f"{path}: no such file")
    limits = {}
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 2:
            raise SheetError(f"{table}: unparsed line {line!r}")
        limits[cells[0]] = cells[1]
    rows = []
    with open(values) as handle:
        for record in csv.DictReader(handle):
            try:
                rows.append((record["row"], record["where"], float(record["value"]), record["unit"]))
            except (KeyError, TypeError, ValueError):
                raise SheetError(f"{values}: unparsed record {record}") from None
    if not rows:
        raise SheetError(f"{values}: no values")
    return limits, rows


def read_abouts(folder, rows):
    """Map each row name to the 'about' text that table.md gives as its label.

    table.md lists the rows in the order of their first value in values.csv.
    """
    table = folder / "spec" / "table.md"
    names = []
    for name, _, _, _ in rows:
        if name not in names:
            names.append(name)
    labels = [line.strip().strip("|").split("|")[0].strip() for line in table.read_text().splitlines()[2:]]
    if len(labels) != len(names):
        raise SheetError(f"{table}: {len(labels)} rows where values.csv has {len(names)}")
    return dict(zip(names, labels))


def row_corners(config):
    """Map each [[spec]] row of a configuration and its includes to its corners (None: all)."""
    path = ROOT / config
    if not path.is_file():
        raise SheetError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        corners.update(row_corners(include))
    for spec in data.get("spec", []):
        corners[spec["name"]] = spec.get("corners")
    return corners


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="?", default=str(ROOT / "build" / "sheet"))
    parser.add_argument("--config", default="signoff/nevlin.toml")
    arguments = parser.parse_args()
    runs = Path(arguments.runs)
    folders = sorted(path for path in runs.glob("*") if path.is_dir()) if runs.is_dir() else []
    if not folders:
        raise SheetError(f"{runs}: no run folders; run make sheet first")

    judged = row_corners(arguments.config)
    order, limits, units, values = [], {}, {}, {}
    for folder in folders:
        texts, rows = read_run(folder)
        labels = read_abouts(folder, rows)
        for name, where, value, unit in rows:
            if name not in judged:
                raise SheetError(f"{folder}: row {name} is not in {arguments.config}")
            if judged[name] is not None and re.split(r"[ ,]", where)[0] not in judged[name]:
                continue
            if name not in limits:
                order.append(name)
                limits[name] = texts[labels[name]]
                units[name] = unit
            values.setdefault(name, []).append((where, value))

    print("| Row | Limit | Typical | Worst (where) |")
    print("|---|---|---|---|")
    for name in order:
        limit = parse_limit(limits[name])
        unit = f" {units[name]}" if units[name] else ""
        typical = [value for where, value in values[name] if where.split(",")[0].strip() == "typical"]
        where, worst = min(values[name], key=lambda item: margin(item[1], limit))
        shown = f"{typical[0]:.4g}{unit}" if typical else ""
        status = "" if margin(worst, limit) >= 0 else ", missed"
        print(f"| {name} | {limits[name]} | {shown} | {worst:.4g}{unit} ({where}{status}) |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SheetError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
