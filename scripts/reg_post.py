#!/usr/bin/env python3
"""Closed-loop peaking from vtun to a regulated drain."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np

from nevlin.cli import load, main, report
from nevlin.table import ExtractError, column


def run():
    table = load("reg.txt")
    magnitude = np.abs(column(table, "h"))
    if magnitude[0] <= 0:
        raise ExtractError("no low-frequency response from vtun to the regulated drain")
    report(peak_db=20 * np.log10(np.max(magnitude) / magnitude[0]), dc_gain=magnitude[0])


if __name__ == "__main__":
    main(run)
