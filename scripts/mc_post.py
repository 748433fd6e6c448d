#!/usr/bin/env python3
"""One Monte Carlo sample: Gm deviation, output offset and the pass flag."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, report
from nevlin.measures import gm_deviation
from nevlin.table import ExtractError, column

GM_DEVIATION_PCT = 2.0
OFFSET_MV = 10.0


def run():
    sweep = load("gm.txt")
    gm0, deviation = gm_deviation(column(sweep, "vin"), column(sweep, "iout"))
    offset = column(load("offset.txt"), "voffset")
    if len(offset) != 1:
        raise ExtractError("offset.txt must hold one operating point")
    offset_mv = float(offset[0]) * 1e3
    passed = deviation <= GM_DEVIATION_PCT and abs(offset_mv) < OFFSET_MV
    report(gm0_us=gm0 * 1e6, gm_dev_pct=deviation, offset_mv=offset_mv, **{"pass": 1.0 if passed else 0.0})


if __name__ == "__main__":
    main(run)
