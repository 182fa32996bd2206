# ==============================================================================
# test_response.py     Edges, ripple, code choice and polarity
# ==============================================================================
"""Checked against the analytic fifth-order 1 dB Chebyshev and small hand cases."""

import math

import numpy as np
import pytest

from measure import (MeasureError, check_polarity, design_edge, phase_deg, ripple, ripple_edge,
                     to_db, trim_figures)
from measure.response import EDGE_RATIO

EPSILON = 0.5088
ORDER = 5
EDGE_HZ = 250e3
BAND_HZ = (230e3, 270e3)
FREQUENCIES = np.logspace(3, 7, 1001)


def chebyshev_poles(quality=None):
    """Prototype poles (ripple edge 1 rad/s); quality replaces the high-Q pair's Q."""
    alpha = math.asinh(1 / EPSILON) / ORDER
    poles = []
    for k in range(1, ORDER + 1):
        theta = (2 * k - 1) * math.pi / (2 * ORDER)
        poles.append(complex(-math.sinh(alpha) * math.sin(theta),
                             math.cosh(alpha) * math.cos(theta)))
    poles = np.array(poles)
    if quality is not None:
        for index in (0, ORDER - 1):
            radius = abs(poles[index])
            real = -radius / (2 * quality)
            poles[index] = complex(real, math.copysign(math.sqrt(radius ** 2 - real ** 2),
                                                       poles[index].imag))
    return poles


def chebyshev(f, edge_hz=EDGE_HZ, quality=None):
    """H(j 2 pi f) with unity DC gain."""
    poles = chebyshev_poles(quality)
    s = 1j * np.asarray(f) / edge_hz
    return np.prod(-poles) / np.prod([s - pole for pole in poles], axis=0)


def gain(edge_hz=EDGE_HZ, quality=None):
    return to_db(chebyshev(FREQUENCIES, edge_hz, quality))


def in_band(edge):
    return BAND_HZ[0] <= edge <= BAND_HZ[1]


# ------------------------------------------------------------------------------
# Analytic Chebyshev
# ------------------------------------------------------------------------------

def test_prototype():
    poles = chebyshev_poles()
    assert abs(poles[0]) / (-2 * poles[0].real) == pytest.approx(5.556, abs=1e-3)
    assert EDGE_RATIO == pytest.approx(1.0338, abs=1e-4)


def test_edges_and_ripple():
    gain_db = gain()
    assert ripple_edge(FREQUENCIES, gain_db) == pytest.approx(EDGE_HZ, rel=0.005)
    assert design_edge(FREQUENCIES, gain_db) == pytest.approx(EDGE_HZ, rel=0.005)
    edge = design_edge(FREQUENCIES, gain_db)
    assert ripple(FREQUENCIES, gain_db, edge) == pytest.approx(1.0, abs=0.02)
    assert in_band(ripple_edge(FREQUENCIES, gain_db))


@pytest.mark.parametrize("edge_hz", [125e3, 500e3])
def test_factor_of_two_caught(edge_hz):
    gain_db = gain(edge_hz)
    found = ripple_edge(FREQUENCIES, gain_db)
    assert found == pytest.approx(edge_hz, rel=0.005)
    assert design_edge(FREQUENCIES, gain_db) == pytest.approx(edge_hz, rel=0.005)
    assert not in_band(found)


def test_quality_loss():
    gain_db = gain(quality=4.0)
    assert ripple_edge(FREQUENCIES, gain_db) < 200e3
    edge = design_edge(FREQUENCIES, gain_db)
    assert edge == pytest.approx(EDGE_HZ, rel=0.08)
    assert ripple(FREQUENCIES, gain_db, edge) > 1.5


def test_swapped_polarity():
    response = chebyshev(FREQUENCIES)
    assert abs(check_polarity(FREQUENCIES, response)) < 2
    assert abs(phase_deg(FREQUENCIES, -response)) == pytest.approx(180, abs=2)
    with pytest.raises(MeasureError, match="phase"):
        check_polarity(FREQUENCIES, -response)
    assert np.array_equal(to_db(-response), to_db(response))


# ------------------------------------------------------------------------------
# Hand cases
# ------------------------------------------------------------------------------

def test_log_interpolation():
    f = [1e3, 1e4, 1e5, 1e6]
    gain_db = [0.0, 0.0, -2.0, -10.0]
    assert ripple_edge(f, gain_db) == pytest.approx(math.sqrt(1e4 * 1e5))
    assert design_edge(f, gain_db) == pytest.approx(10 ** (5 + 1 / 8) / EDGE_RATIO)


def test_last_crossing_wins():
    f = [1e3, 1e4, 1e5, 1e6, 1e7]
    gain_db = [0.0, -1.5, 0.0, -2.0, -10.0]
    assert ripple_edge(f, gain_db) == pytest.approx(10 ** 5.5)


def test_peak_sets_ripple_level():
    f = [1e3, 1e4, 1e5, 1e6]
    gain_db = [0.0, 1.0, -0.5, -5.0]
    assert ripple_edge(f, gain_db) == pytest.approx(10 ** (4 + 2 / 3))


def test_ripple_range():
    f = [1e2, 1e3, 1e4, 1e5, 1e6]
    gain_db = [5.0, 0.0, -1.0, -0.5, -3.0]
    assert ripple(f, gain_db, 1e5) == pytest.approx(1.0)
    assert ripple(f, gain_db, 10 ** 5.5) == pytest.approx(1.75)


def test_bad_inputs():
    with pytest.raises(MeasureError):
        ripple_edge([1e3, 1e4, 1e5], [0.0, -1.0, -2.0])
    with pytest.raises(MeasureError):
        ripple_edge([1e3, 1e4, 1e5], [0.0, math.nan, -9.0])
    with pytest.raises(MeasureError):
        ripple_edge([1e3, 1e5, 1e4], [0.0, -1.0, -9.0])
    with pytest.raises(MeasureError):
        ripple([1e3, 1e4, 1e5], [0.0, -1.0, -9.0], 1e6)


# ------------------------------------------------------------------------------
# Tuning code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("spread, code", [(1.2, 5), (1.0, 3), (0.85, 1)])
def test_trim_picks_code(spread, code):
    codes = list(range(8))
    edges = [EDGE_HZ * spread * 80 / (60 + 7 * c) for c in codes]
    responses = [(FREQUENCIES, gain(edge)) for edge in edges]
    figures = trim_figures(codes, responses)
    assert figures["code"] == code
    assert figures["edge_khz"] == pytest.approx(edges[code] / 1e3, rel=0.005)
    assert figures["untuned_edge_khz"] == pytest.approx(edges[3] / 1e3, rel=0.005)
    assert figures["ripple_db"] == pytest.approx(1.0, abs=0.02)
    expected = -to_db(chebyshev([1e6], edges[code]))[0]
    assert figures["atten_1mhz_db"] == pytest.approx(expected, abs=0.05)
    assert figures["atten_1mhz_db"] > 40


def test_trim_order_independent():
    codes = [5, 3, 0, 7]
    edges = [EDGE_HZ * 80 / (60 + 7 * c) for c in codes]
    figures = trim_figures(codes, [(FREQUENCIES, gain(edge)) for edge in edges])
    assert figures["code"] == 3


def test_trim_fails_quality_loss():
    codes = list(range(8))
    responses = [(FREQUENCIES, gain(EDGE_HZ * 80 / (60 + 7 * c), quality=4.0)) for c in codes]
    figures = trim_figures(codes, responses)
    assert figures["ripple_db"] > 1.5
    assert figures["edge_khz"] < BAND_HZ[0] / 1e3


def test_trim_needs_nominal_code():
    with pytest.raises(MeasureError, match="nominal"):
        trim_figures([0, 1], [(FREQUENCIES, gain()), (FREQUENCIES, gain())])
