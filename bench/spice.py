# ==============================================================================
# spice.py             ngspice runs for the command benches
# ==============================================================================
"""Writes a deck into the run folder, runs ngspice on one thread and checks it."""

import os
import re
import subprocess
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import poles, response  # noqa: E402
from measure.common import MeasureError  # noqa: E402
from measure.rawfile import read_last_point, read_raw  # noqa: E402

# "transient op started": every DC method failed and ngspice fell back to a
# pseudo-transient, whose end state need not be the operating point
ERROR_MARKERS = ("error", "aborted", "singular matrix", "timestep too small",
                 "could not find", "unknown subckt", "no such vector", "transient op started")

# DC servo of the lossless integrators. Integrators 2 to 5 hold no resistor
# across their capacitors, so each state's DC level is set by the next
# integrator's offset through a chain of OTA gains: the DC equations are
# ill-conditioned, and with the extracted core Newton fails even from the
# settled state, with or without its parasitic capacitors. The servo puts
# 1 TH in series with a DC source from each output to the summing node that
# its capacitor feeds, where the reset switch sits. The source holds the
# difference of the two nodes in the settled state, so the servo carries no
# current at that state and the operating point stays the circuit's own
# (check_state). At 1 kHz it is 6e15 Ohm beside the 8 MOhm of 20 pF, so the
# AC, noise and loop runs do not see it.
SERVO_HENRY = 1e12
SERVO_INTEGRATORS = (2, 3, 4, 5)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit("%s is not set: run this bench through signoff" % name)
    return value


def run_folder():
    folder = Path(environment("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def deck_head(title):
    """Title, the corner's models and the cells under test."""
    return "\n".join([
        "* %s" % title,
        ".include %s" % environment("SIGNOFF_HEADER"),
        ".include %s" % environment("SIGNOFF_NETLIST"),
        "",
    ])


# project netlists above the leaf blocks, in order of inclusion
LEVELS = ("netlist/wire_loads.sp", "netlist/integ1.sp", "netlist/integ2.sp", "netlist/integ3.sp",
          "netlist/integ4.sp", "netlist/integ5.sp", "netlist/dhoflf.sp")
BELOW_TOP = LEVELS[:-1]
LEAVES = ("ota1", "ota2", "ota3", "ota4", "ota5", "cmfb1", "cmfb2", "bias", "tune_cap", "tune_cap_est",
          "reset_switch")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def supplied_cells():
    """Names of the subcircuits that signoff supplies in $SIGNOFF_NETLIST."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text(errors="replace")
    return {name.lower() for name in SUBCKT.findall(text)}


def levels_text(files=LEVELS):
    """.include lines for the project's cells that signoff does not supply.

    A cell given twice is a silent fault, since ngspice keeps the first
    definition and only warns, so a cell supplied by signoff (a drawn and
    extracted one) is never included again. Leaf blocks that signoff does not
    supply, such as those of the other integrators in the core's configuration,
    come from their schematics.
    """
    supplied = supplied_cells()
    lines = []
    for path in ["netlist/%s.sp" % cell for cell in LEAVES] + list(files):
        names = {name.lower() for name in SUBCKT.findall((ROOT / path).read_text())}
        if not names:
            raise MeasureError("%s defines no subcircuit" % path)
        if not names & supplied:
            lines.append(".include %s" % path)
    return "\n".join(lines)


def run(name, text, minutes=20):
    """Run deck text as NAME.sp in the run folder; raise on any ngspice error."""
    folder = run_folder()
    (folder / ".spiceinit").write_text(
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        "setcs sourcepath = ( $sourcepath %s )\n" % ROOT)
    deck = folder / ("%s.sp" % name)
    deck.write_text(text)
    log = folder / ("%s.log" % name)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=60 * minutes)
    lines = log.read_text(errors="replace").lower().splitlines()
    bad = [line for line in lines if any(marker in line for marker in ERROR_MARKERS)
           and "warning" not in line]
    if result.returncode != 0 or bad:
        raise MeasureError("ngspice failed on %s (exit %d): %s"
                           % (deck, result.returncode, "; ".join(bad[:3]) or "see the log"))
    return folder


def subckt_ports(text, name):
    """Port names of subcircuit NAME in netlist text, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % name, joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasureError("no subcircuit %s" % name)
    return match.group(1).split()


def instance_nets(text, instance, cell):
    """{port: net} of INSTANCE of CELL in the top-cell text."""
    ports = subckt_ports((ROOT / "netlist" / ("%s.sp" % cell)).read_text(), cell)
    lines = [line for line in re.sub(r"\n\+", " ", text).splitlines()
             if re.match(r"%s\s" % instance, line)]
    if len(lines) != 1:
        raise MeasureError("top cell: no single instance %s" % instance)
    return dict(zip(ports, lines[0].split()[1:1 + len(ports)]))


def servo_top(nodeset, text=None):
    """Top-cell TEXT (netlist/dhoflf.sp by default) with the DC servo, anchored
    on the settled state in the run folder's file NODESET."""
    text = (ROOT / "netlist" / "dhoflf.sp").read_text() if text is None else text
    pins = subckt_ports(text, "dhoflf")
    settled = read_nodeset(run_folder() / nodeset)

    def level(net):
        name = "v(%s)" % (net if net in pins else "xdut.%s" % net)
        if name not in settled:
            raise MeasureError("%s: no settled level of %s" % (nodeset, name))
        return settled[name]

    servo = ["* DC servo of the bench, anchored on the settled state (spice.py)"]
    for k in SERVO_INTEGRATORS:
        nets = instance_nets(text, "Xint%d" % k, "integ%d" % k)
        for side, (out, summing) in enumerate((("outp", "sumn"), ("outn", "sump"))):
            a, b = nets[out], nets[summing]
            servo += ["Lservo%d%d  %s  servo%d%d  %g" % (k, side, a, k, side, SERVO_HENRY),
                      "Vservo%d%d  servo%d%d  %s  DC %.12g" % (k, side, k, side, b,
                                                                level(a) - level(b))]
    lines = text.splitlines()
    end = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not end:
        raise MeasureError("top cell: no .ends")
    lines[end[0]:end[0]] = servo
    return "\n".join(lines) + "\n"


_SETTLED = {}

# solver and step control of a wake-up whose end state alone is used (see
# settled_nodeset); the step limit goes in its tran line
SETTLE_OPTIONS = ".options klu method=gear trtol=50"
SETTLE_STEP_LIMIT = "1u"

# largest distance of an operating point from the settled state
STATE_TOLERANCE_V = 2e-3


def settled_nodeset(code, extra="", levels=None):
    """Write a .nodeset file, the filter settled 100 us after a wake-up at CODE.

    The DC operating point of the whole filter is ill-conditioned: gmin and
    source stepping fail on some mismatch samples although the circuit settles.
    The state that a wake-up reaches is the physical operating point. Given as
    .nodeset to 12 digits it lets Newton or true gmin stepping converge; six
    digits (wrnodev) left some cases to the transient operating point. Only the
    last microsecond is written, with every node. EXTRA is added to the deck
    and LEVELS gives the cells. Returns the file name; a circuit settled once in
    this process is not settled again.

    Only the end state of the wake-up is used, and check_state holds every
    later operating point to it, so the wake-up runs on KLU (which has no
    .nodeset to honour here) with Gear integration, trtol = 50 instead of 7
    and a step limit of 1 us. At fast_hot, code 3 its analysis took 18 s
    against 55 s with the default solver, tolerances and a 200 ns limit, and
    the state came within 0.1 mV of that run's on every node, as it did at
    slow_cold. Trapezoidal integration at trtol = 50 left a switched well at
    fast_hot 5.8 mV off (its ringing on a stiff node), which Gear damps. The
    runs that start from the .nodeset keep the default solver, because KLU
    drops a nodeset on a node that has no matrix element of its own.
    """
    levels = levels_text() if levels is None else levels
    key = (code, extra, levels)
    if key in _SETTLED:
        return _SETTLED[key]
    name = "settled_%d_c%d" % (len(_SETTLED), code)
    text = deck_head("%s: wake-up at code %d, for its operating point" % (name, code)) + """
.param en_start=0 en_end=1 t_en=1u vdd_start={vdd} t_ramp=1n code=%d
%s
.include bench/fixture.inc
Vac       dif  0    DC 0
%s
%s
.control
set num_threads=1
tran 100n 100u 99u %s uic
write %s.raw
.endc
.end
""" % (code, levels, extra, SETTLE_OPTIONS, SETTLE_STEP_LIMIT, name)
    folder = run(name, text)
    state = node_voltages(folder / ("%s.raw" % name))
    nodeset = [".nodeset %s = %.12g" % (node, value) for node, value in sorted(state.items())]
    (folder / ("%s.nodeset" % name)).write_text("\n".join(nodeset) + "\n")
    _SETTLED[key] = "%s.nodeset" % name
    return _SETTLED[key]


def read_nodeset(path):
    """{v(node): volts} of a .nodeset file written by settled_nodeset."""
    settled = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0] != ".nodeset" or fields[2] != "=":
            raise MeasureError("%s: unreadable line '%s'" % (path, line))
        settled[fields[1]] = float(fields[3])
    return settled


def node_voltages(path):
    """Node voltages at the last point of a raw file, device-internal nodes left out."""
    state = {name: value for name, value in read_last_point(path).items()
             if name.startswith("v(") and "#" not in name}
    if not state:
        raise MeasureError("%s: no node voltages" % path)
    return state


def check_state(folder, name, nodeset):
    """MeasureError unless the operating point written as NAME.raw is the settled state.

    The operating point of an AC, noise or loop run is found again by ngspice for
    each analysis. Every method it may fall back to can end in another state of
    this ill-conditioned circuit, so the point is compared node by node with the
    state that the wake-up reached.
    """
    settled = read_nodeset(folder / nodeset)
    point = node_voltages(folder / ("%s.raw" % name))
    common = set(settled) & set(point)
    if len(common) < 0.9 * len(settled):
        raise MeasureError("%s: only %d of %d settled nodes in the operating point"
                           % (name, len(common), len(settled)))
    worst = max(common, key=lambda node: abs(point[node] - settled[node]))
    error = abs(point[worst] - settled[worst])
    if error > STATE_TOLERANCE_V:
        raise MeasureError("%s: the operating point is not the settled state (%s %.4f V "
                           "against %.4f V)" % (name, worst, point[worst], settled[worst]))


def settled_deck(title, code, analysis, extra="", options=""):
    """Deck of the enabled filter at CODE, driven by Vac (AC 1) on dif, whose
    operating point starts from its settled state and is written as op.raw
    for check_state. ANALYSIS is the control part, EXTRA changes the circuit
    (a temperature) and OPTIONS only the solver. The top cell carries the DC
    servo."""
    nodeset = settled_nodeset(code, extra)
    return deck_head(title) + """%s
%s
.param en_start=1 en_end=1 t_en=1u vdd_start={vdd} t_ramp=1n code=%d
%s
%s
.include bench/fixture.inc
.include %s
Vac       dif  0    DC 0 AC 1
.control
set num_threads=1
op
write op.raw
%s
.endc
.end
""" % (options, extra, code, levels_text(BELOW_TOP), servo_top(nodeset), nodeset, analysis)


def settled_run(name, text, code, extra="", minutes=20):
    """Run a settled deck and check its operating point; returns the run folder."""
    folder = run(name, text, minutes)
    (folder / "op.raw").rename(folder / ("%s_op.raw" % name))
    check_state(folder, "%s_op" % name, settled_nodeset(code, extra))
    return folder


def code_sweep(name, codes, extra=""):
    """AC response of the whole filter at each tuning code: {code: (f, h)}."""
    responses = {}
    for code in codes:
        text = settled_deck("%s: AC response at code %d" % (name, code), code,
                            "ac dec 200 1k 3meg\nwrite %s_%d.raw v(outp) v(outn)"
                            % (name, code), extra)
        folder = settled_run("%s_c%d" % (name, code), text, code, extra)
        plot = read_raw(folder / ("%s_%d.raw" % (name, code)), names=["v(outp)", "v(outn)"])
        responses[code] = (plot.axis, plot["v(outp)"] - plot["v(outn)"])
    check_codes_differ(responses)
    return responses


def check_codes_differ(responses):
    """MeasureError when two codes of one run give the same 3 dB edge."""
    edges = {code: response.design_edge(f, response.to_db(h)) for code, (f, h) in responses.items()}
    codes = sorted(edges)
    for first, second in zip(codes, codes[1:]):
        if abs(edges[first] / edges[second] - 1) < 1e-4:
            raise MeasureError("codes %d and %d give the same edge, %.6g Hz: the code did not "
                               "reach the circuit" % (first, second, edges[first]))


# ------------------------------------------------------------------------------
# Tuning-code search
# ------------------------------------------------------------------------------

FIXED_PF = 15.0
STEP_PF = 1.75
CODES = range(8)


def predicted_code(edge_hz, code):
    """Code that brings a 3 dB edge measured at code nearest the target."""
    scale = edge_hz * (FIXED_PF + STEP_PF * code)
    return min(CODES, key=lambda k: abs(scale / (FIXED_PF + STEP_PF * k) - response.TARGET_HZ))


def code_search(name, extra=""):
    """Responses at the nominal code and around the best one: {code: (f, h)}.

    The edge falls steadily with the code, so the distance to the target has a
    single minimum. The search starts from the prediction of the nominal code
    and extends until the best code has a simulated neighbour on each side.
    """
    nominal = response.NOMINAL_CODE
    responses = code_sweep("%s_%d" % (name, nominal), [nominal], extra)
    f, h = responses[nominal]
    guess = predicted_code(response.design_edge(f, response.to_db(h)), nominal)
    wanted = {k for k in (guess - 1, guess, guess + 1) if k in CODES}
    for _ in CODES:
        missing = sorted(wanted - set(responses))
        if not missing:
            break
        responses.update(code_sweep("%s_%s" % (name, "_".join(map(str, missing))), missing, extra))
        best = trim(responses)["code"]
        wanted = {k for k in (best - 1, best, best + 1) if k in CODES}
    return responses


def trim(responses):
    """Figures of the trim search over a {code: (f, h)} sweep."""
    codes = sorted(responses)
    return response.trim_figures(
        codes, [(f, response.to_db(h)) for f, h in (responses[c] for c in codes)])


def report(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
