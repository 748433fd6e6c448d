"""Largest excursion of a waveform after an event."""
import numpy as np

from .table import ExtractError


def after(time, value, start):
    """The samples at or after start, checked."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ExtractError("waveform has too few points")
    if not np.all(np.isfinite(value)) or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ExtractError("waveform is not finite or its time does not increase")
    later = time >= start
    if np.count_nonzero(later) < 2:
        raise ExtractError(f"waveform ends before {start:.3e} s")
    return time[later], value[later]


def peak_excursion(time, value, start):
    """The value of largest magnitude at or after start, with its time."""
    time, value = after(time, value, start)
    index = int(np.argmax(np.abs(value)))
    return float(value[index]), float(time[index])


def ratio_to_final(peak, final):
    """Magnitude of a peak already found over the magnitude of the final value."""
    if not np.isfinite(final) or final == 0:
        raise ExtractError(f"final value {final} gives no ratio")
    return abs(peak) / abs(final)


def magnitude_ratio(time, value, start, final):
    """Largest magnitude at or after start over the magnitude of the final value."""
    peak, _ = peak_excursion(time, value, start)
    return ratio_to_final(peak, final)


def dip(time, value, start, final):
    """Lowest value at or after start, on the side of the final value.

    A negative result is how far the waveform went through zero against the
    sign of its final value.
    """
    if not np.isfinite(final) or final == 0:
        raise ExtractError(f"final value {final} has no sign")
    _, value = after(time, value, start)
    return float(np.min(np.sign(final) * value))
