# ==============================================================================
# test_spectrum.py     THD and tone gain on uneven time steps
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasureError, thd_dbc, tone_amplitudes, tone_gain_db

F0 = 50e3
PERIOD = 1 / F0
AMPLITUDE = 0.5


def uneven_time(periods=20, points_per_period=1000, seed=3):
    """Jittered steps, as a simulator with a step limit writes them."""
    rng = np.random.default_rng(seed)
    nominal = PERIOD / points_per_period
    steps = rng.uniform(0.2, 1.8, 2 * periods * points_per_period) * nominal
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < periods * PERIOD], periods * PERIOD)


def tones(time, levels_dbc):
    """A 0.9 V offset tone of AMPLITUDE with harmonics at the given dBc levels."""
    wave = 0.9 + AMPLITUDE * np.sin(2 * math.pi * F0 * time + 0.3)
    for order, level in levels_dbc.items():
        wave += AMPLITUDE * 10 ** (level / 20) * np.sin(2 * math.pi * order * F0 * time + order)
    return wave


def test_known_harmonics():
    time = uneven_time()
    wave = tones(time, {2: -70.0, 3: -65.0})
    expected = 10 * math.log10(10 ** -7.0 + 10 ** -6.5)
    assert thd_dbc(time, wave, F0, 10 * PERIOD, 10) == pytest.approx(expected, abs=0.5)


def test_single_harmonic_order():
    time = uneven_time()
    amplitudes = tone_amplitudes(time, tones(time, {3: -40.0}), F0, 5 * PERIOD, 10, harmonics=4)
    assert amplitudes[0] == pytest.approx(AMPLITUDE, rel=1e-4)
    assert amplitudes[2] == pytest.approx(AMPLITUDE * 0.01, rel=1e-3)
    assert amplitudes[1] < 1e-6 and amplitudes[3] < 1e-6


def test_pure_tone():
    time = uneven_time()
    assert thd_dbc(time, tones(time, {}), F0, 10 * PERIOD, 10) < -100


def test_tone_gain():
    time = uneven_time()
    wave = tones(time, {})
    assert tone_gain_db(time, wave, F0, 2 * PERIOD, 20 * PERIOD) == pytest.approx(
        20 * math.log10(AMPLITUDE), abs=0.01)
    assert tone_gain_db(time, wave, F0, 2 * PERIOD, 20 * PERIOD,
                        reference=AMPLITUDE) == pytest.approx(0.0, abs=0.01)


def test_second_tone_rejected():
    time = uneven_time()
    wave = tones(time, {}) + 0.3 * np.sin(2 * math.pi * 7 * F0 * time)
    assert tone_gain_db(time, wave, F0, 0.0, 20 * PERIOD,
                        reference=AMPLITUDE) == pytest.approx(0.0, abs=0.01)
    assert tone_gain_db(time, wave, 7 * F0, 0.0, 20 * PERIOD,
                        reference=0.3) == pytest.approx(0.0, abs=0.01)


def test_window_checks():
    time = uneven_time(periods=5)
    wave = tones(time, {})
    with pytest.raises(MeasureError, match="outside"):
        thd_dbc(time, wave, F0, 2 * PERIOD, 10)
    with pytest.raises(MeasureError):
        thd_dbc(time, wave, F0, 0.0, 2.5)
    with pytest.raises(MeasureError, match="no whole period"):
        tone_gain_db(time, wave, F0, 0.0, 0.5 * PERIOD)
    with pytest.raises(MeasureError, match="no tone"):
        thd_dbc(time, np.zeros_like(time), F0, 0.0, 4)
    wave[100] = math.nan
    with pytest.raises(MeasureError):
        thd_dbc(time, wave, F0, 0.0, 4)
