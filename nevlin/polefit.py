"""Fitting a second-order low-pass pole pair to a frequency response."""
import numpy as np
from scipy.optimize import least_squares

from .table import ExtractError

# Fit below 30 MHz, about three times the pole, to keep far poles out.
FIT_LIMIT_HZ = 30e6


def fit_lowpass(frequency, response, fmax=None):
    """Fit H(s) = k w0^2 / (s^2 + s w0/q + w0^2) and return (k, w0, q).

    frequency is in Hz, response complex. Only points up to fmax are fitted,
    so parasitic poles far above w0 stay out of the figure. A linear fit
    (Levy's method) starts a least-squares fit of log magnitude and phase.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ExtractError("frequency and response differ in shape")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ExtractError("response has values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ExtractError("frequency must be positive and increasing")
    if fmax is not None:
        keep = frequency <= fmax
        frequency, response = frequency[keep], response[keep]
    if len(frequency) < 6:
        raise ExtractError("too few points to fit a pole pair")
    if np.any(response == 0):
        raise ExtractError("response has exact zeros")

    s = 2j * np.pi * frequency

    # linear start: H s^2 = b0 - a1 s H - a0 H, weighted by 1/|H s^2|
    weight = 1 / np.abs(response * s**2)
    matrix = np.column_stack([np.ones_like(s), -s * response, -response]) * weight[:, None]
    target = response * s**2 * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
    b0, a1, a0 = solution
    if a0 <= 0 or a1 <= 0:
        raise ExtractError("response does not fit a stable pole pair")

    # refine on log magnitude and phase
    def residual(parameters):
        gain, log_w0, log_q = parameters
        w0, q = np.exp(log_w0), np.exp(log_q)
        model = gain * w0**2 / (s**2 + s * w0 / q + w0**2)
        error = np.log(model / response)
        return np.concatenate([error.real, error.imag])

    start = [b0 / a0, 0.5 * np.log(a0), np.log(np.sqrt(a0) / a1)]
    result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise ExtractError(f"pole-pair fit did not converge: {result.message}")
    gain, log_w0, log_q = result.x
    return gain, float(np.exp(log_w0)), float(np.exp(log_q))
