# ==============================================================================
# test_inplace.py      Two-pole fit of the in-place OTA transfer
# ==============================================================================

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.inplace import fit_two_pole, ota_transfers

FREQUENCIES = np.logspace(0, 8, 321)


def two_pole(f, gain_db=70.0, wt=50e6, pole2=4e6):
    gain = 10 ** (gain_db / 20)
    s = 2j * math.pi * f
    return gain / ((1 + s * gain / (2 * math.pi * wt)) * (1 + s / (2 * math.pi * pole2)))


def test_known_two_pole_response():
    fit = fit_two_pole(FREQUENCIES, two_pole(FREQUENCIES))
    assert fit["a0_db"] == pytest.approx(70.0, abs=0.01)
    assert fit["wt_hz"] == pytest.approx(50e6, rel=1e-3)
    assert fit["p2_hz"] == pytest.approx(4e6, rel=1e-3)
    assert fit["fit_error"] < 1e-6


def test_factor_of_two_in_wt_and_pole_is_seen():
    fast = fit_two_pole(FREQUENCIES, two_pole(FREQUENCIES, wt=100e6))
    assert fast["wt_hz"] == pytest.approx(100e6, rel=1e-3)
    high = fit_two_pole(FREQUENCIES, two_pole(FREQUENCIES, pole2=8e6))
    assert high["p2_hz"] == pytest.approx(8e6, rel=1e-3)
    assert high["wt_hz"] == pytest.approx(50e6, rel=1e-3)


def test_gain_in_db_not_ratio():
    fit = fit_two_pole(FREQUENCIES, two_pole(FREQUENCIES, gain_db=64.0))
    assert fit["a0_db"] == pytest.approx(64.0, abs=0.01)


def test_response_that_is_not_two_pole_fails():
    f = FREQUENCIES
    third = 1 / (1 + 2j * math.pi * f / (2 * math.pi * 300e3))
    with pytest.raises(MeasureError):
        fit_two_pole(f, two_pole(f) * third)


def test_inverted_transfer_fails():
    with pytest.raises(MeasureError):
        fit_two_pole(FREQUENCIES, -two_pole(FREQUENCIES))


def test_too_few_points_fail():
    f = np.logspace(6, 8, 20)
    with pytest.raises(MeasureError):
        fit_two_pole(f, two_pole(f))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        ota_transfers(tmp_path / "inplace.raw", range(1, 6))


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "inplace.raw"
    path.write_bytes(b"Title: inplace\nPlotname: AC Analysis\nNo. Variables: x\n\x00\x13garbage")
    with pytest.raises(MeasureError):
        ota_transfers(path, range(1, 6))
