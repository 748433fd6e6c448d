#!/usr/bin/env python3
"""Pole frequency at the ends of the vtun range, over 63.0 Mrad/s."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, report
from nevlin.polefit import pole_pair
from nevlin.table import column

POLE_RAD_S = 63.0e6


def run():
    pole = {}
    for end in ("low", "high"):
        table = load(f"tune_{end}.txt")
        pole[end] = pole_pair(column(table, "frequency"), column(table, "h"))[1]
    report(w0_low_mrad_s=pole["low"] / 1e6, w0_high_mrad_s=pole["high"] / 1e6,
           up_ratio=pole["high"] / POLE_RAD_S, down_ratio=pole["low"] / POLE_RAD_S)


if __name__ == "__main__":
    main(run)
