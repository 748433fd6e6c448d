#!/usr/bin/env python3
"""THD at full swing and at the small-signal check level."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, report
from nevlin.table import column
from nevlin.thd import thd_db

TONE_HZ = 1e6
PERIODS = 8


def run():
    figures = {}
    for name, file in (("thd_db", "thd_large.txt"), ("thd_small_db", "thd_small.txt")):
        print(f"reading {file}", file=sys.stderr)
        table = load(file)
        figures[name] = thd_db(column(table, "time"), column(table, "vout"), TONE_HZ, PERIODS)
    figures["floor_margin_db"] = figures["thd_db"] - figures["thd_small_db"]
    report(**figures)


if __name__ == "__main__":
    main(run)
