#!/usr/bin/env python3
# ==============================================================================
# tables.py            Results tables from a whole sign-off run
# ==============================================================================
"""python3 doc/tables.py [--rst] [--sweep] [--characterise FOLDER]: one line a row.

Reads spec/values.csv that `signoff run` leaves for each configuration in
build/signoff/, so the tables in the README and datasheet are made from one
whole run. Mismatch rows give the least and greatest sample. --sweep gives
the model bench's figures at every code instead, from its printed lines in the
run or, with --sweeps, in the folder of make model-sweeps. --characterise
gathers the row lines that signoff sim printed into the logs of make
characterise, one line a row with signoff's verdict and what was simulated.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("dhoflf", "core")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def spec_rows(config, root=ROOT):
    """The [[spec]] rows of the configuration and of the files it includes."""
    files = [root / "signoff" / ("%s.toml" % config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        if "include" in data:
            files.append(root / data["include"])
        yield from data.get("spec", [])


def limits(config):
    """{row: limit text} from the configuration and the files it includes."""
    found = {}
    for spec in spec_rows(config):
        bounds = []
        if "min" in spec:
            bounds.append("at least %g" % spec["min"])
        if "max" in spec:
            bounds.append("at most %g" % spec["max"])
        text = ", ".join(bounds) or "printed"
        if spec.get("stretch"):
            text += ", stretch"
        found[spec["name"]] = text
    return found


def drawn_cells(config, root):
    """Cells that the configuration of the run gives a layout, simulated extracted."""
    data = tomllib.loads((root / "signoff" / ("%s.toml" % config)).read_text())
    return [cell["name"] for cell in data.get("cell", []) if "layout" in cell]


def block_benches(config, root):
    """Deck benches of the configuration that hold no drawn cell: their deck
    neither includes the levels above the leaves nor names a drawn cell."""
    data = tomllib.loads((root / "signoff" / ("%s.toml" % config)).read_text())
    drawn = drawn_cells(config, root)
    found = set()
    for bench in data.get("bench", []):
        if "deck" not in bench:
            continue
        deck = (root / bench["deck"]).read_text()
        if "levels.inc" not in deck and not any(re.search(r"\b%s\b" % cell, deck)
                                               for cell in drawn):
            found.add(bench["name"])
    return found


def source(config, netlist, root, row=None):
    """From column: signoff's netlist word, with the drawn cells of a mixed run named.

    signoff calls a run "schematic" while any cell in it is; the whole-filter
    configuration simulates integrator 1 extracted and the rest from schematics,
    except in a deck bench of one block, which holds no drawn cell.
    """
    drawn = drawn_cells(config, root)
    if netlist == "layout":
        return "extracted core"
    bench = {spec["name"]: spec.get("figure", "").split(".")[0]
             for spec in spec_rows(config, root)}.get(row)
    if bench in block_benches(config, root):
        return "%s block, schematic" % bench
    if netlist == "schematic" and drawn:
        return "extracted %s, rest schematic" % ", ".join(drawn)
    return netlist


def read_values(config, root):
    path = root / "build" / "signoff" / config / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit("tables: %s is missing; run signoff run signoff/%s.toml first"
                         % (path, config))
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def cells(rows):
    """{row: (unit, netlist, {corner: text})} from the values of one configuration."""
    table = {}
    for entry in rows:
        name, where = entry["row"], entry["where"]
        corner = where.split()[0]
        if corner not in CORNERS:
            raise SystemExit("tables: unknown corner in %r" % where)
        unit, netlist, columns = table.setdefault(name, (entry["unit"], entry["netlist"], {}))
        value = float(entry["value"])
        if "sample" in where:
            low, high = columns.get(corner, (value, value))
            columns[corner] = (min(low, value), max(high, value))
        else:
            columns[corner] = value
    return table


def sweep_lines(root, sweeps=None):
    """reStructuredText table of the model's edge, Q and settling per code and corner,
    from a whole sign-off run or from the folder that make model-sweeps fills."""
    figures = {}
    for corner in CORNERS:
        if sweeps:
            log = sweeps / ("model_%s.figures" % corner)
        else:
            log = root / "build" / "signoff" / "dhoflf" / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit("tables: %s is missing" % log)
        values = {}
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if value:
                values[name.strip()] = float(value)
        figures[corner] = values
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Code"]
    lines.extend("     - " + corner for corner in CORNERS)
    for code in range(8):
        lines.append("   * - %d" % code)
        for corner in CORNERS:
            values = figures[corner]
            try:
                lines.append("     - %.1f / %.3f / %.1f" % (
                    values["edge_code%d_khz" % code], values["q_code%d" % code],
                    values["settle_code%d_us" % code]))
            except KeyError as error:
                raise SystemExit("tables: the model bench at %s printed no %s" % (corner, error))
    return lines


# row line of signoff sim: "row NAME, VERDICT on the NETLIST: VALUE UNIT (LIMIT) at WHERE",
# or "row NAME, not measured: REASON"
ROW_LINE = re.compile(r"^row (\S+), (met|missed|measured) on the (\S+): (\S+) (.*?)\s*\((.*)\) at (.+)$")
ROW_UNMEASURED = re.compile(r"^row (\S+), not measured: (.*)$")


def characterise_lines(folder, root):
    """Table of the row lines in the .log files of FOLDER; missed and unmeasured rows flagged."""
    logs = sorted(folder.glob("*.log"))
    if not logs:
        raise SystemExit("tables: no logs in %s; run make characterise" % folder)
    header = ["Row", "Value", "Unit", "Limit", "Where", "Verdict", "From"]
    body, missed = [], 0
    for log in logs:
        found = 0
        for line in log.read_text(errors="replace").splitlines():
            if not line.startswith("row "):
                continue
            found += 1
            match = ROW_LINE.match(line)
            if match:
                name, verdict, netlist, value, unit, limit, where = match.groups()
                origin = source("dhoflf", netlist, root, name)
                body.append([name, value, unit.strip(), limit, where, verdict, origin])
                missed += verdict == "missed"
                continue
            match = ROW_UNMEASURED.match(line)
            if not match:
                raise SystemExit("tables: %s: unreadable row line: %s" % (log.name, line))
            body.append([match.group(1), "", "", "", "", "not measured", match.group(2)])
            missed += 1
        if not found:
            body.append([log.stem, "", "", "", "", "no row line", "see %s" % log])
            missed += 1
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines.extend("| " + " | ".join(row) + " |" for row in body)
    lines.append("")
    lines.append("%d rows, %d missed or not measured" % (len(body), missed))
    return lines, missed


def text(value):
    if isinstance(value, tuple):
        return "%.4g to %.4g" % value
    return "%.4g" % value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rst", action="store_true", help="reStructuredText list-table")
    parser.add_argument("--root", type=Path, default=ROOT, help="checkout that ran signoff")
    parser.add_argument("--sweep", action="store_true", help="model figures at every code")
    parser.add_argument("--sweeps", type=Path, help="with --sweep, a build/sweeps folder")
    parser.add_argument("--characterise", type=Path, help="folder of make characterise's logs")
    args = parser.parse_args()
    if args.characterise:
        lines, missed = characterise_lines(args.characterise, args.root)
        print("\n".join(lines))
        return 1 if missed else 0
    if args.sweep:
        print("\n".join(sweep_lines(args.root, args.sweeps)))
        return 0

    lines = []
    header = ["Row", "Limit", "Unit", "From"] + list(CORNERS)
    body = []
    for config in CONFIGS:
        bounds = limits(config)
        for name, (unit, netlist, columns) in cells(read_values(config, args.root)).items():
            # the model bench compares the model with the transistors of that netlist
            origin = source(config, netlist, args.root, name)
            origin = "model, %s" % origin if name.startswith("model") else origin
            body.append([name, bounds.get(name, ""), unit, origin]
                        + [text(columns[c]) if c in columns else "" for c in CORNERS])
    if args.rst:
        lines.append(".. list-table::")
        lines.append("   :header-rows: 1")
        lines.append("")
        for row in [header] + body:
            lines.append("   * - " + row[0])
            lines.extend("     - " + cell for cell in row[1:])
    else:
        lines.append("| " + " | ".join(header) + " |")
        lines.append("|" + "---|" * len(header))
        lines.extend("| " + " | ".join(row) + " |" for row in body)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
