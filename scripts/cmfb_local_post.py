#!/usr/bin/env python3
"""Margins of both replica and follower loops, and the lower of each."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, report
from nevlin.measures import gain_margin, phase_margin
from nevlin.table import column


def run():
    phase, gain = {}, {}
    for name in ("x", "out"):
        table = load(f"local_{name}.txt")
        frequency, loop = column(table, "frequency"), column(table, "loop")
        phase[f"pm_{name}_deg"] = phase_margin(frequency, loop)
        gain[f"gm_{name}_db"] = gain_margin(frequency, loop)
    report(**phase, **gain, pm_deg=min(phase.values()), gm_db=min(gain.values()))


if __name__ == "__main__":
    main(run)
