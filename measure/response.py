# ==============================================================================
# response.py          Ripple, ripple edge and tuning-code choice
# ==============================================================================
"""Figures of an AC magnitude response: frequencies in Hz, gains in dB."""

import math

import numpy as np

from .common import MeasureError, finite_number, paired_arrays

# ------------------------------------------------------------------------------
# Filter target
# ------------------------------------------------------------------------------

ORDER         = 5
EPSILON       = 0.5088
EDGE_RATIO    = math.cosh(math.acosh(1 / EPSILON) / ORDER)   # 3 dB over ripple edge
TARGET_HZ     = 250e3
NOMINAL_CODE  = 3
RIPPLE_START  = 1e3
ATTEN_HZ      = 1e6


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def _response(f, gain_db):
    f, gain_db = paired_arrays("frequency", f, "gain", gain_db)
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    return f, gain_db


def _cross(f, gain_db, index, level):
    """Frequency where the gain passes level between index and index + 1."""
    low, high = math.log(f[index]), math.log(f[index + 1])
    fraction = (gain_db[index] - level) / (gain_db[index] - gain_db[index + 1])
    return math.exp(low + fraction * (high - low))


def _last_crossing(f, gain_db, level, stop=None):
    """Index and frequency of the last fall through level, up to index stop."""
    stop = len(f) - 1 if stop is None else stop
    above = np.nonzero(gain_db[:stop + 1] >= level)[0]
    if above.size == 0:
        raise MeasureError("the gain never reaches %.3f dB" % level)
    index = int(above[-1])
    if index >= len(f) - 1:
        raise MeasureError("the gain is still above %.3f dB at %.4g Hz, the end of the sweep"
                           % (level, f[-1]))
    return index, _cross(f, gain_db, index, level)


def gain_at(f, gain_db, frequency):
    """Gain at one frequency, interpolated in log frequency."""
    f, gain_db = _response(f, gain_db)
    frequency = finite_number("frequency", frequency)
    if not f[0] * (1 - 1e-9) <= frequency <= f[-1] * (1 + 1e-9):
        raise MeasureError("%.4g Hz lies outside the sweep %.4g to %.4g Hz"
                           % (frequency, f[0], f[-1]))
    return float(np.interp(math.log(frequency), np.log(f), gain_db))


def to_db(h):
    """Magnitude in dB of a complex (or real) response."""
    magnitude = np.abs(np.asarray(h))
    if magnitude.ndim != 1 or magnitude.size == 0:
        raise MeasureError("the response must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise MeasureError("the response holds NaN, infinite or zero values")
    return 20 * np.log10(magnitude)


# ------------------------------------------------------------------------------
# Edges and ripple
# ------------------------------------------------------------------------------

def cutoff_3db(f, gain_db):
    """Last frequency at which the gain falls 3 dB below the DC gain."""
    f, gain_db = _response(f, gain_db)
    return _last_crossing(f, gain_db, gain_db[0] - 3)[1]


def ripple_edge(f, gain_db):
    """Highest frequency at which the gain is 1 dB below its passband maximum.

    The passband runs from the lowest frequency to the last 3 dB crossing.
    """
    f, gain_db = _response(f, gain_db)
    stop, _ = _last_crossing(f, gain_db, gain_db[0] - 3)
    peak = float(np.max(gain_db[:stop + 1]))
    return _last_crossing(f, gain_db, peak - 1, stop)[1]


def design_edge(f, gain_db):
    """Ripple edge implied by the 3 dB crossing of the ideal Chebyshev shape."""
    return cutoff_3db(f, gain_db) / EDGE_RATIO


def ripple(f, gain_db, f_end, f_start=RIPPLE_START):
    """Peak-to-peak gain from f_start (or the sweep start) up to f_end, in dB."""
    f, gain_db = _response(f, gain_db)
    start = max(finite_number("f_start", f_start), f[0])
    f_end = finite_number("f_end", f_end)
    if not start < f_end <= f[-1] * (1 + 1e-9):
        raise MeasureError("ripple range %.4g to %.4g Hz is empty or beyond the sweep to %.4g Hz"
                           % (start, f_end, f[-1]))
    inside = gain_db[(f > start) & (f < f_end)]
    ends = [gain_at(f, gain_db, start), gain_at(f, gain_db, f_end)]
    values = np.concatenate([inside, ends])
    return float(np.max(values) - np.min(values))


def attenuation(f, gain_db, frequency=ATTEN_HZ):
    """DC gain (lowest frequency) minus the gain at frequency, in dB."""
    f, gain_db = _response(f, gain_db)
    return float(gain_db[0] - gain_at(f, gain_db, frequency))


# ------------------------------------------------------------------------------
# Tuning code
# ------------------------------------------------------------------------------

def trim_figures(codes, responses, target_hz=TARGET_HZ, nominal_code=NOMINAL_CODE):
    """Pick the code whose design edge is nearest the target and measure it.

    responses holds one (f, gain_db) pair per code, in the order of codes.
    Returns a dict: code, design_edge_khz, ripple_db (up to the design edge),
    edge_khz (ripple edge), untuned_edge_khz (ripple edge at the nominal code)
    and atten_1mhz_db, all at the chosen code but the untuned edge.
    """
    codes = list(codes)
    responses = list(responses)
    if not codes or len(codes) != len(responses):
        raise MeasureError("%d codes for %d responses" % (len(codes), len(responses)))
    if len(set(codes)) != len(codes):
        raise MeasureError("repeated tuning codes: %s" % codes)
    if nominal_code not in codes:
        raise MeasureError("the nominal code %s was not simulated" % nominal_code)

    # choose on the 3 dB crossing
    edges = [design_edge(f, gain_db) for f, gain_db in responses]
    best = min(range(len(codes)), key=lambda index: (abs(edges[index] - target_hz), index))
    f, gain_db = _response(*responses[best])
    nominal_f, nominal_gain = responses[codes.index(nominal_code)]

    return {
        "code":             codes[best],
        "design_edge_khz":  edges[best] / 1e3,
        "ripple_db":        ripple(f, gain_db, edges[best]),
        "edge_khz":         ripple_edge(f, gain_db) / 1e3,
        "untuned_edge_khz": ripple_edge(nominal_f, nominal_gain) / 1e3,
        "atten_1mhz_db":    attenuation(f, gain_db, ATTEN_HZ),
    }


# ------------------------------------------------------------------------------
# Polarity
# ------------------------------------------------------------------------------

def phase_deg(f, h, f_check=1e3):
    """Phase of a complex response at f_check, in degrees within (-180, 180]."""
    f, h = paired_arrays("frequency", f, "response", h, complex_ok=True)
    if not np.iscomplexobj(h):
        raise MeasureError("the phase needs a complex response")
    if f[0] <= 0:
        raise MeasureError("frequencies must be positive")
    f_check = finite_number("f_check", f_check)
    if not f[0] * (1 - 1e-9) <= f_check <= f[-1] * (1 + 1e-9):
        raise MeasureError("%.4g Hz lies outside the sweep %.4g to %.4g Hz"
                           % (f_check, f[0], f[-1]))
    if np.any(h == 0):
        raise MeasureError("the response is zero, its phase is undefined")
    phase = np.interp(math.log(f_check), np.log(f), np.unwrap(np.angle(h)))
    degrees = math.degrees(phase) % 360
    return degrees - 360 if degrees > 180 else degrees


def check_polarity(f, h, f_check=1e3, tolerance_deg=10.0):
    """Phase at f_check, or MeasureError when it is not near 0 (an inverted output)."""
    phase = phase_deg(f, h, f_check)
    if abs(phase) > tolerance_deg:
        raise MeasureError("phase %.1f deg at %.4g Hz: the output is not in phase with the input"
                           % (phase, f_check))
    return phase
