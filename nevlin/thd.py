"""Total harmonic distortion of a periodic waveform."""
import numpy as np
from scipy.interpolate import CubicSpline

from .table import ExtractError


def harmonics(time, value, frequency, periods=8, count=9, points_per_period=512):
    """Amplitudes of harmonics 1 to count over the last whole periods."""
    return np.abs(phasors(time, value, frequency, periods, count, points_per_period))


def phasors(time, value, frequency, periods=8, count=9, points_per_period=512):
    """Complex amplitudes of harmonics 1 to count over the last whole periods.

    The waveform may have any time steps. It is resampled by a cubic spline
    onto a uniform grid that spans exactly the given number of periods, so
    each harmonic falls on one DFT bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 16:
        raise ExtractError("waveform has too few points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise ExtractError("waveform has values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise ExtractError("waveform time is not strictly increasing")
    if frequency <= 0 or periods < 1:
        raise ExtractError("frequency and period count must be positive")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise ExtractError(f"waveform spans {time[-1] - time[0]:.3e} s, under {periods} periods")
    if count * 2 >= points_per_period:
        raise ExtractError("too few points per period for the harmonics asked")

    # resample the last whole periods
    samples = periods * points_per_period
    grid = time[-1] - span + np.arange(samples) * (span / samples)
    start = np.searchsorted(time, grid[0]) - 4
    spline = CubicSpline(time[max(start, 0):], value[max(start, 0):])
    uniform = spline(grid)

    # read one bin per harmonic
    spectrum = np.fft.rfft(uniform) / samples
    bins = periods * np.arange(1, count + 1)
    return 2 * spectrum[bins]


def thd_db(time, value, frequency, periods=8, count=9):
    """THD in dB: harmonics 2 to count against the fundamental."""
    amplitudes = harmonics(time, value, frequency, periods, count)
    if amplitudes[0] <= 1e-12 * max(np.max(np.abs(value)), 1e-30) or amplitudes[0] == 0:
        raise ExtractError("no fundamental in the waveform")
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if distortion == 0:
        raise ExtractError("harmonics are exactly zero, so THD has no finite value")
    return 20 * np.log10(distortion / amplitudes[0])
