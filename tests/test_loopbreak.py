"""Double-injection loop gain and the broken cell copy."""
import numpy as np
import pytest

from nevlin.loopbreak import broken_netlist, return_ratio
from nevlin.measures import gain_margin, phase_margin
from nevlin.table import ExtractError

FREQUENCY = np.geomspace(1e5, 1e10, 300)
S = 2j * np.pi * FREQUENCY


def injections(gain, source, load):
    """What the two AC runs record for a driver v = -A v_load - Zs i and a load Zl.

    Series run: 1 V between the sides. Shunt run: 1 A into the load side.
    """
    v_load = 1 / (1 + gain + source / load)
    v_driver = v_load - 1
    # shunt run: both sides at v, i_driver = -(1 + A) v / Zs, v = (i_driver + 1) Zl
    v = 1 / (1 / load + (1 + gain) / source)
    i_driver = -(1 + gain) * v / source
    return (v_driver, v_load), (-i_driver, np.ones_like(S))


@pytest.mark.parametrize("source, load", [
    (1e3 + 0 * S, 1 / (S * 1e-12)),          # strong driver, light gate load
    (1e5 / (1 + S * 1e5 * 50e-15), 1 / (S * 200e-15)),  # high-impedance driver, heavy load
    (1e4 + 0 * S, 2e3 + 0 * S),              # resistive load near the driver's impedance
])
def test_return_ratio_matches_loop_gain(source, load):
    gain = 300 / ((1 + S / (2 * np.pi * 1e6)) * (1 + S / (2 * np.pi * 500e6)))
    expected = gain * load / (load + source)
    found = return_ratio(*injections(gain, source, load))
    print(f"largest relative error {np.max(np.abs(found / expected - 1)):.2e}")
    assert np.allclose(found, expected, rtol=1e-9)
    assert phase_margin(FREQUENCY, found) == pytest.approx(phase_margin(FREQUENCY, expected), abs=1e-6)


def test_return_ratio_rejects_dead_runs():
    with pytest.raises(ExtractError):
        return_ratio((np.ones(3), np.zeros(3)), (np.ones(3), np.ones(3)))


CELL = """* cells
.subckt other vdd gnd a
m1 a a gnd gnd nfet
.ends other
.subckt nevlin_cmfb vdd vss inp inn cmc nr
xmsf vdd nr cmc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5
xmr nr cmc vdd vdd sky130_fd_pr__pfet_01v8 W=5.64 L=2
.ends nevlin_cmfb
"""


def test_broken_netlist():
    text, net = broken_netlist(CELL, "nevlin_cmfb", "xmsf", "gate")
    print(text)
    assert net == "nr"
    assert "xmsf vdd lb_load cmc vss sky130_fd_pr__nfet_01v8 W=20 L=0.5" in text
    assert "vlb_probe lb_load nr dc 0 ac 0" in text
    assert "ilb_inject vss lb_load dc 0 ac 0" in text
    assert "xmr nr cmc vdd vdd" in text
    assert text.index("ilb_inject") < text.index(".ends nevlin_cmfb")
    assert "m1 a a gnd gnd nfet" in text


@pytest.mark.parametrize("cell, device, terminal", [
    ("nevlin_cmfb", "xmsf", "grid"),
    ("nevlin_cmfb", "xnone", "gate"),
    ("nevlin_bias", "xmsf", "gate"),
    ("other", "m1", "gate"),
])
def test_broken_netlist_rejects(cell, device, terminal):
    with pytest.raises(ExtractError):
        broken_netlist(CELL, cell, device, terminal)
