#!/usr/bin/env python3
# ==============================================================================
# trim.py              Tuning-code search on the whole filter
# ==============================================================================

import sys

from spice import MeasureError, code_search, poles, report, response, trim


def main():
    try:
        responses = code_search("trim")
        figures = trim(responses)
        f, h = responses[figures["code"]]
        polarity = abs(response.phase_deg(f, h, 1e3))
        quality, pair_hz, fit_error = poles.high_pair(f, h)
    except MeasureError as error:
        print("trim: %s" % error, file=sys.stderr)
        return 1
    report({
        "code":                 figures["code"],
        "ripple_db":            figures["ripple_db"],
        "edge_khz":             figures["edge_khz"],
        "design_edge_khz":      figures["design_edge_khz"],
        "untuned_edge_khz":     figures["untuned_edge_khz"],
        "atten_1mhz_db":        figures["atten_1mhz_db"],
        "phase_1khz_deg":       polarity,
        "q_high":               quality,
        "q_high_khz":           pair_hz / 1e3,
        "q_fit_error_pct":      fit_error * 100,
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
