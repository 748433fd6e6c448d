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
    """Phase margin in degrees at the first unity crossing of a loop gain.

    loop_gain is the return ratio, positive real at low frequency for
    negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise ExtractError("loop gain has too few points")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise ExtractError(f"loop gain starts at {magnitude[0]:.3g}, not above 1")
    if np.real(loop_gain[0]) <= 0:
        raise ExtractError("loop gain is not positive at low frequency, so the loop is not negative feedback")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ExtractError("loop gain never falls to 1 in the sweep")
    index = below[0]
    phase = np.unwrap(np.angle(loop_gain))
    # interpolate the crossing on log magnitude
    x0, x1 = np.log(magnitude[index - 1]), np.log(magnitude[index])
    fraction = x0 / (x0 - x1)
    crossing_phase = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    return float(180 + np.degrees(crossing_phase))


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
