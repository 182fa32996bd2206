#!/usr/bin/env python3
# ==============================================================================
# model.py             Verilog-A model against the transistors
# ==============================================================================
"""Fits the FLF model at the corner and compares it with the transistors.

The transistors are trimmed as in the trim bench. The model's parameters
come from runs at this corner: the in-place OTA figures of the inplace bench at
the transistors' best code, the resistors of the netlists, and the capacitance
and series resistance from each summing node to its output at every code,
taken from the integrator cells themselves. The model is swept over the codes
and compared with the transistors at their best code: the ripple edge, and the
Q of the high pole pair by the same pole fit on both responses. Needs
build/model/dhoflf_model.osdi (make model).
"""

import argparse
import json
import math
import re
import sys

import numpy as np

import inplace as inplace_bench
from design import flf
import spice
from spice import ROOT, MeasureError, deck_head, read_raw, report, response, run
from spice import poles as response_poles

OSDI = ROOT / "build" / "model" / "dhoflf_model.osdi"
PARAMETER_FILE = "model_parameters.json"
Q_TARGET = 5.556
CHECK_HZ = 1e6
MATCH_TOLERANCE = 1e-3
PROBE_HZ = 100e3
PROBE_VOLTS = 0.1
STEP_VOLTS = 0.1

# resistor groups of one side, as the design file names them
GROUPS = {name.lower(): (path, pattern.replace("[PN]", "P"))
          for name, (path, pattern) in flf.INSTANCES.items()}


# ------------------------------------------------------------------------------
# Parameters from block runs
# ------------------------------------------------------------------------------

def resistor_devices():
    """{group: [device text after the nets]} of the parallel segments of each group."""
    devices = {}
    for group, (path, pattern) in GROUPS.items():
        lines = inplace_bench.resistor_lines(path, pattern)
        if not lines:
            raise MeasureError("%s: no resistor %s" % (path, pattern))
        for name, (first, second, rest) in sorted(lines.items()):
            devices.setdefault(group, []).append(rest.split(None, 1)[1])
    return devices


def resistances():
    """Value of each resistor group at the corner, segments in parallel (Ohm)."""
    devices = resistor_devices()
    lines, names = [], []
    for group, segments in devices.items():
        for index, device in enumerate(segments):
            name = "%s_%d" % (group, index)
            names.append((group, name))
            lines += ["V%s  a_%s  mid  DC %g" % (name, name, PROBE_VOLTS),
                      "X%s  a_%s  mid  0  %s" % (name, name, device)]
    text = deck_head("model: resistors at the corner") + """
Vmid  mid  0  {vdd/2}
%s
.control
set num_threads=1
op
print %s > resistors.txt
.endc
.end
""" % ("\n".join(lines), " ".join("i(v%s)" % name for _, name in names))
    folder = run("model_resistors", text)
    printed = {}
    for line in (folder / "resistors.txt").read_text().splitlines():
        match = re.match(r"\s*i\(v(\S+)\)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            printed[match.group(1).lower()] = float(match.group(2))
    values = {}
    for group, name in names:
        if name.lower() not in printed:
            raise MeasureError("model_resistors: no current for %s" % name)
        values[group] = values.get(group, 0.0) + abs(printed[name.lower()]) / PROBE_VOLTS
    return {group: 1 / conductance for group, conductance in values.items()}


def integrating_branches(ohms):
    """Capacitance and series resistance from the summing nodes to the outputs, per code.

    Every integrator cell (integrator 1 as drawn and extracted, where signoff
    supplies it) is placed with its OTA, CMFB and reset switch off. The outputs
    carry AC +1 and -1, as the filter drives them, every other port sits on a
    DC source, and half the difference of the currents into the two summing
    nodes gives the differential branch impedance Z = 1/Y, read as the series
    resistor plus select switches (Re Z) and the integrating capacitance
    (-1/(w Im Z)). A differential drive counts coupling from one side's plates
    to the other side's output with its sign, and averages the two sides,
    which differ by about 0.4% in the drawn core. Capacitance to ground on
    either end and on the node between resistor and plates does not enter Y.
    Integrator 1 also holds R11 from each output to a summing node, whose
    conductance (OHMS) is taken out of Y."""
    off = {"vcm": "vmid", "bias_ota": "vdd", "bias_cm": "vdd", "en": "0", "enb": "vdd",
           "rst": "0", "cmok": "0", "t2": "t2", "t1": "t1", "t0": "t0", "vdd": "vdd", "vss": "0"}
    branches = {k: {} for k in range(1, 6)}
    for code in spice.CODES:
        bits = [("{vdd}" if code >> bit & 1 else "0") for bit in (2, 1, 0)]
        lines = ["Vmid  vmid  0  DC {vdd/2}"]
        for k in range(1, 6):
            nets = dict(off, outp="o%dp" % k, outn="o%dn" % k, oxp="o%dp" % k, oxn="o%dn" % k,
                        sump="s%dp" % k, sumn="s%dn" % k)
            if k == 1:
                nets.update({port: "vmid" for port in
                             ("inp", "inn", "x2p", "x2n", "x3p", "x3n", "x4p", "x4n", "x5p", "x5n")})
            lines += ["Vop%d  o%dp  0  DC {vdd/2} AC 1" % (k, k),
                      "Von%d  o%dn  0  DC {vdd/2} AC -1" % (k, k),
                      "Vsp%d  s%dp  0  DC {vdd/2}" % (k, k),
                      "Vsn%d  s%dn  0  DC {vdd/2}" % (k, k),
                      inplace_bench.instance("Xint%d" % k, "integ%d" % k, nets)]
        text = deck_head("model: integrating branches at code %d" % code) + """%s
Vdd   vdd  0  {vdd}
Vt2   t2   0  %s
Vt1   t1   0  %s
Vt0   t0   0  %s
%s
.control
set num_threads=1
set numdgt=12
ac lin 1 %g %g
print %s > branches.txt
.endc
.end
""" % (spice.levels_text(inplace_bench.LEVELS), bits[0], bits[1], bits[2], "\n".join(lines),
       PROBE_HZ, PROBE_HZ, " ".join("i(vs%s%d)" % (side, k) for k in range(1, 6) for side in "np"))
        folder = run("model_branches_c%d" % code, text)
        printed = {}
        for line in (folder / "branches.txt").read_text().splitlines():
            match = re.match(r"\s*i\(vs([np])(\d)\)\s*=\s*(\S+),\s*(\S+)", line, re.IGNORECASE)
            if match:
                printed[(match.group(1).lower(), int(match.group(2)))] = complex(
                    float(match.group(3)), float(match.group(4)))
        expected = sorted((side, k) for k in range(1, 6) for side in "np")
        if sorted(printed) != expected:
            raise MeasureError("model_branches_c%d: currents printed for %s"
                               % (code, sorted(printed)))
        omega = 2 * math.pi * PROBE_HZ
        for k in range(1, 6):
            # each branch's current flows on into its summing node's source
            admittance = (printed[("n", k)] - printed[("p", k)]) / 2
            if k == 1:
                admittance -= 1 / ohms["r11"]
            impedance = 1 / admittance
            if not (impedance.real > 0 and impedance.imag < 0):
                raise MeasureError("integrator %d, code %d: branch impedance %s is not a series "
                                   "RC" % (k, code, impedance))
            branches[k][code] = (-1 / (omega * impedance.imag), impedance.real)
    return branches


def miller_share(code):
    """Switched Miller capacitance at CODE, in the integrating capacitors' ratio."""
    return (60 + 7 * code) / 80


def parameters(ota, ohms, branches, code, measured_code):
    """Model parameters at CODE from OTA figures measured at MEASURED_CODE.

    Every OTA's Miller capacitors follow the code, so its wt is scaled by the
    ratio of those capacitances; the other figures are taken as measured.
    """
    values = dict(ohms)
    for k in range(1, 6):
        values["c%d" % k], values["rs%d" % k] = branches[k][code]
        values["a0%d" % k] = 10 ** (ota["ota%d_a0_db" % k] / 20)
        values["wt%d" % k] = (ota["ota%d_wt_hz" % k]
                              * miller_share(measured_code) / miller_share(code))
        values["p2%d" % k] = ota["ota%d_p2_hz" % k]
    return values


# ------------------------------------------------------------------------------
# The model's equations, for its poles
# ------------------------------------------------------------------------------

def state_space(p):
    """(A, b, c) of the model's half circuit, states m1..m5, w1..w5, x1..x5.

    The same equations as the Verilog-A source: each summing node is solved
    from its currents, then
      C (m' - x') = (s - m) / rs
      tau1 w'     = -w - A0 s
      tau2 x'     = w - x
    """
    n = 5
    size = 3 * n
    m, w, x = (lambda k: k - 1), (lambda k: n + k - 1), (lambda k: 2 * n + k - 1)

    # s_k = sum(g y) / sum(g), y a state or the input u (column -1)
    inputs = {1: [("u", -1.0, p["rin"])] + [(x(j), 1.0, p["r1%d" % j]) for j in range(1, 6)]}
    for k in range(2, 6):
        inputs[k] = [(x(k - 1), -1.0, p["r%d" % k])]
    s_rows, s_input = np.zeros((n, size)), np.zeros(n)
    for k in range(1, 6):
        rs = max(p["rs%d" % k], 1e-3)
        total = 1 / rs + sum(1 / r for _, _, r in inputs[k])
        s_rows[k - 1, m(k)] += 1 / rs / total
        for source, sign, r in inputs[k]:
            if source == "u":
                s_input[k - 1] += sign / r / total
            else:
                s_rows[k - 1, source] += sign / r / total

    a, b = np.zeros((size, size)), np.zeros(size)
    for k in range(1, 6):
        tau1 = p["a0%d" % k] / (2 * math.pi * p["wt%d" % k])
        tau2 = 1 / (2 * math.pi * p["p2%d" % k])
        rs = max(p["rs%d" % k], 1e-3)
        a[w(k)] = -p["a0%d" % k] * s_rows[k - 1] / tau1
        a[w(k), w(k)] -= 1 / tau1
        b[w(k)] = -p["a0%d" % k] * s_input[k - 1] / tau1
        a[x(k), w(k)] += 1 / tau2
        a[x(k), x(k)] -= 1 / tau2
        a[m(k)] = a[x(k)] + (s_rows[k - 1] / (rs * p["c%d" % k]))
        a[m(k), m(k)] -= 1 / (rs * p["c%d" % k])
        b[m(k)] = b[x(k)] + s_input[k - 1] / (rs * p["c%d" % k])
    c = np.zeros(size)
    c[x(5)] = 1.0
    return a, b, c


def transfer(p, f):
    """Differential gain of the equations, out (outp - outn) over in (inp - inn)."""
    a, b, c = state_space(p)
    identity = np.eye(len(b))
    # u is half the differential input, x5 half the differential output
    return np.array([c @ np.linalg.solve(2j * math.pi * fk * identity - a, b) for fk in f])


def high_pair_q(p):
    """Q of the highest-Q pole pair below 1 MHz."""
    poles = np.linalg.eigvals(state_space(p)[0])
    pairs = [pole for pole in poles if pole.imag > 0 and abs(pole) < 2 * math.pi * CHECK_HZ]
    if not pairs:
        raise MeasureError("the model has no complex pole pair below 1 MHz")
    return max(abs(pole) / (-2 * pole.real) for pole in pairs)


# ------------------------------------------------------------------------------
# Runs of the compiled model
# ------------------------------------------------------------------------------

def model_instances(by_code, source):
    """Netlist lines of one model instance per code, each driven by its own SOURCE."""
    lines = []
    for code, values in by_code.items():
        settings = " ".join("%s=%.8g" % (name, value) for name, value in sorted(values.items()))
        lines += [".model flf%d dhoflf_model %s" % (code, settings),
                  "Vin%d  inp%d  inn%d  %s" % (code, code, code, source),
                  "Rref%d inn%d  0  1" % (code, code),
                  "N%d    inp%d  inn%d  outp%d  outn%d  vcm  flf%d" % ((code,) * 6)]
    return lines


def model_sweep(by_code):
    """AC response of the compiled model at each code: {code: (f, h)}."""
    if not OSDI.exists():
        raise MeasureError("%s is missing: run make model" % OSDI)
    lines = model_instances(by_code, "DC 0 AC 1")
    saved = " ".join("v(outp%d) v(outn%d)" % (code, code) for code in by_code)
    text = """* model: Verilog-A FLF model at each code
.option reltol=1e-6
Vcm  vcm  0  0.9
%s
.control
set num_threads=1
pre_osdi %s
ac dec 200 1k 3meg
write model_sweep.raw %s
.endc
.end
""" % ("\n".join(lines), OSDI, saved)
    folder = run("model_sweep", text)
    names = [name for code in by_code for name in ("v(outp%d)" % code, "v(outn%d)" % code)]
    plot = read_raw(folder / "model_sweep.raw", names=names)
    return {code: (plot.axis, plot["v(outp%d)" % code] - plot["v(outn%d)" % code])
            for code in by_code}


def model_wakeup(by_code):
    """Settling of the compiled model to 1% after a 100 mV input step, us per code.

    The model is linear and starts from rest, so this is the filter's own
    settling without the start-up of the bias and the common-mode loops.
    """
    lines = model_instances(by_code, "PWL(0 0 10n %g)" % STEP_VOLTS)
    saved = " ".join("v(outp%d) v(outn%d)" % (code, code) for code in by_code)
    text = """* model: step response of the Verilog-A FLF model at each code
.option reltol=1e-6
Vcm  vcm  0  0.9
%s
.control
set num_threads=1
pre_osdi %s
tran 10n 100u 0 20n uic
write model_step.raw %s
.endc
.end
""" % ("\n".join(lines), OSDI, saved)
    folder = run("model_step", text)
    names = [name for code in by_code for name in ("v(outp%d)" % code, "v(outn%d)" % code)]
    plot = read_raw(folder / "model_step.raw", names=names)
    times = {}
    for code in by_code:
        out = np.real(plot["v(outp%d)" % code] - plot["v(outn%d)" % code])
        final = out[-1]
        outside = np.nonzero(np.abs(out - final) > 0.01 * abs(final))[0]
        if final == 0 or outside.size == 0 or outside[-1] + 1 >= len(out) - 1:
            raise MeasureError("model_step: code %d does not settle within 100 us" % code)
        times[code] = float(np.real(plot.axis[outside[-1] + 1])) * 1e6
    return times


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    try:
        transistors = spice.code_search("model_tr")
        chosen = spice.trim(transistors)
        code = chosen["code"]

        ota = inplace_bench.measure(code)
        ohms = resistances()
        branches = integrating_branches(ohms)
        by_code = {sweep_code: parameters(ota, ohms, branches, sweep_code, code)
                   for sweep_code in spice.CODES}
        model = model_sweep(by_code)

        # the compiled model must be the equations whose poles are taken
        for sweep_code, (f, h) in model.items():
            band = f <= CHECK_HZ
            mismatch = np.max(np.abs(transfer(by_code[sweep_code], f[band]) / h[band] - 1))
            if mismatch > MATCH_TOLERANCE:
                raise MeasureError("code %d: the compiled model departs from its equations "
                                   "by %.2g" % (sweep_code, mismatch))

        f, h = model[code]
        gain_db = response.to_db(h)
        model_edge = response.ripple_edge(f, gain_db)
        model_trim = spice.trim(model)
        q = high_pair_q(by_code[code])
        q_fit, _, _ = response_poles.high_pair(f, h)
        transistor_q, _, _ = response_poles.high_pair(*transistors[code])
        settling = model_wakeup(by_code)
    except MeasureError as error:
        print("model: %s" % error, file=sys.stderr)
        return 1

    figures = {
        "code":              code,
        "edge_khz":          model_edge / 1e3,
        "transistor_edge_khz": chosen["edge_khz"],
        "edge_error_pct":    abs(model_edge / 1e3 / chosen["edge_khz"] - 1) * 100,
        "ripple_db":         response.ripple(f, gain_db, response.design_edge(f, gain_db)),
        "transistor_ripple_db": chosen["ripple_db"],
        "model_code":        model_trim["code"],
        "q_high":            q,
        "q_error_pct":       abs(q / Q_TARGET - 1) * 100,
        "q_high_fit":        q_fit,
        "transistor_q_high": transistor_q,
        "q_agreement_pct":   abs(q_fit / transistor_q - 1) * 100,
    }
    for k in range(1, 6):
        figures["c%d_pf" % k] = by_code[code]["c%d" % k] * 1e12
        figures["rs%d_ohm" % k] = by_code[code]["rs%d" % k]
    for sweep_code, (fk, hk) in sorted(model.items()):
        db = response.to_db(hk)
        figures["edge_code%d_khz" % sweep_code] = response.ripple_edge(fk, db) / 1e3
        figures["q_code%d" % sweep_code] = high_pair_q(by_code[sweep_code])
        figures["settle_code%d_us" % sweep_code] = settling[sweep_code]
    # parameters for the longer model runs of the Makefile
    (spice.run_folder() / PARAMETER_FILE).write_text(json.dumps(
        {"code": code, "parameters": {str(k): v for k, v in by_code.items()}}, indent=1) + "\n")
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
