#!/usr/bin/env python3
"""Zero-input Gm and its largest deviation over +-300 mV."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, report
from nevlin.measures import gm_deviation
from nevlin.table import column


def run():
    table = load("gm.txt")
    gm0, deviation = gm_deviation(column(table, "v-sweep"), column(table, "iout"))
    report(gm0_us=gm0 * 1e6, gm_dev_pct=deviation)


if __name__ == "__main__":
    main(run)
