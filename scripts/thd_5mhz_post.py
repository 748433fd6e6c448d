#!/usr/bin/env python3
"""Second and third harmonics at 5 MHz, 300 mVpp."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, report
from nevlin.table import ExtractError, column
from nevlin.thd import harmonics

TONE_HZ = 5e6
PERIODS = 8


def run():
    print("reading thd_5mhz.txt", file=sys.stderr)
    table = load("thd_5mhz.txt")
    amplitudes = harmonics(column(table, "time"), column(table, "vout"), TONE_HZ, PERIODS)
    if amplitudes[0] <= 0:
        raise ExtractError("no fundamental in the waveform")
    if np.any(amplitudes[1:3] == 0):
        raise ExtractError("a harmonic is exactly zero, so it has no finite level")
    relative = amplitudes / amplitudes[0]
    report(h2_db=20 * np.log10(relative[1]), h3_db=20 * np.log10(relative[2]),
           thd_db=20 * np.log10(np.sqrt(np.sum(relative[1:] ** 2))))


if __name__ == "__main__":
    main(run)
