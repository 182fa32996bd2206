#!/usr/bin/env python3
# ==============================================================================
# drift.py             Ripple with the 27 C code held over temperature
# ==============================================================================

import sys

from spice import MeasureError, code_search, code_sweep, report, response, trim

TEMPERATURES = (-40, 85)


def main():
    try:
        code = trim(code_search("drift_27c", ".temp 27"))["code"]
        ripples = {}
        for temperature in TEMPERATURES:
            name = "drift_%dc" % temperature if temperature >= 0 else "drift_m%dc" % -temperature
            f, h = code_sweep(name, [code], ".temp %d" % temperature)[code]
            gain_db = response.to_db(h)
            ripples[temperature] = response.ripple(f, gain_db, response.design_edge(f, gain_db))
    except MeasureError as error:
        print("drift: %s" % error, file=sys.stderr)
        return 1
    report({"code": code, "ripple_cold_db": ripples[-40], "ripple_hot_db": ripples[85],
            "ripple_db": max(ripples.values())})
    return 0


if __name__ == "__main__":
    sys.exit(main())
