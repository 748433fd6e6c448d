#!/usr/bin/env python3
"""Print the typical figures of the last 'signoff sim' runs as a table."""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main(benches):
    rows = []
    for bench in benches:
        path = ROOT / "build" / "signoff" / f"nevlin.sim.{bench}" / "spec" / "values.csv"
        if not path.is_file():
            print(f"error: no figures for {bench} ({path} is missing)", file=sys.stderr)
            return 1
        with open(path) as handle:
            rows += [row for row in csv.DictReader(handle)]
    if not rows:
        print("error: no figures", file=sys.stderr)
        return 1
    columns = list(rows[0])
    print("| " + " | ".join(columns) + " |")
    print("|" + "---|" * len(columns))
    for row in rows:
        print("| " + " | ".join(row.get(column, "") for column in columns) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
