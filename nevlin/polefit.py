"""Dominant pole pair of a measured frequency response."""
import numpy as np
from numpy.polynomial import polynomial
from scipy.optimize import least_squares

from .table import ExtractError

# Fit from 0.1 to 50 MHz, five times the pole. The cells' poles and
# right-half-plane zeros above 100 MHz lag the response by a few degrees in
# this band, so the rational fit carries spare poles and zeros for them and
# for the pole-zero doublets near the pole pair (one sits near 12 MHz).
BAND_HZ = (0.1e6, 50e6)

# (zeros, poles) of the reported fit and of the fit that must agree with it
ORDER = (5, 7)
CHECK_ORDER = (4, 6)
AGREEMENT = 0.005
WORST_RMS_ERROR = 1e-3
ITERATIONS = 60

# residue over |p| of a pole that cancels a zero, against the DC gain
SMALLEST_WEIGHT = 1e-3


def rational_fit(s, response, zeros, poles):
    """Fit N(s)/D(s) with D(0) = 1 to response on the normalized s.

    Sanathanan-Koerner iterations on the linearized error start a
    least-squares fit of the log of model over response. Returns the
    coefficient arrays of N and D, lowest power first, and the rms of the
    log error.
    """
    numerator_basis = np.column_stack([s**k for k in range(zeros + 1)])
    denominator_basis = np.column_stack([s**k for k in range(1, poles + 1)])

    # linearized start
    denominator = np.ones_like(s)
    for _ in range(ITERATIONS):
        weight = 1 / np.abs(response * denominator)
        matrix = np.hstack([numerator_basis, -response[:, None] * denominator_basis]) * weight[:, None]
        target = response * weight
        stacked = np.vstack([matrix.real, matrix.imag])
        solution, *_ = np.linalg.lstsq(stacked, np.concatenate([target.real, target.imag]), rcond=None)
        updated = polynomial.polyval(s, np.concatenate([[1.0], solution[zeros + 1:]]))
        change = np.max(np.abs(updated - denominator) / np.abs(updated))
        denominator = updated
        if change < 1e-12:
            break

    # refine on log magnitude and phase
    def residual(parameters):
        model = polynomial.polyval(s, parameters[:zeros + 1]) / \
            polynomial.polyval(s, np.concatenate([[1.0], parameters[zeros + 1:]]))
        error = np.log(model / response)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, solution, method="lm", xtol=1e-15, ftol=1e-15, max_nfev=20000)
    if result.status <= 0:
        raise ExtractError(f"rational fit did not converge: {result.message}")
    if not np.all(np.isfinite(result.fun)):
        raise ExtractError("rational fit gave values that are not finite")
    numerator = result.x[:zeros + 1]
    denominator = np.concatenate([[1.0], result.x[zeros + 1:]])
    return numerator, denominator, float(np.sqrt(np.mean(result.fun**2)))


def dominant_pair(numerator, denominator, largest):
    """The complex pole in the band whose residue weighs most against its frequency.

    Spare poles of the fit either sit far above the band or nearly cancel
    a zero, so their residues are small beside that of the filter's pair.
    Poles above largest (normalized) stand in for excess phase and are left
    out, and so is a pair whose weight is under SMALLEST_WEIGHT of the DC gain.
    """
    derivative = polynomial.polyder(denominator)
    best, pole = SMALLEST_WEIGHT * abs(numerator[0]), None
    for root in polynomial.polyroots(denominator):
        if root.imag <= 0 or abs(root) > largest:
            continue
        residue = polynomial.polyval(root, numerator) / polynomial.polyval(root, derivative)
        weight = abs(residue) / abs(root)
        if weight > best:
            best, pole = weight, root
    if pole is None:
        raise ExtractError("the response has no complex pole pair in the band")
    if pole.real >= 0:
        raise ExtractError("the dominant pole pair is not stable")
    return pole


def fit_pair(s, response, order, scale):
    """DC gain, w0 (rad/s), Q and rms log error of one fit order."""
    numerator, denominator, error = rational_fit(s, response, *order)
    pole = dominant_pair(numerator, denominator, np.max(np.abs(s))) * scale
    return numerator[0], abs(pole), abs(pole) / (-2 * pole.real), error


def pole_pair(frequency, response, band=BAND_HZ):
    """Return (k, w0, q) of the dominant pole pair of a sampled response.

    frequency is in Hz and response complex. k is the gain at DC and q is
    |p| / (2 |Re p|) of the pole pair. The sweep must cover the band, and
    fits of two orders must agree within AGREEMENT, or there is no figure.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape:
        raise ExtractError("frequency and response differ in shape")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ExtractError("response has values that are not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ExtractError("frequency must be positive and increasing")
    low, high = band
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ExtractError(f"the sweep must cover {low:g} to {high:g} Hz")
    keep = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    frequency, response = frequency[keep], response[keep]
    if len(frequency) < 4 * sum(ORDER):
        raise ExtractError("too few points in the band to fit the pole pair")
    if np.any(response == 0):
        raise ExtractError("response has exact zeros")

    # normalize s to the middle of the band
    scale = 2 * np.pi * np.sqrt(low * high)
    s = 2j * np.pi * frequency / scale

    gain, w0, q, error = fit_pair(s, response, ORDER, scale)
    if error > WORST_RMS_ERROR:
        raise ExtractError(f"the rational fit misses the response by {error:.2e} rms in log")
    _, check_w0, check_q, _ = fit_pair(s, response, CHECK_ORDER, scale)
    if abs(check_w0 / w0 - 1) > AGREEMENT or abs(check_q / q - 1) > AGREEMENT:
        raise ExtractError(f"the pole pair depends on the fit order: w0 {w0:.4g} and {check_w0:.4g} rad/s, "
                           f"Q {q:.4f} and {check_q:.4f}")
    return float(gain), float(w0), float(q)
