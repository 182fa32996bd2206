# ==============================================================================
# settle.py            Settling time and final value of a step
# ==============================================================================
"""Settling of a transient into a relative band around its final value."""

import numpy as np

from .common import MeasureError, finite_number, paired_arrays

FINAL_FRACTION = 0.05


def final_value(t, v, fraction=FINAL_FRACTION):
    """Time average of v over the last fraction of the record."""
    t, v = paired_arrays("time", t, "waveform", v, strict=False)
    fraction = finite_number("fraction", fraction)
    if not 0 < fraction <= 1:
        raise MeasureError("fraction must lie in (0, 1], not %r" % fraction)
    start = t[-1] - fraction * (t[-1] - t[0])
    keep = t > start
    times = np.concatenate([[start], t[keep]])
    values = np.concatenate([[np.interp(start, t, v)], v[keep]])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (times[-1] - times[0]))


def settle_time(t, v, t_event, tolerance=0.01, final=None):
    """Time from t_event until v last leaves final +- tolerance * |final|.

    final defaults to the mean of the last 5% of the record. The record counts
    as settled only if every sample of that last 5% lies inside the band;
    otherwise, or when final is about zero (a relative band around zero is
    undefined), MeasureError is raised. Returns 0 when v never leaves the band
    after t_event. The leaving point is interpolated between samples.
    """
    t, v = paired_arrays("time", t, "waveform", v, strict=False)
    t_event = finite_number("t_event", t_event)
    tolerance = finite_number("tolerance", tolerance)
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    tail_start = t[-1] - FINAL_FRACTION * (t[-1] - t[0])
    if not t[0] <= t_event < tail_start:
        raise MeasureError("event at %.6g s is not inside the record before its last 5%%"
                           % t_event)
    final = final_value(t, v) if final is None else finite_number("final", final)

    # band
    scale = float(np.max(np.abs(v[t >= t_event])))
    if abs(final) <= 1e-3 * scale or abs(final) < 1e-15:
        raise MeasureError("final value %.4g is about zero, a relative band is undefined" % final)
    band = tolerance * abs(final)
    outside = np.abs(v - final) > band
    tail = t >= tail_start
    if np.any(outside & tail):
        worst = float(np.max(np.abs(v[tail] - final)))
        raise MeasureError("not settled: %.4g off the final %.4g in the last 5%% of the record,"
                           " band %.4g" % (worst, final, band))

    # last exit from the band
    late = np.nonzero(outside & (t >= t_event))[0]
    if late.size == 0:
        return 0.0
    index = int(late[-1])
    edge = final + np.sign(v[index] - final) * band
    fraction = (v[index] - edge) / (v[index] - v[index + 1])
    crossing = t[index] + fraction * (t[index + 1] - t[index])
    return float(max(crossing, t_event) - t_event)


def expect_final(final, expected, rel_tolerance):
    """True when final lies within rel_tolerance * |expected| of expected."""
    final = finite_number("final", final)
    expected = finite_number("expected", expected)
    rel_tolerance = finite_number("rel_tolerance", rel_tolerance)
    if expected == 0 or rel_tolerance <= 0:
        raise MeasureError("expected must be non-zero and rel_tolerance positive")
    return abs(final - expected) <= rel_tolerance * abs(expected)
