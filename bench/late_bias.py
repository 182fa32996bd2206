#!/usr/bin/env python3
# ==============================================================================
# late_bias.py         Wake-up with the bias of OTA1 held off 5 us
# ==============================================================================
"""Recorded run outside sign-off: make late-bias.

Copies the wake-up run that signoff sim left at tt, opens the bias line of
OTA1 with a switch that closes 5 us after EN, and prints the same figures
as the wake-up bench. The switch and its gate source exist in this copy only.
"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import settle  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.rawfile import read_raw  # noqa: E402

SOURCE = ROOT / "build/signoff/dhoflf.sim.wakeup/spec/wakeup/tt"
FOLDER = ROOT / "build/late_bias"
ENABLE_S = 10e-6
DELAY_S = 5e-6
EXPECTED_MV = 100 * 35.58 / 36.58

SWITCH = """XMlate    ib1 late ib1x vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
Vlate     late vss  PWL(0 0 {t1} 0 {t2} {{vdd}})
""".format(t1=ENABLE_S + DELAY_S, t2=ENABLE_S + DELAY_S + 1e-9)


def main():
    if not (SOURCE / "run.sp").exists():
        print("late_bias: no wake-up run at tt in %s; run signoff sim first" % SOURCE,
              file=sys.stderr)
        return 1
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    shutil.copytree(SOURCE, FOLDER)
    shutil.copy(SOURCE.parents[2] / "spice/.spiceinit", FOLDER / ".spiceinit")

    deck = (FOLDER / "run.sp").read_text()
    pattern = re.compile(r"^(Xint1\s.*\n(?:\+.*\n)*)", re.MULTILINE)
    match = pattern.search(deck)
    if not match or " ib1 " not in match.group(1):
        print("late_bias: integrator 1 and its bias pin not found in run.sp", file=sys.stderr)
        return 1
    instance = match.group(1).replace(" ib1 ", " ib1x ", 1)
    deck = deck[:match.start()] + instance + SWITCH + deck[match.end():]
    (FOLDER / "run.sp").write_text(deck)

    with open(FOLDER / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=FOLDER, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        print("late_bias: ngspice failed, see %s" % (FOLDER / "run.log"), file=sys.stderr)
        return 1
    try:
        plot = read_raw(FOLDER / "wakeup.raw", names=["v(outp)", "v(outn)"])
        t, v = plot.axis, plot["v(outp)"] - plot["v(outn)"]
        final = settle.final_value(t, v)
        settle_us = 1e6 * settle.settle_time(t, v, ENABLE_S, 0.01)
    except MeasureError as error:
        print("late_bias: %s" % error, file=sys.stderr)
        return 1
    print("settle_us = %.4g" % settle_us)
    print("final_mv = %.4g" % (1e3 * final))
    print("final_error_pct = %.4g" % (100 * abs(1e3 * final / EXPECTED_MV - 1)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
