#!/usr/bin/env python3
# ==============================================================================
# tables.py            Results tables from a whole sign-off run
# ==============================================================================
"""python3 doc/tables.py [--rst] [--sweep]: one line a row, one column a corner.

Reads spec/values.csv that `signoff run` leaves for each configuration in
build/signoff/, so the tables in the README and datasheet are made from one
whole run. Mismatch rows give the least and greatest sample. --sweep gives
the model bench's figures at every code instead, from its printed lines in the
run or, with --sweeps, in the folder of make model-sweeps.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("dhoflf", "core")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


def limits(config):
    """{row: limit text} from the configuration and the files it includes."""
    found, files = {}, [ROOT / "signoff" / ("%s.toml" % config)]
    while files:
        data = tomllib.loads(files.pop().read_text())
        if "include" in data:
            files.append(ROOT / data["include"])
        for spec in data.get("spec", []):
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


def source(config, netlist, root):
    """From column: signoff's netlist word, with the drawn cells of a mixed run named.

    signoff calls a run "schematic" while any cell in it is; the whole-filter
    configuration simulates integrator 1 extracted and the rest from schematics.
    """
    drawn = drawn_cells(config, root)
    if netlist == "layout":
        return "extracted core"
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
    args = parser.parse_args()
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
            origin = source(config, netlist, args.root)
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
