"""Largest excursion of a waveform after an event."""
import numpy as np

from .table import ExtractError


def peak_excursion(time, value, start):
    """The value of largest magnitude at or after start, with its time."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise ExtractError("waveform has too few points")
    if not np.all(np.isfinite(value)) or np.any(np.diff(time) <= 0):
        raise ExtractError("waveform is not finite or its time does not increase")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ExtractError(f"waveform ends before {start:.3e} s")
    index = int(np.argmax(np.abs(value[after])))
    return float(value[after][index]), float(time[after][index])
