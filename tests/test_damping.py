"""Pole fit of common-mode impedances with known poles."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from nevlin import damping
from nevlin.table import ExtractError

ROOT = Path(__file__).resolve().parents[1]

# the bench's sweep: 40 points a decade, 100 kHz to 3 GHz
FREQUENCY = np.geomspace(100e3, 3e9, 180)
S = 2j * np.pi * FREQUENCY


def node_impedance(modes, capacitance=1e-12, seed=None, noise=0.0):
    """A node capacitance whose impedance carries one bump a mode (damping, MHz, height)."""
    impedance = 1 / (S * capacitance) + 1e3
    for zeta, megahertz, height in modes:
        omega = 2 * np.pi * megahertz * 1e6
        impedance = impedance + height * 2 * zeta * omega * S / (S ** 2 + 2 * zeta * omega * S + omega ** 2)
    if noise:
        generator = np.random.default_rng(seed)
        impedance = impedance * (1 + noise * (generator.standard_normal(len(S))
                                              + 1j * generator.standard_normal(len(S))))
    return impedance


def write_record(folder, name, frequency, impedance):
    lines = ["frequency zcm zcm"]
    lines += [f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(frequency, impedance)]
    (folder / name).write_text("\n".join(lines) + "\n")


# single modes across the damping range

@pytest.mark.parametrize("zeta", [0.1, 0.5, 1.5])
def test_single_mode(zeta):
    impedance = node_impedance([(zeta, 118, 1500)])
    found, natural, error, order = damping.least_damped(FREQUENCY, impedance)
    print(f"zeta {zeta}: fitted {found:.4f} at {natural / 1e6:.2f} MHz, order {order}, error {error:.1e}")
    assert found == pytest.approx(zeta, rel=0.05)
    if zeta < 1:
        assert natural / 1e6 == pytest.approx(118, rel=0.03)


@pytest.mark.parametrize("zeta", [0.1, 0.5])
def test_single_mode_with_noise(zeta):
    impedance = node_impedance([(zeta, 118, 1500)], seed=3, noise=1e-4)
    found, natural, error, order = damping.least_damped(FREQUENCY, impedance)
    print(f"zeta {zeta} with noise: fitted {found:.4f} at {natural / 1e6:.2f} MHz, order {order}")
    assert found == pytest.approx(zeta, rel=0.05)


# two modes, the lighter one above and below

@pytest.mark.parametrize("modes, expected", [
    ([(0.1, 40, 3000), (0.6, 300, 300)], (0.1, 40)),
    ([(0.6, 40, 3000), (0.1, 300, 300)], (0.1, 300)),
])
def test_two_modes_in_both_orders(modes, expected):
    impedance = node_impedance(modes)
    found, natural, error, order = damping.least_damped(FREQUENCY, impedance)
    poles, residues, constant, error, order = damping.fit_impedance(FREQUENCY, impedance)
    every = sorted(damping.modes(FREQUENCY, poles, residues, constant), key=lambda mode: mode[1])
    print(f"modes {modes}: found {[(round(z, 3), round(f / 1e6, 1)) for z, f in every]}")
    assert found == pytest.approx(expected[0], rel=0.05)
    assert natural / 1e6 == pytest.approx(expected[1], rel=0.03)
    assert len(every) == 2
    for (zeta, megahertz, _), (fitted, natural) in zip(sorted(modes, key=lambda mode: mode[1]), every):
        assert fitted == pytest.approx(zeta, rel=0.05)
        assert natural / 1e6 == pytest.approx(megahertz, rel=0.03)


def test_overdamped_real_poles():
    # two real poles at 50 and 450 MHz: equivalent damping (a + b) / (2 sqrt(ab)) = 5/3
    a, b = 2 * np.pi * 50e6, 2 * np.pi * 450e6
    impedance = 1 / (S * 1e-12) + 2e3 * a * b / ((S + a) * (S + b))
    found, natural, error, order = damping.least_damped(FREQUENCY, impedance)
    print(f"real poles: fitted {found:.4f} at {natural / 1e6:.1f} MHz")
    assert found == pytest.approx(5 / 3, rel=0.05)


# bad input

def test_bad_input_raises():
    impedance = node_impedance([(0.3, 118, 1500)])
    with pytest.raises(ExtractError):
        damping.least_damped(FREQUENCY[:10], impedance[:10])
    with pytest.raises(ExtractError):
        damping.least_damped(FREQUENCY[::-1], impedance)
    broken = impedance.copy()
    broken[40] = np.nan
    with pytest.raises(ExtractError):
        damping.least_damped(FREQUENCY, broken)
    with pytest.raises(ExtractError):
        damping.least_damped(FREQUENCY, impedance[:-1])


def test_figures_from_records(tmp_path):
    write_record(tmp_path, "cm_x.txt", FREQUENCY, node_impedance([(0.2, 118, 1500)]))
    write_record(tmp_path, "cm_out.txt", FREQUENCY, node_impedance([(0.7, 90, 800)]))
    result = damping.figures(tmp_path, log=print)
    assert result["damping_x"] == pytest.approx(0.2, rel=0.05)
    assert result["damping_out"] == pytest.approx(0.7, rel=0.05)
    assert result["damping"] == result["damping_x"]
    assert result["damping_mhz"] == pytest.approx(118, rel=0.03)


def test_figures_reject_bad_records(tmp_path):
    # missing record
    write_record(tmp_path, "cm_x.txt", FREQUENCY, node_impedance([(0.2, 118, 1500)]))
    with pytest.raises(ExtractError):
        damping.figures(tmp_path, log=print)

    # garbled line
    write_record(tmp_path, "cm_out.txt", FREQUENCY, node_impedance([(0.7, 90, 800)]))
    lines = (tmp_path / "cm_out.txt").read_text().splitlines()
    lines[50] = "1.0e8 garbled"
    (tmp_path / "cm_out.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ExtractError):
        damping.figures(tmp_path, log=print)

    # real column where a complex one belongs
    real = ["frequency zcm"] + [f"{f:.9e} 1.0" for f in FREQUENCY]
    (tmp_path / "cm_out.txt").write_text("\n".join(real) + "\n")
    with pytest.raises(ExtractError):
        damping.figures(tmp_path, log=print)


# the injected copy of the biquad

BIQUAD = """* test filter
.include spice/nevlin_ota.spice
.include spice/other.spice
.subckt nevlin_biquad_core vdd vss xp xn
r1 xp xn 1k
.ends nevlin_biquad_core
"""


def test_injected_biquad(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "other.spice").write_text("* other\n")
    text = damping.injected_biquad(BIQUAD, ("xp", "xn"), cells=("nevlin_ota",), root=tmp_path)
    assert "ipr_xp vss xp dc 0 ac 0" in text
    assert "ipr_xn vss xn dc 0 ac 0" in text
    assert "nevlin_ota.spice" not in text
    assert f".include {tmp_path / 'spice' / 'other.spice'}" in text
    with pytest.raises(ExtractError):
        damping.injected_biquad(BIQUAD, ("outp",), root=tmp_path)
    with pytest.raises(ExtractError):
        damping.injected_biquad("* nothing\n", ("xp",), root=tmp_path)
    with pytest.raises(ExtractError):
        damping.injected_biquad(BIQUAD, ("xp",), root=tmp_path / "nowhere")
