#!/usr/bin/env python3
"""Harmonic budget of the filter at one corner."""
import concurrent.futures
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import numpy as np

from nevlin import budget
from nevlin.blocks import simulate_blocks
from nevlin.cli import main as run_main
from nevlin.spice import Corner
from nevlin.table import ExtractError, column, read_table

TONE_HZ = 1e6
PERIODS = 8
HARMONICS = 9
AMPLITUDE = 0.15
FLOOR_AMPLITUDE = 0.0015
FLOOR_DROP_DB = 30.0
JOBS = int(os.environ.get("BUDGET_JOBS", "1"))

# blocks and their probed ports; the next stage sits outside the core
BLOCKS = {
    **{cell: ("inp", "inn", "outp", "outn", "cmc") for cell in budget.OTA_CELLS},
    **{cell: ("inp", "inn", "cmc") for cell in budget.CMFB_CELLS},
    "load": ("inp", "inn"),
}

# node each port sits on, as the transfer runs name it
NODES = {
    "gm1": ("inp", "inn", "xp", "xn", "cmcx"),
    "gm2": ("outp", "outn", "xn", "xp", "cmcx"),
    "gm3": ("xp", "xn", "outp", "outn", "cmco"),
    "gm4": ("outp", "outn", "outn", "outp", "cmco"),
    "cmx": ("xp", "xn", "cmcx"),
    "cmo": ("outp", "outn", "cmco"),
    "load": ("outp", "outn"),
}
INJECTIONS = {
    "inp": "ipr_inp", "inn": "ipr_inn", "outp": "ipr_outp", "outn": "ipr_outn",
    "cmcx": "ipr_cmcx", "cmco": "ipr_cmco", "xp": "i.xdut.ipr_xp", "xn": "i.xdut.ipr_xn",
}


def log(message):
    print(message, file=sys.stderr, flush=True)


def source(cell, port):
    """The probe source of a port as ngspice names it from the top."""
    name = budget.probe_name(cell, port)
    return name if cell == "load" else f"v.xdut.{name}"


def pin(cell, port):
    name = budget.pin_name(cell, port)
    return name if cell == "load" else f"xdut.{name}"


def record_lines(output):
    """save, let and wrdata lines for every probe current and pin voltage."""
    saves, lets, names = [], [], []
    for cell, ports in BLOCKS.items():
        for port in ports:
            saves += [f"{source(cell, port)}#branch", pin(cell, port)]
            lets += [f"let {cell}_{port}_i = i({source(cell, port)})", f"let {cell}_{port}_v = v({pin(cell, port)})"]
            names += [f"{cell}_{port}_i", f"{cell}_{port}_v"]
    saves += ["outp", "outn"]
    lets.append("let vout = v(outp) - v(outn)")
    names.append("vout")
    save = "save " + " ".join(saves)
    write = "\n".join(lets + [f"wrdata {output} {' '.join(names)}", "destroy all"])
    return save, write


def excitations():
    """Every AC excitation: (file stem, alter target)."""
    runs = [(f"ac_{cell}_{port}", source(cell, port)) for cell, ports in BLOCKS.items() for port in ports]
    runs += [(f"ac_node_{node}", name) for node, name in INJECTIONS.items()]
    return runs


def write_probe_core(corner):
    text = budget.probe_core((ROOT / "spice" / "nevlin_biquad.spice").read_text())

    # check the transfer nodes against the netlist, with each cmc line joined at the top
    joined = {"cmcx_gate": "cmcx", "cmcx_drive": "cmcx", "cmco_gate": "cmco", "cmco_drive": "cmco"}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("vpr_"):
            _, cell, port = words[0].split("_")
            node = joined.get(words[1], words[1])
            if NODES[cell][BLOCKS[cell].index(port)] != node:
                raise ExtractError(f"{words[0]} sits on {node}, not on {NODES[cell][BLOCKS[cell].index(port)]}")
    (corner.folder / "biquad_probe.spice").write_text(text)


def run_tone(corner, amplitude, name):
    """The probed filter under the tone; returns the record table."""
    save, write = record_lines(f"{name}.txt")
    replace = {".param": f".param amplitude={amplitude:.6g}", "save": save, "wrdata": write}
    corner.run(corner.deck("benches/budget/filter.sp", name, replace=replace))
    return read_table(corner.folder / f"{name}.txt")


def run_small_signal(corner):
    """One deck with every excitation in turn; returns stem -> table."""
    save, _ = record_lines("unused")
    steps = []
    for stem, target in excitations():
        _, write = record_lines(f"{stem}.txt")
        steps += [f"alter @{target}[acmag] = 1", "ac lin 3 1meg 3meg", write, f"alter @{target}[acmag] = 0"]
    replace = {"save": save, "ac": "\n".join(steps)}
    corner.run(corner.deck("benches/budget/ac.sp", "small_signal", replace=replace))
    return {stem: read_table(corner.folder / f"{stem}.txt") for stem, _ in excitations()}


def run_cmc_step(corner):
    """Slopes of one transconductor's currents against cmc, over its input."""
    corner.run(corner.deck("benches/budget/cmc_step.sp", "cmc_step"))
    tables = {}
    for name in ("low", "high"):
        path = corner.folder / f"cmc_{name}.txt"
        tables[name] = budget.read_records(path, ("v-sweep", "iout", "icm", "step"))
    v_in = tables["low"]["v-sweep"]
    if len(v_in) != len(tables["high"]["v-sweep"]) or not np.allclose(v_in, tables["high"]["v-sweep"]):
        raise ExtractError("the cmc sweeps have different input points")
    return v_in, budget.cmc_terms(v_in, tables["low"], tables["high"])


def tone_phasors(table, path):
    """Harmonics 1 to HARMONICS of every record of a tone run."""
    time = column(table, "time", path)
    names = [f"{cell}_{port}_{kind}" for cell, ports in BLOCKS.items() for port in ports for kind in "iv"]
    records = {name: column(table, name, path) for name in names + ["vout"]}
    return budget.harmonic_set(time, records, TONE_HZ, PERIODS, HARMONICS)


def admittances(tables):
    """Each block's admittance at f, 2f and 3f from its own excitations."""
    result = {}
    for cell, ports in BLOCKS.items():
        runs = [tables[f"ac_{cell}_{port}"] for port in ports]
        frequency = np.real(column(runs[0], "frequency"))
        if len(frequency) != 3 or not np.allclose(frequency, TONE_HZ * np.arange(1, 4)):
            raise ExtractError(f"ac_{cell}: expected f, 2f and 3f, found {frequency}")
        result[cell] = []
        for index in range(3):
            currents = [[column(run, f"{cell}_{port}_i")[index] for run in runs] for port in ports]
            voltages = [[column(run, f"{cell}_{port}_v")[index] for run in runs] for port in ports]
            result[cell].append(budget.solve_admittance(currents, voltages))
    return result


def transfers(tables):
    """Output per ampere drawn from each node, at f, 2f and 3f."""
    result = {}
    for node in INJECTIONS:
        value = column(tables[f"ac_node_{node}"], "vout")
        if not np.iscomplexobj(value) or len(value) != 3:
            raise ExtractError(f"ac_node_{node}: no complex output at three frequencies")
        result[node] = value
    return result


def parts(cell):
    """Pin pairs and single pins of a block, by name."""
    ports = BLOCKS[cell]
    groups = []
    if "outp" in ports:
        groups.append(("out", "outp", "outn"))
    groups.append(("in", "inp", "inn"))
    if "cmc" in ports:
        groups.append(("cmc", "cmc", None))
    return groups


def budget_rows(phasor_set, admittance, transfer):
    """Residual and output contribution of every part of every block at 2f and 3f."""
    rows = []
    for cell, ports in BLOCKS.items():
        nodes = dict(zip(ports, NODES[cell]))
        for harmonic in (2, 3):
            current = [phasor_set[f"{cell}_{port}_i"][harmonic - 1] for port in ports]
            voltage = [phasor_set[f"{cell}_{port}_v"][harmonic - 1] for port in ports]
            residual = dict(zip(ports, budget.residual(current, admittance[cell][harmonic - 1], voltage)))
            z = {port: transfer[nodes[port]][harmonic - 1] for port in ports}
            for name, first, second in parts(cell):
                if second is None:
                    rows.append(dict(cell=cell, harmonic=harmonic, part=name, residual=residual[first],
                                     output=residual[first] * z[first]))
                    continue
                diff, diff_out, common, common_out = budget.pair_parts(residual[first], residual[second],
                                                                       z[first], z[second])
                rows.append(dict(cell=cell, harmonic=harmonic, part=f"{name} diff", residual=diff, output=diff_out))
                rows.append(dict(cell=cell, harmonic=harmonic, part=f"{name} cm", residual=common, output=common_out))
    return rows


def model_rows(cell, table, path, cmc_points, cmc_slopes, measured):
    """Model residuals at the output pins of each transconductor beside the transistors', into the pins."""
    time = column(table, "time", path)
    rows = []
    for name in budget.OTA_CELLS:
        record = {port: column(table, f"{name}_{port}_v", path) for port in BLOCKS[name]}
        v_in = record["inp"] - record["inn"]
        v_out = record["outp"] - record["outn"]
        common = (record["inp"] + record["inn"]) / 2
        model = budget.model_residuals(cell, time, v_in, v_out, common - np.mean(common), TONE_HZ, PERIODS)
        extra = budget.cmc_residuals(cmc_points, cmc_slopes, time, v_in, record["cmc"], TONE_HZ, PERIODS)
        for harmonic in (2, 3):
            for index, part in enumerate(("out diff", "out cm")):
                row = next(row for row in measured
                           if row["cell"] == name and row["harmonic"] == harmonic and row["part"] == part)
                rows.append(dict(cell=name, harmonic=harmonic, part=part, transistor=row["residual"],
                                 transfer=row["output"] / row["residual"], model=-model[harmonic][index],
                                 mixed=-model[harmonic][2] if index == 0 else 0.0, cmc=-extra[harmonic][index]))
    return rows


def substituted(rows, model, output, with_cmc=False):
    """H2, H3 and THD of the budget with the model's output residuals in place of the transistors'."""
    sums = {}
    for harmonic in (2, 3):
        total = sum(row["output"] for row in rows if row["harmonic"] == harmonic and not
                    (row["cell"] in budget.OTA_CELLS and row["part"] in ("out diff", "out cm")))
        for row in model:
            if row["harmonic"] == harmonic:
                total += (row["model"] + (row["cmc"] if with_cmc else 0.0)) * row["transfer"]
        sums[harmonic] = total
    return [budget.dbc(sums[2], output[0]), budget.dbc(sums[3], output[0]),
            budget.thd_from([output[0], sums[2], sums[3]])]


def polar(value, scale=1e9):
    return f"{abs(value) * scale:.4g} | {np.degrees(np.angle(value)):.1f}"


def write_table(path, title, summary, rows, floor, model, cmc_figures):
    lines = [f"# {title}", "", "| Figure | H2 (dBc) | H3 (dBc) | THD (dB) |", "|---|---|---|---|"]
    for name, values in summary:
        lines.append(f"| {name} | " + " | ".join(f"{value:.1f}" for value in values) + " |")
    lines += ["", "Residuals are pin currents into each block, in nA and degrees; the output column is the residual "
              "carried through the linearised filter, against the fundamental, with its phase against the "
              "transistor harmonic. The floor column is how far the same figure falls at 3 mVpp.", "",
              "| Block | Harmonic | Part | Residual (nA) | Phase (deg) | At output (dBc) | Phase at output (deg) | "
              "Fall at 3 mVpp (dB) |", "|---|---|---|---|---|---|---|---|"]
    for row, drop in zip(rows, floor):
        lines.append(f"| {row['cell']} | {row['harmonic']} | {row['part']} | {polar(row['residual'])} | "
                     f"{row['dbc']:.1f} | {row['relative_deg']:.1f} | {drop:.1f} |")
    lines += ["", "The model's cell on the recorded port voltages, at the output pins, in nA and degrees, with the "
              "share of the model's input common-mode term and what a cmc term would add:", "",
              "| Cell | Harmonic | Part | Transistors (nA) | Phase (deg) | Model (nA) | Phase (deg) | "
              "Input cm term (nA) | Phase (deg) | cmc term (nA) | Phase (deg) |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in model:
        mixed = polar(row["mixed"]) if row["part"] == "out diff" else "- | -"
        lines.append(f"| {row['cell']} | {row['harmonic']} | {row['part']} | {polar(row['transistor'])} | "
                     f"{polar(row['model'])} | {mixed} | {polar(row['cmc'])} |")
    diff_zero, common_zero, diff_peak = cmc_figures
    lines += ["", f"One transconductor with cmc stepped by +-20 mV from pbias: d i_diff/d cmc {diff_zero * 1e6:.3g} uS "
              f"at zero input and at most {diff_peak * 1e6:.3g} uS over +-320 mV, d i_cm/d cmc "
              f"{common_zero * 1e6:.4g} uS at zero input.", ""]
    Path(path).write_text("\n".join(lines))
    return "\n".join(lines)


def main():
    corner = Corner.from_environment()
    write_probe_core(corner)

    log("running the small-signal excitations")
    small_signal = run_small_signal(corner)
    admittance, transfer = admittances(small_signal), transfers(small_signal)

    log("running the filter at 300 and 3 mVpp")
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        large = pool.submit(run_tone, corner, AMPLITUDE, "tone_large")
        small = pool.submit(run_tone, corner, FLOOR_AMPLITUDE, "tone_small")
        large, small = large.result(), small.result()

    log("running the model's blocks and the cmc step")
    filter_model, *_ = simulate_blocks(corner, log)
    cmc_points, cmc_slopes = run_cmc_step(corner)

    # residuals at both amplitudes
    phasor_large = tone_phasors(large, "tone_large.txt")
    phasor_small = tone_phasors(small, "tone_small.txt")
    rows = budget_rows(phasor_large, admittance, transfer)
    rows_small = budget_rows(phasor_small, admittance, transfer)
    output = phasor_large["vout"]
    for row in rows:
        row["dbc"] = budget.dbc(row["output"], output[0])
        row["relative_deg"] = float(np.degrees(np.angle(row["output"] / output[row["harmonic"] - 1])))
    floor = [budget.floor_drop((row["output"], output[0]), (quiet["output"], phasor_small["vout"][0]))
             for row, quiet in zip(rows, rows_small)]

    # sum of the budget against the transistors
    sums = {harmonic: budget.carried([row["output"] for row in rows if row["harmonic"] == harmonic],
                                     [1.0] * sum(row["harmonic"] == harmonic for row in rows))
            for harmonic in (2, 3)}
    transistor = [budget.dbc(output[1], output[0]), budget.dbc(output[2], output[0]), budget.thd_from(output)]
    summed = [budget.dbc(sums[2], output[0]), budget.dbc(sums[3], output[0]),
              budget.thd_from([output[0], sums[2], sums[3]])]
    model = model_rows(filter_model.gm1, large, "tone_large.txt", cmc_points, cmc_slopes, rows)
    summary = [("transistors, this run", transistor), ("sum of the budget", summed),
               ("sum less transistors", [b - a for a, b in zip(transistor, summed)]),
               ("sum with the model's cell residuals", substituted(rows, model, output)),
               ("the same with a cmc term", substituted(rows, model, output, with_cmc=True))]
    cmc_figures = [float(np.interp(0.0, cmc_points, slope)) for slope in cmc_slopes]
    cmc_figures.append(float(np.max(np.abs(cmc_slopes[0]))))
    condition = f"{os.environ.get('SIGNOFF_CORNER', 'corner')}, {os.environ.get('SIGNOFF_VDD', '?')} V, " \
                f"{os.environ.get('SIGNOFF_TEMP', '?')} C"
    text = write_table(corner.folder / "budget.md", f"Harmonic budget at {condition}, 1 MHz, 300 mVpp",
                       summary, rows, floor, model, cmc_figures)
    log(text)

    worst = min(floor)
    print(f"thd_transistor_db = {transistor[2]:.6g}")
    print(f"thd_budget_db = {summed[2]:.6g}")
    print(f"budget_error_db = {summed[2] - transistor[2]:.6g}")
    print(f"h3_transistor_dbc = {transistor[1]:.6g}")
    print(f"h3_budget_dbc = {summed[1]:.6g}")
    print(f"thd_model_cells_db = {summary[3][1][2]:.6g}")
    print(f"floor_fall_min_db = {worst:.6g}")
    if worst < FLOOR_DROP_DB:
        low = [f"{row['cell']} {row['part']} at {row['harmonic']}f ({drop:.1f} dB)"
               for row, drop in zip(rows, floor) if drop < FLOOR_DROP_DB]
        raise ExtractError(f"residuals that fall by less than {FLOOR_DROP_DB:.0f} dB at 3 mVpp: {', '.join(low)}")


if __name__ == "__main__":
    run_main(main)
