#!/usr/bin/env python3
# ==============================================================================
# noise.py             Output noise at the corner's best code
# ==============================================================================

import sys

from spice import MeasureError, code_search, report, settled_deck, settled_run, trim


def main():
    try:
        code = trim(code_search("noise_codes"))["code"]

        analysis = "\n".join(["noise v(outp,outn) Vac dec 40 1k 1meg",
                              "setplot noise2",
                              "let total_uv = 1e6 * onoise_total",
                              'echo "vn_uv = $&total_uv"'])
        # the default sparse solver, because KLU breaks .noise
        text = settled_deck("noise: differential output noise at code %d" % code, code,
                            analysis, options=".options sparse")
        folder = settled_run("noise", text, code)
        lines = (folder / "noise.log").read_text().splitlines()
        values = [float(line.split("=")[1]) for line in lines if line.startswith("vn_uv =")]
        if len(values) != 1:
            raise MeasureError("noise: no integrated figure in the log")
    except MeasureError as error:
        print("noise: %s" % error, file=sys.stderr)
        return 1
    report({"code": code, "vn_uv": values[0]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
