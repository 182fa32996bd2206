# ==============================================================================
# test_rawfile.py      Raw-file reader on real ngspice output
# ==============================================================================
"""The raw files are written by ngspice from tests/cases/rc.cir (1 kohm and 1 nF,
RC = 1 us) into a temporary folder once per test session."""

import math
import random
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, read_last_point, read_raw, read_raw_plots

DECK = Path(__file__).parent / "cases" / "rc.cir"
RC = 1e-6
RAW_FILES = ("rc_ac_binary.raw", "rc_ac_ascii.raw", "rc_tran_binary.raw", "rc_two_plots.raw")


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Folder of the raw files written by ngspice from rc.cir; a failed run fails."""
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(DECK, folder)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in RAW_FILES:
        assert (folder / name).stat().st_size > 0, name
    return folder


def rc_response(f):
    return 1 / (1 + 2j * math.pi * f * RC)


# ------------------------------------------------------------------------------
# Good files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw"])
def test_ac_values(name, cases):
    plot = read_raw(cases / name)
    assert plot.name == "AC Analysis"
    assert plot.axis_name == "frequency"
    assert plot.is_complex
    assert plot.axis.size == 21
    assert plot.axis[0] == pytest.approx(1e3)
    assert plot.axis[-1] == pytest.approx(10e6)
    assert np.max(np.abs(plot["V(OUT)"] - rc_response(plot.axis))) < 1e-9
    assert np.max(np.abs(plot["v(in)"] - 1)) < 1e-12


def test_transient_values(cases):
    plot = read_raw(cases / "rc_tran_binary.raw")
    assert plot.name == "Transient Analysis"
    assert not plot.is_complex
    assert plot.axis[-1] == pytest.approx(6e-6)
    assert np.all(plot["v(out)"][plot.axis < 1e-6] == 0)
    assert plot["v(out)"][-1] == pytest.approx(1 - math.exp(-5), abs=2e-3)
    assert plot["v(in)"][-1] == pytest.approx(1.0)


def test_operating_point(cases):
    plot = read_raw(cases / "rc_op.raw")
    assert list(plot.axis) == [0.0]
    assert plot["v(mid)"][0] == pytest.approx(1.0, rel=1e-9)
    assert plot["v(ref)"][0] == pytest.approx(1.5, rel=1e-9)
    assert plot["v(out)"][0] == pytest.approx(0.0, abs=1e-12)


def test_plot_choice(cases):
    path = cases / "rc_two_plots.raw"
    with pytest.raises(MeasureError, match="2 plots"):
        read_raw(path)
    assert read_raw(path, plot="tran").axis_name == "time"
    assert read_raw(path, plot="ac").is_complex
    assert [plot.name for plot in read_raw_plots(path)] == ["AC Analysis", "Transient Analysis"]
    with pytest.raises(MeasureError):
        read_raw(path, plot="noise")


def test_missing_trace(cases):
    plot = read_raw(cases / "rc_ac_binary.raw")
    assert "v(out)" in plot
    with pytest.raises(MeasureError, match="v\\(outp\\)"):
        plot["v(outp)"]
    with pytest.raises(MeasureError, match="v\\(outp\\)"):
        read_raw(cases / "rc_ac_binary.raw", names=["v(outp)"])


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(MeasureError):
        read_raw(path)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.raw"
    path.write_bytes(random.Random(7).randbytes(3000))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_garbled_ascii_value(tmp_path, cases):
    text = (cases / "rc_ac_ascii.raw").read_text()
    head, values = text.split("Values:\n")
    path = tmp_path / "garbled.raw"
    path.write_text(head + "Values:\n" + values.replace("e+00", "x+00", 1))
    with pytest.raises(MeasureError):
        read_raw(path)


@pytest.mark.parametrize("name", ["rc_ac_binary.raw", "rc_ac_ascii.raw",
                                  "rc_tran_binary.raw", "rc_two_plots.raw"])
@pytest.mark.parametrize("keep", [0.2, 0.6, 0.95])
def test_truncated_file(tmp_path, name, keep, cases):
    data = (cases / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[:int(keep * len(data))])
    with pytest.raises(MeasureError):
        read_raw(path, plot=0)


def test_truncated_last_bytes(tmp_path, cases):
    for name in ["rc_ac_binary.raw", "rc_tran_binary.raw", "rc_two_plots.raw"]:
        path = tmp_path / name
        path.write_bytes((cases / name).read_bytes()[:-3])
        with pytest.raises(MeasureError):
            read_raw_plots(path)


def test_nan_trace(tmp_path, cases):
    data = bytearray((cases / "rc_tran_binary.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    row = 10
    data[start + (3 * row + 2) * 8:start + (3 * row + 3) * 8] = struct.pack("<d", math.nan)
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(MeasureError, match="v\\(out\\).*NaN"):
        read_raw(path)
    assert read_raw(path, names=["v(in)"])["v(in)"][-1] == pytest.approx(1.0)


def test_last_point_matches_the_full_reader(cases):
    """The fast reader of the settled state gives what spicelib gives at the last point."""
    for name in ("rc_tran_binary.raw", "rc_op.raw"):
        fast = read_last_point(cases / name)
        plot = read_raw(cases / name)
        for trace, values in plot.traces.items():
            assert fast[trace] == pytest.approx(float(np.real(values[-1])), abs=0, rel=1e-15)
        assert {trace for trace in fast if trace != "time"} >= set(plot.traces)


def test_last_point_refuses_ascii_and_short_files(cases, tmp_path):
    with pytest.raises(MeasureError, match="not binary"):
        read_last_point(cases / "rc_ac_ascii.raw")
    with pytest.raises(MeasureError, match="complex"):
        read_last_point(cases / "rc_ac_binary.raw")
    short = tmp_path / "short.raw"
    short.write_bytes((cases / "rc_tran_binary.raw").read_bytes()[:-8])
    with pytest.raises(MeasureError, match="promises"):
        read_last_point(short)
    with pytest.raises(MeasureError, match="one plot"):
        read_last_point(cases / "rc_two_plots.raw")
