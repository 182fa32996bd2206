#!/usr/bin/env python3
# ==============================================================================
# plots.py             Datasheet curves from the typical-corner runs
# ==============================================================================
"""python3 doc/plots.py, after make characterise.

Reads the raw files that signoff sim left under build/signoff and writes
doc/response_tt.png and doc/wakeup_tt.png. The PNG files are generated and
committed with this script.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import response  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

TRIM = ROOT / "build/signoff/dhoflf.sim.trim/spec/trim/tt"
WAKEUP = ROOT / "build/signoff/dhoflf.sim.wakeup/spec/wakeup/tt/wakeup.raw"


def differential(path, extra=()):
    plot = read_raw(path, names=["v(outp)", "v(outn)", *extra])
    return plot, np.real(plot.axis), plot["v(outp)"] - plot["v(outn)"]


def response_plot():
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2))
    for path in sorted(TRIM.glob("trim_*_*.raw")):
        code = int(path.stem.rsplit("_", 1)[1])
        _, f, h = differential(path)
        gain = response.to_db(h)
        whole.semilogx(f / 1e3, gain, label="code %d" % code)
        band.plot(f / 1e3, gain, label="code %d" % code)
    whole.set_ylim(-100, 5)
    whole.set_xlabel("frequency (kHz)")
    whole.set_ylabel("gain (dB)")
    band.set_xlim(0, 300)
    band.set_ylim(-3, 1)
    band.set_xlabel("frequency (kHz)")
    band.axhline(-1, color="gray", linewidth=0.5)
    band.legend(fontsize=7)
    for axis in (whole, band):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("dhoflf response, schematic, tt 1.8 V 27 C (trim bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response_tt.png", dpi=80)


def wakeup_plot():
    plot, t, v = differential(WAKEUP, ["v(xdut.rdy)"])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(t * 1e6, v * 1e3, label="OUTP - OUTN (mV)")
    axis.plot(t * 1e6, np.real(plot["v(xdut.rdy)"]) * 50, label="rdy (50 mV/V)")
    axis.set_xlabel("time (us), EN rises at 10 us")
    axis.set_ylabel("mV")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Wake-up with 100 mV in, schematic, tt (wakeup bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/wakeup_tt.png", dpi=80)


def main():
    response_plot()
    wakeup_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
