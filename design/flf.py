#!/usr/bin/env python3
# ==============================================================================
# flf.py               FLF synthesis, sensitivities and drawn component values
# ==============================================================================
"""Follow-the-leader feedback synthesis of the fifth-order 1 dB Chebyshev filter.

Run from the project root: python3 design/flf.py [--inplace FILE] [--apply]

The predistortion is taken from the in-place OTA figures of every corner
(design/inplace_figures.csv, written by design/collect_inplace.py). --apply
writes the drawn lengths of the resistors into the netlists.
"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import response  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
INPLACE_CSV = "design/inplace_figures.csv"

# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------

ORDER = 5
EPSILON = 0.5088
EDGE_HZ = 250e3
OMEGA = 2 * math.pi * EDGE_HZ
# state swing scale factors s1..s5; s1 stays at 1.8 because OTA1's class-A output
# stage limits x1 at a full-scale tone near the band edge (design notes, section 7.8)
SCALE = [1.8, 2.3, 2.3, 2.3, 1.0]
MODULES = [4, 2, 2, 2, 1]                   # tuning-capacitor modules per side
MODULE_NOMINAL_F = 20e-12                   # C(code)/C0 = (60 + 7 code)/80
MODULE_PARASITIC_F = 1.12e-12               # extracted, per module at code 3, driven differentially (design/module_parasitics.py)
Q_TOLERANCE = 0.03                          # high-Q pair within 3%
WT_SPREAD = 0.30                            # unity-gain frequency over corners
# Share of the way from the corner mean of 1/A towards the worst corner. The
# search below picks 0.3 by this file's model, which is 0.16 dB pessimistic at
# slow_hot on the extracted core; with 0.3 the trim bench's ten samples at
# fast_cold reached 1.529 dB. -0.2 moved the predistortion towards fast_cold
# (design notes, section 4.11); with the tracking bias and switched compensation
# -0.1 centres the transistors' Q (design notes, section 7.7), and the drawn
# values come from it.
BLEND = -0.1

SUMMING_PARASITIC_F = 1.5e-12               # switch junctions and wires per side

# ------------------------------------------------------------------------------
# Second range (RANGE = 1): same response, ripple edge four times higher
# ------------------------------------------------------------------------------

RANGE_FACTOR = 4
OMEGA_R1 = RANGE_FACTOR * OMEGA
INPLACE_R1_CSV = "design/inplace_figures_r1.csv"
RANGE_ONE_BLENDS = np.linspace(-0.5, 1.0, 16)
# rise of each OTA's in-place wt in range 1, from its range bit on the Miller
# capacitors; chosen on the in-place loop margins (design notes, section 9.2)
MILLER_RISE = [1.35, 1.3, 1.3, 1.25, 1.5]
# range switch of one module, one fifth of the bits' width per farad: lead at
# the range-0 edge with its Ron in series with the three-quarter part, and the
# junction it leaves on the summing side of the module in both ranges
RANGE_SWITCH_LEAD_RAD = 0.44e-3
RANGE_SWITCH_JUNCTION_F = 0.25e-12
# the quarter part's own parasitic, until the split module is drawn and extracted
QUARTER_PARASITIC_F = MODULE_PARASITIC_F / RANGE_FACTOR

# res_high_po geometry (kit model, typical)
SHEET_OHM = 325.0
HEAD_OHM_UM = 345.8312
BODY_MISMATCH = 0.0206                      # per sqrt(um^2)
HEAD_MISMATCH = 0.063                       # per sqrt(um)
AREA_PLAIN_UM2 = 700.0
AREA_SENSITIVE_UM2 = 1000.0


# ------------------------------------------------------------------------------
# Chebyshev prototype
# ------------------------------------------------------------------------------

def chebyshev_poles(order=ORDER, epsilon=EPSILON):
    """Poles of the all-pole Chebyshev prototype, ripple edge at 1 rad/s."""
    alpha = math.asinh(1 / epsilon) / order
    theta = [(2 * k - 1) * math.pi / (2 * order) for k in range(1, order + 1)]
    return np.array([complex(-math.sinh(alpha) * math.sin(t), math.cosh(alpha) * math.cos(t))
                     for t in theta])


def pole_table(poles):
    """Natural frequency and Q of each pole pair, and the real pole."""
    rows = []
    for pole in poles:
        if pole.imag > 1e-12:
            rows.append((abs(pole), abs(pole) / (-2 * pole.real)))
        elif abs(pole.imag) <= 1e-12:
            rows.append((abs(pole), 0.5))
    return sorted(rows, key=lambda row: -row[1])


# ------------------------------------------------------------------------------
# FLF state matrix
# ------------------------------------------------------------------------------

def flf_state(b, a0, scale=SCALE):
    """Scaled FLF state matrix (ripple edge at 1 rad/s) and input vector.

    x1' = s1 a0 u - b4 x1 - s1 b3 x2/s2 - s1 b2 x3/s3 - s1 b1 x4/s4 - s1 b0 x5/s5
    xk' = sk/s(k-1) x(k-1)
    """
    b0, b1, b2, b3, b4 = b
    s1, s2, s3, s4, s5 = scale
    state = np.zeros((5, 5))
    state[0] = [-b4, -s1 * b3 / s2, -s1 * b2 / s3, -s1 * b1 / s4, -s1 * b0 / s5]
    for k in range(1, 5):
        state[k, k - 1] = scale[k] / scale[k - 1]
    drive = np.array([s1 * a0, 0, 0, 0, 0])
    return state, drive


def high_q(state):
    """Q of the highest-Q pole pair of a state matrix."""
    poles = np.linalg.eigvals(state)
    complex_poles = poles[poles.imag > 1e-9]
    return max(abs(p) / (-2 * p.real) for p in complex_poles)


def sensitivities(state):
    """Change of the high Q (%) for a 1% gain rise and a 1 mrad lead in each integrator."""
    reference = high_q(state)
    gain, lead = [], []
    for k in range(5):
        raised = state.copy()
        raised[k] *= 1.01
        gain.append(100 * (high_q(raised) / reference - 1))

        # a lead of d rad at the ripple edge is a loss term d on the diagonal
        lossy = state.copy()
        lossy[k, k] -= 1e-3
        lead.append(100 * (high_q(lossy) / reference - 1))
    return np.array(gain), np.array(lead)


# ------------------------------------------------------------------------------
# Resistors
# ------------------------------------------------------------------------------

STANDARD_WIDTHS = [5.73, 2.85, 1.41]


def segment_ohms(width, length):
    """res_high_po of one head and one body (kit model, typical corner)."""
    weff = width - 0.001
    return HEAD_OHM_UM / (weff + 0.1558) + SHEET_OHM * (length + 0.247) / weff


def segment_length(width, ohms):
    weff = width - 0.001
    return (ohms - HEAD_OHM_UM / (weff + 0.1558)) * weff / SHEET_OHM - 0.247


def resistor_geometry(ohms, area_um2, width=None):
    """Parallel segments of one kit width giving the value with enough body area.

    Returns (width, length, segments, sigma).  Each segment is its own instance.
    """
    if width is None:
        width = STANDARD_WIDTHS[0] if ohms <= 20e3 else STANDARD_WIDTHS[1]
    segments = 1
    while True:
        length = segment_length(width, ohms * segments)
        if width * length * segments >= area_um2:
            break
        segments += 1
    length = round(length, 2)
    head = HEAD_OHM_UM / (width - 0.001 + 0.1558)
    body = segments * ohms - head
    body_sigma = BODY_MISMATCH / math.sqrt(width * length)
    head_sigma = HEAD_MISMATCH / math.sqrt(width)
    sigma = math.hypot(body_sigma * body, head_sigma * head) / (segments * ohms) / math.sqrt(segments)
    return width, length, segments, sigma


# ------------------------------------------------------------------------------
# Integrator circuit model
# ------------------------------------------------------------------------------

def build_network(coefficients, drive, capacitors, otas, series_ohms, conductance_scale,
                  parasitic=SUMMING_PARASITIC_F, conductance_base=None):
    """Descriptor model E x' = A x + B u of the half circuit.

    Per integrator the states are the summing node, the node between the series
    resistor and the capacitor, the OTA's internal pole and its output.  A positive
    coefficient is a crossed connection, so its current sees the negated source.
    The resistors are drawn for range 0, so a unit coefficient is the conductance
    OMEGA C of range 0 (CONDUCTANCE_BASE, by default OMEGA times CAPACITORS).
    PARASITIC is one value or one per integrator.
    """
    if conductance_base is None:
        conductance_base = [OMEGA * c for c in capacitors]
    parasitics = np.broadcast_to(np.asarray(parasitic, dtype=float), (5,))
    size = 4 * 5
    e_matrix = np.zeros((size, size))
    a_matrix = np.zeros((size, size))
    b_vector = np.zeros(size)
    for k in range(5):
        node, middle, inner, out = 4 * k, 4 * k + 1, 4 * k + 2, 4 * k + 3
        capacitor = capacitors[k]
        wt, gain_db, pole2 = otas[k]
        gain = 10 ** (gain_db / 20)
        pole1 = 2 * math.pi * wt / gain
        pole2 = 2 * math.pi * pole2

        # summing node
        e_matrix[node, node] = parasitics[k]
        for j in range(5):
            weight = coefficients[k, j]
            if weight == 0:
                continue
            conductance = abs(weight) * conductance_base[k] * conductance_scale[k]
            a_matrix[node, node] -= conductance
            a_matrix[node, 4 * j + 3] += -np.sign(weight) * conductance
        if drive[k]:
            conductance = drive[k] * conductance_base[k] * conductance_scale[k]
            a_matrix[node, node] -= conductance
            b_vector[node] += -conductance
        a_matrix[node, node] -= 1 / series_ohms[k]
        a_matrix[node, middle] += 1 / series_ohms[k]

        # capacitor node
        e_matrix[middle, middle] = capacitor
        e_matrix[middle, out] = -capacitor
        a_matrix[middle, middle] -= 1 / series_ohms[k]
        a_matrix[middle, node] += 1 / series_ohms[k]

        # OTA poles
        e_matrix[inner, inner] = 1
        a_matrix[inner, inner] = -pole1
        a_matrix[inner, node] = -gain * pole1
        e_matrix[out, out] = 1
        a_matrix[out, out] = -pole2
        a_matrix[out, inner] = pole2
    return e_matrix, a_matrix, b_vector


def network_response(network, frequencies):
    e_matrix, a_matrix, b_vector = network
    output = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        states = np.linalg.solve(s * e_matrix - a_matrix, b_vector)
        output.append(states[4 * 4 + 3])
    return np.array(output)


def network_poles(network, omega=OMEGA):
    e_matrix, a_matrix, _ = network
    poles = np.linalg.eigvals(np.linalg.solve(e_matrix, a_matrix))
    return poles[abs(poles) < 5 * omega]


def fitted_high_q(network, omega=OMEGA):
    poles = network_poles(network, omega)
    complex_poles = poles[poles.imag > 1e-3 * omega]
    best = max(complex_poles, key=lambda p: abs(p) / (-2 * p.real))
    return abs(best) / (-2 * best.real), abs(best) / omega


def read_inplace_figures(path):
    """{corner: [(wt_hz, a0_db, p2_hz) of OTA1 to OTA5]} from the in-place CSV."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], {})[int(row["ota"])] = (
            float(row["wt_hz"]), float(row["a0_db"]), float(row["p2_hz"]))
    for corner, otas in corners.items():
        if sorted(otas) != [1, 2, 3, 4, 5]:
            raise SystemExit("%s: corner %s does not hold OTA1 to OTA5" % (path, corner))
    if not corners:
        raise SystemExit("%s holds no figures" % path)
    return {corner: [otas[k] for k in range(1, 6)] for corner, otas in corners.items()}


def inverse_gain(ota, omega):
    """1/A at omega of a two-pole OTA (wt_hz, a0_db, p2_hz)."""
    wt, gain_db, pole2 = ota
    gain = 10 ** (gain_db / 20)
    s = 1j * omega
    return (1 + s * gain / (2 * math.pi * wt)) * (1 + s / (2 * math.pi * pole2)) / gain


def predistortion(inverse, capacitor, summing, parasitic=SUMMING_PARASITIC_F, omega=OMEGA):
    """Conductance scale and series resistance that make the integrator ideal at omega.

    With Yc = 1/(Rs + 1/(s C)), the integrator is -G/(Yc + (Gsum + Yc + s Cp)/A).
    It equals -G0/(s C) when G = scale G0 and
    Yc (1 + 1/A) = scale (s C - Gsum0/A) - s Cp/A, and 1/Yc must then have the
    imaginary part of 1/(s C). The scale is found by bisection.
    """
    s = 1j * omega
    gsum = summing * omega * capacitor

    def admittance(scale):
        return (scale * (s * capacitor - gsum * inverse) - s * parasitic * inverse) / (1 + inverse)

    def mismatch(scale):
        return (1 / admittance(scale)).imag + 1 / (omega * capacitor)

    low, high = 0.8, 1.2
    if mismatch(low) * mismatch(high) > 0:
        raise SystemExit("no predistortion between %.2f and %.2f of the conductance" % (low, high))
    for _ in range(100):
        middle = (low + high) / 2
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    scale = (low + high) / 2
    return scale, (1 / admittance(scale)).real


def fixed_conductance_branch(inverse, capacitor, summing, scale, parasitic, omega):
    """Series resistance and capacitance of the integrating branch that make the
    integrator ideal at OMEGA with its resistors already drawn.

    The resistors give SCALE G0 per unit coefficient, where G0 = OMEGA_R0 C and C
    is the range-0 capacitance CAPACITOR. The ideal integrator at OMEGA then has
    the capacitance G0/OMEGA, and the branch must satisfy the equation of
    predistortion() with the scale held: 1/Yc is R + 1/(s C1).
    """
    s = 1j * omega
    ideal = OMEGA * capacitor / omega
    gsum = summing * OMEGA * capacitor
    admittance = (scale * (s * ideal - gsum * inverse) - s * parasitic * inverse) / (1 + inverse)
    impedance = 1 / admittance
    return impedance.real, -1 / (omega * impedance.imag)


def split_series(r0_ohms, r1_ohms, capacitor, quarter, switch_ohms):
    """Rs ahead of both parts and Rq in the quarter part from the series
    resistances that range 0 and range 1 need.

    Range 1 sees Rs + Rq. To first order in w R C, range 0 sees
    Rs + (Ron C3^2 + Rq Cq^2)/C^2, with C3 = C - Cq behind the range switch.
    """
    share = quarter / capacitor
    rest = 1 - share
    quarter_ohms = (r1_ohms - r0_ohms + switch_ohms * rest ** 2) / (1 - share ** 2)
    return r1_ohms - quarter_ohms, quarter_ohms


def range_one_figures(figures, rises):
    """Range-1 in-place figures derived from range 0: wt raised by each OTA's rise."""
    return {corner: [(wt * rise, gain, pole) for (wt, gain, pole), rise in zip(otas, rises)]
            for corner, otas in figures.items()}


# ------------------------------------------------------------------------------
# Drawn instances
# ------------------------------------------------------------------------------

# resistor name: netlist, instance pattern
INSTANCES = {
    "Rin": ("netlist/integ1.sp", r"XRin[PN]"),
    "R11": ("netlist/integ1.sp", r"XR11[PN]"),
    "R12": ("netlist/integ1.sp", r"XR12[PN]\d"),
    "R13": ("netlist/integ1.sp", r"XR13[PN]\d"),
    "R14": ("netlist/integ1.sp", r"XR14[PN]"),
    "R15": ("netlist/integ1.sp", r"XR15[PN]"),
    "R2": ("netlist/dhoflf.sp", r"XR2[PN]"),
    "R3": ("netlist/dhoflf.sp", r"XR3[PN]"),
    "R4": ("netlist/dhoflf.sp", r"XR4[PN]"),
    "R5": ("netlist/dhoflf.sp", r"XR5[PN]"),
}
# two segments in parallel for each module of integrator 1, one elsewhere
SERIES_SEGMENTS = [2, 1, 1, 1, 1]


def annotate(line, total, segment):
    """Line with the values in its comment set to TOTAL and SEGMENT ohms."""
    if "$" not in line:
        return line
    body, comment = line.split("$", 1)
    comment = re.sub(r"^ two [\d.]+ ohm", " two %.0f ohm" % segment, comment)
    comment = re.sub(r"^ [\d.]+ ohm", " %.0f ohm" % segment, comment)
    comment = re.sub(r"^ [\d.]+k", " %.4gk" % (total / 1e3), comment)
    comment = re.sub(r"as two [\d.]+k", "as two %.4gk" % (segment / 1e3), comment)
    return body + "$" + comment


def apply_geometry(drawn):
    """Write W and L of each drawn resistor into its netlist, with the values in its comment.

    DRAWN is {(file, pattern): (W, L, count, total ohms, segment ohms)}.
    """
    by_file = {}
    for (path, pattern), geometry in drawn.items():
        by_file.setdefault(path, []).append((pattern, geometry))
    for path, entries in by_file.items():
        lines = (ROOT / path).read_text().splitlines(keepends=True)
        for pattern, (width, length, count, total, segment) in entries:
            found = 0
            for n, line in enumerate(lines):
                if re.match(r"(%s)\s" % pattern, line):
                    # a fixed-width device of the drawn core carries its width in its name
                    fixed = re.search(r"res_high_po_(\d)p(\d\d)\s+L=[\d.]+", line)
                    if fixed:
                        if abs(float("%s.%s" % fixed.groups()) - width) > 0.005:
                            raise SystemExit("%s: %s is drawn %s.%s um wide, the design "
                                             "gives %.2f" % (path, line.split()[0],
                                                            *fixed.groups(), width))
                        new = re.sub(r"(res_high_po_\dp\d\d\s+)L=[\d.]+",
                                     lambda m: "%sL=%.2f" % (m.group(1), length), line)
                    else:
                        new = re.sub(r"W=[\d.]+(\s+)L=[\d.]+",
                                     lambda m: "W=%.2f%sL=%.2f" % (width, m.group(1), length),
                                     line)
                    if new == line and "L=%.2f" % length not in line:
                        raise SystemExit("%s: no resistor geometry in %s" % (path, line.split()[0]))
                    lines[n] = annotate(new, total, segment)
                    found += 1
            if found != count:
                raise SystemExit("%s: %d instances match %s, %d expected"
                                 % (path, found, pattern, count))
        (ROOT / path).write_text("".join(lines))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def evaluate(coefficients, drive, capacitors, otas, series_ohms, scale, frequencies,
             parasitic=SUMMING_PARASITIC_F, conductance_base=None, omega=OMEGA):
    network = build_network(coefficients, drive, capacitors, otas, series_ohms, scale, parasitic,
                            conductance_base)
    gain_db = 20 * np.log10(np.abs(network_response(network, frequencies)))
    quality, _ = fitted_high_q(network, omega)
    edge = response.design_edge(frequencies, gain_db)
    return quality, response.ripple(frequencies, gain_db, edge), response.ripple_edge(
        frequencies, gain_db)


def blended_design(figures, coefficients, drive, capacitors, summing, blend, parasitic, omega,
                   branch, conductance_base=None):
    """Branch values from 1/A at OMEGA, BLEND of the way from the corner mean to
    the corner of the worst ripple. BRANCH(target 1/A list) gives the values,
    which are (scale, series ohms, capacitors). Returns them and that corner."""
    corners = list(figures)
    frequencies = np.logspace(3, 6.3, 1200) * omega / OMEGA
    mean = [np.mean([inverse_gain(figures[c][k], omega) for c in corners]) for k in range(5)]

    def ripple_of(values, corner):
        scale, ohms, caps = values
        return evaluate(coefficients, drive, caps, figures[corner], ohms, scale, frequencies,
                        parasitic, conductance_base, omega)[1]

    first = branch(mean)
    worst = max(corners, key=lambda c: ripple_of(first, c))
    target = [(1 - blend) * mean[k] + blend * inverse_gain(figures[worst][k], omega)
              for k in range(5)]
    return branch(target), worst


def range_one(args, figures, coefficients, drive, capacitors, summing):
    """Second range on paper: split modules, range-1 predistortion, each corner."""
    if (ROOT / args.inplace_r1).is_file():
        figures_r1 = read_inplace_figures(ROOT / args.inplace_r1)
        source = args.inplace_r1
    else:
        figures_r1 = range_one_figures(figures, MILLER_RISE)
        source = "%s with wt raised %s times" % (args.inplace, "/".join("%.2g" % r for r in MILLER_RISE))
    corners = [c for c in figures if c in figures_r1]
    if not corners:
        raise SystemExit("no corner holds figures of both ranges")
    print("\nSecond range: ripple edge %.0f kHz, range-1 OTA figures from %s"
          % (OMEGA_R1 / 2 / math.pi / 1e3, source))
    print("  %-10s" % "corner" + "".join("%21s" % ("OTA%d" % (k + 1)) for k in range(5)))
    for corner in corners:
        print("  %-10s" % corner + "".join("%8.1f %5.1f %6.2f" % (
            wt / 1e6, gain, pole / 1e6) for wt, gain, pole in figures_r1[corner]))

    # the range switches' junctions sit behind Rs in both ranges
    parasitic = [SUMMING_PARASITIC_F + m * RANGE_SWITCH_JUNCTION_F for m in MODULES]
    base = [OMEGA * c for c in capacitors]
    zero = {c: figures[c] for c in corners}
    one = {c: figures_r1[c] for c in corners}

    def range_zero_branch(target):
        values = [predistortion(target[k], capacitors[k], summing[k], parasitic[k])
                  for k in range(5)]
        return [v[0] for v in values], [v[1] for v in values], capacitors

    (scale, r0_ohms, _), worst0 = blended_design(zero, coefficients, drive, capacitors, summing,
                                                 args.blend, parasitic, OMEGA, range_zero_branch)

    def range_one_branch(target):
        values = [fixed_conductance_branch(target[k], capacitors[k], summing[k], scale[k],
                                           parasitic[k], OMEGA_R1) for k in range(5)]
        return scale, [v[0] for v in values], [v[1] for v in values]

    # Rq and the quarter part's trim are range 1's own, so its blend is chosen
    # for the least worst-corner error of the high Q
    frequencies = np.logspace(3, 6.3, 1200)
    search = []
    for blend in RANGE_ONE_BLENDS:
        (_, ohms, caps), corner = blended_design(one, coefficients, drive, capacitors, summing,
                                                 blend, parasitic, OMEGA_R1, range_one_branch, base)
        worst = max(abs(evaluate(coefficients, drive, caps, one[c], ohms, scale,
                                 frequencies * RANGE_FACTOR, parasitic, base, OMEGA_R1)[0]
                        / 5.556 - 1) for c in corners)
        search.append((worst, blend, ohms, caps, corner))
    _, blend1, r1_ohms, quarters, worst1 = min(search, key=lambda item: item[0])

    # split of each module
    print("\nSplit modules per integrator (per module: Rs, Rq, quarter part, range switch)")
    print("  %-4s %8s %10s %10s %10s %10s %10s %10s" % (
        "k", "scale", "Rs ohm", "Rq ohm", "Cq/C0", "Cq pF", "Ron ohm", "Rs+Rq/Rs0"))
    split = []
    for k in range(5):
        modules = MODULES[k]
        rest = capacitors[k] - quarters[k]
        switch = RANGE_SWITCH_LEAD_RAD / (OMEGA * rest)
        rs, rq = split_series(r0_ohms[k], r1_ohms[k], capacitors[k], quarters[k], switch)
        if rs <= 0 or rq <= 0:
            raise SystemExit("integrator %d: no positive Rs and Rq for the split (%.1f, %.1f ohm)"
                             % (k + 1, rs, rq))
        drawn_quarter = quarters[k] / modules - QUARTER_PARASITIC_F
        split.append((rs, rq, switch))
        print("  %-4d %8.5f %10.1f %10.1f %10.4f %10.3f %10.1f %10.2f" % (
            k + 1, scale[k], rs * modules, rq * modules, drawn_quarter / MODULE_NOMINAL_F,
            drawn_quarter * 1e12, switch * modules, r1_ohms[k] / r0_ohms[k]))
    print("  Cq/C0 is the drawn quarter part over the module's nominal 20 pF; range 0 blended "
          "%.2f of the way to %s, range 1 %.2f of the way to %s" % (args.blend, worst0, blend1,
                                                                  worst1))

    # each corner in both ranges
    print("\nBoth ranges at each corner (ripple to the 3 dB edge of the design)")
    print("  %-24s %8s %8s %9s %10s" % ("case", "high Q", "dQ %", "ripple dB", "edge kHz"))
    rows = []
    for corner in corners:
        rows.append(("%s, range 0, split" % corner, evaluate(
            coefficients, drive, capacitors, zero[corner], r0_ohms, scale, frequencies,
            parasitic)))
    for corner in corners:
        rows.append(("%s, range 1" % corner, evaluate(
            coefficients, drive, quarters, one[corner], r1_ohms, scale,
            frequencies * RANGE_FACTOR, parasitic, base, OMEGA_R1)))
    for label, (quality, ripple, edge) in rows:
        print("  %-24s %8.3f %+8.1f %9.3f %10.1f" % (label, quality, 100 * (quality / 5.556 - 1),
                                                    ripple, edge / 1e3))
    window = [quality for label, (quality, _, _) in rows if "range 1" in label]
    print("  range 1: high Q %.3f to %.3f against %.3f to %.3f"
          % (min(window), max(window), 5.556 * (1 - Q_TOLERANCE), 5.556 * (1 + Q_TOLERANCE)))

    # the Q window against the rise of every OTA's wt and against the corner
    # spread of wt/w0, on range-0 figures, at range 1's blend
    def window_of(derived):
        (_, ohms, caps), _ = blended_design(derived, coefficients, drive, capacitors, summing,
                                            blend1, parasitic, OMEGA_R1, range_one_branch, base)
        results = [evaluate(coefficients, drive, caps, derived[c], ohms, scale,
                            frequencies * RANGE_FACTOR, parasitic, base, OMEGA_R1)
                   for c in corners]
        return (min(r[0] for r in results), max(r[0] for r in results),
                max(r[1] for r in results))

    print("\nRange-1 high Q over the corners against the rise k of every OTA's wt")
    print("  %-6s %8s %8s %10s" % ("k", "Q min", "Q max", "ripple dB"))
    for rise in (1.0, 1.25, 1.5, 2.0, 3.0, 4.0):
        print("  %-6.2f %8.3f %8.3f %10.3f" % ((rise,) + window_of(
            range_one_figures(zero, [rise] * 5))))

    reference = "tt" if "tt" in corners else corners[0]
    print("\nRange-1 high Q against the corner spread of OTA1's wt, rise %.2g, OTA2, OTA4 and "
          "OTA5 as measured or following OTA3 over the corners" % MILLER_RISE[0])
    print("  %-14s %-12s %8s %8s %10s" % ("OTA1 spread", "OTA2, 4, 5", "Q min", "Q max",
                                          "ripple dB"))
    for share in (1.0, 0.5, 1 / 3, 0.0):
        for follow in (False, True):
            varied = {}
            for corner in corners:
                otas = list(zero[corner])
                wt, gain, pole = otas[0]
                otas[0] = (zero[reference][0][0] * (wt / zero[reference][0][0]) ** share,
                           gain, pole)
                if follow:
                    ratio = zero[corner][2][0] / zero[reference][2][0]
                    for k in (1, 3, 4):
                        otas[k] = (zero[reference][k][0] * ratio,) + tuple(otas[k][1:])
                varied[corner] = otas
            spread = (max(varied[c][0][0] for c in corners)
                      / min(varied[c][0][0] for c in corners))
            print("  %-14.3f %-12s %8.3f %8.3f %10.3f" % (
                (spread, "as OTA3" if follow else "measured")
                + window_of(range_one_figures(varied, MILLER_RISE))))
    return split


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inplace", default=INPLACE_CSV,
                        help="CSV of in-place OTA figures (corner, ota, wt_hz, a0_db, p2_hz)")
    parser.add_argument("--inplace-r1", default=INPLACE_R1_CSV,
                        help="CSV of range-1 in-place OTA figures; without it, range 0's "
                             "with each wt raised by MILLER_RISE")
    parser.add_argument("--apply", action="store_true",
                        help="write the drawn resistor lengths into the netlists")
    parser.add_argument("--blend", type=float, default=BLEND,
                        help="share of the way from the corner mean to the worst corner")
    parser.add_argument("--search", action="store_true",
                        help="the blend of the least worst-corner ripple of this file's model")
    args = parser.parse_args()
    figures = read_inplace_figures(ROOT / args.inplace)

    # prototype
    poles = chebyshev_poles()
    polynomial = np.real(np.poly(poles))
    b = polynomial[::-1][:5]
    a0 = b[0]
    print("Chebyshev prototype, epsilon %.4f" % EPSILON)
    print("  b0..b4  " + "  ".join("%.6f" % value for value in b))
    for frequency, quality in pole_table(poles):
        print("  pole    w %.4f  Q %.3f" % (frequency, quality))

    # state matrix and sensitivities
    state, drive = flf_state(b, a0)
    gain_sensitivity, lead_sensitivity = sensitivities(state)
    print("\nHigh-Q sensitivity per integrator")
    print("  %-12s" % "integrator" + "".join("%9d" % (k + 1) for k in range(5)))
    print("  %-12s" % "1% gain" + "".join("%+9.2f" % v for v in gain_sensitivity))
    print("  %-12s" % "1 mrad lead" + "".join("%+9.2f" % v for v in lead_sensitivity))

    # state peaks against the input, which the scale sets, and the noise gain
    # from integrator 1's input to the output at low frequency: the summing
    # node's conductances over that of the output's branch
    w = np.linspace(0.02, 2.0, 4000)
    states = np.array([np.linalg.solve(1j * x * np.eye(5) - state, drive) for x in w])
    print("\nState peaks against the input (scale %s)"
          % " ".join("%.2f" % value for value in SCALE))
    for k in range(5):
        peak = int(np.argmax(np.abs(states[:, k])))
        print("  x%d  %.3f at %.1f kHz" % (k + 1, abs(states[peak, k]), w[peak] * EDGE_HZ / 1e3))
    print("  noise gain of integrator 1 at low frequency: %.2f"
          % ((drive[0] - np.sum(state[0])) / -state[0, 4]))

    # integrator Q and OTA gain needed for a 3% high-Q tolerance, split evenly
    share = 100 * Q_TOLERANCE / 5
    coefficients = np.zeros((5, 5))
    coefficients[0] = state[0]
    for k in range(1, 5):
        coefficients[k, k - 1] = state[k, k - 1]
    summing = np.abs(coefficients).sum(axis=1) + np.abs(drive)
    print("\nIntegrator requirements (high Q within %.0f%%, %.2f%% each)" % (100 * Q_TOLERANCE, share))
    print("  %-4s %9s %10s %9s %12s" % ("k", "Gsum/wC", "Q int min", "A0 min", "wt min"))
    for k in range(5):
        lead_limit = 1e-3 * share / max(abs(lead_sensitivity[k]), 1e-6)
        q_integrator = 1 / lead_limit
        a0_min = 20 * math.log10(q_integrator * summing[k])
        wt_min = WT_SPREAD * EDGE_HZ * (1 + 1.5e-12 / (MODULES[k] * MODULE_NOMINAL_F)) / lead_limit
        print("  %-4d %9.3f %10.0f %7.1f dB %9.1f MHz" % (k + 1, summing[k], q_integrator, a0_min,
                                                        wt_min / 1e6))

    # in-place figures
    corners = list(figures)
    print("\nIn-place OTA figures (%s): wt MHz / A0 dB / p2 MHz" % args.inplace)
    print("  %-10s" % "corner" + "".join("%21s" % ("OTA%d" % (k + 1)) for k in range(5)))
    for corner in corners:
        print("  %-10s" % corner + "".join("%8.1f %5.1f %6.2f" % (
            wt / 1e6, gain, pole / 1e6) for wt, gain, pole in figures[corner]))

    # predistortion at the ripple edge from 1/A, blended from the corner mean
    # towards the worst corner (BLEND, or the search for the least worst-corner
    # ripple of the model)
    capacitors = [m * (MODULE_NOMINAL_F + MODULE_PARASITIC_F) for m in MODULES]
    frequencies = np.logspace(3, 6.3, 1200)
    mean = [np.mean([inverse_gain(figures[c][k], OMEGA) for c in corners]) for k in range(5)]

    def design(target):
        values = [predistortion(target[k], capacitors[k], summing[k]) for k in range(5)]
        return [v[0] for v in values], [v[1] for v in values]

    def worst(scale, ohms):
        results = {c: evaluate(coefficients, drive, capacitors, figures[c], ohms, scale,
                               frequencies) for c in corners}
        corner = max(results, key=lambda c: results[c][1])
        return corner, results[corner][1]

    worst_corner, _ = worst(*design(mean))
    search = []
    for blend in (np.linspace(0, 1, 11) if args.search else [args.blend]):
        target = [(1 - blend) * mean[k] + blend * inverse_gain(figures[worst_corner][k], OMEGA)
                  for k in range(5)]
        scale, ohms = design(target)
        search.append((worst(scale, ohms)[1], blend, scale, ohms))
    _, blend, conductance_scale, series_ohms = min(search)
    print("\nPredistortion: 1/A at the edge, %.2f of the way from the mean of %s to %s"
          % (blend, ", ".join(corners), worst_corner))
    print("  %-4s %10s %10s %12s %12s %12s" % ("k", "scale", "Rs ohm", "1/(wt C)", "Rs/(1/wt C)",
                                               "Rs module"))
    for k in range(5):
        wt_tt = figures["tt"][k][0] if "tt" in figures else figures[corners[0]][k][0]
        simple = 1 / (2 * math.pi * wt_tt * capacitors[k])
        print("  %-4d %10.5f %10.2f %12.2f %12.3f %12.1f" % (
            k + 1, conductance_scale[k], series_ohms[k], simple, series_ohms[k] / simple,
            series_ohms[k] * MODULES[k]))

    # drawn resistors
    names = {(0, -1): "Rin", (0, 0): "R11", (0, 1): "R12", (0, 2): "R13", (0, 3): "R14",
             (0, 4): "R15", (1, 0): "R2", (2, 1): "R3", (3, 2): "R4", (4, 3): "R5"}
    sensitive = {"R12", "R13", "R3"}
    drawn = {}
    print("\nDrawn values per side (C at %.0f pF per module)" % (MODULE_NOMINAL_F * 1e12))
    print("  %-5s %-10s %10s %10s %8s %9s %4s %9s" % ("name", "from", "ideal", "drawn", "W um",
                                                       "L um", "n", "sigma %"))
    for (k, j), name in names.items():
        weight = drive[0] if j < 0 else coefficients[k, j]
        ideal = 1 / (abs(weight) * OMEGA * capacitors[k])
        value = float("%.4g" % (ideal / conductance_scale[k]))
        area = AREA_SENSITIVE_UM2 if name in sensitive else AREA_PLAIN_UM2
        # the drawn core takes every summing resistor from one strip width
        core = INSTANCES[name][0] == "netlist/integ1.sp"
        width, length, segments, sigma = resistor_geometry(
            value, area, STANDARD_WIDTHS[0] if core else None)
        drawn[INSTANCES[name]] = (width, length, 2 * segments, value, value * segments)
        source = "input" if j < 0 else "x%d" % (j + 1)
        print("  %-5s %-10s %10.4g %10.4g %8.2f %9.2f %4d %9.3f" % (
            name, source, ideal, value, width, length, segments, 100 * sigma))
    for k in range(5):
        segments = SERIES_SEGMENTS[k]
        value = float("%.4g" % (series_ohms[k] * MODULES[k] * segments))
        width = STANDARD_WIDTHS[0]
        length = round(segment_length(width, value), 2)
        if length < 1.0:
            raise SystemExit("series resistor of integrator %d too short: L %.2f um" % (k + 1, length))
        path = "netlist/integ%d.sp" % (k + 1)
        drawn[(path, r"XRs[PN]\d")] = (width, length, 2 * MODULES[k] * segments,
                                       value / segments, value)
        print("  %-5s %-10s %10s %10.4g %8.2f %9.2f %4d   %d modules" % (
            "Rs%d" % (k + 1), "series", "", value, width, length, segments, MODULES[k]))

    # full response with the drawn values at each corner
    ideal = evaluate(coefficients, drive, capacitors, [(1e15, 200.0, 1e16)] * 5, [1e-3] * 5,
                     [1] * 5, frequencies)
    print("\nFull response (ripple to the 3 dB edge of the design)")
    print("  %-24s %8s %8s %9s %10s" % ("case", "high Q", "dQ %", "ripple dB", "edge kHz"))
    rows = [("ideal OTAs", ideal)]
    for corner in corners:
        rows.append(("%s, predistorted" % corner,
                     evaluate(coefficients, drive, capacitors, figures[corner], series_ohms,
                              conductance_scale, frequencies)))
    for corner in corners[:1]:
        rows.append(("%s, none" % corner,
                     evaluate(coefficients, drive, capacitors, figures[corner], [1e-3] * 5,
                              [1] * 5, frequencies)))
    for label, (quality, ripple, edge) in rows:
        print("  %-24s %8.3f %+8.1f %9.3f %10.1f" % (label, quality, 100 * (quality / 5.556 - 1),
                                                    ripple, edge / 1e3))

    range_one(args, figures, coefficients, drive, capacitors, summing)

    if args.apply:
        apply_geometry(drawn)
        print("\nResistor lengths written into the netlists")


if __name__ == "__main__":
    main()
