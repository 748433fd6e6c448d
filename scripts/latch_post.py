#!/usr/bin/env python3
"""Start-up from the latched state: the operating point found from it, and the release.

Usage: latch_post.py X_LATCHED_V OUT_LATCHED_V
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nevlin.cli import load, main, report
from nevlin.measures import final_values, settling_time
from nevlin.table import ExtractError, column

HELD_INPUT_V = 0.150
DIFF_BAND = 0.01
CM_BAND_V = 0.010
FINAL_WINDOW_S = 100e-9
# the first sample must sit this close to the .ic values
START_TOLERANCE_V = 0.005


def run():
    if len(sys.argv) != 3:
        raise ExtractError("usage: latch_post.py X_LATCHED_V OUT_LATCHED_V")
    try:
        latched_x, latched_out = float(sys.argv[1]), float(sys.argv[2])
    except ValueError:
        raise ExtractError(f"latched levels {sys.argv[1:]} are not numbers") from None
    # operating point solved from the latched guess
    point = load("latch_op.txt")
    solved = {name: column(point, name) for name in ("vdiff", "vcmout", "vcmx", "vcmref")}
    if any(len(values) != 1 for values in solved.values()):
        raise ExtractError("latch_op.txt must hold exactly one operating point")
    solved = {name: float(values[0]) for name, values in solved.items()}
    print(f"operating point from the latched guess: node x {solved['vcmx']:.4f} V, "
          f"output {solved['vcmout']:.4f} V, vcm {solved['vcmref']:.4f} V")

    table = load("latch.txt")
    time = column(table, "time")
    diff, common_out = column(table, "vdiff"), column(table, "vcmout")
    common_x, reference = column(table, "vcmx"), column(table, "vcmref")
    if time[0] != 0:
        raise ExtractError(f"record starts at {time[0]:.3e} s, not at 0")

    # check that the run started latched
    for name, start, latched in (("node x", common_x[0], latched_x), ("output", common_out[0], latched_out)):
        print(f"{name} common mode starts at {start:.4f} V, latched level {latched:.4f} V")
        if abs(start - latched) > START_TOLERANCE_V:
            raise ExtractError(f"{name} common mode starts at {start:.4f} V, not at the latched "
                               f"{latched:.4f} V, so the .ic lines did not hold")

    # take final values over the last 100 ns
    final_diff, final_out, final_x, final_reference = final_values(
        time, FINAL_WINDOW_S, diff, common_out, common_x, reference)

    # settle each record to its own final value
    times = [settling_time(time, diff, final_diff, max(DIFF_BAND * abs(final_diff), 1e-3), 0.0),
             settling_time(time, common_out, final_out, CM_BAND_V, 0.0),
             settling_time(time, common_x, final_x, CM_BAND_V, 0.0)]
    report(
        op_out_error_mv=(solved["vdiff"] - HELD_INPUT_V) * 1e3,
        op_cm_error_mv=(solved["vcmout"] - solved["vcmref"]) * 1e3,
        op_cm_x_error_mv=(solved["vcmx"] - solved["vcmref"]) * 1e3,
        settle_us=max(times) * 1e6,
        out_error_mv=(final_diff - HELD_INPUT_V) * 1e3,
        cm_error_mv=(final_out - final_reference) * 1e3,
        cm_x_error_mv=(final_x - final_reference) * 1e3,
    )


if __name__ == "__main__":
    main(run)
