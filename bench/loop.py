#!/usr/bin/env python3
# ==============================================================================
# loop.py              Loop gain of every integrator in place
# ==============================================================================
"""Tian's double injection at each OTA output of the whole filter.

Every integrator brings its OTA outputs out on ports of their own (oxp, oxn),
which the top cell joins to the integrator outputs. In a copy of the top cell
in the run folder a probe (series voltage injection and shunt current source)
is put into each of these joins. The integrator cells themselves are never
copied, so an extracted integrator supplied by signoff is probed the same way.
Differential loops are driven in antiphase, common-mode loops in phase, at the
lowest and highest tuning codes.

python3 bench/loop.py [--core]: --core measures the differential loop of
integrator 1 alone and reports it as the core's figure.
"""

import argparse
import math
import re
import sys

import numpy as np

import spice
from spice import (ROOT, MeasureError, check_state, deck_head, levels_text, read_raw, report,
                   run, servo_top, settled_nodeset, subckt_ports)

INTEGRATORS = range(1, 6)
CODES = (0, 7)
MODES = ("dm", "cm")
PROBE_OHMS = 0.1
LEVELS = spice.BELOW_TOP


def probed_top(indices):
    """Top-cell text with a probe in the OTA output join of each integrator in INDICES.

    Returns the text and, per integrator, the probe's OTA-side and load-side
    nets as seen from the testbench. The voltage injection is a Norton source
    across 0.1 Ohm, because the operating point fails with a zero-volt source
    between an OTA and its load.
    """
    text = (ROOT / "netlist" / "dhoflf.sp").read_text()
    pins = subckt_ports(text, "dhoflf")
    lines = re.sub(r"\n\+", " ", text).splitlines()
    nets = {}
    probes = []
    for k in indices:
        ports = subckt_ports((ROOT / "netlist" / ("integ%d.sp" % k)).read_text(), "integ%d" % k)
        found = [n for n, line in enumerate(lines) if re.match(r"Xint%d\s" % k, line)]
        if len(found) != 1:
            raise MeasureError("dhoflf.sp: no single instance Xint%d" % k)
        tokens = lines[found[0]].split()
        connections = tokens[1:1 + len(ports)]
        sides = []
        for side, (ota_port, load_port) in enumerate((("oxp", "outp"), ("oxn", "outn"))):
            load = connections[ports.index(load_port)]
            if connections[ports.index(ota_port)] != load:
                raise MeasureError("Xint%d: %s is not joined to %s" % (k, ota_port, load_port))
            ota = "o%d%s" % (k, "pn"[side])
            connections[ports.index(ota_port)] = ota
            sides.append((ota, load))
        lines[found[0]] = " ".join([tokens[0]] + connections + tokens[1 + len(ports):])
        for side, (ota, load) in enumerate(sides):
            phase = " {phase}" if side else ""
            probes += ["Rprobe%d%d  %s  %s  %g" % (k, side, ota, load, PROBE_OHMS),
                       "Ivprobe%d%d %s  %s  DC 0 AC {v%d * %g}%s"
                       % (k, side, load, ota, k, 1 / PROBE_OHMS, phase),
                       "Iprobe%d%d  0  %s  DC 0 AC {i%d}%s" % (k, side, ota, k, phase)]
        nets[k] = [("xdut.%s" % net) if net not in pins else net
                   for pair in sides for net in pair]
    end = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    lines[end[0]:end[0]] = probes
    return "\n".join(lines) + "\n", nets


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", action="store_true",
                        help="differential loop of integrator 1 alone")
    args = parser.parse_args()
    integrators = (1,) if args.core else INTEGRATORS
    modes = ("dm",) if args.core else MODES

    try:
        # every join carries its probe, injecting or not, so that the circuit
        # is the same whichever loop is measured
        top, nets = probed_top(INTEGRATORS)
        folder = None
        below = levels_text(LEVELS)
        levels = "\n".join([below, top])
        zero = " ".join("v%d=0 i%d=0" % (k, k) for k in INTEGRATORS)
        deck = deck_head("loop: in-place loop gain of the integrators") + """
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
            # the state a wake-up of the probed filter settles to, for the AC runs
            nodeset = settled_nodeset(code, ".param phase=0 %s" % zero, levels)

            control = ["op", "write loop_c%d_op.raw" % code]
            for mode in modes:
                for k in integrators:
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
                        control.append("write %s.raw %s" % (
                            name, " ".join("v(%s)" % net for net in nets[k])))
            # the AC deck's top cell carries the DC servo, anchored on that state
            served = "\n".join([below, servo_top(nodeset, top)])
            folder = run("loop_c%d" % code,
                         deck % (code, zero, served, ".include %s" % nodeset,
                                 "\n".join(control)), minutes=30)
            check_state(folder, "loop_c%d_op" % code, nodeset)

        # Tian: T = -1 / (1 - 1 / (2 (iv1 vx2 - vx1 iv2) + vx1 + iv2))
        margins = {}
        for code in CODES:
            for mode in modes:
                for k in integrators:
                    sign = -1 if mode == "dm" else 1
                    quantities = []
                    for injection in ("v", "i"):
                        name = "loop_%s_%d_c%d_%s" % (mode, k, code, injection)
                        ota_p, load_p, ota_n, load_n = ["v(%s)" % net for net in nets[k]]
                        plot = read_raw(folder / (name + ".raw"),
                                        names=[ota_p, load_p, ota_n, load_n])
                        voltage = (plot[ota_p] + sign * plot[ota_n]) / 2
                        # probe current from OTA to load, the injected share taken out
                        injected = 1.0 if injection == "v" else 0.0
                        drop = ((plot[ota_p] - plot[load_p])
                                + sign * (plot[ota_n] - plot[load_n])) / 2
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
    if not args.core:
        figures["pm_cm_deg"] = min(v for (mode, _, _), v in margins.items() if mode == "cm")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
