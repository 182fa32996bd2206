# ==============================================================================
# test_settle.py       Settling time and final value
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasureError, expect_final, final_value, settle_time

TAU = 2e-6
EVENT = 5e-6
LEVEL = 0.097


def step(duration, level=LEVEL, seed=5):
    """First-order step at EVENT on uneven time steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, 200000) * TAU / 200
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = np.append(time[time < duration], duration)
    wave = np.where(time > EVENT, level * (1 - np.exp(-(time - EVENT) / TAU)), 0.0)
    return time, wave


def test_exponential():
    time, wave = step(EVENT + 20 * TAU)
    assert final_value(time, wave) == pytest.approx(LEVEL, rel=1e-6)
    assert settle_time(time, wave, EVENT) == pytest.approx(TAU * math.log(100), rel=0.01)
    assert settle_time(time, wave, EVENT, tolerance=0.001) == pytest.approx(
        TAU * math.log(1000), rel=0.01)


def test_falling_step():
    time, wave = step(EVENT + 20 * TAU, level=-LEVEL)
    assert settle_time(time, wave, EVENT) == pytest.approx(TAU * math.log(100), rel=0.01)


def test_given_final():
    time, wave = step(EVENT + 20 * TAU)
    measured = settle_time(time, wave, EVENT, final=LEVEL)
    assert measured == pytest.approx(TAU * math.log(100), rel=0.01)


def test_not_settled():
    time, wave = step(EVENT + 2 * TAU)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, wave, EVENT)
    time, wave = step(EVENT + 20 * TAU)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(time, wave, EVENT, final=2 * LEVEL)


def test_never_wakes():
    time, wave = step(EVENT + 20 * TAU, level=0.0)
    with pytest.raises(MeasureError, match="zero"):
        settle_time(time, wave, EVENT)


def test_expect_final():
    assert expect_final(0.0965, LEVEL, 0.02)
    assert not expect_final(-0.0965, LEVEL, 0.02)
    assert not expect_final(2 * LEVEL, LEVEL, 0.02)
    assert not expect_final(0.0, LEVEL, 0.02)
    with pytest.raises(MeasureError):
        expect_final(math.nan, LEVEL, 0.02)
