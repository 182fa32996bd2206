#!/usr/bin/env python3
# ==============================================================================
# tables.py            Results tables from a whole sign-off run
# ==============================================================================
"""python3 doc/tables.py [--rst]: one line a row, one column a corner.

Reads spec/values.csv that `signoff run` leaves for each configuration in
build/signoff/, so the tables in the README and datasheet are made from one
whole run. Mismatch rows give the least and greatest sample.
"""

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("dhoflf", "core")
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")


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


def text(value):
    if isinstance(value, tuple):
        return "%.4g to %.4g" % value
    return "%.4g" % value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rst", action="store_true", help="reStructuredText list-table")
    parser.add_argument("--root", type=Path, default=ROOT, help="checkout that ran signoff")
    args = parser.parse_args()

    lines = []
    header = ["Row", "Unit", "Netlist"] + list(CORNERS)
    body = []
    for config in CONFIGS:
        for name, (unit, netlist, columns) in cells(read_values(config, args.root)).items():
            body.append([name, unit, netlist] + [text(columns[c]) if c in columns else ""
                                                 for c in CORNERS])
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
