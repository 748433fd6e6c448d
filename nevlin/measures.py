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


def _loop_phase(frequency, loop_gain):
    """Magnitude and unwrapped phase in degrees of a return ratio.

    The phase starts at 0 for a loop that starts on the positive real axis
    and at -180 for one that starts on the negative real axis.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.shape != loop_gain.shape or frequency.ndim != 1 or len(frequency) < 3:
        raise ExtractError("loop gain has too few points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ExtractError("loop gain has points that are not finite")
    if np.any(np.diff(frequency) <= 0):
        raise ExtractError("loop gain frequencies are not strictly increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ExtractError("loop gain is zero at some point")
    start = loop_gain[0]
    if abs(start.imag) > 0.2 * abs(start.real):
        raise ExtractError("loop gain does not start on the real axis; extend the sweep down")
    phase = np.unwrap(np.angle(loop_gain))
    target = 0.0 if start.real > 0 else -np.pi
    phase += 2 * np.pi * np.round((target - phase[0]) / (2 * np.pi))
    return magnitude, np.degrees(phase)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees: the least over the unity crossings of a loop gain.

    loop_gain is the return ratio. It starts on the real axis: positive for a
    plain negative-feedback loop, negative where the broken loop has one
    unstable pole of its own (a positive inner loop), which the closed loop
    can still hold. The phase is unwrapped from 0 or -180 degrees.
    """
    magnitude, phase = _loop_phase(frequency, loop_gain)
    if magnitude[0] <= 1:
        raise ExtractError(f"loop gain starts at {magnitude[0]:.3g}, not above 1")

    # interpolate each downward crossing on log magnitude
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise ExtractError("loop gain never falls to 1 in the sweep")
    margins = []
    for index in crossings:
        x0, x1 = np.log(magnitude[index]), np.log(magnitude[index + 1])
        fraction = x0 / (x0 - x1)
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180 + crossing_phase)
    return float(min(margins))


def gain_margin(frequency, loop_gain):
    """Gain margin in dB: the least over the crossings of -180 degrees below unity gain.

    The phase is unwrapped as in phase_margin, so -180 degrees (or any odd
    multiple of 180) is the negative real axis, both for a plain loop and
    for one that starts there with one unstable pole of its own. Crossings
    above unity gain are counted as encirclements of -1 instead: a plain
    loop needs none, and a loop with one unstable pole needs one
    counterclockwise. A loop that misses its count is unstable, and its
    margin is then negative, from the largest gain at which it crosses.
    A stable loop with no crossing below unity gain in the sweep fails,
    since its margin then lies above the sweep, at a gain that the sweep
    does not show.
    """
    magnitude, phase = _loop_phase(frequency, loop_gain)
    log_magnitude = np.log(magnitude)
    below, above = [], []
    encirclements = 0

    # a loop that starts left of -1 crosses there at DC, in the direction it leaves
    unstable_poles = 0 if phase[0] > -90 else 1
    if unstable_poles and magnitude[0] > 1:
        departed = np.nonzero(np.abs(phase - phase[0]) > 0.5)[0]
        if len(departed) == 0:
            raise ExtractError("loop phase never leaves -180 degrees in the sweep")
        encirclements += 1 if phase[departed[0]] > phase[0] else -1
        above.append(log_magnitude[0])

    # interpolate each crossing of an odd multiple of 180 degrees
    for index in range(len(phase) - 1):
        p0, p1 = phase[index], phase[index + 1]
        low, high = min(p0, p1), max(p0, p1)
        for turn in range(int(np.ceil((low - 180) / 360)), int(np.floor((high - 180) / 360)) + 1):
            level = 180 + 360 * turn
            if not low < level <= high:
                continue
            fraction = (level - p0) / (p1 - p0)
            gain = log_magnitude[index] + fraction * (log_magnitude[index + 1] - log_magnitude[index])
            if gain < 0:
                below.append(gain)
            else:
                above.append(gain)
                # each crossing at positive frequency has its mirror at negative frequency
                encirclements += 2 if p1 > p0 else -2

    to_db = -20 / np.log(10)
    if encirclements != unstable_poles:
        return float(to_db * max(above))
    if not below:
        raise ExtractError("loop phase never reaches -180 degrees below unity gain in the sweep; extend the sweep up")
    return float(to_db * max(below))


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


def final_values(time, window, *records):
    """Mean of each record over the last window of the run."""
    tail = np.asarray(time) >= time[-1] - window
    if np.count_nonzero(tail) < 3:
        raise ExtractError("too few points in the final window")
    return [float(np.mean(np.asarray(record)[tail])) for record in records]
