#!/usr/bin/env python3
"""Draw the model records: THD against amplitude and frequency, model and transistors.

Reads records.csv from each condition's run of `make model` under RUNS
(RUNS/CONDITION/spec/model_records/CORNER/records.csv), writes
doc/thd_amplitude.png and doc/thd_frequency.png, and prints a Markdown table.
"""
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nevlin.table import ExtractError

CONDITIONS = {"typical": "typical", "slow-85c": "ss, 1.62 V, 85 C"}
TONE_HZ = 1e6
NOMINAL_MVPP = 300


def read_records(runs, condition):
    """Rows of one condition's records.csv as dicts of numbers."""
    found = sorted((Path(runs) / condition / "spec" / "model_records").glob("*/records.csv"))
    if len(found) != 1:
        raise ExtractError(f"{runs}/{condition}: expected one records.csv, found {len(found)}")
    rows = []
    with open(found[0]) as source:
        for row in csv.DictReader(source):
            try:
                rows.append({key: float(value) for key, value in row.items()})
            except (TypeError, ValueError):
                raise ExtractError(f"{found[0]}: row {row} is not all numbers") from None
    if not rows:
        raise ExtractError(f"{found[0]}: no rows")
    return rows


def draw(records, key, select, xlabel, name, log_x):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for (condition, label), color in zip(CONDITIONS.items(), ("C0", "C3")):
        rows = sorted((row for row in records[condition] if select(row)), key=lambda row: row[key])
        if not rows:
            continue
        x = [row[key] / (1e6 if key == "frequency_hz" else 1) for row in rows]
        axis.plot(x, [row["transistor_db"] for row in rows], "o-", color=color, label=f"transistors, {label}")
        axis.plot(x, [row["model_db"] for row in rows], "s--", color=color, mfc="none", label=f"model, {label}")
    if log_x:
        axis.set_xscale("log")
    axis.set_xlabel(xlabel)
    axis.set_ylabel("THD (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)
    plt.close(figure)
    print(f"wrote doc/{name}", file=sys.stderr)


def main(runs):
    records = {}
    for condition in CONDITIONS:
        print(f"reading {condition}", file=sys.stderr)
        records[condition] = read_records(runs, condition)

    draw(records, "amplitude_mvpp", lambda row: math.isclose(row["frequency_hz"], TONE_HZ),
         "differential amplitude (mVpp), 1 MHz", "thd_amplitude.png", False)
    draw(records, "frequency_hz", lambda row: math.isclose(row["amplitude_mvpp"], NOMINAL_MVPP),
         "frequency (MHz), 300 mVpp", "thd_frequency.png", True)

    print("| Condition | Amplitude (mVpp) | Frequency (MHz) | Model (dB) | Transistors (dB) | Model less transistors (dB) |")
    print("|---|---|---|---|---|---|")
    for condition, label in CONDITIONS.items():
        for row in records[condition]:
            print(f"| {label} | {row['amplitude_mvpp']:g} | {row['frequency_hz'] / 1e6:g} | {row['model_db']:.1f} "
                  f"| {row['transistor_db']:.1f} | {row['error_db']:+.1f} |")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/model")
    except ExtractError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
