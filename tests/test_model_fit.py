"""Tests of the model bench's fits."""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import model_fit  # noqa: E402
from tools.model_fit import FitError  # noqa: E402

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.logspace(6, np.log10(5e8), 28)
CODES = (0, 8, 16, 24, 31)
CHAIN = {"gain_code0": 1.13, "gain_per_code": 0.04, "doublet_zero": 3.7e6, "doublet_pole": 3.5e6, "zero": 350e6,
         "zero_pole": 1.0e9, "pole1": 1.1e9, "pole1_per_code": 0.025, "pole2": 2.0e9}
SENSE = {"input_conductance": 0.88e-3, "bias_conductance": 0.034e-3, "bias_pole": 3.3e6, "input_capacitance": 20e-15}


# READING

def test_read_sweep():
    frequency, values = model_fit.read_sweep(CASES / "model_sweep.txt")
    assert frequency[0] == pytest.approx(1e6)
    assert len(frequency) == 3
    assert values["v(fb)"][0] == pytest.approx(complex(-1.6632076803e-01, 2.9231698703e-04))
    assert values["i(vsense)"][2].imag == pytest.approx(2.6115990918e-07)


def test_read_sweep_garbled():
    with pytest.raises(FitError):
        model_fit.read_sweep(CASES / "model_sweep_garbled.txt")
    with pytest.raises(FitError):
        model_fit.read_sweep(CASES / "absent.txt")


# TWO-PORT

def test_two_port_known_matrix():
    matrix = np.array([[0.9e-3, 1e-6], [-2.8e-3, 2.5e-3]])
    first = np.array([0.11, -0.17])
    second = np.array([0.002, 0.4])
    runs = []
    for voltages in (first, second):
        currents = -(matrix @ voltages)
        runs.append({"v(sense)": np.array([voltages[0]]), "v(fb)": np.array([voltages[1]]),
                     "i(vsense)": np.array([currents[0]]), "i(vfb)": np.array([currents[1]])})
    found = model_fit.two_port(*runs)[0]
    assert found[1, 0] == pytest.approx(-2.8e-3)
    assert found[1, 1] == pytest.approx(2.5e-3)
    assert found[0, 0] == pytest.approx(0.9e-3)
    assert -found[1, 0] / found[1, 1] == pytest.approx(1.12)


def test_two_port_bad_runs():
    run = {"v(sense)": np.array([0.1]), "v(fb)": np.array([-0.2]), "i(vsense)": np.array([1e-5]), "i(vfb)": np.array([2e-5])}
    with pytest.raises(FitError):
        model_fit.two_port(run, dict(run))
    with pytest.raises(FitError):
        model_fit.two_port(run, {name: value for name, value in run.items() if name != "i(vfb)"})


# SENSE, CHAIN AND DRIVE

def test_fit_sense_known_answer():
    table = {code: model_fit.sense_admittance(SENSE, FREQUENCY) for code in CODES}
    found = model_fit.fit_sense(FREQUENCY, table)
    assert found["input_conductance"] == pytest.approx(0.88e-3, rel=0.01)
    assert found["input_capacitance"] == pytest.approx(20e-15, rel=0.05)
    assert found["bias_conductance"] == pytest.approx(0.034e-3, rel=0.1)


def test_fit_sense_garbled():
    table = {code: model_fit.sense_admittance(SENSE, FREQUENCY) for code in CODES}
    table[8] = table[8].copy()
    table[8][3] = np.nan
    with pytest.raises(FitError):
        model_fit.fit_sense(FREQUENCY, table)
    with pytest.raises(FitError):
        model_fit.fit_sense(FREQUENCY, {0: table[0]})


def test_fit_chain_known_answer():
    drives = {code: model_fit.ring_drive(CHAIN, FREQUENCY, code) for code in CODES}
    found = model_fit.fit_chain(FREQUENCY, drives)
    assert found["gain_code0"] == pytest.approx(1.13, rel=0.01)
    assert found["gain_per_code"] == pytest.approx(0.04, rel=0.01)
    assert found["fit_rms_pct"] < 0.1
    for code in CODES:
        ratio = model_fit.ring_drive(found, FREQUENCY, code) / drives[code]
        assert np.max(np.abs(ratio - 1)) < 0.002


def test_fit_chain_twice_the_gain_and_no_inversion():
    doubled = model_fit.fit_chain(FREQUENCY, {code: 2 * model_fit.ring_drive(CHAIN, FREQUENCY, code) for code in CODES})
    assert doubled["gain_code0"] == pytest.approx(2.26, rel=0.01)
    assert doubled["gain_per_code"] == pytest.approx(0.08, rel=0.01)
    flipped = model_fit.fit_chain(FREQUENCY, {code: -model_fit.ring_drive(CHAIN, FREQUENCY, code) for code in CODES})
    assert flipped["gain_code0"] == pytest.approx(-1.13, rel=0.01)
    assert flipped["gain_per_code"] == pytest.approx(-0.04, rel=0.01)


def test_fit_chain_missing_code():
    drives = {code: model_fit.ring_drive(CHAIN, FREQUENCY, code) for code in CODES}
    drives[16] = drives[16][:-1]
    with pytest.raises(FitError):
        model_fit.fit_chain(FREQUENCY, drives)


def test_fit_drive():
    table = {code: np.full(FREQUENCY.shape, 2.5e-3 - 1j * 2 * np.pi * FREQUENCY * 10e-15) for code in CODES}
    assert model_fit.fit_drive(FREQUENCY, table)["output_conductance"] == pytest.approx(2.5e-3)
    with pytest.raises(FitError):
        model_fit.fit_drive(FREQUENCY, {code: -values for code, values in table.items()})


def test_fit_levels():
    points = {0: {"i(vsense)": 48e-6, "i(vfb)": 8e-6, "v(sense)": 0.2, "v(fb)": 0.16},
              1: {"i(vsense)": 50e-6, "i(vfb)": 10e-6, "v(sense)": 0.2, "v(fb)": 0.16}}
    found = model_fit.fit_levels(points, 2e-3)
    assert found["sense_current"] == pytest.approx(49e-6)
    assert found["open_level"] == pytest.approx(0.16 + 4.5e-3)
    with pytest.raises(FitError):
        model_fit.fit_levels({0: {"i(vsense)": 48e-6, "v(sense)": 0.2, "v(fb)": 0.16}}, 2e-3)


# DEMODULATOR

def test_fit_demodulator_known_answer():
    found = model_fit.fit_demodulator(7.0, -7.4, 50, 160e-9, 55e-15, 0.8)
    assert found["demod_gain_mv_per_uv"] == pytest.approx(0.144)
    assert found["demod_offset_uv"] == pytest.approx(-0.2 / 0.144)
    swapped = model_fit.fit_demodulator(7.4, -7.0, 50, 160e-9, 55e-15, 0.8)
    assert swapped["demod_offset_uv"] == pytest.approx(0.2 / 0.144)


def test_demodulator_transconductance_integrates_back():
    found = model_fit.fit_demodulator(7.0, -7.4, 50, 160e-9, 55e-15, 0.8)
    time = np.linspace(0, 160e-9, 160001)
    tone = 0.8 * 50e-6 * np.sin(2 * np.pi * 12.5e6 * time)
    steering = np.sign(np.sin(2 * np.pi * 12.5e6 * time))
    current = found["demod_transconductance"] * steering * tone + found["demod_offset"]
    output_mv = 1e3 * np.trapezoid(current, time) / 55e-15
    assert output_mv == pytest.approx(7.0, rel=1e-3)


def test_fit_demodulator_bad_input():
    with pytest.raises(FitError):
        model_fit.fit_demodulator(-7.0, 7.4, 50, 160e-9, 55e-15, 0.8)
    with pytest.raises(FitError):
        model_fit.fit_demodulator(math.nan, -7.4, 50, 160e-9, 55e-15, 0.8)
    with pytest.raises(FitError):
        model_fit.fit_demodulator(7.0, -7.4, 0, 160e-9, 55e-15, 0.8)


def test_ref_share():
    assert model_fit.ref_share(1e3, 200e3, 0.21e-12, 40e3) == pytest.approx(0, abs=1e-6)
    assert model_fit.ref_share(1e12, 200e3, 0.21e-12, 40e3) == pytest.approx(200 / 240, rel=1e-4)
    x = 2 * math.pi * 12.5e6 * 200e3 * 0.21e-12
    assert model_fit.ref_share(12.5e6, 200e3, 0.21e-12, 0) == pytest.approx(x * x / (1 + x * x))


# FIGURES

def test_improvements_and_best_code_both_orders():
    improvement = model_fit.improvements_db([0.5e-3, 0.1e-3, 1e-3], [1e-3, 1e-3, 1e-3])
    assert improvement == pytest.approx([20 * math.log10(2), 20.0, 0.0])
    assert model_fit.best_code(improvement) == 1
    assert model_fit.best_code([1.0, 3.0, 2.0]) == 1
    assert model_fit.best_code([2.0, 3.0, 1.0]) == 1
    assert model_fit.best_code([3.0, 1.0, 3.0]) == 0


def test_improvements_garbled():
    with pytest.raises(FitError):
        model_fit.improvements_db([0.0, 1e-3], [1e-3, 1e-3])
    with pytest.raises(FitError):
        model_fit.best_code([1.0, math.nan])
