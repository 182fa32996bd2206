#!/usr/bin/env python3
# ==============================================================================
# range_study.py       Range-1 loop margins and OTA figures by Miller factor
# ==============================================================================
"""python3 design/range_study.py [--range 0|1] [--miller K | K1,K2,K3,K4,K5] [--extracted]
       [--corners C ...] [--benches loop trim inplace] [--figures FILE]
python3 design/range_study.py --table

Loop margins and in-place OTA figures of the second range before it is drawn.
A copy of the project under build/range_study/ gets every integrating capacitor
at a quarter (range 1) and the Miller plates of each OTA divided by its factor,
and the benches run there through signoff with integrator 1 on its schematic,
since the layout is not scaled. The trim search of a range-1 copy aims at 1 MHz
and the inplace bench runs at each corner's range-0 best code. Figures of each
case go to build/range_study/results/.
"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.rawfile import read_raw  # noqa: E402

CONFIG = "signoff/dhoflf.toml"
CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
INTEGRATORS = range(1, 6)
STUDY = ROOT / "build" / "range_study"
RESULTS = STUDY / "results"
RANGE0_FIGURES = ROOT / "design" / "inplace_figures.csv"
FIELDS = ("corner", "code", "ota", "wt_hz", "a0_db", "p2_hz")

# range 1
RANGE1_SCALE = 0.25
RANGE1_FIT_STOP_HZ = 2e6
RANGE0_FIT_STOP_HZ = 500e3
CHECK_HZ = 2e6

# frequencies of the trim search that follow the band edge, four times higher in range 1
RETARGET = (("measure/response.py", "TARGET_HZ"), ("measure/response.py", "ATTEN_HZ"),
            ("measure/poles.py", "NORMAL_HZ"), ("measure/poles.py", "FIT_STOP_HZ"))
SWEEP = ("bench/spice.py", "ac dec 200 1k 3meg", "ac dec 200 1k 12meg")
RANGE1_EDGE_KHZ = (800, 1250)

# cap_mim_m3_1 at the typical corner: C = CA (W + DW)(L + DW) + 2 CP (W + L + 2 DW).
# Halving W and L leaves 1 to 3% more than a quarter through the perimeter term,
# so the scaled side is solved for.
MIM_AREA_FF = 2.0
MIM_PERIMETER_FF = 0.19
MIM_GROWTH_UM = -0.025

MIM = re.compile(r"^(X\S+\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+)W=(\S+)\s+L=(\S+)(.*)$",
                 re.IGNORECASE)
CAPACITOR = re.compile(r"^(C\S+\s+\S+\s+\S+\s+)(\S+)(.*)$")


# ------------------------------------------------------------------------------
# Netlist patches
# ------------------------------------------------------------------------------

def mim_ff(width, length):
    w, l = width + MIM_GROWTH_UM, length + MIM_GROWTH_UM
    return MIM_AREA_FF * w * l + 2 * MIM_PERIMETER_FF * (w + l)


def scaled_plate(width, length, scale):
    """Plate of the same aspect ratio with SCALE times the capacitance."""
    w, l = width + MIM_GROWTH_UM, length + MIM_GROWTH_UM
    a, b = MIM_AREA_FF * w * l, 2 * MIM_PERIMETER_FF * (w + l)
    x = (-b + math.sqrt(b * b + 4 * a * scale * mim_ff(width, length))) / (2 * a)
    return round(x * w - MIM_GROWTH_UM, 2), round(x * l - MIM_GROWTH_UM, 2)


def patch(path, scale, parasitics=False):
    """Scale every MIM plate of PATH (and its C elements) by SCALE.

    Returns {instance: value} of what was written: (W, L) for plates, farads
    for capacitors."""
    written = {}
    lines = []
    for line in path.read_text().splitlines():
        plate = MIM.match(line)
        capacitor = CAPACITOR.match(line) if parasitics else None
        if plate:
            width, length = scaled_plate(float(plate.group(2)), float(plate.group(3)), scale)
            line = "%sW=%g L=%g%s" % (plate.group(1), width, length, plate.group(4))
            written[line.split()[0].lower()] = (width, length)
        elif capacitor:
            value = float(capacitor.group(2)) * scale
            line = "%s%.6g%s" % (capacitor.group(1), value, capacitor.group(3))
            written[line.split()[0].lower()] = value
        lines.append(line)
    if not written:
        raise SystemExit("range_study: nothing to scale in %s" % path)
    path.write_text("\n".join(lines) + "\n")
    return written


def subckt_values(text, cell):
    """{instance: (W, L) or farads} of the plates and capacitors of CELL in netlist TEXT."""
    body = re.search(r"^\.subckt\s+%s\s.*?^\.ends" % cell, text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SystemExit("range_study: the run's netlist holds no %s" % cell)
    found = {}
    for line in body.group(0).splitlines():
        plate = re.match(r"(X\S+)\s.*cap_mim_m3_1\s+(.*)$", line, re.IGNORECASE)
        capacitor = re.match(r"(C\S+)\s+\S+\s+\S+\s+(\S+)", line)
        if plate:
            sizes = dict(item.lower().split("=") for item in plate.group(2).split())
            found[plate.group(1).lower()] = (float(sizes["w"]), float(sizes["l"]))
        elif capacitor:
            found[capacitor.group(1).lower()] = float(capacitor.group(2))
    return found


def check_netlist(run_folder, patched):
    """SystemExit unless signoff simulated the patched values of every cell."""
    text = (run_folder / "cells.spice").read_text(errors="replace")
    for cell, written in patched.items():
        found = subckt_values(text, cell)
        for name, value in written.items():
            if not np.allclose(found.get(name, -1), value, rtol=1e-6):
                raise SystemExit("range_study: %s.%s is %s in %s, %s was written"
                                 % (cell, name, found.get(name), run_folder, value))


# ------------------------------------------------------------------------------
# Scaled copy
# ------------------------------------------------------------------------------

def case_name(args):
    factors = set(args.miller) if len(set(args.miller)) == 1 else args.miller
    miller = "-".join("%g" % k for k in factors)
    name = "r%d_m%s_%s" % (args.range, miller, "ext" if args.extracted else "sch")
    if args.fit_stop != default_fit_stop(args.range):
        name += "_fit%gk" % (args.fit_stop / 1e3)
    return name


def default_fit_stop(band):
    return RANGE1_FIT_STOP_HZ if band == 1 else RANGE0_FIT_STOP_HZ


def make_copy(folder, args):
    """Project tree in FOLDER (its build/ kept), patched; {cell: written values}."""
    folder.mkdir(parents=True, exist_ok=True)
    for entry in folder.iterdir():
        if entry.name != "build":
            shutil.rmtree(entry) if entry.is_dir() and not entry.is_symlink() else entry.unlink()

    def skipped(directory, names):
        return {"build", ".git"} & set(names) if Path(directory) == ROOT else set()

    shutil.copytree(ROOT, folder, ignore=skipped, dirs_exist_ok=True)
    layout = folder / "build" / "layout"
    if not layout.exists():
        layout.parent.mkdir(parents=True, exist_ok=True)
        layout.symlink_to(ROOT / "build" / "layout")

    patched = {}
    if args.range == 1:
        patched["tune_cap"] = patch(folder / "netlist/tune_cap.sp", RANGE1_SCALE)
        patched["tune_cap_est"] = patch(folder / "netlist/tune_cap_est.sp", RANGE1_SCALE,
                                        parasitics=True)
    for k, factor in zip(INTEGRATORS, args.miller):
        if factor != 1:
            patched["ota%d" % k] = patch(folder / ("netlist/ota%d.sp" % k), 1 / factor)
    if args.range == 1:
        retarget(folder, 1 / RANGE1_SCALE)
    return patched


def retarget(folder, factor):
    """Move the trim search's target, sweep and fit band up by FACTOR."""
    def scaled(match):
        return "%s%g" % (match.group(1), float(match.group(2)) * factor)

    for name, constant in RETARGET:
        path = folder / name
        text, count = re.subn(r"^(%s\s*=\s*)(\S+)" % constant, scaled, path.read_text(),
                              flags=re.MULTILINE)
        if count != 1:
            raise SystemExit("range_study: no single %s in %s" % (constant, path))
        path.write_text(text)
    path = folder / SWEEP[0]
    text = path.read_text()
    if text.count(SWEEP[1]) != 1:
        raise SystemExit("range_study: no single '%s' in %s" % (SWEEP[1], path))
    path.write_text(text.replace(SWEEP[1], SWEEP[2]))


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------

def range0_codes():
    codes = {}
    with open(RANGE0_FIGURES) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            codes[row["corner"]] = int(row["code"])
    return codes


def signoff_sim(folder, bench, corner, schematic):
    """Figures printed by one signoff run, its run folder and its seconds."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    environment = dict(os.environ, PATH="%s:%s" % (ROOT / "build" / "venv" / "bin",
                                                  os.environ.get("PATH", "")))
    start = time.time()
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    seconds = time.time() - start
    text = result.stdout + result.stderr
    log = folder / "build" / ("%s_%s.log" % (bench, corner))
    log.write_text(text)
    # a missed row also exits non-zero, so the figures line decides
    match = re.search(r"^%s %s: (.*)$" % (bench, corner), text, re.MULTILINE)
    if "SIGNOFF ERROR" in text or not match or "exited with" in match.group(1):
        raise SystemExit("range_study: %s at %s failed, see %s" % (bench, corner, log))
    figures = {}
    for item in match.group(1).split(","):
        key, _, value = item.strip().partition("=")
        figures[key] = float(value)
    run_folder = folder / "build" / "signoff" / ("dhoflf.sim.%s" % bench) / "spec" / bench / corner
    return figures, run_folder, seconds


def integrator_gains(run_folder):
    """|v(out)| of each integrator at CHECK_HZ, driven by 1 V differential."""
    names = ["v(o%d%s)" % (k, side) for k in INTEGRATORS for side in "pn"]
    plot = read_raw(run_folder / "inplace.raw", names=names)
    gains = {}
    for k in INTEGRATORS:
        out = np.abs(plot["v(o%dp)" % k] - plot["v(o%dn)" % k])
        gains["int%d_gain_2mhz" % k] = float(np.exp(np.interp(
            math.log(CHECK_HZ), np.log(plot.axis), np.log(out))))
    return gains


def set_inplace_command(folder, code, fit_stop):
    config = folder / CONFIG
    text, count = re.subn(r'command = "python3 bench/inplace.py[^"]*"',
                          'command = "python3 bench/inplace.py --code %d --fit-stop %g"'
                          % (code, fit_stop), config.read_text())
    if count != 1:
        raise SystemExit("range_study: no single inplace bench in %s" % config)
    config.write_text(text)


def check_inplace(case, corner, figures, args):
    """SystemExit unless range 1 raised each integrator's gain about four times and
    each OTA's wt towards its factor, against range 0 at the same corner and code."""
    reference = read_results("r0_m1_sch").get((corner, "inplace"))
    if not reference or reference["code"] != figures["code"]:
        raise SystemExit("range_study: run range 0 inplace at %s first, for the check" % corner)
    for k, factor in zip(INTEGRATORS, args.miller):
        gain = figures["int%d_gain_2mhz" % k] / reference["int%d_gain_2mhz" % k]
        if args.range == 1 and not 3 < gain < 5:
            raise SystemExit("range_study: %s %s, integrator %d gains %.2f times at 2 MHz, "
                             "not about 4" % (case, corner, k, gain))
        wt = figures["ota%d_wt_hz" % k] / reference["ota%d_wt_hz" % k]
        if factor != 1 and abs(math.log(wt / factor)) >= abs(math.log(wt)):
            raise SystemExit("range_study: %s %s, OTA%d wt rose %.2f times, not towards %g"
                             % (case, corner, k, wt, factor))


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

def read_results(case):
    """{(corner, bench): {figure: value}} of a case."""
    results = {}
    path = RESULTS / ("%s.csv" % case)
    if path.is_file():
        with open(path) as handle:
            for row in csv.DictReader(handle):
                results.setdefault((row["corner"], row["bench"]), {})[row["figure"]] = float(
                    row["value"])
    return results


def write_results(case, results):
    RESULTS.mkdir(parents=True, exist_ok=True)
    with open(RESULTS / ("%s.csv" % case), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("corner", "bench", "figure", "value"))
        for (corner, bench), figures in sorted(results.items()):
            for name, value in sorted(figures.items()):
                writer.writerow((corner, bench, name, "%.6g" % value))


def bench_rows(bench):
    """(case, corner, figures) of every case run on BENCH, corners in order."""
    for case in sorted(path.stem for path in RESULTS.glob("*.csv")):
        results = read_results(case)
        for corner in CORNERS:
            if (corner, bench) in results:
                yield case, corner, results[(corner, bench)]


def print_table():
    print("%-30s %-10s %4s %6s  %8s %8s %8s %8s" % (
        "case", "corner", "int", "s", "dm c0", "dm c7", "cm c0", "cm c7"))
    for case, corner, figures in bench_rows("loop"):
        for k in INTEGRATORS:
            print("%-30s %-10s %4d %6.0f  %s" % (
                case, corner, k, figures["seconds"], " ".join(
                    "%8.2f" % figures["pm_%s_int%d_code%d_deg" % (mode, k, code)]
                    for mode in ("dm", "cm") for code in (0, 7))))
    print()
    print("%-30s %-10s %4s %4s %6s  %8s %8s %8s %10s" % (
        "case", "corner", "code", "ota", "s", "wt MHz", "A0 dB", "p2 MHz", "int 2 MHz"))
    for case, corner, figures in bench_rows("inplace"):
        for k in INTEGRATORS:
            print("%-30s %-10s %4d %4d %6.0f  %8.2f %8.2f %8.3f %10.4f" % (
                case, corner, figures["code"], k, figures["seconds"],
                figures["ota%d_wt_hz" % k] / 1e6, figures["ota%d_a0_db" % k],
                figures["ota%d_p2_hz" % k] / 1e6, figures["int%d_gain_2mhz" % k]))
    print()
    print("%-30s %-10s %4s %6s  %9s %9s %7s" % (
        "case", "corner", "code", "s", "edge kHz", "ripple dB", "Q high"))
    for case, corner, figures in bench_rows("trim"):
        print("%-30s %-10s %4d %6.0f  %9.1f %9.2f %7.3f" % (
            case, corner, figures["code"], figures["seconds"], figures["edge_khz"],
            figures["ripple_db"], figures["q_high"]))


def write_figures(path, case, args):
    results = read_results(case)
    rows = [(corner, figures) for (corner, bench), figures in results.items()
            if bench == "inplace"]
    rows.sort(key=lambda row: CORNERS.index(row[0]))
    trimmed = all(results.get((corner, "trim"), {}).get("code") == figures["code"]
                  for corner, figures in rows)
    codes = ("each corner's best code, the same in range 0 and in the trim of the copy"
             if trimmed else "range-0 best codes")
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by design/range_study.py from the inplace bench in range %d "
                     "(integrator 1 on its schematic, scaled copies, integrating capacitors at "
                     "a quarter, Miller capacitors of OTA1 to OTA5 divided by %s, %s, "
                     "fit to %g MHz). Do not edit.\n"
                     % (args.range, ", ".join("%g" % k for k in args.miller), codes,
                        args.fit_stop / 1e6))
        writer = csv.writer(handle)
        writer.writerow(FIELDS)
        for corner, figures in rows:
            for k in INTEGRATORS:
                writer.writerow([corner, int(figures["code"]), k,
                                 "%.5g" % figures["ota%d_wt_hz" % k],
                                 "%.4f" % figures["ota%d_a0_db" % k],
                                 "%.5g" % figures["ota%d_p2_hz" % k]])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--range", type=int, choices=(0, 1), default=1)
    parser.add_argument("--miller", default="1")
    parser.add_argument("--extracted", action="store_true")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--benches", nargs="+", choices=("loop", "trim", "inplace"),
                        default=["loop"])
    parser.add_argument("--fit-stop", type=float, help="default 2 MHz in range 1, else 500 kHz")
    parser.add_argument("--figures", type=Path, help="write the inplace figures of the case here")
    parser.add_argument("--table", action="store_true", help="print every case and stop")
    args = parser.parse_args()
    if args.table:
        print_table()
        return 0

    factors = [float(value) for value in args.miller.split(",")]
    if len(factors) not in (1, len(INTEGRATORS)) or min(factors) < 1:
        parser.error("--miller takes one factor or one for each OTA, each at least 1")
    args.miller = factors * len(INTEGRATORS) if len(factors) == 1 else factors
    if args.extracted and (args.range == 1 or max(args.miller) != 1):
        parser.error("the extracted integrator 1 is not scaled: use its schematic")
    if args.fit_stop is None:
        args.fit_stop = default_fit_stop(args.range)

    case = case_name(args)
    folder = STUDY / case
    patched = make_copy(folder, args)
    codes = range0_codes()
    results = read_results(case)
    for corner in args.corners:
        for bench in args.benches:
            if bench == "inplace":
                set_inplace_command(folder, codes[corner], args.fit_stop)
            figures, run_folder, seconds = signoff_sim(folder, bench, corner, not args.extracted)
            check_netlist(run_folder, patched)
            figures["seconds"] = seconds
            if bench == "trim" and args.range == 1 and not (
                    RANGE1_EDGE_KHZ[0] < figures["edge_khz"] < RANGE1_EDGE_KHZ[1]):
                raise SystemExit("range_study: %s %s, ripple edge %.0f kHz, not near 1 MHz"
                                 % (case, corner, figures["edge_khz"]))
            if bench == "inplace":
                figures["code"] = codes[corner]
                figures.update(integrator_gains(run_folder))
                if args.range == 1 or max(args.miller) != 1:
                    check_inplace(case, corner, figures, args)
            results[(corner, bench)] = figures
            write_results(case, results)
            print("%s %s %s: %.0f s" % (case, bench, corner, seconds), flush=True)
    if args.figures:
        write_figures(args.figures, case, args)
    print_table()
    return 0


if __name__ == "__main__":
    sys.exit(main())
