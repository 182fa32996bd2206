#!/usr/bin/env python3
# ==============================================================================
# post.py              Figures of the transient benches from their raw files
# ==============================================================================
"""python3 bench/post.py function|wakeup|rewake|thd, run by signoff after the deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import settle, spectrum  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

# function mask on the 0.5 Vpp tones
TONE_AMPLITUDE = 0.25
WINDOW = (60e-6, 100e-6)

# wake-up: 100 mV in, DC gain R15/(Rin + 1k) with R15 = Rin = 33.09k
STEP_V = 0.1
EXPECTED_GAIN = 33.09 / 34.09
ENABLE_S = 10e-6
REWAKE_S = 82e-6


def differential(name, extra=()):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = read_raw(folder / ("%s.raw" % name), names=["v(outp)", "v(outn)", *extra])
    return plot, plot.axis, plot["v(outp)"] - plot["v(outn)"]


def function():
    _, t, v = differential("function")
    low = spectrum.tone_gain_db(t, v, 50e3, *WINDOW, reference=TONE_AMPLITUDE)
    high = spectrum.tone_gain_db(t, v, 1e6, *WINDOW, reference=TONE_AMPLITUDE)
    return {"gain_50k_db": low, "gain_1m_db": high,
            "mask_db": min(low + 2.5, 1.0 - low, -50.0 - high)}


def settling(name, enable_s):
    _, t, v = differential(name)
    final = settle.final_value(t, v)
    expected = STEP_V * EXPECTED_GAIN
    return {"settle_us": 1e6 * settle.settle_time(t, v, enable_s, 0.01),
            "final_mv": 1e3 * final,
            "final_error_pct": 100 * abs(final / expected - 1)}


def wakeup():
    return settling("wakeup", ENABLE_S)


def rewake():
    return settling("rewake", REWAKE_S)


def thd():
    _, t, v = differential("thd")
    return {"thd_dbc": spectrum.thd_dbc(t, v, 50e3, WINDOW[0], 2)}


def main():
    benches = {"function": function, "wakeup": wakeup, "rewake": rewake, "thd": thd}
    if len(sys.argv) != 2 or sys.argv[1] not in benches:
        print("usage: post.py %s" % "|".join(benches), file=sys.stderr)
        return 2
    try:
        figures = benches[sys.argv[1]]()
    except MeasureError as error:
        print("%s: %s" % (sys.argv[1], error), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
