"""Behavioural model against known answers."""
import shutil
from pathlib import Path

import numpy as np
import pytest

from nevlin.blocks import OUTPUT_LEVELS, biquad_capacitors, output_admittance, read_cell
from nevlin.model import Biquad, NodeCapacitance, Transconductor, integrated_noise
from nevlin.polefit import pole_pair
from nevlin.table import ExtractError

ROOT = Path(__file__).resolve().parents[1]
GM = 90e-6
W0 = 63e6
Q = 1.3219
C1 = GM / (W0 * Q)
C2 = GM * Q / W0


def linear_filter(c1=C1, c2=C2, lag_s=0.0):
    cell = Transconductor.linear(GM, lag_s=lag_s)
    return Biquad.matched(cell, NodeCapacitance(c1), NodeCapacitance(c2))


def test_linear_transconductors_give_the_textbook_pole_pair():
    print("pole pair of four linear transconductors")
    w0, q = linear_filter().pole()
    assert w0 == pytest.approx(GM / np.sqrt(C1 * C2), rel=1e-3)
    assert q == pytest.approx(np.sqrt(C2 / C1), rel=1e-3)


def test_fitted_response_gives_the_same_pole_pair():
    print("fit of the model's small-signal response")
    frequency = np.logspace(5, 8.5, 141)
    gain, w0, q = pole_pair(frequency, linear_filter().response(frequency))
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert w0 == pytest.approx(W0, rel=1e-3)
    assert q == pytest.approx(Q, rel=1e-3)


def test_fitted_response_with_lagging_cells_gives_the_model_pole_pair():
    print("fit of the model's response with a 300 ps lag in every transconductor")
    frequency = np.logspace(5, 8.5, 141)
    lagging = linear_filter(lag_s=300e-12)
    w0, q = lagging.pole()
    _, fitted_w0, fitted_q = pole_pair(frequency, lagging.response(frequency))
    print(f"eigenvalues: {w0:.4e} rad/s, Q {q:.4f}; fit: {fitted_w0:.4e} rad/s, Q {fitted_q:.4f}")
    assert q > 1.03 * Q
    assert fitted_w0 == pytest.approx(w0, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=1e-3)


def test_twice_c1_moves_the_pole_down_by_root_two():
    print("pole with C1 doubled")
    w0, _ = linear_filter().pole()
    doubled, q = linear_filter(c1=2 * C1).pole()
    assert doubled == pytest.approx(w0 / np.sqrt(2), rel=1e-3)
    assert q == pytest.approx(Q / np.sqrt(2), rel=1e-3)


def test_output_conductance_lowers_the_dc_gain():
    print("DC gain with output conductance go")
    go = 0.02 * GM
    cell = Transconductor.linear(GM, go)
    filter_model = Biquad.matched(cell, NodeCapacitance(C1), NodeCapacitance(C2))
    # gm1 vin = gm2 vout + 2 go vx and gm3 vx = (gm4 + 2 go) vout at DC
    expected = GM**2 / (GM**2 + 2 * go * (GM + 2 * go))
    assert filter_model.dc_output(0.01) / 0.01 == pytest.approx(expected, rel=1e-6)


def test_cubic_input_transconductor_gives_the_analytic_third_harmonic():
    print("third harmonic of a cubic gm1 at 10 kHz")
    a3 = -0.5
    amplitude = 0.15
    cubic = Transconductor.polynomial([0, GM, 0, GM * a3])
    linear = Transconductor.linear(GM)
    filter_model = Biquad(cubic, linear, linear, linear, NodeCapacitance(C1), NodeCapacitance(C2))
    # at low frequency vout = vin + a3 vin**3
    third = abs(a3) * amplitude**3 / 4
    first = amplitude + 3 * a3 * amplitude**3 / 4
    expected = 20 * np.log10(third / abs(first))
    assert filter_model.thd_db(amplitude, 1e4) == pytest.approx(expected, abs=0.05)


def test_matched_cubic_cancels_at_low_frequency():
    print("four matched cubic transconductors at 10 kHz and 1 MHz")
    cubic = Transconductor.polynomial([0, GM, 0, -0.5 * GM])
    filter_model = Biquad.matched(cubic, NodeCapacitance(C1), NodeCapacitance(C2))
    low = filter_model.thd_db(0.15, 1e4)
    high = filter_model.thd_db(0.15, 1e6)
    assert low < high - 30


def test_sweeps_reproduce_a_known_cell():
    print("cell rebuilt from sweeps of a known current")
    v_in = np.linspace(-0.32, 0.32, 161)

    def known(v, w):
        return GM * (v - 0.4 * v**3) - 0.5e-6 * w - 2e-6 * v**2 * w

    currents = [known(v_in, level) for level in OUTPUT_LEVELS]
    cell = Transconductor.from_sweeps(v_in, OUTPUT_LEVELS, currents)
    points = np.linspace(-0.3, 0.3, 37)
    for level in (-0.1, 0.03, 0.12):
        assert np.allclose(cell(points, level), known(points, level), rtol=0, atol=1e-11)
    assert cell.gm() == pytest.approx(GM, rel=1e-6)
    assert cell.go() == pytest.approx(0.5e-6, rel=1e-4)


def test_output_admittance_fit_recovers_its_branch():
    print("fading branch of a known output admittance")
    frequency = np.logspace(6, np.log10(4e7), 17)
    s = 2j * np.pi * frequency
    admittance = 0.4e-6 + s * 150e-15 + s * -40e-15 / (1 + s * 8e-9)
    g0, c0, cx, tau = output_admittance(frequency, admittance)
    assert g0 == pytest.approx(0.4e-6, rel=1e-3)
    assert c0 == pytest.approx(150e-15, rel=1e-3)
    assert cx == pytest.approx(-40e-15, rel=1e-3)
    assert tau == pytest.approx(8e-9, rel=1e-3)


def test_biquad_capacitors_are_read_from_the_netlist():
    print("capacitor lines of the biquad netlist")
    text = biquad_capacitors(ROOT / "spice" / "nevlin_biquad.spice")
    assert text.startswith(".subckt biquad_capacitors xp xn outp outn vss")
    assert text.count("cap_mim") == 8
    assert "cwxp xp vss 20f" in text


def test_capacitor_off_the_node_pairs_fails(tmp_path):
    print("capacitor on an unknown node")
    netlist = tmp_path / "biquad.spice"
    netlist.write_text(".subckt nevlin_biquad_core xp xn outp outn vss\ncbad xp other 1p\n.ends\n")
    with pytest.raises(ExtractError, match="outside the node pairs"):
        biquad_capacitors(netlist)


def high_pass(harmonic, tau):
    return 1j * harmonic * 2 * np.pi * 1e6 * tau / (1 + 1j * harmonic * 2 * np.pi * 1e6 * tau)


def write_sweeps(folder, gain=2e-6, tau=25e-9):
    """Sweeps, phase and tone run of a cell with a known high-passed cube."""
    v_in = np.linspace(-0.32, 0.32, 161)
    for step, level in enumerate(OUTPUT_LEVELS):
        current = GM * v_in - 0.5e-6 * level
        common = 2e-5 * v_in**2 + 1e-8 * level**2
        rows = "\n".join(f"{v:.8e} {i:.8e} {c:.8e}" for v, i, c in zip(v_in, current, common))
        (folder / f"sweep_vod{step}.txt").write_text(f" v-sweep iout icm\n{rows}\n")
    for name, shift in (("low", -0.025), ("high", 0.025)):
        current = GM * (1 - 0.4 * shift) * v_in
        common = 2e-5 * v_in**2 - 3e-4 * shift
        rows = "\n".join(f"{v:.8e} {i:.8e} {c:.8e}" for v, i, c in zip(v_in, current, common))
        (folder / f"sweep_icm_{name}.txt").write_text(f" v-sweep iout icm\n{rows}\n")
    (folder / "ota_sweep.log").write_text("gm_phase_deg = -1.0\n")

    # tone run: the cube's two harmonics through the high-pass, in steady state
    amplitude, w = 0.15, 2 * np.pi * 1e6
    time = np.linspace(0, 12e-6, 24001)
    v = amplitude * np.sin(w * time)
    lag = GM / (1 + 1j * w * np.tan(np.radians(1.0)) / (2 * np.pi * 10.03e6))
    linear = np.imag(amplitude * lag * np.exp(1j * w * time))
    first = 0.75 * amplitude**3 * high_pass(1, tau) * np.exp(1j * w * time)
    third = -0.25 * amplitude**3 * high_pass(3, tau) * np.exp(3j * w * time)
    current = linear + gain * np.imag(first + third)
    rows = "\n".join(f"{t:.10e} {i:.10e} {x:.10e} 0" for t, i, x in zip(time, current, v))
    (folder / "ota_tone.txt").write_text(f" time iout vin icm\n{rows}\n")


def test_cell_reads_a_good_sweep(tmp_path):
    print("cell from written sweeps")
    write_sweeps(tmp_path)
    cell, *_ = read_cell(tmp_path)
    assert cell.gm() == pytest.approx(GM, rel=1e-6)
    assert cell.go() == pytest.approx(0.5e-6, rel=1e-4)
    assert cell.lag_s == pytest.approx(np.tan(np.radians(1.0)) / (2 * np.pi * 10.03e6), rel=1e-9)
    assert cell.dynamic.gain == pytest.approx(2e-6, rel=0.02)
    assert cell.dynamic.tau_s == pytest.approx(25e-9, rel=0.02)
    common = cell.common_mode
    assert common.current(0.1, 0.0) == pytest.approx(2e-7, rel=1e-3)
    assert common.current(0.0, 0.1) == pytest.approx(1e-10, rel=1e-3)
    assert common.sensitivity(0.1) == pytest.approx(-0.4 * GM * 0.1, rel=1e-3)
    assert common.gm == pytest.approx(-3e-4, rel=1e-6)


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "no_phase", "no_tone"])
def test_bad_sweep_fails_clearly(tmp_path, damage):
    print(f"cell from a {damage} sweep")
    write_sweeps(tmp_path)
    target = tmp_path / "sweep_vod3.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "empty":
        target.write_text("")
    elif damage == "garbled":
        shutil.copy(ROOT / "tests" / "cases" / "garbled.txt", target)
    elif damage == "no_tone":
        (tmp_path / "ota_tone.txt").unlink()
    else:
        (tmp_path / "ota_sweep.log").write_text("gm_phase_deg = none\n")
    with pytest.raises(ExtractError):
        read_cell(tmp_path)


def test_noise_integral_of_a_flat_density():
    print("integral of a flat noise density")
    frequency = np.linspace(0, 1e6, 101)
    assert integrated_noise(frequency, np.full(101, 1e-7)) == pytest.approx(1e-4)
    with pytest.raises(ExtractError):
        integrated_noise(frequency, np.full(101, np.nan))


def test_input_offset_of_gm1_reaches_the_output():
    print("output offset from a 2 mV offset in gm1")
    linear = Transconductor.linear(GM)
    shifted = linear.varied(offset=2e-3)
    filter_model = Biquad(shifted, linear, linear, linear, NodeCapacitance(C1), NodeCapacitance(C2))
    assert filter_model.dc_output(0.0) == pytest.approx(2e-3, rel=1e-6)
    assert filter_model.dc_output(0.01) == pytest.approx(12e-3, rel=1e-6)


def test_larger_gm2_lowers_the_dc_gain():
    print("DC gain with gm2 5% larger")
    linear = Transconductor.linear(GM)
    filter_model = Biquad(linear, linear.varied(scale=1.05), linear, linear, NodeCapacitance(C1), NodeCapacitance(C2))
    assert filter_model.dc_output(0.01) / 0.01 == pytest.approx(1 / 1.05, rel=1e-6)
