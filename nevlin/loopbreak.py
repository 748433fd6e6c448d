"""Breaking a loop inside a cell at one device terminal, for double injection."""
import re

import numpy as np

from .table import ExtractError

TERMINALS = {"drain": 1, "gate": 2, "source": 3, "body": 4}
PROBE = "lb_probe"
INJECTION = "lb_inject"
LOAD_SIDE = "lb_load"


def broken_netlist(text, cell, device, terminal):
    """The netlist with one terminal of a device in a cell moved onto its own node.

    A 0 V source (PROBE, plus on the device side) joins the new node to the
    net it left, and a 0 A current source (INJECTION) feeds the new node, so
    one AC run with each gives the two return ratios of the break.
    Returns the new text and the name of the net that was broken.
    """
    if terminal not in TERMINALS:
        raise ExtractError(f"terminal {terminal!r} is not one of {', '.join(TERMINALS)}")
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*", text, re.S | re.M | re.I)
    if not match:
        raise ExtractError(f"no subcircuit {cell} in the netlist")
    body = match[0]
    lines = body.splitlines()
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise ExtractError(f"{cell} has {len(found)} devices named {device}, not one")
    index = found[0]
    if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
        raise ExtractError(f"{device} in {cell} runs on to a continuation line")

    # move the terminal onto the load side of the break
    words = lines[index].split()
    position = TERMINALS[terminal]
    if len(words) <= position + 1:
        raise ExtractError(f"{device} in {cell} has no {terminal}")
    net = words[position]
    words[position] = LOAD_SIDE
    lines[index] = " ".join(words)
    ports = lines[0].split()[2:]
    if "vss" not in ports:
        raise ExtractError(f"{cell} has no vss port to inject from")
    lines.insert(len(lines) - 1, f"v{PROBE} {LOAD_SIDE} {net} dc 0 ac 0")
    lines.insert(len(lines) - 1, f"i{INJECTION} vss {LOAD_SIDE} dc 0 ac 0")
    return text[:match.start()] + "\n".join(lines) + text[match.end():], net


def return_ratio(voltage_run, current_run):
    """Loop gain from the two injections, exact whatever the impedances at the break.

    voltage_run holds (v_driver, v_load) with the series source driven,
    current_run (i_probe, injected) with the shunt source driven, where
    i_probe flows through the series source from the load side to the
    driver side. Tv = -v_driver / v_load, Ti = -i_driver / i_load and
    T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    v_driver, v_load = (np.asarray(value, dtype=complex) for value in voltage_run)
    i_probe, injected = (np.asarray(value, dtype=complex) for value in current_run)
    if np.any(v_load == 0):
        raise ExtractError("the load side of the break does not move")
    tv = -v_driver / v_load

    # current leaving the driver into the break, and reaching the load
    i_driver = -i_probe
    i_load = i_driver + injected
    if np.any(i_load == 0):
        raise ExtractError("no current reaches the load side of the break")
    ti = -i_driver / i_load
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise ExtractError("the two injections give no loop gain")
    return (tv * ti - 1) / denominator
