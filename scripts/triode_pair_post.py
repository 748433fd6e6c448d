# Triode pair figures

import os
import sys

import numpy as np
from scipy.optimize import curve_fit

VTUN = 0.10
OVERDRIVE_SPAN = 0.15
SWEEP_HALF = 0.3


def fail(message):
    print(f"triode_pair_post: {message}", file=sys.stderr)
    sys.exit(1)


def load(folder, name, columns, min_rows):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    if os.path.getsize(path) == 0:
        fail(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"{path} is garbled ({error})")
    if data.shape[1] != columns:
        fail(f"{path} has {data.shape[1]} columns, expected {columns}")
    if data.shape[0] < min_rows:
        fail(f"{path} has {data.shape[0]} rows, expected at least {min_rows}")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not finite")
    return data


def threshold(gate, current):
    # Linear extrapolation at the peak of gm, less half the drain voltage
    gm = np.gradient(current, gate)
    peak = int(np.argmax(gm))
    return gate[peak] - current[peak] / gm[peak] - VTUN / 2


def fit_theta(gate, current, vcm):
    window = np.abs(gate - vcm) <= OVERDRIVE_SPAN + 1e-9
    if np.count_nonzero(window) < 10:
        fail("the replica sweep does not cover vcm +- 150 mV")

    def model(vg, beta, vth, theta):
        overdrive = vg - vth
        return beta * (overdrive * VTUN - VTUN**2 / 2) / (1 + theta * overdrive)

    vth0 = threshold(gate, current)
    slope = np.gradient(current, gate)[window].mean()
    start = [slope / VTUN, vth0, 0.1]
    params, _ = curve_fit(model, gate[window], current[window], p0=start, maxfev=20000)
    return params


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")

    print("triode_pair_post: reading the replica sweep")
    replica = load(folder, "triode_replica.txt", 2, 50)
    gate = replica[:, 0]
    replica_current = -replica[:, 1]

    print("triode_pair_post: reading the pair sweep")
    pair = load(folder, "triode_pair.txt", 12, 21)
    vinp, vinn = pair[:, 1], pair[:, 3]
    current_p, current_n = -pair[:, 5], -pair[:, 7]
    vdsat_p, vdsat_n = pair[:, 9], pair[:, 11]
    vin = vinp - vinn
    if np.any(np.diff(vin) <= 0):
        fail("the differential input in triode_pair.txt is not increasing")
    if vin[0] > -SWEEP_HALF + 1e-6 or vin[-1] < SWEEP_HALF - 1e-6:
        fail("the pair sweep does not cover +-300 mV")
    vcm = float(np.mean((vinp + vinn) / 2))

    # Fit theta over the overdrive range in use
    beta, vth, theta = fit_theta(gate, replica_current, vcm)

    # Cubic term and incremental Gm of the bare pair
    output = (current_p - current_n) / 2
    inside = np.abs(vin) <= SWEEP_HALF + 1e-9
    a3, _, a1, _ = np.polyfit(vin[inside], output[inside], 3)
    gm = np.gradient(output, vin, edge_order=2)
    zero = int(np.argmin(np.abs(vin)))
    deviation = (gm[inside] / gm[zero] - 1) * 100
    worst = float(deviation[np.argmax(np.abs(deviation))])

    # Knee margin of the low-side device at each end of the sweep
    low_end = int(np.argmin(np.abs(vin + SWEEP_HALF)))
    high_end = int(np.argmin(np.abs(vin - SWEEP_HALF)))
    margin_low = (vdsat_p[low_end] - VTUN) * 1e3
    margin_high = (vdsat_n[high_end] - VTUN) * 1e3

    print("triode_pair_post: figures follow")
    print(f"vcm_used_v = {vcm:.4f}")
    print(f"theta_per_v = {theta:.4f}")
    print(f"theta_fit_vth_v = {vth:.4f}")
    print(f"gm0_bare_us = {gm[zero] * 1e6:.3f}")
    print(f"a3_per_v2 = {a3 / a1:.5f}")
    print(f"a3_sign = {int(np.sign(a3))}")
    print(f"gm_dev_bare_pct = {abs(worst):.4f}")
    print(f"gm_dev_bare_signed_pct = {worst:.4f}")
    print(f"knee_margin_low_mv = {margin_low:.1f}")
    print(f"knee_margin_high_mv = {margin_high:.1f}")


if __name__ == "__main__":
    main()
