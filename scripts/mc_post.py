#!/usr/bin/env python3
"""One Monte Carlo sample: Gm deviation, output offset and the pass flag."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, printed_value, report, run_folder
from nevlin.measures import gm_deviation
from nevlin.table import column

GM_DEVIATION_PCT = 2.0
OFFSET_MV = 10.0


def run():
    sweep = load("gm.txt")
    gm0, deviation = gm_deviation(column(sweep, "vin"), column(sweep, "iout"))
    offset_mv = 1e3 * printed_value(run_folder() / "run.log", "voffset")
    passed = deviation <= GM_DEVIATION_PCT and abs(offset_mv) < OFFSET_MV
    report(gm0_us=gm0 * 1e6, gm_dev_pct=deviation, offset_mv=offset_mv, **{"pass": 1.0 if passed else 0.0})


if __name__ == "__main__":
    main(run)
