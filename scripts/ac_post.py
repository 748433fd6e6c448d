#!/usr/bin/env python3
"""Dominant pole pair and DC gain of the filter response."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np

from nevlin.cli import load, main, report
from nevlin.polefit import pole_pair
from nevlin.table import column


def run():
    table = load("ac.txt")
    gain, w0, q = pole_pair(column(table, "frequency"), column(table, "h"))
    report(dc_gain_db=20 * np.log10(abs(gain)), w0_mrad_s=w0 / 1e6, q=q)


if __name__ == "__main__":
    main(run)
