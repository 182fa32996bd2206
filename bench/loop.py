#!/usr/bin/env python3
# ==============================================================================
# loop.py              Loop gain of every integrator in place
# ==============================================================================
"""Tian's double injection at each OTA output of the whole filter.

A probe (series voltage injection and shunt current source) is put between
every OTA's outputs and the rest of its integrator in a copy of the integrator
cells in the run folder. Differential loops are driven in antiphase, common-mode
loops in phase, at the lowest and highest tuning codes.
"""

import math
import re
import sys

import numpy as np

from spice import ROOT, MeasureError, deck_head, read_raw, report, run, settled_nodeset

INTEGRATORS = range(1, 6)
CODES = (0, 7)
MODES = ("dm", "cm")
PROBE_OHMS = 0.1
OUTPUTS = {1: ("xdut.x1p", "xdut.x1n"), 2: ("xdut.x2p", "xdut.x2n"), 3: ("xdut.x3p", "xdut.x3n"),
           4: ("xdut.x4p", "xdut.x4n"), 5: ("outp", "outn")}


def probed_cell(index):
    """Integrator cell text with a probe between the OTA and its outputs.

    The voltage injection is a Norton source across 0.1 Ohm, because the
    operating point fails with a zero-volt source between an OTA and its load.
    """
    text = (ROOT / "netlist" / ("integ%d.sp" % index)).read_text()
    pattern = re.compile(r"^(Xota\s+\S+\s+\S+\s+)outp(\s+)outn", re.MULTILINE)
    text, count = pattern.subn(r"\1oxp\2oxn", text)
    if count != 1:
        raise MeasureError("integ%d.sp: no single OTA instance driving outp and outn" % index)
    probe = ("Rprobep  oxp  outp %(r)g\n"
             "Rproben  oxn  outn %(r)g\n"
             "Ivprobep outp oxp  DC 0 AC {v%(k)d * %(g)g}\n"
             "Ivproben outn oxn  DC 0 AC {v%(k)d * %(g)g} {phase}\n"
             "Iprobep  0    oxp  DC 0 AC {i%(k)d}\n"
             "Iproben  0    oxn  DC 0 AC {i%(k)d} {phase}\n"
             ".ends integ%(k)d") % {"k": index, "r": PROBE_OHMS, "g": 1 / PROBE_OHMS}
    return text.replace(".ends integ%d" % index, probe)


def phase_margin(f, loop):
    """Phase margin at the last unity crossing of the loop gain, in degrees."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * round(phase[0] / 360)
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or magnitude[0] < 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    index = above[-1]
    if index + 1 >= len(f):
        raise MeasureError("the loop gain has not fallen to 1 by %.3g Hz" % f[-1])
    span = math.log(magnitude[index]) - math.log(magnitude[index + 1])
    share = math.log(magnitude[index]) / span
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    # in situ the loop may start from another branch of the phase
    return (360 + crossing) % 360 - 180


def main():
    folder = None
    try:
        levels = "\n".join([".include netlist/wire_loads.sp",
                            "\n".join(probed_cell(k) for k in INTEGRATORS),
                            ".include netlist/dhoflf.sp"])
        zero = " ".join("v%d=0 i%d=0" % (k, k) for k in INTEGRATORS)
        deck = deck_head("loop: in-place loop gain of the five integrators") + """
.param en_start=1 en_end=1 t_en=1u vdd_start={vdd} t_ramp=1n code=%d phase=0 %s
%s
.include bench/fixture.inc
Vac       dif  0    DC 0
%s
.control
set num_threads=1
%s
.endc
.end
"""
        for code in CODES:
            # the state a wake-up of the probed filter settles to, for the 20 runs
            nodeset = settled_nodeset(code, ".param phase=0 %s" % zero, levels)

            control = []
            for mode in MODES:
                for k in INTEGRATORS:
                    for injection in ("v", "i"):
                        name = "loop_%s_%d_c%d_%s" % (mode, k, code, injection)
                        control.append("alterparam phase=%d" % (180 if mode == "dm" else 0))
                        for j in INTEGRATORS:
                            control.append("alterparam v%d=%d"
                                           % (j, 1 if (j == k and injection == "v") else 0))
                            control.append("alterparam i%d=%d"
                                           % (j, 1 if (j == k and injection == "i") else 0))
                        control.append("reset")
                        control.append("ac dec 20 1k 2g")
                        control.append("write %s.raw v(xdut.xint%d.oxp) v(xdut.xint%d.oxn) "
                                       "v(%s) v(%s)" % (name, k, k, *OUTPUTS[k]))
            folder = run("loop_c%d" % code,
                         deck % (code, zero, levels, ".include %s" % nodeset,
                                 "\n".join(control)), minutes=30)

        # Tian: T = -1 / (1 - 1 / (2 (iv1 vx2 - vx1 iv2) + vx1 + iv2))
        margins = {}
        for code in CODES:
            for mode in MODES:
                for k in INTEGRATORS:
                    sign = -1 if mode == "dm" else 1
                    quantities = []
                    for injection in ("v", "i"):
                        name = "loop_%s_%d_c%d_%s" % (mode, k, code, injection)
                        names = ["v(xdut.xint%d.oxp)" % k, "v(xdut.xint%d.oxn)" % k,
                                 "v(%s)" % OUTPUTS[k][0], "v(%s)" % OUTPUTS[k][1]]
                        plot = read_raw(folder / (name + ".raw"), names=names)
                        voltage = (plot[names[0]] + sign * plot[names[1]]) / 2
                        # probe current from OTA to load, the injected share taken out
                        injected = 1.0 if injection == "v" else 0.0
                        drop = ((plot[names[0]] - plot[names[2]])
                                + sign * (plot[names[1]] - plot[names[3]])) / 2
                        current = (drop - injected) / PROBE_OHMS
                        quantities.append((plot.axis, voltage, current))
                    (f, vx1, iv1), (_, vx2, iv2) = quantities
                    loop = -1 / (1 - 1 / (2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2))
                    margins[(mode, k, code)] = phase_margin(f, loop)
    except MeasureError as error:
        print("loop: %s" % error, file=sys.stderr)
        return 1

    figures = {}
    for (mode, k, code), margin in sorted(margins.items()):
        figures["pm_%s_int%d_code%d_deg" % (mode, k, code)] = margin
    figures["pm_dm_deg"] = min(v for (mode, _, _), v in margins.items() if mode == "dm")
    figures["pm_cm_deg"] = min(v for (mode, _, _), v in margins.items() if mode == "cm")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
