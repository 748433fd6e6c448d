#!/usr/bin/env python3
"""Datasheet curves from the bench runs."""
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nevlin.cli import printed_value
from nevlin.measures import gm_curve
from nevlin.table import ExtractError, column, read_table

CORNERS = ("typical", "slow", "fast")

# temperature ends that bound the tuning reach, as (corner, temp)
REACH_ENDS = (("slow", 85), ("fast", 0))

# vtun of the ac deck and of the two ends that the tune deck steps to
VTUN_NOMINAL = 0.10
VTUN_LOW = 0.07
VTUN_HIGH = 0.16
POLE_MRAD_S = 63.0

# power-down release in the wake deck
WAKE_RELEASE_S = 0.2e-6


def run_file(runs, bench, corner, name, temp=None):
    """The file that one bench run at one corner left, at one of its temperature ends if temp is given.

    make sheet leaves RUNS/BENCH-CORNER/spec/BENCH/CONDITION, and a sign-off
    run leaves RUNS/BENCH/CONDITION under build/signoff/nevlin/spec.
    """
    condition = corner if temp is None else f"{corner}_temp_{temp}"
    sheet = Path(runs) / f"{bench}-{corner}" / "spec" / bench / condition / name
    signoff = Path(runs) / bench / condition / name
    return signoff if signoff.is_file() and not sheet.is_file() else sheet


def printed_figure(path, name):
    """A figure that a run printed once, which must be a finite number."""
    value = printed_value(path, name)
    if not math.isfinite(value):
        raise ExtractError(f"{path}: {name} is {value}")
    return value


def finish(figure, axis, xlabel, ylabel, title, name):
    """Label one single-axis plot and write it to doc/."""
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)
    print(f"wrote doc/{name}")


def main(runs):
    # filter response at each corner
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        print(f"reading ac at {corner}")
        table = read_table(run_file(runs, "ac", corner, "ac.txt"))
        frequency, response = column(table, "frequency"), column(table, "h")
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(response)), label=corner)
        phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(response))), label=corner)
    magnitude.set_ylabel("gain (dB)")
    magnitude.set_ylim(-40, 10)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", alpha=0.3)
    magnitude.legend()
    magnitude.set_title("Nevlin response, drawn transconductors")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "ac_response.png", dpi=90)
    print("wrote doc/ac_response.png")

    # transconductor Gm against differential input
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        print(f"reading gm_sweep at {corner}")
        table = read_table(run_file(runs, "gm_sweep", corner, "gm.txt"))
        vin, current = column(table, "v-sweep"), column(table, "iout")
        gm = gm_curve(vin, current)
        gm0 = np.interp(0.0, vin, gm)
        inside = np.abs(vin) <= 0.3 + 1e-9
        axis.plot(vin[inside] * 1e3, 100 * (gm[inside] / gm0 - 1), label=f"{corner}, Gm0 {gm0 * 1e6:.1f} uS")
    axis.axhline(1.5, color="k", linestyle=":")
    axis.axhline(-1.5, color="k", linestyle=":")
    finish(figure, axis, "differential input (mV)", "Gm deviation (%)", "Transconductor linearity, extracted layout",
           "gm_deviation.png")

    # pole frequency at the vtun points that the ac and tune runs print
    # The tune deck runs its AC analysis only at the two ends of the range,
    # so each condition has three points, with the ac run giving the middle.
    figure, axis = plt.subplots(figsize=(6, 3.5))
    conditions = [(corner, None) for corner in CORNERS] + list(REACH_ENDS)
    for corner, temp in conditions:
        label = corner if temp is None else f"{corner}, {temp} C"
        print(f"reading ac and tune at {label}")
        nominal = printed_figure(run_file(runs, "ac", corner, "post.log", temp), "w0_mrad_s")
        tune_log = run_file(runs, "tune", corner, "post.log", temp)
        low = printed_figure(tune_log, "w0_low_mrad_s")
        high = printed_figure(tune_log, "w0_high_mrad_s")
        axis.plot([VTUN_LOW, VTUN_NOMINAL, VTUN_HIGH], [low, nominal, high], marker="o",
                  linestyle="-" if temp is None else "--", label=label)
    axis.axhline(POLE_MRAD_S, color="k", linestyle=":", label="63.0 Mrad/s")
    finish(figure, axis, "vtun (V)", "pole frequency (Mrad/s)", "Pole frequency against vtun, drawn transconductors",
           "pole_vtun.png")

    # wake-up after power-down release, +150 mV held at the input
    figure, (differential, common) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True)
    for corner in CORNERS:
        print(f"reading wake at {corner}")
        path = run_file(runs, "wake", corner, "wake.txt")
        table = read_table(path)
        time = column(table, "time", path) * 1e6
        wake_us = printed_figure(run_file(runs, "wake", corner, "post.log"), "wake_us")
        label = f"{corner}, {wake_us:.2f} us"
        line, = differential.plot(time, column(table, "vdiff", path) * 1e3, label=label)
        common.plot(time, (column(table, "vcmout", path) - column(table, "vcmref", path)) * 1e3,
                    color=line.get_color())
        for axis in (differential, common):
            axis.axvline(WAKE_RELEASE_S * 1e6 + wake_us, color=line.get_color(), linestyle=":", linewidth=0.8)
    differential.set_ylabel("output (mV)")
    common.set_ylabel("cm - vcm (mV)")
    common.set_ylim(-100, 100)
    common.set_xlim(0, 2)
    common.set_xlabel("time (us), pd released at 0.2 us")
    for axis in (differential, common):
        axis.grid(True, alpha=0.3)
    differential.legend(fontsize=7, loc="lower right")
    differential.set_title("Wake-up, drawn transconductors", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "wake_up.png", dpi=90)
    print("wrote doc/wake_up.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "sheet")
    except ExtractError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
