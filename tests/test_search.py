# ==============================================================================
# test_search.py       Tuning-code prediction and search
# ==============================================================================
"""The search runs on analytic Chebyshev responses in place of ngspice."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import spice  # noqa: E402
from test_response import FREQUENCIES, chebyshev  # noqa: E402


def capacitance(code):
    return spice.FIXED_PF + spice.STEP_PF * code


def fake_sweep(edge_at_zero_hz, calls):
    """code_sweep stand-in: the edge scales as 1/C, as in the filter."""
    def sweep(name, codes, extra=""):
        calls.append(list(codes))
        return {code: (FREQUENCIES, chebyshev(FREQUENCIES, edge_at_zero_hz * capacitance(0)
                                              / capacitance(code)))
                for code in codes}
    return sweep


def exhaustive_best(edge_at_zero_hz):
    edges = [edge_at_zero_hz * capacitance(0) / capacitance(k) for k in spice.CODES]
    return min(spice.CODES, key=lambda k: (abs(edges[k] - 250e3), k))


# ------------------------------------------------------------------------------
# Prediction
# ------------------------------------------------------------------------------

def test_prediction_both_ways():
    # 3 dB edge 200 kHz at code 3: less capacitance, code 1 (241.8 kHz)
    assert spice.predicted_code(200e3, 3) == 1
    # 300 kHz at code 3: more capacitance, code 5 (255.8 kHz against 238.2 at 6)
    assert spice.predicted_code(300e3, 3) == 5
    assert spice.predicted_code(250e3, 3) == 3


def test_prediction_clips_to_the_range():
    assert spice.predicted_code(100e3, 3) == 0
    assert spice.predicted_code(500e3, 3) == 7


# ------------------------------------------------------------------------------
# Search against the exhaustive choice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edge_at_zero_hz", np.linspace(230e3, 380e3, 16))
def test_search_matches_exhaustive(monkeypatch, edge_at_zero_hz):
    calls = []
    monkeypatch.setattr(spice, "code_sweep", fake_sweep(edge_at_zero_hz, calls))
    responses = spice.code_search("trim")
    figures = spice.trim(responses)
    assert figures["code"] == exhaustive_best(edge_at_zero_hz)
    assert 3 in responses
    assert calls[0] == [3]
    assert sum(len(codes) for codes in calls) <= 5


# ------------------------------------------------------------------------------
# A code that does not reach the circuit
# ------------------------------------------------------------------------------

def test_equal_responses_fail():
    f = FREQUENCIES
    same = {5: (f, chebyshev(f, 237e3)), 6: (f, chebyshev(f, 237e3))}
    with pytest.raises(spice.MeasureError):
        spice.check_codes_differ(same)


def test_distinct_responses_pass():
    f = FREQUENCIES
    spice.check_codes_differ({6: (f, chebyshev(f, 237e3)), 5: (f, chebyshev(f, 254e3))})
