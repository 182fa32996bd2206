#!/usr/bin/env python3
# ==============================================================================
# compression.py       Full-scale tone where the inner states peak
# ==============================================================================
"""Gain compression of a 1 Vpp differential tone against a small one.

The tone sits at the frequency where the largest inner state (x1 to x4)
peaks at the corner's best code, taken from an AC run of that code. Both
tones start with the filter enabled from rest and are read over whole
periods after the filter has settled.
"""

import sys

import numpy as np

from spice import (MeasureError, code_search, deck_head, levels_text, read_raw, report, run,
                   settled_deck, settled_run, trim)
from measure import spectrum

FULL_SCALE_V = 1.0          # differential, peak to peak
SMALL_V = 0.1
SETTLE_S = 100e-6
PERIODS = 10
STATES = ["x1", "x2", "x3", "x4"]


def state_vectors():
    return ["v(xdut.%s%s)" % (state, side) for state in STATES for side in "pn"]


def peak_frequency(code):
    """Frequency (Hz) where the largest inner state peaks at CODE."""
    saved = " ".join(state_vectors())
    text = settled_deck("compression: inner states at code %d" % code, code,
                        "ac lin 401 150k 350k\nwrite states_ac.raw %s" % saved)
    folder = settled_run("states_ac", text, code)
    plot = read_raw(folder / "states_ac.raw", names=state_vectors())
    largest = np.max([np.abs(plot["v(xdut.%sp)" % s] - plot["v(xdut.%sn)" % s]) for s in STATES],
                     axis=0)
    return float(np.real(plot.axis[int(np.argmax(largest))]))


def tone_run(name, code, frequency, amplitude):
    """Transient of the enabled filter with a differential tone.

    Returns time, the differential output and the largest excursion of an
    inner state from VCM on either side after the filter has settled.
    """
    stop = SETTLE_S + PERIODS / frequency
    saved = "v(outp) v(outn) v(vcm) " + " ".join(state_vectors())
    text = deck_head("%s: %.3g Vpp tone at %.6g Hz, code %d" % (name, amplitude, frequency, code)) + """
.param en_start=1 en_end=1 t_en=1u vdd_start={vdd} t_ramp=1n code=%d
%s
.include bench/fixture.inc
Vtone     dif  0    SIN(0 %.6g %.9g)
.options klu
.control
set num_threads=1
save %s
tran 20n %.9g 0 40n uic
write %s.raw %s
.endc
.end
""" % (code, levels_text(), amplitude / 2, frequency,
       saved, stop, name, saved)
    folder = run(name, text)
    names = ["v(outp)", "v(outn)", "v(vcm)"] + state_vectors()
    plot = read_raw(folder / ("%s.raw" % name), names=names)
    t = np.real(plot.axis)
    window = t >= SETTLE_S
    swing = max(float(np.max(np.abs(np.real(plot[vector][window] - plot["v(vcm)"][window]))))
                for vector in state_vectors())
    return t, np.real(plot["v(outp)"] - plot["v(outn)"]), swing


def gain_db(t, v, frequency, amplitude):
    tone = spectrum.tone_amplitudes(t, v, frequency, SETTLE_S, PERIODS, harmonics=3)[0]
    if tone <= 0:
        raise MeasureError("no tone at %.6g Hz in the output" % frequency)
    return 20 * np.log10(tone / (amplitude / 2))


def main():
    try:
        code = trim(code_search("compression_codes"))["code"]
        frequency = peak_frequency(code)
        t, v, swing = tone_run("tone_full", code, frequency, FULL_SCALE_V)
        full = gain_db(t, v, frequency, FULL_SCALE_V)
        t, v, _ = tone_run("tone_small", code, frequency, SMALL_V)
        small = gain_db(t, v, frequency, SMALL_V)
    except MeasureError as error:
        print("compression: %s" % error, file=sys.stderr)
        return 1
    report({"code": code, "tone_khz": frequency / 1e3, "gain_small_db": small,
            "gain_full_db": full, "gain_change_db": full - small,
            "compression_db": abs(full - small), "inner_swing_v": swing})
    return 0


if __name__ == "__main__":
    sys.exit(main())
