#!/usr/bin/env python3
"""Gm deviation and THD at the vtun that restores 63.0 Mrad/s.

For each corner and crossing, the ac bench is run at the deck's nominal vtun,
then vtun is moved by the secant method until the fitted pole lies within
0.2% of 63.0 Mrad/s, and gm_sweep and thd run at that vtun. Every run is a
`signoff sim` of the project's own benches; nothing here judges a row.

Usage: retune.py [--jobs N] [--out DIR] [CONDITION ...]
"""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.table import ExtractError

POLE_MRAD_S = 63.0
TOLERANCE = 0.002
MAX_STEPS = 6
VTUN_LIMITS = (0.03, 0.30)

CONFIG = "signoff/nevlin.toml"
PASSIVES = "corners/passives.toml"

# name: (configuration, corner, --at settings)
# Every condition names its temperature and supply, so that rows repeated at
# other temperatures and supplies do not add runs of their own.
CONDITIONS = {
    "typical": (CONFIG, "typical", ["temp=27", "vdd=1.8"]),
    "slow": (CONFIG, "slow", ["temp=0", "vdd=1.62"]),
    "fast": (CONFIG, "fast", ["temp=85", "vdd=1.98"]),
    "slow_85c": (CONFIG, "slow", ["temp=85", "vdd=1.62"]),
    "fast_0c": (CONFIG, "fast", ["temp=0", "vdd=1.98"]),
    "fast_1v62": (CONFIG, "fast", ["temp=85", "vdd=1.62"]),
    "slow_1v98": (CONFIG, "slow", ["temp=0", "vdd=1.98"]),
    "slow_passives_low": (PASSIVES, "slow_passives_low", ["temp=0", "vdd=1.62"]),
    "fast_passives_high": (PASSIVES, "fast_passives_high", ["temp=85", "vdd=1.98"]),
}


def nominal_vtun(deck):
    """The vtun_dc parameter that a deck sets for itself."""
    text = Path(deck).read_text()
    match = re.search(r"^\.param\s+vtun_dc\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise ExtractError(f"{deck}: no '.param vtun_dc=' line")
    return float(match[1])


def figure(folder, name):
    """A figure that a bench's post script printed, from its one run folder."""
    logs = list(Path(folder).glob("spec/*/*/post.log"))
    if len(logs) != 1:
        raise ExtractError(f"{folder}: expected one post.log, found {len(logs)}")
    values = re.findall(rf"^{re.escape(name)} = (\S+)$", logs[0].read_text(), re.MULTILINE)
    if len(values) != 1:
        raise ExtractError(f"{logs[0]}: {name} printed {len(values)} times")
    return float(values[0])


def simulate(condition, bench, vtun, out):
    """Run one bench at one condition and vtun; a row missed there is no error."""
    config, corner, settings = CONDITIONS[condition]
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for setting in settings + [f"vtun_dc={vtun:.5f}"]:
        command += ["--at", setting]
    result = subprocess.run(command, capture_output=True, text=True)
    (Path(out) / "sim.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        raise ExtractError(f"{condition} {bench}: signoff sim exited {result.returncode}")
    return out


def retune(condition, root):
    """Find the vtun for 63.0 Mrad/s, then measure Gm deviation and THD there."""
    print(f"{condition}: tuning", flush=True)
    vtun = nominal_vtun("benches/ac.sp")
    points = []
    for step in range(MAX_STEPS):
        out = simulate(condition, "ac", vtun, root / condition / f"ac{step}")
        pole = figure(out, "w0_mrad_s")
        points.append((vtun, pole))
        print(f"{condition}: vtun {vtun:.4f} V gives {pole:.3f} Mrad/s", flush=True)
        if abs(pole / POLE_MRAD_S - 1) <= TOLERANCE:
            break

        # secant on the last two points, proportional from the first
        if len(points) == 1:
            vtun = vtun * POLE_MRAD_S / pole
        else:
            (v0, w0), (v1, w1) = points[-2], points[-1]
            if w1 == w0:
                raise ExtractError(f"{condition}: pole does not move with vtun")
            vtun = v1 + (POLE_MRAD_S - w1) * (v1 - v0) / (w1 - w0)
        if not VTUN_LIMITS[0] <= vtun <= VTUN_LIMITS[1]:
            raise ExtractError(f"{condition}: vtun {vtun:.3f} V is outside {VTUN_LIMITS}")
    else:
        raise ExtractError(f"{condition}: pole not within {TOLERANCE:.1%} after {MAX_STEPS} runs")

    vtun, pole = points[-1]
    out = simulate(condition, "gm_sweep", vtun, root / condition / "gm_sweep")
    gm_dev = figure(out, "gm_dev_pct")
    out = simulate(condition, "thd", vtun, root / condition / "thd")
    thd = figure(out, "thd_db")
    print(f"{condition}: done", flush=True)
    return condition, vtun, pole, gm_dev, thd


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("conditions", nargs="*", default=list(CONDITIONS))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/retune")
    arguments = parser.parse_args()
    unknown = [name for name in arguments.conditions if name not in CONDITIONS]
    if unknown:
        parser.error(f"unknown conditions: {', '.join(unknown)}")

    root = Path(arguments.out)
    root.mkdir(parents=True, exist_ok=True)
    failures = []
    rows = []
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(retune, name, root) for name in arguments.conditions}
        for name, future in futures.items():
            try:
                rows.append(future.result())
            except (ExtractError, OSError) as error:
                failures.append(f"{name}: {error}")

    # write the table, failures included
    lines = ["| Condition | vtun (V) | Pole (Mrad/s) | Gm deviation (%) | THD (dB) |", "|---|---|---|---|---|"]
    lines += [f"| {c} | {v:.4f} | {w:.2f} | {g:.2f} | {t:.1f} |" for c, v, w, g, t in rows]
    lines += [f"| {failure} | failed | | | |" for failure in failures]
    table = "\n".join(lines) + "\n"
    (root / "retune.md").write_text(table)
    print(table)
    if failures:
        sys.exit(1)


if __name__ == "__main__":
    main()
