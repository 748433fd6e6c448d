"""Harmonic budget of the filter's transistor run."""
import re

import numpy as np

from .table import ExtractError, column, read_table
from .thd import phasors

# signal ports of each block in the biquad core, by the position in its instance line
OTA_PORTS = {"inp": 3, "inn": 4, "outp": 5, "outn": 6, "cmc": 8}
CMFB_PORTS = {"inp": 3, "inn": 4, "cmc": 6}
OTA_CELLS = ("gm1", "gm2", "gm3", "gm4")
CMFB_CELLS = ("cmx", "cmo")
INNER_NODES = ("xp", "xn")


def injection_name(node):
    """Name of the 0 A test current drawn from one node."""
    return f"ipr_{node}"


def probe_name(cell, port):
    """Name of the 0 V source in series with one port of one block."""
    return f"vpr_{cell}_{port}"


def pin_name(cell, port):
    """Node of one block's own pin, on the far side of its probe."""
    return f"pin_{cell}_{port}"


def probe_core(text, subckt="nevlin_biquad_core", name="nevlin_biquad_probe"):
    """The biquad core with a 0 V source in series with every signal port of its blocks.

    Each transconductor gets probes on inp, inn, outp, outn and cmc, each CMFB
    on its sense inputs and its output. Every other line is copied unchanged,
    and the instances must be exactly those the budget expects.
    """
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise ExtractError(f"no subcircuit {subckt} in the biquad netlist")
    lines = match[0].splitlines()
    found = {}
    out = []
    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0].lower() == ".subckt":
            out.append(re.sub(rf"\b{subckt}\b", name, line, count=1))
            continue
        if words and words[0].lower() == ".ends":
            # inert test currents for the transfer runs, at the nodes inside the core
            out += [f"{injection_name(node)} {node} vss dc 0 ac 0" for node in INNER_NODES]
            out.append(f".ends {name}")
            continue
        instance = words[0].lower()[1:] if words and words[0].lower().startswith("x") else None
        if instance in OTA_CELLS or instance in CMFB_CELLS:
            ports = OTA_PORTS if instance in OTA_CELLS else CMFB_PORTS
            expected = "nevlin_ota" if instance in OTA_CELLS else "nevlin_cmfb"
            if words[-1] != expected:
                raise ExtractError(f"instance {words[0]} is a {words[-1]}, expected {expected}")
            # swap each signal port for a pin behind a probe
            words = list(words)
            for port, position in ports.items():
                node = words[position]
                words[position] = pin_name(instance, port)
                out.append(f"{probe_name(instance, port)} {node} {pin_name(instance, port)} dc 0 ac 0")
            out.append(" ".join(words))
            found[instance] = True
            continue
        out.append(line)
    missing = [cell for cell in OTA_CELLS + CMFB_CELLS if cell not in found]
    if missing:
        raise ExtractError(f"the biquad core has no instance {', '.join('x' + cell for cell in missing)}")
    return "\n".join(out) + "\n"


def core_without_probes(text, name="nevlin_biquad_probe", subckt="nevlin_biquad_core"):
    """The probed core turned back into the plain one: each pin back on its node."""
    nodes = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("vpr_"):
            nodes[words[2]] = words[1]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith(("vpr_", "ipr_")):
            continue
        line = re.sub(r"\bpin_\w+", lambda match: nodes.get(match[0], match[0]), line)
        lines.append(line.replace(name, subckt))
    return "\n".join(lines) + "\n"


def harmonic_set(time, waveforms, frequency, periods, count=3):
    """Phasors of harmonics 1 to count of every waveform: name -> complex array."""
    return {name: phasors(time, value, frequency, periods, count) for name, value in waveforms.items()}


def solve_admittance(currents, voltages):
    """Admittance Y with I = Y V from K independent excitations.

    currents is (outputs, K), voltages (ports, K); K must be at least the
    number of ports and the excitations must be independent.
    """
    currents = np.asarray(currents, dtype=complex)
    voltages = np.asarray(voltages, dtype=complex)
    if currents.ndim != 2 or voltages.ndim != 2 or currents.shape[1] != voltages.shape[1]:
        raise ExtractError(f"excitation records have shapes {currents.shape} and {voltages.shape}")
    if voltages.shape[1] < voltages.shape[0]:
        raise ExtractError(f"{voltages.shape[1]} excitations for {voltages.shape[0]} ports")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(voltages))):
        raise ExtractError("excitation records are not finite")
    singular = np.linalg.svd(voltages, compute_uv=False)
    if singular[-1] < 1e-9 * singular[0]:
        raise ExtractError("the excitations are not independent")
    return currents @ np.linalg.pinv(voltages)


def residual(current, admittance, voltage):
    """Nonlinear residual: the recorded current less Y times the recorded voltages."""
    current = np.asarray(current, dtype=complex)
    admittance = np.asarray(admittance, dtype=complex)
    voltage = np.asarray(voltage, dtype=complex)
    if admittance.shape != (len(current), len(voltage)):
        raise ExtractError(f"admittance {admittance.shape} does not fit {len(current)} currents and {len(voltage)} voltages")
    return current - admittance @ voltage


def split(positive, negative):
    """Differential (half difference) and common-mode (sum) parts of a pin pair."""
    return (positive - negative) / 2, positive + negative


def carried(residuals, transfers):
    """Output phasor from residual pin currents through their transfers, summed as complex numbers."""
    residuals = np.asarray(residuals, dtype=complex)
    transfers = np.asarray(transfers, dtype=complex)
    if residuals.shape != transfers.shape:
        raise ExtractError(f"{residuals.shape} residuals against {transfers.shape} transfers")
    return complex(np.sum(residuals * transfers))


def dbc(value, fundamental):
    """Magnitude against the fundamental in dB; a zero reads as -inf."""
    if not abs(fundamental) > 0:
        raise ExtractError("no fundamental to refer to")
    magnitude = abs(value)
    return float(20 * np.log10(magnitude / abs(fundamental))) if magnitude > 0 else float("-inf")


def thd_from(phasor_set):
    """THD in dB from harmonic phasors, harmonics 2 and up against the first."""
    phasor_set = np.asarray(phasor_set, dtype=complex)
    if len(phasor_set) < 2:
        raise ExtractError("THD needs at least two harmonics")
    return dbc(np.sqrt(np.sum(np.abs(phasor_set[1:]) ** 2)), phasor_set[0])


def floor_drop(large, small):
    """How far a residual relative to its fundamental falls from the large to the small run, in dB.

    large and small are (residual, fundamental) pairs. A residual at the
    floor does not fall, so the drop shows whether the run resolves it.
    """
    return dbc(*large) - dbc(*small)


def read_records(path, names):
    """The named columns of a wrdata table, each required, finite and non-empty."""
    table = read_table(path)
    return {name: column(table, name, path) for name in names}


def pair_parts(residual_p, residual_n, transfer_p, transfer_n):
    """Differential and common-mode parts of a pin pair and what each puts at the output.

    Returns (diff, diff at output, cm, cm at output); the two outputs add up
    to residual_p transfer_p + residual_n transfer_n.
    """
    diff, common = split(residual_p, residual_n)
    return diff, diff * (transfer_p - transfer_n), common, common * (transfer_p + transfer_n) / 2


def nonlinear_part(values, inputs):
    """Values less their linear fit in the inputs about zero, from central differences.

    values is a function of the input arrays; the constant at zero is kept
    out too, so a linear function leaves exactly nothing.
    """
    step = 1e-4
    zero = [np.zeros_like(np.asarray(value, dtype=float)) for value in inputs]
    total = values(*inputs) - values(*zero)
    for index, value in enumerate(inputs):
        up = list(zero)
        down = list(zero)
        up[index] = zero[index] + step
        down[index] = zero[index] - step
        slope = (values(*up) - values(*down)) / (2 * step)
        total = total - slope * np.asarray(value, dtype=float)
    return total


def model_residuals(cell, time, v_in, v_out, c_in, frequency, periods, harmonics=(2, 3)):
    """The model cell's nonlinear output current on recorded port voltages, out of its pins.

    Returns {harmonic: (diff, cm, diff from the input common mode)} phasors.
    The differential part is the static curve's nonlinear part through the
    cell's lag, with the input common-mode sensitivity, plus the high-passed
    cube; the common-mode part is the common-mode current less its linear part.
    The last entry is the share of the differential part that the input
    common-mode sensitivity makes.
    """
    w = 2 * np.pi * frequency
    count = max(harmonics)
    static = nonlinear_part(lambda a, b, c: cell(a, b) + c * cell.common_mode.sensitivity(a), (v_in, v_out, c_in))
    mixed = nonlinear_part(lambda a, b, c: c * cell.common_mode.sensitivity(a), (v_in, v_out, c_in))
    common = nonlinear_part(lambda a, b, c: cell.common_mode.current(a, b) + c * cell.common_mode.gm,
                            (v_in, v_out, c_in))
    static = phasors(time, static, frequency, periods, count)
    mixed = phasors(time, mixed, frequency, periods, count)
    cube = phasors(time, np.asarray(v_in, dtype=float) ** 3, frequency, periods, count)
    common = phasors(time, common, frequency, periods, count)
    result = {}
    for harmonic in harmonics:
        s = 1j * harmonic * w
        tau = cell.dynamic.tau_s
        lag = 1 + s * cell.lag_s
        diff = static[harmonic - 1] / lag + cell.dynamic.gain * cube[harmonic - 1] * s * tau / (1 + s * tau)
        result[harmonic] = (diff, common[harmonic - 1], mixed[harmonic - 1] / lag)
    return result


def cmc_terms(v_in, low, high):
    """Slopes of the differential and common-mode currents against cmc over the input.

    low and high are dicts with iout, icm and step (cmc less its rest value)
    from sweeps at two cmc levels on the same input points.
    """
    for name in ("iout", "icm", "step"):
        if name not in low or name not in high:
            raise ExtractError(f"cmc sweep has no {name}")
    span = np.mean(high["step"]) - np.mean(low["step"])
    if not abs(span) > 1e-4:
        raise ExtractError(f"cmc steps span {span:.3g} V, too little to take a slope")
    return (np.asarray(high["iout"]) - low["iout"]) / span, (np.asarray(high["icm"]) - low["icm"]) / span


def cmc_residuals(v_in_points, slopes, time, v_in, cmc, frequency, periods, harmonics=(2, 3)):
    """Nonlinear current a cmc term would add: (slope(v_in) - slope(0)) times the cmc ripple, out of the pins."""
    diff_slope, common_slope = (np.interp(v_in, v_in_points, slope) - np.interp(0.0, v_in_points, slope)
                                for slope in slopes)
    ripple = np.asarray(cmc, dtype=float) - np.mean(cmc)
    count = max(harmonics)
    diff = phasors(time, diff_slope * ripple, frequency, periods, count)
    common = phasors(time, common_slope * ripple, frequency, periods, count)
    return {harmonic: (diff[harmonic - 1], common[harmonic - 1]) for harmonic in harmonics}
