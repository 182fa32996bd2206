#!/usr/bin/env python3
# ==============================================================================
# plots.py             Datasheet curves from a whole sign-off run
# ==============================================================================
"""python3 doc/plots.py [--root CHECKOUT] [--run NAME], after signoff run signoff/dhoflf.toml.

Reads the run folders that signoff run left under build/signoff/dhoflf/spec
and writes doc/response_corners.png, doc/wakeup_tt.png and doc/noise_tt.png.
The noise deck of the run at tt is run once more in its folder to write the
spectrum, which the noise bench integrates but does not keep. Each title
names what was simulated and the run (by default the commit of the checkout).
The PNG files are generated and committed with this script.
"""

import argparse
import re
import subprocess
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

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SOURCE = "integrator 1 extracted, the rest schematic"
RUN = {"name": ""}


def differential(path, extra=()):
    plot = read_raw(path, names=["v(outp)", "v(outn)", *extra])
    return plot, np.real(plot.axis), plot["v(outp)"] - plot["v(outn)"]


def best_response(folder):
    """(code, f, gain in dB) at the best code of the trim runs in FOLDER."""
    runs = {}
    for path in sorted(folder.glob("trim_*_*.raw")):
        if path.stem.endswith("_op"):
            continue
        code = int(path.stem.rsplit("_", 1)[1])
        _, f, h = differential(path)
        runs[code] = (f, response.to_db(h))
    if not runs:
        raise SystemExit("plots: no trim runs in %s" % folder)
    codes = sorted(runs)
    code = response.trim_figures(codes, [runs[c] for c in codes])["code"]
    return (code, *runs[code])


def response_plot(spec):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner in CORNERS:
        code, f, gain = best_response(spec / "trim" / corner)
        label = "%s, code %d" % (corner, code)
        whole.semilogx(f / 1e3, gain, label=label)
        band.plot(f / 1e3, gain, label=label)
    whole.set_ylim(-100, 5)
    whole.set_xlabel("frequency (kHz)")
    whole.set_ylabel("gain (dB)")
    band.set_xlim(0, 300)
    band.set_ylim(-3, 1)
    band.set_xlabel("frequency (kHz)")
    band.axhline(-1, color="gray", linewidth=0.5)
    band.legend(fontsize=6)
    for axis in (whole, band):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("dhoflf response at each corner's best code, %s\n(trim bench, %s)" % (SOURCE, RUN["name"]),
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/response_corners.png", dpi=80)


def wakeup_plot(spec):
    plot, t, v = differential(spec / "wakeup" / "tt" / "wakeup.raw", ["v(xdut.rdy)"])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(t * 1e6, v * 1e3, label="OUTP - OUTN (mV)")
    axis.plot(t * 1e6, np.real(plot["v(xdut.rdy)"]) * 50, label="rdy (50 mV/V)")
    axis.set_xlabel("time (us), EN rises at 10 us")
    axis.set_ylabel("mV")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title("Wake-up with 100 mV in, tt, %s\n(wakeup bench, %s)" % (SOURCE, RUN["name"]), fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/wakeup_tt.png", dpi=80)


def noise_plot(spec):
    folder = spec / "noise" / "tt"
    deck = (folder / "noise.sp").read_text()
    found = re.search(r"^noise .*$", deck, re.MULTILINE)
    if not found:
        raise SystemExit("plots: no noise analysis in %s" % (folder / "noise.sp"))
    deck = deck.replace(found.group(0), found.group(0) + "\nsetplot noise1\n"
                        "write noise_spectrum.raw onoise_spectrum\nsetplot noise2", 1)
    (folder / "noise_spectrum.sp").write_text(deck)
    with open(folder / "noise_spectrum.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "noise_spectrum.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, timeout=1200)
    if result.returncode != 0:
        raise SystemExit("plots: the noise rerun failed, see %s" % (folder / "noise_spectrum.log"))
    plot = read_raw(folder / "noise_spectrum.raw", names=["onoise_spectrum"])
    f = np.real(plot.axis)
    density = np.abs(plot["onoise_spectrum"])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.loglog(f, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title("Differential output noise, tt, %s\n(noise bench, %s)" % (SOURCE, RUN["name"]), fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/noise_tt.png", dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="checkout that ran signoff")
    parser.add_argument("--run", help="name of the run for the titles (default: its commit)")
    args = parser.parse_args()
    if args.run:
        RUN["name"] = args.run
    else:
        commit = subprocess.run(["git", "-C", str(args.root), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        RUN["name"] = "signoff run of %s" % commit
    spec = args.root / "build" / "signoff" / "dhoflf" / "spec"
    response_plot(spec)
    wakeup_plot(spec)
    noise_plot(spec)
    return 0


if __name__ == "__main__":
    sys.exit(main())
