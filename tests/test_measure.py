"""Tests of the calibration bench's measurements."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import measure  # noqa: E402
from tools.measure import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"


# READING

def test_read_blocks():
    blocks = measure.read_blocks((CASES / "calibration_sweep.log").read_text())
    assert blocks[("op", 1)]["@n.xtg.xcore.xm1.nsg13_lv_nmos[ids]"] == pytest.approx(4.1e-5)
    assert blocks[("agg", 0)]["v(vict)"] == pytest.approx(complex(1.25e-3, -5e-4))
    assert blocks[("inj", 0)]["v(mon)"].real == pytest.approx(-2e-3)
    assert measure.sweep_column(blocks, "inj", "v(mon)", codes=2)[1] == pytest.approx(complex(5e-4, -1e-3))


def test_read_blocks_garbled():
    with pytest.raises(MeasureError):
        measure.read_blocks((CASES / "calibration_sweep_garbled.log").read_text())
    with pytest.raises(MeasureError):
        measure.read_blocks("no markers here\nv(vict) = 1.0\n")


def test_sweep_column_missing_code():
    blocks = measure.read_blocks((CASES / "calibration_sweep.log").read_text())
    with pytest.raises(MeasureError):
        measure.sweep_column(blocks, "agg", "v(vict)", codes=3)


def test_read_table():
    table = measure.read_table(CASES / "calibration_tran.txt")
    assert list(table) == ["time", "v(int_rst)", "v(cal_en)"]
    assert table["v(int_rst)"][3] == 0.0
    assert len(table["time"]) == 11


def test_read_table_garbled():
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "calibration_tran_garbled.txt")
    with pytest.raises(MeasureError):
        measure.read_table(CASES / "absent.txt")


# CODES

def test_decode_code():
    assert measure.decode_code([1.2, 0, 0, 1.19, 1.18], 1.2) == 0b10011
    assert measure.decode_code([0, 1.2, 1.2, 0, 0], 1.2) == 0b01100


def test_decode_code_garbled():
    with pytest.raises(MeasureError):
        measure.decode_code([1.2, 0.6, 0, 0, 0], 1.2)
    with pytest.raises(MeasureError):
        measure.decode_code([1.2, math.nan, 0, 0, 0], 1.2)
    with pytest.raises(MeasureError):
        measure.decode_code([], 1.2)


def test_best_code_both_orders():
    assert measure.best_code([3.0, 1.0, 2.0]) == 1
    assert measure.best_code([2.0, 1.0, 3.0]) == 1
    assert measure.best_code([1.0, 2.0, 3.0]) == 0
    assert measure.best_code([3.0, 2.0, 1.0]) == 2


def test_best_code_tie_takes_lower():
    assert measure.best_code([2.0, 1.0, 1.0, 3.0]) == 1


def test_best_code_garbled():
    with pytest.raises(MeasureError):
        measure.best_code([])
    with pytest.raises(MeasureError):
        measure.best_code([1.0, math.nan])


def test_null_code():
    # crossing between 2 and 3, nearer to 3
    assert measure.null_code([-4.0, -2.0, -0.5, 0.2, 1.0]) == 3
    # nearer to 2
    assert measure.null_code([-4.0, -2.0, -0.2, 0.5, 1.0]) == 2
    # falling direction, same answer
    assert measure.null_code([4.0, 2.0, 0.2, -0.5, -1.0]) == 2


def test_null_code_no_crossing():
    assert measure.null_code([5.0, 4.0, 3.0]) == 2
    assert measure.null_code([3.0, 4.0, 5.0]) == 0


def test_null_code_garbled():
    with pytest.raises(MeasureError):
        measure.null_code([1.0])
    with pytest.raises(MeasureError):
        measure.null_code([1.0, math.inf, -1.0])


# WAVEFORMS

def test_crossing_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert measure.crossing(time, signal, 0.5) == pytest.approx(0.5)
    assert measure.crossing(time, signal, 0.5, rising=False) == pytest.approx(2.5)
    assert measure.crossing(time, signal, 0.5, after=1.0) == pytest.approx(3.5)
    with pytest.raises(MeasureError):
        measure.crossing(time, signal, 2.0)


def test_windows():
    table = measure.read_table(CASES / "calibration_tran.txt")
    found = measure.windows(table["time"], table["v(int_rst)"], table["v(cal_en)"], 0.6)
    assert found == [pytest.approx((30e-9, 60e-9))]


def test_windows_need_cal_en():
    time = np.arange(6.0)
    int_rst = np.array([1, 0, 0, 1, 0, 1.0])
    cal_en = np.array([1, 1, 1, 1, 0, 0.0])
    assert measure.windows(time, int_rst, cal_en, 0.5) == [(1.0, 3.0)]


def test_windows_open_at_end():
    with pytest.raises(MeasureError):
        measure.windows(np.arange(3.0), np.array([1, 0, 0.0]), np.ones(3), 0.5)


def test_deviation_pct():
    time = np.arange(5.0)
    signal = np.array([10.0, 11.0, 9.5, 13.0, 10.0])
    assert measure.deviation_pct(time, signal, 1.0, 2.0, 10.0) == pytest.approx(10.0)
    assert measure.deviation_pct(time, signal, 0.0, 4.0, 10.0) == pytest.approx(30.0)
    with pytest.raises(MeasureError):
        measure.deviation_pct(time, signal, 0.0, 4.0, 0.0)


def test_window_mean():
    time = np.linspace(0.0, 4.0, 401)
    signal = 3.0 + np.sin(2 * np.pi * time)
    assert measure.window_mean(time, signal, 1.0, 3.0) == pytest.approx(3.0, abs=1e-3)
    assert measure.window_mean(time, signal, 0.0, 0.5) == pytest.approx(3.0 + 2 / np.pi, abs=1e-3)
    assert measure.window_mean(time, 2 * time, 1.0, 3.0) == pytest.approx(4.0)
    assert measure.window_mean(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_window_mean_outside_run():
    time = np.linspace(0.0, 4.0, 9)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 3.0, 5.0)
    with pytest.raises(MeasureError):
        measure.window_mean(time, time, 2.0, 2.0)
    with pytest.raises(MeasureError):
        measure.window_mean(time, np.full(9, math.nan), 1.0, 2.0)


def test_largest_step_both_orders():
    assert measure.largest_step([0.0, 5.0, 2.0]) == pytest.approx(5.0)
    assert measure.largest_step([2.0, 5.0, 0.0]) == pytest.approx(5.0)
    assert measure.largest_step([1.0, -2.0, -1.0]) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        measure.largest_step([1.0])
    with pytest.raises(MeasureError):
        measure.largest_step([1.0, math.nan])


def test_null_position():
    assert measure.null_position([3.0, 1.0, -1.0, -3.0]) == pytest.approx(1.5)
    assert measure.null_position([-3.0, -1.0, 3.0, 5.0]) == pytest.approx(1.25)
    assert measure.null_position([3.0, 1.0, 0.0, -3.0]) == pytest.approx(2.0)
    assert measure.null_position([3.0, 2.0, 1.0]) is None
    with pytest.raises(MeasureError):
        measure.null_position([1.0, math.nan, -1.0])


def test_wrong_decisions():
    # sign change at code 2.5: codes 0 to 1 under-cancelled (keep), 4 and up over-cancelled
    values = [5.0, 3.0, 1.0, -1.0, -3.0, -5.0]
    assert measure.wrong_decisions([(0, True), (4, False), (1, True)], values) == 0
    assert measure.wrong_decisions([(0, False), (4, True), (1, True)], values) == 2
    # codes within one LSB of the null do not count either way
    assert measure.wrong_decisions([(2, False), (3, True)], values) == 0
    # a falling quantity reads the same sign convention
    assert measure.wrong_decisions([(5, True)], [-v for v in values]) == 0
    # no sign change: every trial counts
    assert measure.wrong_decisions([(2, False)], [3.0, 2.0, 1.0]) == 1


def test_wrong_decisions_garbled():
    with pytest.raises(MeasureError):
        measure.wrong_decisions([(7, True)], [1.0, -1.0])
    with pytest.raises(MeasureError):
        measure.wrong_decisions([(0, True)], [1.0, math.nan, -1.0])


# TONES

def tones(time):
    return 0.02 * np.sin(2 * np.pi * 10e6 * time) + 0.005 * np.cos(2 * np.pi * 100e6 * time + 0.3) + 0.1


def test_tone_phasor_known_answer():
    time = np.sort(np.concatenate([np.linspace(0, 400e-9, 7001), np.random.default_rng(1).uniform(0, 400e-9, 500)]))
    signal = tones(time)
    low = measure.tone_phasor(time, signal, 10e6, 100e-9, 2)
    high = measure.tone_phasor(time, signal, 100e6, 100e-9, 20)
    assert abs(low) == pytest.approx(0.02, rel=1e-3)
    assert abs(high) == pytest.approx(0.005, rel=1e-3)
    # sin starting at t = 100 ns (one whole period of 10 MHz) has phase -90 degrees
    assert np.angle(low) == pytest.approx(-np.pi / 2, abs=1e-3)


def test_tone_phasor_outside_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, tones(time), 10e6, 50e-9, 1)
    with pytest.raises(MeasureError):
        measure.tone_phasor(time, tones(time), 10e6, 0, 0.5)


def test_improvement_db():
    assert measure.improvement_db(0.001, 0.01) == pytest.approx(20.0)
    assert measure.improvement_db(complex(0, 0.01), complex(-0.001, 0)) == pytest.approx(-20.0)
    with pytest.raises(MeasureError):
        measure.improvement_db(0.0, 0.01)


def test_worst_both_orders():
    assert measure.worst({"a": 12.0, "b": 9.0}) == ("b", 9.0)
    assert measure.worst({"a": 9.0, "b": 12.0}) == ("a", 9.0)
    with pytest.raises(MeasureError):
        measure.worst({})
    with pytest.raises(MeasureError):
        measure.worst({"a": math.nan, "b": 1.0})


# SIGNOFF ENVIRONMENT

def test_signoff_environment_reads_the_four_names(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text("* netlist\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.08"}
    folder, got_header, got_netlist, vdd = measure.signoff_environment(environ)
    assert (folder, got_header, got_netlist, vdd) == (tmp_path, header.resolve(), netlist.resolve(), 1.08)


def test_signoff_environment_fails_on_a_missing_name_or_file(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header), "SIGNOFF_VDD": "1.2"}
    with pytest.raises(measure.MeasureError, match="SIGNOFF_NETLIST"):
        measure.signoff_environment(environ)
    environ["SIGNOFF_NETLIST"] = str(tmp_path / "absent.spice")
    with pytest.raises(measure.MeasureError, match="missing file"):
        measure.signoff_environment(environ)
