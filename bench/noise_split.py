#!/usr/bin/env python3
# ==============================================================================
# noise_split.py       Output noise split by device, outside sign-off
# ==============================================================================
"""Reruns the deck of the noise bench with per-device summaries.

    python3 bench/noise_split.py build/signoff/dhoflf.sim.noise/spec/noise/tt
    python3 bench/noise_split.py FOLDER --netlist

FOLDER is the run folder that the noise bench left (noise.sp, its nodeset, the
header and cells of the corner). With --netlist the leaf cells are taken from
netlist/ instead of the copy in FOLDER, so that a size change can be judged
before the noise bench runs again; its operating point then starts from the
nodeset of the old sizes, and the figure is only a guide until the bench
confirms it. Every figure is integrated differential output noise, 1 kHz to
1 MHz, in uV rms; groups add in power.
"""

import argparse
import math
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LEAVES = ("ota1", "ota2", "ota3", "ota4", "ota5", "cmfb1", "cmfb2", "bias", "tune_cap", "tune_cap_est",
          "reset_switch")
# cells that signoff supplies in the run folder, above the leaves
DRAWN = ("integ1",)

ANALYSIS = re.compile(r"^noise\s+(.*\S)\s*$", re.MULTILINE)
ENTRY = re.compile(r"^onoise_total([._])(\S+)\s+=\s+(\S+)\s*$")
MOSFET = re.compile(r"^m\.(\S+)\.msky130_fd_pr__[np]fet_01v8(?:\.(\w+))?$")
RESISTOR = re.compile(r"^r\.(\S+?)(?:\.x\d+)?\.(rbody|rhead)(?:_(\w+))?$")

# OTA device roles, by instance name
ROLES = {"xm1": "pair", "xm2": "pair", "xm3": "load", "xm4": "load", "xm0": "tail",
         "xm11": "cascode", "xm12": "cascode", "xm5": "output", "xm6": "output",
         "xm7": "sink", "xm8": "sink", "xm9": "start-up", "xm10": "start-up",
         "xm21": "replica", "xm22": "replica", "xm23": "replica", "xm24": "replica",
         "xm25": "sink", "xm26": "sink"}


class SplitError(Exception):
    pass


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def split_deck(folder, netlist):
    text = (folder / "noise.sp").read_text()
    found = ANALYSIS.search(text)
    if not found:
        raise SplitError("%s: no noise analysis line" % (folder / "noise.sp"))
    fields = found.group(1).split()
    if len(fields) != 6:
        raise SplitError("unexpected noise line: %s" % found.group(0))
    text = text.replace(found.group(0), "noise %s 1\nsetplot noise2\nprint all > split.txt"
                        % found.group(1), 1)
    if netlist:
        cells = str(folder / "cells.spice")
        if cells not in text:
            raise SplitError("the deck does not include %s" % cells)
        text = text.replace(".include %s" % cells, "\n".join(
            ".include %s" % (ROOT / "netlist" / ("%s.sp" % cell)) for cell in LEAVES + DRAWN))
    return text


def run(folder, text):
    deck = folder / "noise_split.sp"
    deck.write_text(text)
    (folder / "split.txt").unlink(missing_ok=True)
    log = folder / "noise_split.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1200)
    lines = log.read_text(errors="replace").lower().splitlines()
    bad = [line for line in lines if ("error" in line or "transient op started" in line
                                      or "singular" in line) and "warning" not in line]
    if result.returncode != 0 or bad:
        raise SplitError("ngspice failed (exit %d), see %s: %s"
                         % (result.returncode, log, "; ".join(bad[:3])))
    table = folder / "split.txt"
    if not table.exists():
        raise SplitError("ngspice wrote no summary, see %s" % log)
    return table.read_text()


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

def contributions(text):
    """Total and {(path, kind): power in V^2}, kind flicker or thermal."""
    total = None
    parts = defaultdict(float)
    for line in text.splitlines():
        found = ENTRY.match(line)
        if not found:
            continue
        separator, name, value = found.groups()
        value = float(value)
        mosfet = MOSFET.match(name)
        resistor = RESISTOR.match(name)
        if mosfet and mosfet.group(2):
            kind = "flicker" if mosfet.group(2) == "1overf" else "thermal"
            parts[(mosfet.group(1), kind)] += value ** 2
        elif resistor and resistor.group(3):
            kind = "flicker" if resistor.group(3) == "1overf" else "thermal"
            parts[(resistor.group(1), kind)] += value ** 2
    for line in text.splitlines():
        if line.startswith("onoise_total ="):
            total = float(line.split("=")[1])
    if total is None or not parts:
        raise SplitError("no onoise_total or no device entries in the summary")
    return total, parts


def group_of(path):
    """Readable group of a device path such as xdut.xint1.xota.xm1."""
    names = path.split(".")
    if names[0] == "xdut":
        names = names[1:]
    if len(names) >= 3 and names[0].startswith("xint") and names[1] == "xota":
        return "OTA%s %s" % (names[0][4:], ROLES.get(names[2], "other")), names
    if len(names) >= 2 and names[0].startswith("xint") and names[1] == "xcmfb":
        return "CMFB%s" % names[0][4:], names
    if names[0].startswith("xint") and len(names) >= 2 and names[1].startswith("xr"):
        return "R %s" % names[1][1:].rstrip("0123456789").rstrip("pn").upper(), names
    if names[0].startswith("xr"):
        return "R %s" % names[0][1:].rstrip("pn").upper(), names
    if names[0].startswith("xint"):
        return "integrator %s switches" % names[0][4:], names
    return names[0][1:], names


def summary(total, parts):
    groups = defaultdict(lambda: defaultdict(float))
    for (path, kind), power in parts.items():
        name, _ = group_of(path)
        groups[name][kind] += power
    kinds = defaultdict(float)
    for (path, kind), power in parts.items():
        resistor = group_of(path)[0].startswith("R ")
        kinds["resistor" if resistor else "MOSFET %s" % kind] += power
    return groups, kinds


def uv(power):
    return 1e6 * math.sqrt(power)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--netlist", action="store_true",
                        help="leaf cells from netlist/ instead of the run folder")
    parser.add_argument("--top", type=int, default=25, help="groups listed")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    try:
        total, parts = contributions(run(folder, split_deck(folder, arguments.netlist)))
    except (SplitError, OSError, subprocess.TimeoutExpired) as error:
        print("noise_split: %s" % error, file=sys.stderr)
        return 1

    groups, kinds = summary(total, parts)
    found = sum(parts.values())
    print("total             %8.1f uV" % (1e6 * total))
    print("sum of devices    %8.1f uV" % uv(found))
    if abs(math.sqrt(found) / total - 1) > 0.02:
        print("noise_split: the devices do not add up to the total", file=sys.stderr)
        return 1
    for name in sorted(kinds):
        print("%-17s %8.1f uV" % (name, uv(kinds[name])))
    print()
    print("%-24s %9s %9s %9s" % ("group", "flicker", "thermal", "total"))
    ranked = sorted(groups.items(), key=lambda item: -sum(item[1].values()))
    for name, value in ranked[:arguments.top]:
        print("%-24s %9.1f %9.1f %9.1f" % (name, uv(value["flicker"]), uv(value["thermal"]),
                                           uv(value["flicker"] + value["thermal"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
