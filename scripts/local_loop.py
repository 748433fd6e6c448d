#!/usr/bin/env python3
"""Margins of the inner loop of each CMFB, broken at one device terminal.

Usage: local_loop.py DEVICE TERMINAL
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nevlin.cli import main, report
from nevlin.loopbreak import broken_netlist, return_ratio
from nevlin.measures import gain_margin, phase_margin
from nevlin.spice import Corner
from nevlin.table import ExtractError, column, read_table

CELL = "nevlin_cmfb"


def log(message):
    print(message, file=sys.stderr, flush=True)


def run():
    if len(sys.argv) != 3:
        raise ExtractError("usage: local_loop.py DEVICE TERMINAL")
    device, terminal = sys.argv[1:]
    corner = Corner.from_environment()

    # copy the corner's cells with the loop of every CMFB broken
    text, net = broken_netlist(corner.netlist.read_text(), CELL, device, terminal)
    broken = corner.folder / "cells_broken.spice"
    broken.write_text(text)
    corner = Corner(corner.header, broken, corner.folder)
    log(f"breaking {CELL} at the {terminal} of {device}, net {net}")

    # run both injections on both CMFBs
    deck = corner.deck("benches/local_loop.sp", "local_loop")
    deck.write_text(deck.read_text().replace("BREAK_NET", net))
    corner.run(deck)

    figures = {}
    for name in ("x", "out"):
        voltage = read_table(corner.folder / f"local_{name}_voltage.txt")
        current = read_table(corner.folder / f"local_{name}_current.txt")
        frequency = column(voltage, "frequency")
        if len(column(current, "frequency")) != len(frequency):
            raise ExtractError(f"the two injections of loop {name} differ in points")
        loop = return_ratio((column(voltage, "vdriver"), column(voltage, "vload")),
                            (column(current, "iprobe"), 1.0))
        figures[f"pm_{name}_deg"] = phase_margin(frequency.real, loop)
        figures[f"gm_{name}_db"] = gain_margin(frequency.real, loop)
        log(f"loop {name}: low-frequency gain {abs(loop[0]):.3g}, phase margin "
            f"{figures[f'pm_{name}_deg']:.1f} deg, gain margin {figures[f'gm_{name}_db']:.1f} dB")
    report(**figures,
           pm_deg=min(figures["pm_x_deg"], figures["pm_out_deg"]),
           gm_db=min(figures["gm_x_db"], figures["gm_out_db"]))


if __name__ == "__main__":
    main(run)
