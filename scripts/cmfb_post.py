#!/usr/bin/env python3
"""Phase margin of both common-mode loops, and the lower one."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, report
from nevlin.measures import phase_margin
from nevlin.table import column


def run():
    margins = {}
    for name in ("x", "out"):
        table = load(f"loop_{name}.txt")
        margins[f"pm_{name}_deg"] = phase_margin(column(table, "frequency"), column(table, "loop"))
    report(**margins, pm_deg=min(margins.values()))


if __name__ == "__main__":
    main(run)
