#!/usr/bin/env python3
# ==============================================================================
# inplace.py           OTA figures in place, five integrators
# ==============================================================================
"""Open-loop transfer of every OTA, loaded exactly as in the filter.

Each integrator cell is placed with the bias block, the wire loads and copies of
the resistors that the top cell and integrator 1 hang on its summing node and
its output. Where such a resistor ends on another state or summing node in the
filter, it ends on a quiet node at VCM here, because those nodes are driven by
low-impedance OTAs. Every integrator is driven through its own input resistor
and A = v(out) / v(sum) is measured and fitted with two poles.

python3 bench/inplace.py [--code N] [--fit-stop HZ]
"""

import argparse
import math
import re
import sys

import spice
from spice import (ROOT, MeasureError, check_state, deck_head, levels_text, report, run,
                   subckt_ports)

sys.path.insert(0, str(ROOT))

from measure import inplace  # noqa: E402

INTEGRATORS = range(1, 6)
CODE = 3
A0_ROWS = (1, 2)
LEVELS = tuple(path for path in spice.LEVELS if not path.endswith("dhoflf.sp"))

# Integrators 2 to 5 hold no resistor across the capacitor, so 1 MOhm from each
# output to the crossed summing node closes their DC loop. The OTA's transfer is
# read as the ratio of its own output and input nodes, which the servo changes
# only by its load, 1 MOhm beside tens of kOhm. With the same servo in the wake-up
# and in the AC deck, the operating point can be checked against the settled state.
SERVO_OHMS = 1e6


# ------------------------------------------------------------------------------
# Netlist text
# ------------------------------------------------------------------------------

def joined_lines(path):
    return re.sub(r"\n\+", " ", (ROOT / path).read_text()).splitlines()


def resistor_lines(path, pattern):
    """{instance: (first net, second net, rest)} of the lines matching PATTERN."""
    found = {}
    for line in joined_lines(path):
        match = re.match(r"(%s)\s+(\S+)\s+(\S+)\s+(.*)$" % pattern, line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3), match.group(4))
    return found


def instance(name, cell, connections):
    ports = subckt_ports((ROOT / ("netlist/%s.sp" % cell)).read_text(), cell)
    missing = [port for port in ports if port not in connections]
    if missing:
        raise MeasureError("%s: no net for the ports %s" % (cell, ", ".join(missing)))
    return "%-9s %s %s" % (name, " ".join(connections[port] for port in ports), cell)


def copy_resistor(name, nets, rest):
    body, remainder = rest.split(None, 1)
    return "%-9s %s %s 0 %s" % (name, nets[0], nets[1], remainder)


def fixture(servo):
    """Netlist of the five loaded integrators, the bias block and the wire loads."""
    chain = resistor_lines("netlist/dhoflf.sp", r"XR[2-5][PN]")
    feedback = resistor_lines("netlist/integ1.sp", r"XR1[2-5][PN]\d*")
    if len(chain) != 8:
        raise MeasureError("dhoflf.sp: %d chain resistors, 8 expected" % len(chain))
    if not all(any(name.startswith("XR1%d" % k) for name in feedback) for k in range(2, 6)):
        raise MeasureError("integ1.sp: a feedback resistor of x2 to x5 is missing")

    common = {"vcm": "vcm", "en": "en", "enb": "enb", "rst": "rst", "cmok": "0", "t2": "t2", "t1": "t1",
              "t0": "t0", "vdd": "vdd", "vss": "0"}
    lines = ["* bias block as in the top cell",
             "Xbias     iref en enb rdy rstout ib1 ib2 ib3 ib4 ib5 ic1 ic2 ic3 ic4 ic5 vdd 0 bias"]
    for k in INTEGRATORS:
        nets = dict(common, outp="o%dp" % k, outn="o%dn" % k, oxp="o%dp" % k, oxn="o%dn" % k,
                    sump="s%dp" % k, sumn="s%dn" % k, bias_ota="ib%d" % k, bias_cm="ic%d" % k)
        lines.append("")
        lines.append("* integrator %d" % k)
        if k == 1:
            nets.update(inp="i1p", inn="i1n")
            for j in range(2, 6):
                nets.update({"x%dp" % j: "quiet", "x%dn" % j: "quiet"})
            lines += ["Rsrc1p    d1p  i1p  1k", "Rsrc1n    d1n  i1n  1k"]
        else:
            for name, (source, node, rest) in sorted(chain.items()):
                if name[2] == str(k):
                    side = name[3].lower()
                    lines.append(copy_resistor(name + "in", ("d%d%s" % (k, side), "s%d%s" % (k, side)),
                                               rest))
            lines += ["%sservo%dp  o%dp  s%dn  %g" % (servo[0], k, k, k, servo[1]),
                      "%sservo%dn  o%dn  s%dp  %g" % (servo[0], k, k, k, servo[1])]
        lines.append(instance("Xint%d" % k, "integ%d" % k, nets))

        # loads on the output
        for name, (source, node, rest) in sorted(chain.items()):
            if name[2] == str(k + 1):
                lines.append(copy_resistor(name + "ld", ("o%d%s" % (k, name[3].lower()), "quiet"),
                                           rest))
        if k > 1:
            for name, (source, node, rest) in sorted(feedback.items()):
                if name[3] == str(k):
                    lines.append(copy_resistor(name + "ld", ("o%d%s" % (k, name[4].lower()), "quiet"),
                                               rest))
        if k == 5:
            lines += ["Cadc5p    o5p  0    5p", "Cadc5n    o5n  0    5p"]

    wires = " ".join("o%d%s" % (k, side) for k in INTEGRATORS for side in "pn")
    sums = " ".join("s%d%s" % (k, side) for k in INTEGRATORS for side in "pn")
    lines += ["", "* estimated wiring", "Xwire     %s %s 0 wire_loads" % (wires, sums)]
    return "\n".join(lines)


def deck(code, servo, control):
    bits = [(code >> bit) & 1 for bit in (2, 1, 0)]
    drives = "\n".join("Ed%dp      d%dp quiet drive 0  0.5\nEd%dn      d%dn quiet drive 0 -0.5"
                       % (k, k, k, k) for k in INTEGRATORS)
    return deck_head("inplace: OTA transfers in place, code %d" % code) + """%s

* ------------------------------------------------------------------------------
* Surroundings
* ------------------------------------------------------------------------------
Vdd       vdd  0    {vdd}
Ven       en   0    {vdd}
Vrst      rst  0    0
Vt2       t2   0    {%d*vdd}
Vt1       t1   0    {%d*vdd}
Vt0       t0   0    {%d*vdd}
Vvcm      vcms 0    {vdd/2}
Rvcm      vcms vcm  10k
Vquiet    quiet 0   {vdd/2}
Iref      vdd  iref 10u
Vdrive    drive 0   DC 0 AC 1
%s

* ------------------------------------------------------------------------------
* Integrators in place
* ------------------------------------------------------------------------------
%s

.control
set num_threads=1
%s
.endc
.end
""" % (levels_text(LEVELS), bits[0], bits[1], bits[2], drives, fixture(servo), control)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure(code, fit_stop=inplace.FIT_STOP_HZ):
    # operating point from a wake-up, since the DC solution fails at fast_cold
    name = "inplace_settle_c%d" % code
    control = "save o1p\ntran 100n 100u 0 %s uic\nwrnodev %s.ic" % (spice.SETTLE_STEP_LIMIT, name)
    # only the end state is used, held by check_state: the solver and step
    # control of spice.settled_nodeset
    folder = run(name, deck(code, ("R", SERVO_OHMS), control).replace(
        ".control", "%s\n.control" % spice.SETTLE_OPTIONS, 1))
    nodes = (folder / ("%s.ic" % name)).read_text().splitlines()
    nodeset = [line.replace(".ic ", ".nodeset ", 1) for line in nodes if line.startswith(".ic ")]
    if not nodeset:
        raise MeasureError("%s: no node voltages were written" % name)

    (folder / ("%s.nodeset" % name)).write_text("\n".join(nodeset) + "\n")

    saved = " ".join("v(o%dp) v(o%dn) v(s%dp) v(s%dn)" % (k, k, k, k) for k in INTEGRATORS)
    control = "op\nwrite inplace_op.raw\nac dec 40 1 100meg\nwrite inplace.raw %s" % saved
    text = deck(code, ("R", SERVO_OHMS), control).replace(
        ".control", ".include %s.nodeset\n\n.control" % name, 1)
    folder = run("inplace_c%d" % code, text)
    check_state(folder, "inplace_op", "%s.nodeset" % name)
    transfers = inplace.ota_transfers(folder / "inplace.raw", INTEGRATORS)
    figures = {}
    for k in INTEGRATORS:
        f, a = transfers[k]
        # the fit error is a row of its own, so that a poor fit is listed, not a crash
        fit = inplace.fit_two_pole(f, a, f_stop=fit_stop, tolerance=math.inf)
        figures["ota%d_wt_hz" % k] = fit["wt_hz"]
        figures["ota%d_a0_db" % k] = fit["a0_db"]
        figures["ota%d_p2_hz" % k] = fit["p2_hz"]
        figures["ota%d_fit_error_pct" % k] = 100 * fit["fit_error"]
    figures["a0_min_db"] = min(figures["ota%d_a0_db" % k] for k in A0_ROWS)
    figures["fit_error_max_pct"] = max(figures["ota%d_fit_error_pct" % k] for k in INTEGRATORS)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=CODE, choices=range(8))
    parser.add_argument("--fit-stop", type=float, default=inplace.FIT_STOP_HZ, metavar="HZ",
                        help="top of the fit band (default %(default)g)")
    args = parser.parse_args()
    try:
        figures = measure(args.code, args.fit_stop)
    except (MeasureError, OSError) as error:
        print("inplace: %s" % error, file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
