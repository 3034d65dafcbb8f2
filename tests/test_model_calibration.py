"""Tests of the model's calibration record."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_calibration  # noqa: E402
from tools.model_calibration import RecordError  # noqa: E402

CASES = ROOT / "tests" / "cases"
# falls by 100 uV a code and changes sign between codes 13 and 14
RESIDUAL = 1340.0 - 100.0 * np.arange(32)


def test_search_finds_the_sign_change():
    assert model_calibration.search(RESIDUAL, 0.0) == 13
    assert model_calibration.search(RESIDUAL, 150.0) == 14
    assert model_calibration.search(RESIDUAL, -150.0) == 11


def test_search_ends_of_the_range():
    assert model_calibration.search(RESIDUAL, 1e6) == 31
    assert model_calibration.search(RESIDUAL, -1e6) == 0
    assert model_calibration.search(np.full(32, -1.0), 0.0) == 0


def test_search_garbled():
    with pytest.raises(RecordError):
        model_calibration.search(RESIDUAL[:31], 0.0)
    bad = RESIDUAL.copy()
    bad[5] = np.nan
    with pytest.raises(RecordError):
        model_calibration.search(bad, 0.0)


def test_read_sigmas():
    assert model_calibration.read_sigmas(CASES / "model_offsets.csv") == (3.2, 1.07)
    with pytest.raises(RecordError):
        model_calibration.read_sigmas(CASES / "model_offsets_garbled.csv")
    with pytest.raises(RecordError):
        model_calibration.read_sigmas(CASES / "absent.csv")


def test_histogram():
    assert model_calibration.histogram([0, 1, 1, 3, 0, 0]) == {0: 3, 1: 2, 2: 0, 3: 1}
