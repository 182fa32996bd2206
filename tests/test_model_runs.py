# ==============================================================================
# test_model_runs.py   Noise fit and raw reading of the model runs
# ==============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import model_runs  # noqa: E402
from measure import MeasureError  # noqa: E402

FREQUENCIES = np.logspace(3, math.log10(300e3), 100)


def test_white_and_flicker_are_found():
    density = 2e-16 + 5e-11 * FREQUENCIES ** -0.87
    white, flicker, exponent = model_runs.fit_input_noise(FREQUENCIES, density)
    assert white == pytest.approx(2e-16, rel=1e-3)
    assert flicker == pytest.approx(5e-11, rel=1e-3)
    assert exponent == pytest.approx(0.87)


def test_white_noise_alone_gives_no_flicker():
    white, flicker, _ = model_runs.fit_input_noise(FREQUENCIES, np.full(len(FREQUENCIES), 1e-16))
    assert white == pytest.approx(1e-16, rel=1e-6)
    assert flicker == pytest.approx(0, abs=1e-30)


def test_integral_of_white_density():
    f = np.logspace(3, 6, 121)
    assert model_runs.integral(f, np.full(len(f), 1e-16)) == pytest.approx(
        math.sqrt(1e-16 * (1e6 - 1e3)), rel=1e-3)


def write_raw(path, names, rows, points=None):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % (points or len(rows)),
             "Variables:"]
    lines += ["\t%d\t%s\tvoltage-density" % (index, name) for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(" %d\t%.15e" % (index, row[0]))
        lines += ["\t%.15e" % value for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_ascii_raw_is_read(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [(1e3, 2e-6), (1e4, 1e-6)])
    names, data = model_runs.read_ascii_raw(path)
    assert names == ["frequency", "onoise_spectrum"]
    assert data[:, 1] == pytest.approx([2e-6, 1e-6])


def test_truncated_ascii_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    write_raw(path, ["frequency", "onoise_spectrum"], [(1e3, 2e-6)], points=2)
    with pytest.raises(MeasureError):
        model_runs.read_ascii_raw(path)


def test_device_paths_are_grouped():
    drawn = {1: {"ota1": {"x2"}, "other": {"x400"}}}
    assert model_runs.noise_group("xint2.xota.xm1", drawn) == "ota2"
    assert model_runs.noise_group("xint1.x2", drawn) == "ota1"
    assert model_runs.noise_group("xint1.x400", drawn) == "other"
    assert model_runs.noise_group("xint2.xcmfb.xm3", drawn) == "other"
    assert model_runs.noise_group("xr2p", drawn) is None
