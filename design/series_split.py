#!/usr/bin/env python3
# ==============================================================================
# series_split.py      Model Q with series resistance ahead of fixed plates
# ==============================================================================
"""python3 design/series_split.py [--root CHECKOUT]

Reads the model parameters that the model bench leaves at every corner of a
whole sign-off run (build/signoff/dhoflf/spec/model/CORNER/model_parameters.json)
and prints the model's high-pair Q and ripple at each corner's best code when
a share of every integrator's series resistance is moved ahead of the fixed
plates alone. Parallel branches of time constants t_i give Rs = sum(C_i t_i)/C^2,
so that share scales as (C at code 3 / C)^2, and the series resistance at
code 3 is kept.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
from measure import response  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SHARES = (0.0, 0.2, 0.33, 0.5)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=ROOT, help="checkout that ran signoff")
    args = parser.parse_args()
    f = np.logspace(3, np.log10(3e6), 3000)
    runs = {}
    for corner in CORNERS:
        path = (args.root / "build" / "signoff" / "dhoflf" / "spec" / "model" / corner
                / model.PARAMETER_FILE)
        if not path.is_file():
            raise SystemExit("series_split: %s is missing" % path)
        runs[corner] = json.loads(path.read_text())

    print("share  " + "  ".join("%-22s" % corner for corner in CORNERS))
    for share in SHARES:
        cells = []
        for corner in CORNERS:
            code = runs[corner]["code"]
            by_code = runs[corner]["parameters"]
            values = dict(by_code[str(code)])
            for k in range(1, 6):
                ratio = by_code["3"]["c%d" % k] / values["c%d" % k]
                values["rs%d" % k] *= (1 - share) + share * ratio ** 2
            gain_db = response.to_db(model.transfer(values, f))
            cells.append("code %d Q %.3f %.2f dB" % (
                code, model.high_pair_q(values),
                response.ripple(f, gain_db, response.design_edge(f, gain_db))))
        print("%-5g  " % share + "  ".join("%-22s" % cell for cell in cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
