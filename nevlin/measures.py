"""Transconductance, loop and settling figures."""
import numpy as np

from .table import ExtractError


def gm_curve(vin, current):
    """Incremental transconductance dI/dv of a DC sweep."""
    vin = np.asarray(vin, dtype=float)
    current = np.asarray(current, dtype=float)
    if vin.ndim != 1 or vin.shape != current.shape or len(vin) < 5:
        raise ExtractError("sweep has too few points")
    if np.any(np.diff(vin) <= 0):
        raise ExtractError("sweep input is not strictly increasing")
    return np.gradient(current, vin)


def gm_deviation(vin, current, span=0.3):
    """Zero-input Gm and the largest deviation from it over +-span, in percent.

    The worst of both sides is taken, whichever sign it has.
    """
    vin = np.asarray(vin, dtype=float)
    if vin[0] > -span + 1e-9 or vin[-1] < span - 1e-9:
        raise ExtractError(f"sweep covers {vin[0]:.3f} to {vin[-1]:.3f} V, not +-{span} V")
    gm = gm_curve(vin, current)
    gm0 = float(np.interp(0.0, vin, gm))
    if gm0 == 0:
        raise ExtractError("zero transconductance at zero input")
    inside = np.abs(vin) <= span + 1e-9
    deviation = gm[inside] / gm0 - 1
    return gm0, float(100 * np.max(np.abs(deviation)))


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees: the least over the unity crossings of a loop gain.

    loop_gain is the return ratio. It starts on the real axis: positive for a
    plain negative-feedback loop, negative where the broken loop has one
    unstable pole of its own (a positive inner loop), which the closed loop
    can still hold. The phase is unwrapped from 0 or -180 degrees.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise ExtractError("loop gain has too few points")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ExtractError(f"loop gain starts at {magnitude[0]:.3g}, not above 1")
    start = loop_gain[0]
    if abs(start.imag) > 0.2 * abs(start.real):
        raise ExtractError("loop gain does not start on the real axis; extend the sweep down")
    phase = np.unwrap(np.angle(loop_gain))
    target = 0.0 if start.real > 0 else -np.pi
    phase += 2 * np.pi * np.round((target - phase[0]) / (2 * np.pi))

    # interpolate each downward crossing on log magnitude
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise ExtractError("loop gain never falls to 1 in the sweep")
    margins = []
    for index in crossings:
        x0, x1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = x0 / (x0 - x1)
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 + np.degrees(crossing_phase))
    return float(min(margins))


def settling_time(time, value, target, tolerance, start):
    """Time from start until value stays within tolerance of target.

    Fails when the value is still outside the band at the end of the record.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 2:
        raise ExtractError("waveform has too few points")
    if start < time[0] or start >= time[-1]:
        raise ExtractError("start lies outside the record")
    outside = np.nonzero((np.abs(value - target) > tolerance) & (time >= start))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise ExtractError("waveform has not settled by the end of the record")
    return float(time[last + 1] - start)
