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


# The decade grid of the sweep from 1 to 400 MHz, with and without its 300 MHz point.
DECADES = np.geomspace(1e6, 4e8, 27)
GRID = np.concatenate([[12.5e6], DECADES, [300e6, 500e6]])
OLD_GRID = np.concatenate([[12.5e6], DECADES, [500e6]])


def falling(frequency, top):
    return top - 10 * np.log10(1 + (frequency / 100e6) ** 2)


def falling_table(frequency):
    values = np.zeros((32, frequency.size))
    values[20] = falling(frequency, 30.0)
    values[19] = falling(frequency, 21.0)
    values[21] = falling(frequency, 20.0)
    return values


def test_summary_band_edge():
    found = model_sweep.summary(GRID, falling_table(GRID))
    assert (found["best_code"], found["worse_neighbour"]) == (20, 21)
    assert found["improvement_db"] == pytest.approx(10.0, abs=1e-6)
    assert found["improvement_500mhz_db"] == pytest.approx(20 - 10 * np.log10(26), abs=1e-6)
    assert found["at_best"][3] == pytest.approx(20.0, abs=1e-6)


def test_summary_refuses_grid_without_band_edge():
    with pytest.raises(model_sweep.RecordError, match="300 MHz"):
        model_sweep.summary(OLD_GRID, falling_table(OLD_GRID))
    without_top = GRID[:-1]
    with pytest.raises(model_sweep.RecordError, match="500 MHz"):
        model_sweep.summary(without_top, falling_table(without_top))


def test_control_sweeps_both_edges():
    points = [line.split()[3:] for line in model_sweep.control().splitlines() if line.startswith("ac lin 1 ")]
    singles = {float(start) for start, stop in points if start == stop}
    assert {300e6, 500e6} <= singles


def test_summary_garbled():
    with pytest.raises(model_sweep.RecordError):
        model_sweep.summary(FREQUENCY[1:], table(5, 11.0, 9.0)[:, 1:])
    values = table(5, 11.0, 9.0)
    values[3, 0] = np.nan
    with pytest.raises(FitError):
        model_sweep.summary(FREQUENCY, values)
