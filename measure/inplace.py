# ==============================================================================
# inplace.py           Two-pole fit of an OTA transfer measured in place
# ==============================================================================
"""Fits A(s) = A0 / ((1 + s/p1) (1 + s/p2)) to a measured OTA transfer.

1/A of that model is the polynomial (1 + s/p1)(1 + s/p2)/A0 = c0 + c1 s + c2 s^2,
which is linear in c0, c1 and c2. The fit minimises the relative error of A
over the band up to f_stop, so that it holds where the filter uses the OTA.
wt is A0 p1, the unity-gain frequency of the dominant pole.
"""

import math

import numpy as np

from .common import MeasureError, paired_arrays
from .rawfile import read_raw

FIT_STOP_HZ = 500e3
FIT_MIN_POINTS = 10
FIT_TOLERANCE = 0.02


def fit_two_pole(f, a, f_stop=FIT_STOP_HZ, tolerance=FIT_TOLERANCE):
    """A0 (dB), wt (Hz), p2 (Hz) and the worst relative error of the fit."""
    f, a = paired_arrays("frequency", f, "transfer", a, complex_ok=True)
    if np.any(f <= 0):
        raise MeasureError("frequencies must be positive")
    band = f <= f_stop
    if np.count_nonzero(band) < FIT_MIN_POINTS:
        raise MeasureError("%d points below %.3g Hz, at least %d needed"
                           % (np.count_nonzero(band), f_stop, FIT_MIN_POINTS))
    if np.any(a[band] == 0):
        raise MeasureError("the transfer is zero inside the fit band")
    s = 2j * math.pi * f[band]
    measured = a[band]

    # (c0 + c1 s + c2 s^2) A = 1, real and imaginary parts stacked
    columns = np.stack([measured, s * measured, s * s * measured], axis=1)
    matrix = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones(len(measured)), np.zeros(len(measured))])
    scale = np.abs(matrix).max(axis=0)
    if np.any(scale == 0):
        raise MeasureError("the transfer gives a degenerate fit")
    solution, *_ = np.linalg.lstsq(matrix / scale, target, rcond=None)
    c0, c1, c2 = solution / scale
    if not (c0 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError("no two-pole fit: 1/A = %.4g + %.4g s + %.4g s^2" % (c0, c1, c2))

    # poles from (1/p1 + 1/p2) = A0 c1 and 1/(p1 p2) = A0 c2
    gain = 1 / c0
    total, product = gain * c1, gain * c2
    discriminant = total * total - 4 * product
    if discriminant < 0:
        raise MeasureError("the fitted poles are complex (1/A = %.4g + %.4g s + %.4g s^2)"
                           % (c0, c1, c2))
    root = math.sqrt(discriminant)
    pole1 = 2 / (total + root)
    pole2 = 2 / (total - root)

    model = gain / ((1 + s / pole1) * (1 + s / pole2))
    error = float(np.max(np.abs(model / measured - 1)))
    if error > tolerance:
        raise MeasureError("two-pole fit misses the transfer by %.1f%% (limit %.1f%%)"
                           % (100 * error, 100 * tolerance))
    return {
        "a0_db": 20 * math.log10(gain),
        "wt_hz": gain * pole1 / (2 * math.pi),
        "p2_hz": pole2 / (2 * math.pi),
        "fit_error": error,
    }


def ota_transfers(path, integrators):
    """{k: (f, A)} with A = v(okp, okn) / v(skp, skn) from one AC raw file."""
    names = []
    for k in integrators:
        names += ["v(o%dp)" % k, "v(o%dn)" % k, "v(s%dp)" % k, "v(s%dn)" % k]
    plot = read_raw(path, names=names)
    if not plot.is_complex:
        raise MeasureError("%s holds no AC analysis" % path)
    transfers = {}
    for k in integrators:
        difference = plot["v(s%dp)" % k] - plot["v(s%dn)" % k]
        if np.any(difference == 0):
            raise MeasureError("%s: the input of OTA%d is not driven" % (path, k))
        transfers[k] = (plot.axis, (plot["v(o%dp)" % k] - plot["v(o%dn)" % k]) / difference)
    return transfers
