#!/usr/bin/env python3
"""THD against amplitude and frequency, model beside transistors, at one corner."""
import concurrent.futures
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import numpy as np

from nevlin.blocks import simulate_blocks
from nevlin.cli import main as run_main
from nevlin.spice import Corner
from nevlin.table import ExtractError, column, read_table
from nevlin.thd import thd_db

TONE_HZ = 1e6
AMPLITUDES_MVPP = (30, 60, 150, 300, 450, 600)
FREQUENCIES_HZ = (0.1e6, 0.2e6, 0.5e6, 1e6, 2e6, 5e6)
NOMINAL_MVPP = 300
WORKERS = int(os.environ.get("MODEL_RECORD_JOBS", "4"))


def log(message):
    print(message, file=sys.stderr, flush=True)


def timing(frequency):
    """Whole periods and time step: 8 periods at 0.5 ns from 1 MHz up, else 2 at 1 ns."""
    return (8, 0.5e-9) if frequency >= 1e6 else (2, 1e-9)


def transistor_thd(corner, amplitude_mvpp, frequency):
    """THD of the filter on transistors for one tone, in its own folder."""
    name = f"tone_{amplitude_mvpp}mvpp_{frequency / 1e3:g}khz"
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    run = Corner(corner.header, corner.netlist, folder)
    periods, step = timing(frequency)
    stop = 1e-6 + periods / frequency
    replace = {
        ".param": f".param amplitude={amplitude_mvpp / 2000:.6g} tone={frequency:.6g}",
        "tran": f"tran {step:.3g} {stop:.6g} 0 {step:.3g}",
    }
    run.run(run.deck("benches/model/tone.sp", "tone", replace=replace))
    table = read_table(folder / "tone.txt")
    return thd_db(column(table, "time"), column(table, "vout"), frequency, periods)


def main():
    corner = Corner.from_environment()
    filter_model, *_ = simulate_blocks(corner, log)

    points = [(amplitude, TONE_HZ) for amplitude in AMPLITUDES_MVPP]
    points += [(NOMINAL_MVPP, frequency) for frequency in FREQUENCIES_HZ if frequency != TONE_HZ]
    log(f"running {len(points)} transistor tones on {WORKERS} workers")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {point: pool.submit(transistor_thd, corner, *point) for point in points}
        rows = []
        for amplitude, frequency in points:
            periods, _ = timing(frequency)
            log(f"model at {amplitude} mVpp, {frequency / 1e6:g} MHz")
            model = filter_model.thd_db(amplitude / 2000, frequency, periods)
            rows.append([amplitude, frequency, model])
        failures = 0
        for row in rows:
            try:
                row.append(futures[(row[0], row[1])].result())
            except ExtractError as error:
                log(f"error at {row[0]} mVpp, {row[1] / 1e6:g} MHz: {error}")
                row.append(float("nan"))
                failures += 1

    # table of both, kept in the run folder
    with open(corner.folder / "records.csv", "w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(["amplitude_mvpp", "frequency_hz", "model_db", "transistor_db", "error_db"])
        for amplitude, frequency, model, transistor in rows:
            writer.writerow([amplitude, frequency, f"{model:.2f}", f"{transistor:.2f}", f"{model - transistor:.2f}"])
    errors = [abs(model - transistor) for _, _, model, transistor in rows if np.isfinite(transistor)]
    print(f"worst_error_db = {max(errors):.3f}")
    print(f"failed_runs = {failures}")
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    run_main(main)
