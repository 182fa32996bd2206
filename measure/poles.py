# ==============================================================================
# poles.py             Pole fit of a complex filter response
# ==============================================================================
"""Rational fit of a measured response and the Q of its highest-Q pole pair.

The response is fitted from its first point up to FIT_STOP_HZ with
N(s)/D(s), D of the filter's order and N of low order, by Sanathanan-Koerner
iteration in s normalised to the target edge. Poles far beyond the band
(OTA poles, wiring) are absorbed by the fit, so the pole pair it returns is
that of the filter as it acts in its passband.
"""

import math

import numpy as np

from .common import MeasureError, finite_number, paired_arrays

ORDER          = 5
ZEROS          = 2
NORMAL_HZ      = 250e3
FIT_STOP_HZ    = 375e3
ITERATIONS     = 30
CONVERGED      = 1e-10
FIT_TOLERANCE  = 0.01       # largest relative error of the fitted response
LEAST_POINTS   = 40


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _fit_once(s, h, weight):
    """Least-squares numerator and denominator (D(0) = 1) for one weighting."""
    columns = [s ** k for k in range(ZEROS + 1)] + [-h * s ** k for k in range(1, ORDER + 1)]
    matrix = np.array(columns).T * weight[:, None]
    target = h * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    rhs = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(stacked, axis=0)
    if np.any(scale == 0):
        raise MeasureError("the response gives a singular pole fit")
    solution, _, rank, _ = np.linalg.lstsq(stacked / scale, rhs, rcond=None)
    if rank < stacked.shape[1]:
        raise MeasureError("the response gives a rank-deficient pole fit")
    solution = solution / scale
    numerator = solution[:ZEROS + 1]
    denominator = np.concatenate([[1.0], solution[ZEROS + 1:]])
    return numerator, denominator


def fit_poles(f, h, f_stop=FIT_STOP_HZ, normal_hz=NORMAL_HZ):
    """Poles (rad/s) and the largest relative fit error of response h over f.

    Points above f_stop are left out. MeasureError when the range holds too
    few points, reaches less than 1.2 times normal_hz, the fit does not settle
    or misses the response by more than FIT_TOLERANCE.
    """
    f, h = paired_arrays("frequency", f, "response", h, complex_ok=True)
    if not np.iscomplexobj(h):
        raise MeasureError("the pole fit needs a complex response")
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    f_stop = finite_number("f_stop", f_stop)
    normal_hz = finite_number("normal_hz", normal_hz)
    band = f <= f_stop * (1 + 1e-9)
    if np.count_nonzero(band) < LEAST_POINTS:
        raise MeasureError("only %d points up to %.4g Hz, the pole fit needs %d"
                           % (np.count_nonzero(band), f_stop, LEAST_POINTS))
    if f[band][-1] < 1.2 * normal_hz:
        raise MeasureError("the response stops at %.4g Hz, below 1.2 times %.4g Hz"
                           % (f[band][-1], normal_hz))
    if np.any(h[band] == 0):
        raise MeasureError("the response is zero at some frequency")

    s = 1j * f[band] / normal_hz
    response = h[band]
    weight = np.ones(len(s))
    previous = None
    for _ in range(ITERATIONS):
        numerator, denominator = _fit_once(s, response, weight)
        if previous is not None and np.max(np.abs(denominator - previous)) < CONVERGED * (
                1 + np.max(np.abs(denominator))):
            break
        previous = denominator
        weight = 1 / np.abs(np.polyval(denominator[::-1], s))
    else:
        raise MeasureError("the pole fit did not settle in %d iterations" % ITERATIONS)

    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    error = float(np.max(np.abs(fitted / response - 1)))
    if not np.isfinite(error) or error > FIT_TOLERANCE:
        raise MeasureError("the pole fit misses the response by %.3g (tolerance %.3g)"
                           % (error, FIT_TOLERANCE))
    poles = np.roots(denominator[::-1]) * 2 * math.pi * normal_hz
    return poles, error


# ------------------------------------------------------------------------------
# High-Q pair
# ------------------------------------------------------------------------------

def highest_q_pair(poles):
    """(Q, natural frequency in Hz) of the complex pair with the largest Q.

    Every pole must lie in the left half-plane.
    """
    poles = np.asarray(poles, dtype=complex)
    if poles.ndim != 1 or poles.size == 0 or not np.all(np.isfinite(poles)):
        raise MeasureError("no finite poles to choose from")
    if np.any(poles.real >= 0):
        raise MeasureError("a fitted pole lies in the right half-plane: %s"
                           % ", ".join("%.4g%+.4gj" % (p.real, p.imag)
                                       for p in poles[poles.real >= 0]))
    upper = poles[poles.imag > 1e-9 * np.abs(poles)]
    if upper.size == 0:
        raise MeasureError("the response has no complex pole pair")
    qualities = np.abs(upper) / (-2 * upper.real)
    best = int(np.argmax(qualities))
    return float(qualities[best]), float(abs(upper[best]) / (2 * math.pi))


def high_pair(f, h, f_stop=FIT_STOP_HZ, normal_hz=NORMAL_HZ):
    """Q and natural frequency (Hz) of the highest-Q pair, and the fit error."""
    poles, error = fit_poles(f, h, f_stop, normal_hz)
    quality, frequency = highest_q_pair(poles)
    return quality, frequency, error
