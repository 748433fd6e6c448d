#!/usr/bin/env python3
"""THD at full swing and at the small-signal check level, and the loads' headroom."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from nevlin.cli import load, main, printed_value, report, run_folder
from nevlin.headroom import load_margins
from nevlin.table import column
from nevlin.thd import thd_db

TONE_HZ = 1e6
PERIODS = 8


def run():
    figures = {}
    for name, file in (("thd_db", "thd_large.txt"), ("thd_small_db", "thd_small.txt")):
        print(f"reading {file}", file=sys.stderr)
        table = load(file)
        figures[name] = thd_db(column(table, "time"), column(table, "vout"), TONE_HZ, PERIODS)
    figures["floor_margin_db"] = figures["thd_db"] - figures["thd_small_db"]

    # headroom of the loads at the highest output of the full-swing run
    log = run_folder() / "run.log"
    print(f"reading the load operating points from {log}", file=sys.stderr)
    values = {name: printed_value(log, name)
              for name in ("out_peak", "outn_peak", "vdsat_fixed", "vdsat_steered", "supply")}
    margins = load_margins(values["supply"], max(values["out_peak"], values["outn_peak"]),
                           {"fixed": values["vdsat_fixed"], "steered": values["vdsat_steered"]})
    figures["out_peak_v"] = max(values["out_peak"], values["outn_peak"])
    figures.update({f"{name}_margin_mv": 1e3 * margin for name, margin in margins.items()})
    figures["load_margin_mv"] = 1e3 * min(margins.values())
    report(**figures)


if __name__ == "__main__":
    main(run)
