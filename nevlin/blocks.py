"""Model inputs from the block simulations of one corner."""
import re
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import least_squares

from .cli import printed_value
from .model import (Biquad, CommonModeNode, CommonModeTerms, DynamicCubic, NodeBranch, NodeCapacitance,
                    Transconductor, lag_from_phase, level_terms)
from .table import ExtractError, column, read_table
from .thd import phasors

# differential output voltages of the transconductor sweeps, in sweep order
OUTPUT_LEVELS = (-0.15, -0.075, 0.0, 0.075, 0.15)

# DC levels of the node admittance runs and the frequency they run at
NODE_LEVELS = (-0.15, 0.0, 0.15)
NODE_FREQUENCY = 1e6

# top of the band in which the output admittance must fit its branch
FIT_LIMIT_HZ = 30e6

# step of the input common mode in the sweep deck
INPUT_COMMON_MODE_STEP = 0.025

# the frequency at which the sweep deck reads the Gm phase
PHASE_FREQUENCY = 10.03e6

# the test tone of the transconductor's own transient run
TONE_FREQUENCY = 1e6
TONE_PERIODS = 8


def biquad_capacitors(netlist, subckt="nevlin_biquad_core"):
    """The capacitor lines of the biquad as a subcircuit on its node pairs.

    Every MIM and wire capacitor of the core must lie between the two nodes
    of a pair or between one of them and vss, so that none is missed.
    """
    path = Path(netlist)
    if not path.is_file():
        raise ExtractError(f"{path}: no such netlist")
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", path.read_text(), re.S | re.M | re.I)
    if not match:
        raise ExtractError(f"{path}: no subcircuit {subckt}")
    nodes = {"xp", "xn", "outp", "outn", "vss"}
    lines = []
    for line in match[0].splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        name = words[0].lower()
        is_mim = name.startswith("x") and any("cap_mim" in word for word in words)
        if not (is_mim or name.startswith("c")):
            continue
        if not set(words[1:3]) <= nodes:
            raise ExtractError(f"{path}: capacitor {words[0]} lies on {words[1]} and {words[2]}, outside the node pairs")
        lines.append(" ".join(words))
    if not lines:
        raise ExtractError(f"{path}: no capacitors in {subckt}")
    return "\n".join([".subckt biquad_capacitors xp xn outp outn vss", *lines, ".ends biquad_capacitors", ""])


def read_cell(folder):
    """The transconductor from its sweeps at the five output levels and its Gm phase."""
    folder = Path(folder)
    v_in = None
    currents = []
    for step in range(len(OUTPUT_LEVELS)):
        path = folder / f"sweep_vod{step}.txt"
        table = read_table(path)
        sweep = column(table, "v-sweep", path)
        if v_in is not None and (len(sweep) != len(v_in) or not np.allclose(sweep, v_in)):
            raise ExtractError(f"{path}: input points differ from the first sweep")
        v_in = sweep
        currents.append(column(table, "iout", path))
    phase = printed_value(folder / "ota_sweep.log", "gm_phase_deg")
    cell = Transconductor.from_sweeps(v_in, OUTPUT_LEVELS, currents, lag_from_phase(phase, PHASE_FREQUENCY))
    cell.common_mode = common_mode_terms(folder, v_in)
    cell.dynamic = dynamic_cubic(folder / "ota_tone.txt", cell)
    return cell, v_in, np.array(currents), phase


def dynamic_cubic(path, cell, frequency=TONE_FREQUENCY, periods=TONE_PERIODS):
    """The high-passed cube that makes the cell's third harmonic that of the transistors.

    The transconductor's own run under the test tone gives the ratio of its
    third to its first harmonic. The cell's static current and lag, driven by
    the same recorded input, give another; the gain and time constant of
    gain * HP(v**3) make up the difference.
    """
    table = read_table(path)
    time, current, v_in = column(table, "time", path), column(table, "iout", path), column(table, "vin", path)
    measured = phasors(time, current, frequency, periods, 3)
    target = measured[2] / measured[0]
    w = 2 * np.pi * frequency
    lag = [1 / (1 + 1j * harmonic * w * cell.lag_s) for harmonic in (1, 3)]
    static = phasors(time, cell(v_in, 0.0), frequency, periods, 3)
    cube = phasors(time, v_in**3, frequency, periods, 3)

    def ratio(parameters):
        gain, tau = parameters[0] * 1e-3, 10 ** parameters[1] * 1e-9
        high = [1j * harmonic * w * tau / (1 + 1j * harmonic * w * tau) for harmonic in (1, 3)]
        first = static[0] * lag[0] + gain * high[0] * cube[0]
        third = static[2] * lag[1] + gain * high[1] * cube[2]
        return third / first

    def residual(parameters):
        error = (ratio(parameters) - target) / abs(target)
        return [error.real, error.imag]

    best = None
    for start in (0.0, 1.0, 2.0):
        result = least_squares(residual, [0.0, start])
        if best is None or result.cost < best.cost:
            best = result
    if best.cost > 1e-6:
        raise ExtractError(f"{path}: no high-passed cube gives the tone's third harmonic")
    return DynamicCubic(best.x[0] * 1e-3, 10 ** best.x[1] * 1e-9)


def common_mode_terms(folder, v_in):
    """Common-mode current, its input common-mode gain and the Gm shift with input common mode."""
    levels = {}
    for step in range(len(OUTPUT_LEVELS)):
        path = folder / f"sweep_vod{step}.txt"
        levels[step] = column(read_table(path), "icm", path)
    sweeps = {}
    for name in ("low", "high"):
        path = folder / f"sweep_icm_{name}.txt"
        table = read_table(path)
        sweep = column(table, "v-sweep", path)
        if len(sweep) != len(v_in) or not np.allclose(sweep, v_in):
            raise ExtractError(f"{path}: input points differ from the output-level sweeps")
        sweeps[name] = (column(table, "iout", path), column(table, "icm", path))
    zero = len(v_in) // 2
    if not np.isclose(v_in[zero], 0.0, atol=1e-9):
        raise ExtractError("the sweep has no point at zero input")
    common = np.array([levels[step] for step in range(len(OUTPUT_LEVELS))])
    common = common - common[OUTPUT_LEVELS.index(0.0), zero]
    current_terms = level_terms(v_in, OUTPUT_LEVELS, common, +1)
    slope = (sweeps["high"][0] - sweeps["low"][0]) / (2 * INPUT_COMMON_MODE_STEP)
    odd = (slope - slope[::-1]) / 2
    gm = (sweeps["high"][1][zero] - sweeps["low"][1][zero]) / (2 * INPUT_COMMON_MODE_STEP)
    return CommonModeTerms(current_terms, CubicSpline(v_in, odd), gm)


def common_mode_nodes(path, fmax=1e7):
    """CMFB conductance and capacitance of node x and of the output, fitted G + sC up to fmax."""
    table = read_table(path)
    frequency = np.real(column(table, "frequency", path))
    keep = frequency <= fmax
    if np.count_nonzero(keep) < 4:
        raise ExtractError(f"{path}: fewer than 4 points up to {fmax:g} Hz")
    nodes = []
    for name in ("ycmx", "ycmo"):
        admittance = column(table, name, path)[keep]
        w = 2 * np.pi * frequency[keep]
        conductance = float(np.mean(admittance.real))
        capacitance = float(np.sum(admittance.imag * w) / np.sum(w * w))
        if not conductance > 0 or not capacitance > 0:
            raise ExtractError(f"{path}: {name} has no positive conductance and capacitance")
        nodes.append(CommonModeNode(conductance, capacitance))
    return nodes


def node_admittances(folder):
    """Admittance of each block at each DC level: name -> array over NODE_LEVELS."""
    folder = Path(folder)
    names = ("yin", "yout", "ycmfb", "yload", "ycapx", "ycapo")
    values = {name: [] for name in names}
    for step in range(len(NODE_LEVELS)):
        path = folder / f"node_caps{step}.txt"
        table = read_table(path)
        frequency = np.real(column(table, "frequency", path))
        if len(frequency) < 8 or not np.isclose(frequency[0], NODE_FREQUENCY) or frequency[-1] < FIT_LIMIT_HZ:
            raise ExtractError(f"{path}: expected a sweep from {NODE_FREQUENCY:g} Hz to {FIT_LIMIT_HZ:g} Hz or more")
        for name in names:
            value = column(table, name, path)
            if not np.iscomplexobj(value):
                raise ExtractError(f"{path}: {name} is not complex")
            values[name].append(value)
    admittances = {name: np.array(value) for name, value in values.items()}
    admittances["frequency"] = frequency
    return admittances


def output_admittance(frequency, admittance, fmax=FIT_LIMIT_HZ):
    """Fit g0 + s C0 + s Cx / (1 + s tau) to a transconductor's output admittance.

    Returns (g0, C0, Cx, tau). The fit must hold within 5% up to fmax, by
    default about three times the pole.
    """
    keep = frequency <= fmax
    s = 2j * np.pi * frequency[keep]
    target = admittance[keep]

    def residual(parameters):
        g0, c0, cx, tau = parameters[0] * 1e-6, parameters[1] * 1e-15, parameters[2] * 1e-15, parameters[3] * 1e-9
        error = (g0 + s * c0 + s * cx / (1 + s * tau) - target) / np.abs(target)
        return np.concatenate([error.real, error.imag])

    start = [target[0].real * 1e6, 1.2 * target[0].imag / abs(s[0]) * 1e15, -0.2 * target[0].imag / abs(s[0]) * 1e15, 5.0]
    result = least_squares(residual, start)
    if not result.success or np.max(np.abs(result.fun)) > 0.05 or result.x[3] <= 0:
        raise ExtractError(f"output admittance does not fit one fading branch (worst error {np.max(np.abs(result.fun)):.3f})")
    g0, c0, cx, tau = result.x
    return g0 * 1e-6, c0 * 1e-15, cx * 1e-15, tau * 1e-9


def node_capacitances(admittances):
    """C1 and C2 of the model, the fading branch of each node, and the parts, in farads.

    Node x carries the outputs of gm1 and gm2, the input of gm3 and one CMFB;
    the output carries the outputs of gm3 and gm4, the inputs of gm2 and gm4,
    one CMFB and the next stage. Each part is Im(Y)/w at the lowest frequency
    and its DC level. The transconductor outputs also carry a branch that
    fades with frequency, fitted at zero level, which is taken out of the
    node capacitance so that the two together give the measured admittance.
    """
    frequency = admittances["frequency"]
    w = 2 * np.pi * frequency[0]
    parts = {name: value[:, 0].imag / w for name, value in admittances.items() if name != "frequency"}
    for name, value in parts.items():
        if np.any(value <= 0):
            raise ExtractError(f"{name}: capacitance {value} is not positive")
    middle = NODE_LEVELS.index(0.0)
    g0, c0, cx, tau = output_admittance(frequency, admittances["yout"][middle])
    hidden = 2 * cx / (1 + (w * tau) ** 2)
    x = 2 * parts["yout"] + parts["yin"] + parts["ycmfb"] + parts["ycapx"] - hidden
    out = 2 * parts["yout"] + 2 * parts["yin"] + parts["ycmfb"] + parts["yload"] + parts["ycapo"] - hidden
    c1 = NodeCapacitance.from_levels(NODE_LEVELS, x)
    c2 = NodeCapacitance.from_levels(NODE_LEVELS, out)
    branch = NodeBranch(2 * cx / tau, tau)
    breakdown = {name: float(value[middle]) for name, value in parts.items()}
    breakdown.update(output_g0=g0, output_c0=c0, output_cx=cx, output_tau=tau)
    return c1, c2, branch, breakdown


def rest_cmc(log_path, tolerance=1e-8):
    """The steered-load gate voltage at which the swept cell carries no common-mode current.

    In the filter the CMFB sets each cell's steered loads so, and the cell's
    output-voltage dependence follows that operating point.
    """
    value = printed_value(log_path, "cmc_rest")
    current = printed_value(log_path, "icm_rest")
    if not 0 < value < 2 or abs(current) > tolerance:
        raise ExtractError(f"{log_path}: the rest point did not settle (cmc {value:.4g} V, {current:.3g} A)")
    return value


def simulate_blocks(corner, log=print):
    """Run the model's block decks at a corner and build the filter from them."""
    capacitors = Path(__file__).resolve().parents[1] / "spice" / "nevlin_biquad.spice"
    (corner.folder / "biquad_capacitors.spice").write_text(biquad_capacitors(capacitors))
    log("running the transconductor sweeps")
    corner.run(corner.deck("benches/model/ota_sweep.sp", "ota_sweep"))
    rest = {"vcmc": f"vcmc cmc 0 dc {rest_cmc(corner.folder / 'ota_sweep.log'):.9g}"}
    log("running the node admittances")
    corner.run(corner.deck("benches/model/node_caps.sp", "node_caps", replace=rest))
    log("running the transconductor under the test tone")
    corner.run(corner.deck("benches/model/ota_tone.sp", "ota_tone", replace=rest))
    log("running the common-mode loops")
    corner.run(corner.deck("benches/model/cm_loop.sp", "cm_loop"))
    cell, v_in, currents, _ = read_cell(corner.folder)
    c1, c2, branch, parts = node_capacitances(node_admittances(corner.folder))
    common_x, common_out = common_mode_nodes(corner.folder / "cm_loop.txt")
    filter_model = Biquad.matched(cell, c1, c2, branch, branch, common_x, common_out)
    return filter_model, v_in, currents, parts
