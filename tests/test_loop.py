# ==============================================================================
# test_loop.py         Phase margin of a loop gain
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCIES = np.logspace(3, 9.3, 2000)


def two_pole(f, gain=1e4, pole1=1e3, pole2=60e6):
    s = 1j * f
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def crossing(f, h):
    """Unity crossing of |h| by bisection on the analytic two-pole loop."""
    low, high = math.log(f[0]), math.log(f[-1])
    for _ in range(200):
        middle = (low + high) / 2
        if abs(h(np.array([math.exp(middle)]))[0]) > 1:
            low = middle
        else:
            high = middle
    return math.exp(low)


# ------------------------------------------------------------------------------
# Known margins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole2", [20e6, 60e6, 200e6])
def test_two_pole_margin(pole2):
    response = lambda f: two_pole(f, pole2=pole2)  # noqa: E731
    unity = crossing(FREQUENCIES, response)
    expected = 180 - math.degrees(math.atan(unity / 1e3) + math.atan(unity / pole2))
    assert loop.phase_margin(FREQUENCIES, response(FREQUENCIES)) == pytest.approx(expected, abs=0.3)


def test_margin_on_another_phase_branch():
    # an all-pass pair turns the phase a whole turn below the crossing
    zero = 10e3
    allpass = ((zero - 1j * FREQUENCIES) / (zero + 1j * FREQUENCIES)) ** 2
    plain = loop.phase_margin(FREQUENCIES, two_pole(FREQUENCIES))
    turned = loop.phase_margin(FREQUENCIES, two_pole(FREQUENCIES) * allpass)
    unity = crossing(FREQUENCIES, two_pole)
    extra = -4 * math.degrees(math.atan(unity / zero))
    assert turned == pytest.approx((plain + extra + 720 + 180) % 360 - 180, abs=0.3)
    assert -180 <= turned < 180


def test_unstable_loop_is_negative():
    response = two_pole(FREQUENCIES, gain=1e6, pole2=2e6) / (1 + 1j * FREQUENCIES / 3e6)
    assert loop.phase_margin(FREQUENCIES, response) < 0


def test_loop_below_unity_fails():
    with pytest.raises(MeasureError):
        loop.phase_margin(FREQUENCIES, 0.5 * np.ones_like(FREQUENCIES, dtype=complex))
