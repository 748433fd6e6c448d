#!/usr/bin/env python3
"""Nevlin model bench: block runs, transistor THD and the model at one corner."""
import concurrent.futures
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import numpy as np

from nevlin.blocks import simulate_blocks
from nevlin.cli import main as run_main, report
from nevlin.measures import gm_deviation
from nevlin.model import integrated_noise
from nevlin.polefit import pole_pair
from nevlin.spice import Corner
from nevlin.table import ExtractError, column, read_table
from nevlin.thd import thd_db

TONE_HZ = 1e6
AMPLITUDE = 0.15
PERIODS = 8
MISMATCH_SEEDS = range(1, 17)
FILTER_DRAWS = 400
FULL_SWING_RMS = 0.3 / 2 / np.sqrt(2)


def log(message):
    print(message, file=sys.stderr, flush=True)


def transistor_thd(corner):
    """THD at 1 MHz and 300 mVpp from the thd bench's own deck."""
    corner.run(corner.deck("benches/thd.sp", "thd"))
    table = read_table(corner.folder / "thd_large.txt")
    return thd_db(column(table, "time"), column(table, "vout"), TONE_HZ, PERIODS)


def mismatch_samples(corner):
    """Gm and input offset of one transconductor for each fixed seed."""
    samples = []
    for seed in MISMATCH_SEEDS:
        folder = corner.folder / f"mismatch{seed}"
        folder.mkdir(exist_ok=True)
        sample = Corner(corner.header, corner.netlist, folder)
        sample.run(sample.deck("benches/model/mismatch.sp", "mismatch", seed=seed))
        table = read_table(folder / "mismatch.txt")
        vin, current = column(table, "v-sweep"), column(table, "iout")
        if len(vin) != 3:
            raise ExtractError(f"{folder}/mismatch.txt: expected 3 points")
        gm = (current[2] - current[0]) / (vin[2] - vin[0])
        samples.append((gm, -current[1] / gm))
    return np.array(samples)


def output_noise(corner):
    """Integrated differential output noise in V rms."""
    corner.run(corner.deck("benches/model/noise.sp", "noise"))
    table = read_table(corner.folder / "noise.txt")
    return integrated_noise(column(table, "frequency"), column(table, "onoise_spectrum"))


def fitted_pole(filter_model):
    """Pole frequency and Q by the ac bench's extractor, on its points, of the model's response."""
    frequency = 100e3 * 10 ** (np.arange(140) / 40)
    gain, w0, q = pole_pair(frequency, filter_model.response(frequency))
    return gain, w0, q


def spreads(filter_model, samples, draws=FILTER_DRAWS):
    """Pole, Q and output offset over random filters drawn from the samples' spread."""
    gm = samples[:, 0]
    relative = np.std(gm, ddof=1) / np.mean(gm)
    offset = np.std(samples[:, 1], ddof=1)
    random = np.random.default_rng(1)
    poles, qs, offsets = [], [], []
    cells = filter_model.cells()
    for _ in range(draws):
        varied = [cell.varied(1 + relative * random.standard_normal(), offset * random.standard_normal())
                  for cell in cells]
        instance = filter_model.with_cells(varied)
        w0, q = instance.pole()
        poles.append(w0)
        qs.append(q)
        offsets.append(instance.dc_output(0.0))
    return relative, offset, np.array(poles), np.array(qs), np.array(offsets)


def main():
    corner = Corner.from_environment()

    # transistor THD alongside the block runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        log("running the thd deck")
        transistors = pool.submit(transistor_thd, corner)
        filter_model, v_in, currents, _ = simulate_blocks(corner, log)
        cell, c1, c2, branch = filter_model.gm1, filter_model.c1, filter_model.c2, filter_model.branch_x
        log(f"running {len(MISMATCH_SEEDS)} mismatch samples")
        samples = mismatch_samples(corner)
        log("running the output noise")
        noise = output_noise(corner)

        # model at this corner
        _, sweep_deviation = gm_deviation(v_in, currents[len(currents) // 2])
        fine = np.linspace(v_in[0], v_in[-1], 4 * (len(v_in) - 1) + 1)
        _, fit_deviation = gm_deviation(fine, cell(fine, 0.0))
        gain, w0, q = fitted_pole(filter_model)
        log("integrating the model at 1 MHz")
        model = filter_model.thd_db(AMPLITUDE, TONE_HZ, PERIODS)
        log("waiting for the thd deck")
        transistor = transistors.result()

    figures = dict(
        thd_error_db=abs(model - transistor),
        thd_model_db=model,
        thd_transistor_db=transistor,
        pole_mrad_s=w0 / 1e6,
        q=q,
        dc_gain_db=20 * np.log10(abs(gain)),
        gm0_us=cell.gm() * 1e6,
        gm_dev_sweep_pct=sweep_deviation,
        gm_dev_fit_pct=fit_deviation,
        go_us=cell.go() * 1e6,
        lag_ps=cell.lag_s * 1e12,
        cube_gain_ua_v3=cell.dynamic.gain * 1e6,
        cube_tau_ns=cell.dynamic.tau_s * 1e9,
        c1_ff=c1.c0 * 1e15,
        c2_ff=c2.c0 * 1e15,
        branch_us=branch.conductance * 1e6,
        branch_tau_ns=branch.tau_s * 1e9,
        cmfb_x_us=filter_model.common_x.conductance * 1e6,
        cmfb_out_us=filter_model.common_out.conductance * 1e6,
        gm_common_mode_us=cell.common_mode.gm * 1e6,
    )
    relative, offset, poles, qs, offsets = spreads(filter_model, samples)
    figures.update(
        gm_sigma_pct=100 * relative,
        ota_offset_sigma_mv=1e3 * offset,
        pole_sigma_pct=100 * np.std(poles) / np.mean(poles),
        q_sigma=np.std(qs),
        offset_sigma_mv=1e3 * np.std(offsets),
        noise_uv=noise * 1e6,
        dynamic_range_db=20 * np.log10(FULL_SWING_RMS / noise),
    )
    report(**figures)


if __name__ == "__main__":
    run_main(main)
