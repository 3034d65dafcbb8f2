import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import plots  # noqa: E402
from tools.plots import PlotError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# READING

def test_read_curves():
    table = plots.read_curves(CASES / "plots_improvement.txt", ["frequency", "improvement_db", "code"])
    assert table["frequency"][2] == pytest.approx(1e8)
    assert table["improvement_db"][3] == pytest.approx(12.0)
    assert table["improvement_db"][-1] == pytest.approx(4.7263)
    assert plots.constant_code(table, "code") == 15


def test_read_curves_fails():
    with pytest.raises(PlotError):
        plots.read_curves(CASES / "plots_improvement_garbled.txt", ["frequency"])
    with pytest.raises(PlotError):
        plots.read_curves(CASES / "absent.txt", ["frequency"])
    with pytest.raises(PlotError):
        plots.read_curves(CASES / "plots_improvement.txt", ["frequency", "gain"])


def test_constant_code_fails():
    with pytest.raises(PlotError):
        plots.constant_code({"code": np.array([15.0, 16.0])}, "code")
    with pytest.raises(PlotError):
        plots.constant_code({"code": np.array([32.0, 32.0])}, "code")
    with pytest.raises(PlotError):
        plots.constant_code({"code": np.array([7.5])}, "code")


def test_read_figures():
    figures = plots.read_figures(CASES / "plots_figures.log")
    assert figures == {"code_error_lsb": 0.0, "time_us": pytest.approx(1.57009), "best_code": 15.0}
    with pytest.raises(PlotError):
        plots.read_figures(CASES / "absent.log")
    with pytest.raises(PlotError):
        plots.read_figures(CASES / "plots_improvement.txt")


# CODES

def test_code_trace():
    vdd = 1.2
    table = {"time": np.arange(3.0)}
    for bit in range(5):
        table[f"v(code{bit})"] = np.zeros(3)
    table["v(code4)"] = np.array([vdd, 0, 0.55 * vdd])
    table["v(code0)"] = np.array([0, vdd, 0.45 * vdd])
    assert list(plots.code_trace(table, vdd)) == [16, 1, 16]
    del table["v(code2)"]
    with pytest.raises(PlotError):
        plots.code_trace(table, vdd)


# RUN FOLDERS

def test_core_view(tmp_path):
    with pytest.raises(PlotError):
        plots.core_view(tmp_path)
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / "guard_core.schematic.spice").write_text("")
    assert plots.core_view(tmp_path) == "schematic"
    (tmp_path / "netlists" / "guard_core.spice").write_text("")
    assert plots.core_view(tmp_path) == "extracted"


def test_improvement_plot(tmp_path):
    runs = tmp_path / "improvement"
    (runs / "netlists").mkdir(parents=True)
    (runs / "netlists" / "guard_core.spice").write_text("")
    for corner in plots.CORNERS[:2]:
        folder = runs / "spec" / "improvement" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / "plots_improvement.txt", folder / "improvement.txt")
    with pytest.raises(PlotError):
        plots.improvement_plot(runs, tmp_path / "improvement.png")
    folder = runs / "spec" / "improvement" / plots.CORNERS[2]
    folder.mkdir(parents=True)
    shutil.copy(CASES / "plots_improvement.txt", folder / "improvement.txt")
    plots.improvement_plot(runs, tmp_path / "improvement.png")
    assert 0 < (tmp_path / "improvement.png").stat().st_size < 80_000
