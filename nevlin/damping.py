"""Damping of the common-mode pole pairs from a pole fit of an impedance."""
import re
from pathlib import Path

import numpy as np

from .table import ExtractError, column, read_table

CORE = "nevlin_biquad_core"
# node pairs and the impedance record of each
PAIRS = {"x": "cm_x.txt", "out": "cm_out.txt"}

# vector fitting: iterations per order and the orders tried, in poles
ITERATIONS = 12
ORDERS = tuple(range(2, 21))
# The lowest order whose relative rms error is within ERROR_RATIO of the best
# order's, or under ERROR_FLOOR, is taken. On noisy data the error stops
# falling at the right order, and extra poles would only fit the noise.
ERROR_RATIO = 2.0
ERROR_FLOOR = 1e-6
# A mode that adds less than this share of the fitted impedance at its own
# frequency is a fitting artefact (a pole almost cancelled by a zero), so it
# is left out.
MODE_WEIGHT = 0.05


def injection_name(node):
    """Name of the test current pushed into one node of the core."""
    return f"ipr_{node}"


def injected_biquad(text, nodes, cells=(), root=None):
    """The biquad netlist with a 0 A test current into each named node of the core.

    The core keeps its name and port list, so a deck instances the filter as
    usual and reaches each source as i.xdut.xcore.ipr_NODE. Includes of the
    cells are dropped, since the corner's netlist holds them, and other
    includes get whole paths from root.
    """
    match = re.search(rf"^\.subckt\s+{CORE}\b.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise ExtractError(f"no subcircuit {CORE} in the biquad netlist")
    body = match[0]
    words = set(re.findall(r"[^\s=()]+", re.sub(r"[$;].*", "", body)))
    missing = [node for node in nodes if node not in words]
    if missing:
        raise ExtractError(f"the biquad core has no node {', '.join(missing)}")

    # add the sources just above .ends
    sources = "".join(f"{injection_name(node)} vss {node} dc 0 ac 0\n" for node in nodes)
    end = re.search(r"^\.ends\b", body, re.M | re.I)
    text = text[:match.start()] + body[:end.start()] + sources + body[end.start():] + text[match.end():]

    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = Path(words[1].strip("\"'"))
            if target.stem in cells:
                continue
            if root is not None and not target.is_absolute():
                target = Path(root) / target
            if not target.is_file():
                raise ExtractError(f"the biquad netlist includes {words[1]}, which is not there")
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def _check(frequency, response):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ExtractError("frequency and impedance differ in shape")
    if len(frequency) < 20:
        raise ExtractError(f"{len(frequency)} points are too few for a pole fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise ExtractError("impedance has values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ExtractError("frequency must be positive and increasing")
    if np.any(np.abs(response) == 0):
        raise ExtractError("impedance is exactly zero at some point")
    return frequency, response


def _basis(s, poles):
    """Real-coefficient partial fractions: one column a real pole, two a complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole))
        elif pole.imag > 0:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.column_stack(columns)


def _tidy(poles):
    """Stable poles, complex ones as a single upper-half member of each pair."""
    poles = np.asarray(poles, dtype=complex)
    poles = np.where(poles.real > 0, -poles.real + 1j * poles.imag, poles)
    tidy = []
    for pole in poles:
        if abs(pole.imag) <= 1e-9 * abs(pole):
            tidy.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            tidy.append(pole)
    return np.array(tidy, dtype=complex)


def _relocate(s, response, weight, poles):
    """One vector-fitting step: the zeros of the weighting function become the new poles."""
    phi = _basis(s, poles)
    ones = np.ones((len(s), 1))
    matrix = np.hstack([phi, ones, -response[:, None] * phi]) * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([(response * weight).real, (response * weight).imag])
    solution, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    sigma = solution[phi.shape[1] + 1:]

    # zeros of sigma from the state matrix less b times sigma's residues
    size = len(sigma)
    state = np.zeros((size, size))
    gain = np.zeros(size)
    index = 0
    for pole in poles:
        if pole.imag == 0:
            state[index, index] = pole.real
            gain[index] = 1
            index += 1
        else:
            state[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            gain[index] = 2
            index += 2
    return _tidy(np.linalg.eigvals(state - np.outer(gain, sigma)))


def _residues(s, response, weight, poles):
    """Residues and constant for fixed poles, and the fitted response."""
    phi = _basis(s, poles)
    matrix = np.hstack([phi, np.ones((len(s), 1))]) * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([(response * weight).real, (response * weight).imag])
    solution, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    fitted = np.hstack([phi, np.ones((len(s), 1))]) @ solution
    residues = []
    index = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(solution[index]))
            index += 1
        else:
            residues.append(complex(solution[index], solution[index + 1]))
            index += 2
    return np.array(residues), float(solution[-1]), fitted


def vector_fit(frequency, response, order):
    """Fit Z(s) = d + sum r/(s - p) with order poles, weighted for relative error.

    Returns (poles, residues, constant, relative rms error). Poles and
    residues are in rad/s; a complex pair is given by its upper member.
    """
    frequency, response = _check(frequency, response)
    if order < 1 or order > len(frequency) // 4:
        raise ExtractError(f"order {order} does not suit {len(frequency)} points")

    # work in units of the band's geometric centre
    scale = 2 * np.pi * np.sqrt(frequency[0] * frequency[-1])
    s = 2j * np.pi * frequency / scale
    weight = 1 / np.abs(response)

    # start from lightly damped pairs spread over the band
    low, high = frequency[0] * 2 * np.pi / scale, frequency[-1] * 2 * np.pi / scale
    spread = np.geomspace(low, high, order // 2 + 2)[1:-1]
    poles = [complex(-w / 100, w) for w in spread]
    if order % 2:
        poles.append(complex(-np.sqrt(low * high), 0.0))
    poles = np.array(poles)

    for _ in range(ITERATIONS):
        poles = _relocate(s, response, weight, poles)
    residues, constant, fitted = _residues(s, response, weight, poles)
    error = float(np.sqrt(np.mean(np.abs((fitted - response) / response) ** 2)))
    return poles * scale, residues * scale, constant, error


def fit_impedance(frequency, response, orders=ORDERS):
    """The lowest-order fit whose error is close to the best order's.

    Returns (poles, residues, constant, error, order).
    """
    frequency, response = _check(frequency, response)
    fits = [(*vector_fit(frequency, response, order), order) for order in orders if order <= len(frequency) // 4]
    if not fits:
        raise ExtractError("no fit order suits the points")
    best = min(fit[3] for fit in fits)
    if not np.isfinite(best):
        raise ExtractError("the pole fit gave no finite error")
    return next(fit for fit in fits if fit[3] <= max(ERROR_RATIO * best, ERROR_FLOOR))


def _pole_term(s, pole, residue):
    if pole.imag == 0:
        return residue / (s - pole)
    return residue / (s - pole) + residue.conjugate() / (s - pole.conjugate())


def modes(frequency, poles, residues, constant):
    """Modes in the band that carry weight: a list of (damping, natural frequency in Hz).

    A complex pair gives its damping -Re(p)/|p|. With no complex pair, the
    two adjacent real poles with the least equivalent damping
    (a + b)/(2 sqrt(ab)) stand for the response, which is then 1 or more;
    a lone real pole reads as damping 1 at its own frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    low, high = 2 * np.pi * frequency[0], 2 * np.pi * frequency[-1]
    everything = lambda s: constant + sum(_pole_term(s, p, r) for p, r in zip(poles, residues))
    pairs, reals = [], []
    for pole, residue in zip(poles, residues):
        natural = abs(pole)
        if not low <= natural <= high or pole.real >= 0:
            continue
        s = 1j * (pole.imag if pole.imag else natural)
        share = abs(_pole_term(s, pole, residue)) / abs(everything(s))
        if share < MODE_WEIGHT:
            continue
        if pole.imag:
            pairs.append((float(-pole.real / natural), float(natural / (2 * np.pi))))
        else:
            reals.append(-pole.real)
    if pairs:
        return pairs
    reals = sorted(reals)
    if len(reals) == 1:
        return [(1.0, float(reals[0] / (2 * np.pi)))]
    return [(float((a + b) / (2 * np.sqrt(a * b))), float(np.sqrt(a * b) / (2 * np.pi)))
            for a, b in zip(reals[:-1], reals[1:])]


def least_damped(frequency, response):
    """Damping and natural frequency (Hz) of the least damped mode, with the fit's error and order."""
    frequency, response = _check(frequency, response)
    poles, residues, constant, error, order = fit_impedance(frequency, response)
    found = modes(frequency, poles, residues, constant)
    if not found:
        raise ExtractError(f"the order-{order} fit has no pole in the band")
    damping, natural = min(found)
    return damping, natural, error, order


def figures(folder, log=print):
    """damping_PAIR and damping_PAIR_mhz of every node pair, and the lower of them as damping."""
    result = {}
    for name, file in PAIRS.items():
        path = Path(folder) / file
        table = read_table(path)
        frequency, impedance = column(table, "frequency", path), column(table, "zcm", path)
        if not np.iscomplexobj(impedance):
            raise ExtractError(f"{path}: zcm is not complex")
        value, natural, error, order = least_damped(np.real(frequency), impedance)
        log(f"{name}: order {order}, relative rms error {error:.2e}, "
            f"least damped mode {value:.4f} at {natural / 1e6:.2f} MHz")
        result[f"damping_{name}"] = value
        result[f"damping_{name}_mhz"] = natural / 1e6
    lower = min(PAIRS, key=lambda name: result[f"damping_{name}"])
    result["damping"] = result[f"damping_{lower}"]
    result["damping_mhz"] = result[f"damping_{lower}_mhz"]
    return result
