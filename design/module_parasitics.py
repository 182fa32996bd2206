#!/usr/bin/env python3
# ==============================================================================
# module_parasitics.py  Extracted capacitance of integrator 1's modules per code
# ==============================================================================
"""Capacitance between integrator 1's summing node and output at each code,
extracted and schematic, and the fit that gen_tune_cap.py gives the modules
of integrators 2 to 5 (tune_cap_est).

python3 design/module_parasitics.py RUN_FOLDER

RUN_FOLDER is a signoff run folder of the whole filter (header.spice and
cells.spice, with the extracted core), e.g. that of the trim bench at tt.
The OTA, CMFB and reset switches are off; every port sits on a source at
0.9 V, and outp and outn carry AC +1 and -1 at 100 kHz, as the filter drives
them, so that coupling from one side's plates to the other side's output
counts with its sign. C = Im(i(sumn) - i(sump)) / 2w, the two sides averaged.
The resistors from the summing nodes give real current only. The extra
capacitance of a module is fitted as a fixed part, one part for each selected
bit and one part for each pair of bits in different states, because the
coupling between two bit plates joins summing node and output only when one
plate is selected and the other parked on the output.
"""

import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODULES = 4
PROBE_HZ = 100e3
PORTS = ("inp inn x2p x2n x3p x3n x4p x4n x5p x5n outp outn outp outn sump sumn vcm bo bc "
         "en enb rst t2 t1 t0 vdd 0")
SCHEMATIC = ("integ1", "ota1", "cmfb1", "tune_cap", "reset_switch")


def deck(cells, code):
    bits = ["1.8" if code >> bit & 1 else "0" for bit in (2, 1, 0)]
    sources = ["V%s %s 0 0.9" % (net, net) for net in
               ("inp inn x2p x2n x3p x3n x4p x4n x5p x5n sump sumn vcm").split()]
    return "\n".join(["* module capacitance of integrator 1 at code %d" % code, cells,
                      "Xi %s integ1" % PORTS, "Vdd vdd 0 1.8", "Voutp outp 0 0.9 AC 1",
                      "Voutn outn 0 0.9 AC -1",
                      *sources, "Vbo bo 0 0", "Vbc bc 0 0", "Ven en 0 0", "Venb enb 0 1.8",
                      "Vrst rst 0 0", "Vt2 t2 0 %s" % bits[0], "Vt1 t1 0 %s" % bits[1],
                      "Vt0 t0 0 %s" % bits[2], ".control", "set num_threads=1",
                      "ac lin 1 %g %g" % (PROBE_HZ, PROBE_HZ),
                      "print (imag(i(vsumn)) - imag(i(vsump))) / 2", ".endc", ".end", ""])


def capacitance(cells, code, folder):
    path = folder / ("c%d.sp" % code)
    path.write_text(deck(cells, code))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.strip().startswith("(imag(")]
    if result.returncode != 0 or len(lines) != 1:
        raise SystemExit("ngspice failed on %s:\n%s" % (path, result.stdout + result.stderr))
    return float(lines[0].split("=")[1]) / (2 * np.pi * PROBE_HZ)


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    run = Path(sys.argv[1]).resolve()
    header, cells = run / "header.spice", run / "cells.spice"
    if "extracted by Magic" not in cells.read_text():
        raise SystemExit("%s holds no extracted integrator 1" % cells)
    extracted = ".include %s\n.include %s" % (header, cells)
    schematic = "\n".join([".include %s" % header] +
                          [".include %s" % (ROOT / "netlist" / ("%s.sp" % name))
                           for name in SCHEMATIC])
    codes = np.arange(8)
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        drawn = np.array([capacitance(extracted, code, folder) for code in codes]) / MODULES
        plain = np.array([capacitance(schematic, code, folder) for code in codes]) / MODULES
    bits = [(codes >> index) & 1 for index in range(3)]
    basis = np.vstack([np.ones(8), *bits, bits[0] ^ bits[1], bits[0] ^ bits[2],
                       bits[1] ^ bits[2]]).T
    fit, *_ = np.linalg.lstsq(basis, drawn - plain, rcond=None)
    print("code  schematic pF  extracted pF  extra %   fit residual pF")
    for code in codes:
        print("%4d  %12.4f  %12.4f  %7.2f  %15.4f" % (
            code, plain[code] * 1e12, drawn[code] * 1e12, 100 * (drawn[code] / plain[code] - 1),
            (drawn[code] - plain[code] - basis[code] @ fit) * 1e12))
    print("FIXED_COUPLING_PF = %.4f" % (fit[0] * 1e12))
    print("BIT_COUPLING_PF = (%.4f, %.4f, %.4f)" % tuple(fit[1:4] * 1e12))
    print("PLATE_COUPLING_PF = (%.4f, %.4f, %.4f)" % tuple(fit[4:] * 1e12))


if __name__ == "__main__":
    main()
