#!/usr/bin/env python3
"""Settling of the differential output and its common mode.

Usage: settle_post.py FILE FIGURE START_S
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from nevlin.cli import load, main, report
from nevlin.excursion import dip, peak_excursion, ratio_to_final
from nevlin.measures import final_values, settling_time
from nevlin.table import ExtractError, column

# Held input and settling bands
HELD_INPUT_V = 0.150
DIFF_BAND = 0.01
CM_BAND_V = 0.010
FINAL_WINDOW_S = 100e-9


def run():
    if len(sys.argv) != 4:
        raise ExtractError("usage: settle_post.py FILE FIGURE START_S")
    file, figure, start = sys.argv[1], sys.argv[2], float(sys.argv[3])
    table = load(file)
    time = column(table, "time")
    diff, common, reference = column(table, "vdiff"), column(table, "vcmout"), column(table, "vcmref")

    # take final values over the last 100 ns
    final_diff, final_common, final_reference = final_values(time, FINAL_WINDOW_S, diff, common, reference)

    # settle each to its own final value, then compare the finals with the input and vcm
    diff_time = settling_time(time, diff, final_diff, DIFF_BAND * abs(final_diff), start)
    common_time = settling_time(time, common, final_common, CM_BAND_V, start)

    # peak and dip after release
    if abs(final_diff) < 1e-3:
        raise ExtractError(f"final differential output {final_diff * 1e3:.3g} mV is too small for a peak ratio")
    peak, peak_time = peak_excursion(time, diff, start)
    ratio = ratio_to_final(peak, final_diff)
    lowest = dip(time, diff, start, final_diff)
    report(**{
        figure: max(diff_time, common_time) * 1e6,
        "peak_mv": peak * 1e3,
        "peak_us": peak_time * 1e6,
        "peak_ratio": ratio,
        "dip_mv": lowest * 1e3,
        "out_error_mv": (final_diff - HELD_INPUT_V) * 1e3,
        "cm_error_mv": (final_common - final_reference) * 1e3,
    })


if __name__ == "__main__":
    main(run)
