"""Harmonic budget arithmetic on known answers."""
import re
from pathlib import Path

import numpy as np
import pytest

from nevlin import budget
from nevlin.model import Transconductor
from nevlin.table import ExtractError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 1e6
PERIODS = 4


def tone(amplitude=0.15, points=4096):
    time = np.linspace(0, PERIODS / FREQUENCY, points)
    return time, amplitude * np.sin(2 * np.pi * FREQUENCY * time)


# probed core against the product core
def test_probe_core_is_the_product_core():
    text = (ROOT / "spice" / "nevlin_biquad.spice").read_text()
    probed = budget.probe_core(text)
    product = re.search(r"^\.subckt nevlin_biquad_core\b.*?^\.ends[^\n]*", text, re.S | re.M)[0]
    assert budget.core_without_probes(probed).strip() == product.strip()
    assert probed.count("\nvpr_") == 4 * 5 + 2 * 3
    assert "vpr_gm4_outp outn pin_gm4_outp" in probed
    assert "vpr_gm2_outn xp pin_gm2_outn" in probed


def test_probe_core_needs_every_block():
    text = (ROOT / "spice" / "nevlin_biquad.spice").read_text()
    with pytest.raises(ExtractError, match="xcmo"):
        budget.probe_core(re.sub(r"^xcmo .*$", "", text, flags=re.M))
    with pytest.raises(ExtractError, match="no subcircuit"):
        budget.probe_core(text.replace("nevlin_biquad_core", "other_core"))


# residual of a cell that is linear plus a known cube
def test_cube_residual_is_known():
    time, v = tone()
    gm, cube = 90e-6, -2e-4
    current = gm * v + cube * v**3
    measured = budget.harmonic_set(time, {"i": current, "v": v}, FREQUENCY, PERIODS)
    third = budget.residual([measured["i"][2]], [[gm]], [measured["v"][2]])[0]
    # sin^3 = (3 sin - sin 3t) / 4, so the third harmonic is -cube A^3 / 4 in sine phase
    expected = budget.harmonic_set(time, {"s": np.sin(6 * np.pi * FREQUENCY * time)}, FREQUENCY, PERIODS)["s"][2]
    assert third == pytest.approx(-cube * 0.15**3 / 4 * expected, rel=1e-6)


def test_linear_cell_has_no_residual():
    time, v = tone()
    w = np.cos(2 * np.pi * 3 * FREQUENCY * time) * 1e-3 + v
    current = 90e-6 * v - 4e-6 * w
    measured = budget.harmonic_set(time, {"i": current, "v": v, "w": w}, FREQUENCY, PERIODS)
    for harmonic in (1, 2, 3):
        voltages = [measured["v"][harmonic - 1], measured["w"][harmonic - 1]]
        value = budget.residual([measured["i"][harmonic - 1]], [[90e-6, -4e-6]], voltages)[0]
        assert abs(value) < 1e-12 * 90e-6 * 0.15


# admittance from excitations, and its guards
def test_admittance_from_excitations():
    admittance = np.array([[1 + 2j, -3j], [0.5, 4 - 1j]])
    voltages = np.array([[1, 0.2j], [0.1, 1]])
    solved = budget.solve_admittance(admittance @ voltages, voltages)
    assert np.allclose(solved, admittance)
    with pytest.raises(ExtractError, match="independent"):
        budget.solve_admittance(admittance @ [[1, 2], [1, 2]], [[1, 2], [1, 2]])
    with pytest.raises(ExtractError, match="excitations for"):
        budget.solve_admittance([[1.0], [2.0]], [[1.0], [0.0]])
    with pytest.raises(ExtractError, match="not finite"):
        budget.solve_admittance([[np.nan, 0], [0, 1]], np.eye(2))


def test_residual_shape_must_fit():
    with pytest.raises(ExtractError, match="does not fit"):
        budget.residual([1, 2], np.eye(3), [1, 2, 3])


# carrying and summing
def test_opposite_contributions_cancel():
    assert abs(budget.carried([1e-9, -1e-9], [2 + 1j, 2 + 1j])) == 0
    assert budget.carried([1e-9, 1e-9j], [1, 1j]) == pytest.approx(0)
    assert budget.carried([1e-9, 2e-9], [1, 1]) == pytest.approx(3e-9)
    with pytest.raises(ExtractError):
        budget.carried([1, 2], [1])


def test_pair_parts_add_up():
    residual_p, residual_n = 3e-9 + 1e-9j, -1e-9
    transfer_p, transfer_n = 1000 - 200j, -900 + 50j
    diff, diff_out, common, common_out = budget.pair_parts(residual_p, residual_n, transfer_p, transfer_n)
    assert diff == pytest.approx((residual_p - residual_n) / 2)
    assert common == pytest.approx(residual_p + residual_n)
    assert diff_out + common_out == pytest.approx(residual_p * transfer_p + residual_n * transfer_n)
    # a pure differential pair has no common-mode part
    _, _, common, common_out = budget.pair_parts(1e-9, -1e-9, 1.0, -1.0)
    assert common == 0 and common_out == 0


def test_dbc_and_floor():
    assert budget.dbc(1e-3, 1.0) == pytest.approx(-60)
    assert budget.dbc(0, 1.0) == float("-inf")
    with pytest.raises(ExtractError):
        budget.dbc(1e-3, 0)
    # a third-order term falls by 80 dB over a factor of 100 in amplitude, one at the floor by 0 dB
    assert budget.floor_drop((1e-4, 1.0), (1e-8, 1e-2)) == pytest.approx(40)
    assert budget.floor_drop((1e-4 * 1e-2, 1e-2), (1e-4 * 1e-2, 1e-2)) == pytest.approx(0)
    assert budget.thd_from([1.0, 1e-3, 1e-4]) == pytest.approx(20 * np.log10(np.hypot(1e-3, 1e-4)))


# the model's cell on recorded voltages
def test_model_residual_of_a_cube():
    time, v = tone()
    cell = Transconductor.polynomial([0, 90e-6, 0, -2e-4])
    result = budget.model_residuals(cell, time, v, 0 * v, 0 * v, FREQUENCY, PERIODS)
    expected = budget.harmonic_set(time, {"i": -2e-4 * v**3}, FREQUENCY, PERIODS)["i"][2]
    assert result[3][0] == pytest.approx(expected, rel=1e-6)
    assert abs(result[2][0]) < 1e-6 * abs(expected) and abs(result[3][1]) == 0 and abs(result[3][2]) == 0
    # a lag turns the third harmonic by its angle at 3f
    cell.lag_s = 1e-9
    lagged = budget.model_residuals(cell, time, v, 0 * v, 0 * v, FREQUENCY, PERIODS)[3][0]
    assert lagged == pytest.approx(expected / (1 + 2j * np.pi * 3 * FREQUENCY * 1e-9), rel=1e-6)


def test_model_residual_of_the_input_common_mode():
    time, v = tone()
    cell = Transconductor.linear(90e-6)
    cell.common_mode.sensitivity = lambda a: 1e-3 * a
    common = 1e-3 * np.cos(4 * np.pi * FREQUENCY * time)
    result = budget.model_residuals(cell, time, v, 0 * v, common, FREQUENCY, PERIODS)
    expected = budget.harmonic_set(time, {"i": 1e-3 * v * common}, FREQUENCY, PERIODS)["i"][2]
    assert result[3][0] == pytest.approx(expected, rel=1e-6)
    assert result[3][2] == pytest.approx(expected, rel=1e-6)


def test_cmc_term():
    time, v = tone()
    points = np.linspace(-0.3, 0.3, 61)
    ripple = 1e-3 * np.cos(4 * np.pi * FREQUENCY * time) + 1.2
    # a slope even in v_in mixes the 2f ripple into 2f, and one odd in v_in into 3f
    slopes = (1e-4 * points, 2e-3 * points**2 + 5e-5)
    result = budget.cmc_residuals(points, slopes, time, v, ripple, FREQUENCY, PERIODS)
    direct = budget.harmonic_set(time, {"d": 1e-4 * v * (ripple - 1.2)}, FREQUENCY, PERIODS)["d"]
    assert result[3][0] == pytest.approx(direct[2], rel=1e-3)
    with pytest.raises(ExtractError, match="too little"):
        budget.cmc_terms(points, dict(iout=points, icm=points, step=0 * points), dict(iout=points, icm=points, step=0 * points))
    with pytest.raises(ExtractError, match="no step"):
        budget.cmc_terms(points, dict(iout=points, icm=points), dict(iout=points, icm=points, step=points))


# missing and garbled records
def test_missing_and_garbled_records(tmp_path):
    path = tmp_path / "tone.txt"
    with pytest.raises(ExtractError, match="no such file"):
        budget.read_records(path, ["time"])
    path.write_text(" time gm1_outp_i\n 0 1e-6\n 1e-9 nan\n")
    with pytest.raises(ExtractError, match="not finite"):
        budget.read_records(path, ["time"])
    path.write_text(" time gm1_outp_i\n 0 1e-6\n 1e-9 2e-6\n")
    with pytest.raises(ExtractError, match="no vector 'gm1_outp_v'"):
        budget.read_records(path, ["time", "gm1_outp_v"])
    path.write_text(" time gm1_outp_i\n 0 1e-6\n 1e-9\n")
    with pytest.raises(ExtractError, match="columns"):
        budget.read_records(path, ["time"])
    with pytest.raises(ExtractError, match="too few points"):
        budget.harmonic_set(np.arange(4.0), {"i": np.zeros(4)}, FREQUENCY, PERIODS)
