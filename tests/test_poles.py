# ==============================================================================
# test_poles.py        Pole fit and the high-Q pair
# ==============================================================================
"""Checked against the analytic fifth-order 1 dB Chebyshev, whose high pair has Q 5.556."""

import math

import numpy as np
import pytest

from measure import MeasureError, fit_poles, high_pair, highest_q_pair

from test_response import EDGE_HZ, chebyshev, chebyshev_poles

Q_DESIGN = 5.556
FREQUENCIES = np.logspace(3, math.log10(3e6), 1001)


def pair_frequency(edge_hz=EDGE_HZ):
    return abs(chebyshev_poles()[0]) * edge_hz


# ------------------------------------------------------------------------------
# Analytic Chebyshev
# ------------------------------------------------------------------------------

def test_design_q_recovered():
    quality, frequency, error = high_pair(FREQUENCIES, chebyshev(FREQUENCIES))
    assert quality == pytest.approx(Q_DESIGN, rel=0.002)
    assert frequency == pytest.approx(pair_frequency(), rel=0.002)
    assert error < 1e-6


def test_high_q_reads_high():
    raised = Q_DESIGN * 1.05
    quality, _, _ = high_pair(FREQUENCIES, chebyshev(FREQUENCIES, quality=raised))
    assert quality == pytest.approx(raised, rel=0.002)
    assert quality > Q_DESIGN * 1.03


def test_factor_of_two_in_frequency():
    quality, frequency, _ = high_pair(FREQUENCIES, chebyshev(FREQUENCIES, edge_hz=EDGE_HZ / 2))
    assert quality == pytest.approx(Q_DESIGN, rel=0.002)
    assert frequency == pytest.approx(pair_frequency(EDGE_HZ / 2), rel=0.002)


def test_far_pole_and_gain_absorbed():
    # an OTA-like pole at 20 MHz and a DC gain of 0.97, as the transistors give
    h = 0.97 * chebyshev(FREQUENCIES) / (1 + 1j * FREQUENCIES / 20e6)
    quality, frequency, _ = high_pair(FREQUENCIES, h)
    assert quality == pytest.approx(Q_DESIGN, rel=0.005)
    assert frequency == pytest.approx(pair_frequency(), rel=0.005)


def test_swapped_sign_keeps_poles():
    quality, _, _ = high_pair(FREQUENCIES, -chebyshev(FREQUENCIES))
    assert quality == pytest.approx(Q_DESIGN, rel=0.002)


# ------------------------------------------------------------------------------
# Choice of the pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_highest_pair_both_orders(order):
    low = complex(-0.5, 1.0)      # Q 1.118
    high = complex(-0.1, 1.0)     # Q 5.025
    pairs = [low, high]
    poles = []
    for index in order:
        poles += [pairs[index], pairs[index].conjugate()]
    quality, frequency = highest_q_pair(poles + [-0.3])
    assert quality == pytest.approx(abs(high) / 0.2)
    assert frequency == pytest.approx(abs(high) / (2 * math.pi))


def test_right_half_plane_fails():
    with pytest.raises(MeasureError, match="right half-plane"):
        highest_q_pair([complex(0.1, 1.0), complex(0.1, -1.0), -1.0])


def test_real_poles_only_fail():
    with pytest.raises(MeasureError, match="no complex"):
        highest_q_pair([-1.0, -2.0])


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

def test_too_short_fails():
    f = np.logspace(3, math.log10(2e5), 200)
    with pytest.raises(MeasureError, match="stops at"):
        fit_poles(f, chebyshev(f))
    f = np.linspace(1e3, 3.75e5, 10)
    with pytest.raises(MeasureError, match="only 10 points"):
        fit_poles(f, chebyshev(f))


def test_garbled_fails():
    h = chebyshev(FREQUENCIES)
    h[100] = complex(math.nan, 0)
    with pytest.raises(MeasureError, match="NaN"):
        high_pair(FREQUENCIES, h)
    with pytest.raises(MeasureError, match="complex"):
        high_pair(FREQUENCIES, np.abs(chebyshev(FREQUENCIES)))
    with pytest.raises(MeasureError, match="points"):
        high_pair(FREQUENCIES[:-1], chebyshev(FREQUENCIES))


def test_noise_is_not_a_filter():
    rng = np.random.default_rng(7)
    h = rng.normal(size=FREQUENCIES.size) + 1j * rng.normal(size=FREQUENCIES.size)
    with pytest.raises(MeasureError):
        high_pair(FREQUENCIES, h)
