#!/usr/bin/env python3
"""Damping of the common-mode pole pairs of node x and of the output."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nevlin import damping
from nevlin.cli import main, report
from nevlin.spice import CELLS, Corner

NODES = ("xp", "xn", "outp", "outn")


def log(message):
    print(message, file=sys.stderr, flush=True)


def run():
    corner = Corner.from_environment()

    # copy the filter with test currents into its node pairs
    text = damping.injected_biquad((ROOT / "spice" / "nevlin_biquad.spice").read_text(), NODES, CELLS, ROOT)
    (corner.folder / "biquad_damping.spice").write_text(text)

    log("running the common-mode impedance of both node pairs")
    corner.run(corner.deck("benches/cm_damping.sp", "cm_damping"))
    report(**damping.figures(corner.folder, log))


if __name__ == "__main__":
    main(run)
