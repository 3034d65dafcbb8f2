"""Tests of the model records' figures."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_sweep  # noqa: E402
from tools.model_fit import FitError  # noqa: E402

FREQUENCY = np.array([12.5e6, 1e6, 10e6, 100e6, 300e6, 400e6, 500e6])


def table(best, left, right):
    values = np.full((32, FREQUENCY.size), 5.0)
    values[best] = [30.0, 30.0, 30.0, 20.0, 12.0, 8.0, 4.0]
    if best > 0:
        values[best - 1] = [20.0, 20.0, 20.0, 18.0, left, 7.0, 3.0]
    if best < 31:
        values[best + 1] = [20.0, 20.0, 20.0, 18.0, right, 6.0, 2.0]
    return values


def test_summary_worse_neighbour_both_orders():
    found = model_sweep.summary(FREQUENCY, table(5, 11.0, 9.0))
    assert (found["best_code"], found["worse_neighbour"], found["improvement_db"]) == (5, 6, 9.0)
    found = model_sweep.summary(FREQUENCY, table(5, 9.0, 11.0))
    assert (found["best_code"], found["worse_neighbour"], found["improvement_db"]) == (5, 4, 9.0)
    assert found["improvement_500mhz_db"] == 2.0
    assert found["midcode_db"] == 5.0
    assert found["at_best"] == [30.0, 30.0, 20.0, 12.0, 4.0]


def test_summary_end_code():
    found = model_sweep.summary(FREQUENCY, table(0, 0.0, 9.0))
    assert (found["best_code"], found["worse_neighbour"]) == (0, 1)


def test_summary_garbled():
    with pytest.raises(model_sweep.RecordError):
        model_sweep.summary(FREQUENCY[1:], table(5, 11.0, 9.0)[:, 1:])
    values = table(5, 11.0, 9.0)
    values[3, 0] = np.nan
    with pytest.raises(FitError):
        model_sweep.summary(FREQUENCY, values)
