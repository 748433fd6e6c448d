#!/usr/bin/env python3
"""Draw the datasheet curves from the bench runs of `make sheet` or a sign-off run.

Writes doc/ac_response.png and doc/gm_deviation.png from the ac and
gm_sweep runs at each corner. RUNS is build/sheet by default, where
`make sheet` leaves RUNS/BENCH-CORNER/spec/BENCH/CORNER; a sign-off run's
build/signoff/nevlin/spec, which holds RUNS/BENCH/CORNER, serves too.
"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nevlin.measures import gm_curve
from nevlin.table import ExtractError, column, read_table

CORNERS = ("typical", "slow", "fast")


def run_file(runs, bench, corner, name):
    """The file that one bench run at one corner left, in either layout of run folders."""
    sheet = Path(runs) / f"{bench}-{corner}" / "spec" / bench / corner / name
    signoff = Path(runs) / bench / corner / name
    return signoff if signoff.is_file() and not sheet.is_file() else sheet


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
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("Gm deviation (%)")
    axis.set_title("Transconductor linearity, extracted layout")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "gm_deviation.png", dpi=90)
    print("wrote doc/gm_deviation.png")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "sheet")
    except ExtractError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
