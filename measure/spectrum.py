# ==============================================================================
# spectrum.py          Tone amplitudes, THD and tone gain of transients
# ==============================================================================
"""Fourier figures of a transient over a whole number of periods of a tone."""

import math

import numpy as np

from .common import MeasureError, finite_number, paired_arrays

MIN_SAMPLES_PER_PERIOD = 256


def tone_amplitudes(t, v, f0, t_start, periods, harmonics=10):
    """Peak amplitudes of f0 and its harmonics 2..harmonics over the window.

    The window runs from t_start over periods whole periods of f0. The
    simulator's uneven time steps are first resampled onto a uniform grid by
    linear interpolation, at least twice as dense as the original points.
    Interpolation sets a distortion floor near -95 dBc at 100 points a period,
    so a THD bench must bound the simulator's step well below that.
    Returns an array whose element k - 1 is the amplitude of harmonic k.
    """
    t, v = paired_arrays("time", t, "waveform", v, strict=False)
    f0 = finite_number("f0", f0)
    t_start = finite_number("t_start", t_start)
    if f0 <= 0:
        raise MeasureError("the fundamental must be a positive frequency")
    if int(periods) != periods or periods < 1:
        raise MeasureError("periods must be a positive whole number, not %r" % periods)
    if int(harmonics) != harmonics or harmonics < 1:
        raise MeasureError("harmonics must be a positive whole number, not %r" % harmonics)
    periods, harmonics = int(periods), int(harmonics)

    # window
    t_stop = t_start + periods / f0
    span = t[-1] - t[0]
    if t_start < t[0] - 1e-9 * span or t_stop > t[-1] + 1e-9 * span:
        raise MeasureError("window %.6g to %.6g s lies outside the record %.6g to %.6g s"
                           % (t_start, t_stop, t[0], t[-1]))
    inside = np.count_nonzero((t >= t_start) & (t <= t_stop))

    # uniform resampling
    per_period = max(MIN_SAMPLES_PER_PERIOD, 4 * harmonics, math.ceil(2 * inside / periods))
    count = periods * per_period
    grid = t_start + (t_stop - t_start) * np.arange(count) / count
    samples = np.interp(grid, t, v)

    # one DFT bin per harmonic
    index = np.arange(count)
    bins = [np.dot(np.exp(-2j * np.pi * order * periods * index / count), samples)
            for order in range(1, harmonics + 1)]
    return 2 * np.abs(np.array(bins)) / count


def thd_dbc(t, v, f0, t_start, periods, harmonics=10):
    """Total harmonic distortion (harmonics 2..harmonics) against f0, in dBc."""
    if harmonics < 2:
        raise MeasureError("THD needs at least the second harmonic")
    amplitudes = tone_amplitudes(t, v, f0, t_start, periods, harmonics)
    fundamental = amplitudes[0]
    if fundamental <= 1e-12 * max(np.max(np.abs(v)), 1e-30):
        raise MeasureError("no tone at %.6g Hz in the window" % f0)
    power = float(np.sum(amplitudes[1:] ** 2))
    return 10 * math.log10(max(power / fundamental ** 2, 1e-30))


def tone_gain_db(t, v, f0, t_start, t_stop, reference=1.0):
    """Amplitude of the f0 component in dB against reference (a source amplitude).

    The window holds the whole periods of f0 that fit from t_start to t_stop.
    Another tone in the waveform is rejected only if the window also holds
    whole periods of it.
    """
    f0 = finite_number("f0", f0)
    t_start = finite_number("t_start", t_start)
    t_stop = finite_number("t_stop", t_stop)
    reference = finite_number("reference", reference)
    if reference <= 0 or f0 <= 0:
        raise MeasureError("f0 and the reference amplitude must be positive")
    periods = math.floor((t_stop - t_start) * f0 + 1e-6)
    if periods < 1:
        raise MeasureError("%.6g to %.6g s holds no whole period of %.6g Hz"
                           % (t_start, t_stop, f0))
    amplitude = tone_amplitudes(t, v, f0, t_start, periods, harmonics=1)[0]
    if amplitude <= 0:
        raise MeasureError("no tone at %.6g Hz in the window" % f0)
    return 20 * math.log10(amplitude / reference)
