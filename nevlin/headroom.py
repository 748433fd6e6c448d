"""Headroom of the PMOS loads."""
import math

from .table import ExtractError


def load_margins(supply, peak, saturation):
    """Source-drain voltage above saturation of each load at the output peak.

    supply and peak are in volts; saturation maps a load's name to its
    saturation voltage, in volts, as a magnitude.
    """
    values = [supply, peak, *saturation.values()]
    if not saturation or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise ExtractError("headroom needs finite supply, peak and saturation voltages")
    if not 0 < peak < supply:
        raise ExtractError(f"output peak {peak:.4g} V lies outside 0 to {supply:.4g} V")
    margins = {}
    for name, vdsat in saturation.items():
        if vdsat <= 0:
            raise ExtractError(f"{name} load has a saturation voltage of {vdsat:.4g} V")
        margins[name] = supply - peak - vdsat
    return margins
