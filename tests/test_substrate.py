import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import substrate  # noqa: E402

CASES = ROOT / "tests" / "cases" / "substrate"

# Design values of the sense stage and ring driver at the typical corner (isolation bench
# operating point), and the code step at the null: k0 = 1.3, k_u = 0.045, null near code 18.
# The transconductor model takes the same sense conductance and a 670 ohm termination.
GM1 = 0.84e-3
RO = 670.0
LSB = 0.045 / (1.3 + 18 * 0.045)
LOADS = {"AGG": 1 / 50, "VICT": 1 / 50}
NETWORK = ROOT / "benches" / "substrate.spice"


def test_uniform_bar_matches_rho_l_over_a():
    geometry = substrate.load_geometry(CASES / "bar.toml")
    y, _ = substrate.conductance_matrix(geometry, 50.0)
    resistance = -1 / y[0, 1]
    expected = 0.5 * 96e-6 / (10e-6 * 1e-6)  # rho L / A in ohm, rho = 0.5 ohm m
    assert resistance == pytest.approx(expected, rel=0.02)


def test_resistance_scales_with_rho():
    geometry = substrate.load_geometry(CASES / "bar.toml")
    y50, _ = substrate.conductance_matrix(geometry, 50.0)
    y25, _ = substrate.conductance_matrix(geometry, 25.0)
    assert y25[0, 1] == pytest.approx(2 * y50[0, 1], rel=1e-9)


def test_swapped_contacts_permute_the_matrix():
    geometry = substrate.load_geometry(CASES / "three.toml")
    y, _ = substrate.conductance_matrix(geometry, 50.0)
    a, b, c = geometry.contacts
    swapped = substrate.Geometry(geometry.size, [substrate.Contact("A", b.rects), substrate.Contact("B", a.rects), c],
                                 geometry.mesh)
    ys, _ = substrate.conductance_matrix(swapped, 50.0)
    order = [1, 0, 2]
    assert np.allclose(ys, y[np.ix_(order, order)], rtol=1e-6)
    # the large tap B couples more to C than the small tap A does
    assert -y[1, 2] > -y[0, 2]
    assert -ys[0, 2] > -ys[1, 2]


def test_rows_sum_to_zero_with_floating_backside():
    geometry = substrate.load_geometry(CASES / "three.toml")
    y, _ = substrate.conductance_matrix(geometry, 50.0)
    assert np.allclose(y.sum(axis=1), 0.0, atol=1e-9 * np.abs(y).max())


@pytest.mark.parametrize("name", ["garbled.toml", "off_block.toml", "missing.toml"])
def test_bad_geometry_fails(name):
    with pytest.raises(substrate.GeometryError):
        substrate.load_geometry(CASES / name)


def test_unreadable_subcircuit_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt substrate AGG SENSE\nR1 AGG SENSE 1k\n.ends\n")
    with pytest.raises(substrate.GeometryError):
        substrate.read_subcircuit(bad, 50.0)


@pytest.mark.parametrize("rho", [37.5, 50.0, 62.5])
def test_monitor_null_is_the_victim_null(rho):
    ports, y = substrate.read_subcircuit(NETWORK, rho)
    victim = substrate.null_drive(y, ports, GM1, RO, "AGG", "VICT")
    monitor = substrate.null_drive(y, ports, GM1, RO, "INJ", "MON")
    assert abs(monitor / victim - 1) < 0.25 * LSB


@pytest.mark.parametrize("rho", [37.5, 50.0, 62.5])
def test_monitor_null_is_the_victim_null_with_a_transconductor(rho):
    ports, y = substrate.read_subcircuit(NETWORK, rho)
    victim = substrate.ring_null(y, ports, GM1, RO, "AGG", "VICT", LOADS, rho)
    monitor = substrate.ring_null(y, ports, GM1, RO, "INJ", "MON", LOADS, rho)
    assert abs(monitor / victim - 1) < 0.25 * LSB


def test_ring_null_cancels_the_node():
    ports, y = substrate.read_subcircuit(NETWORK, 50.0)
    gm = substrate.ring_null(y, ports, GM1, RO, "INJ", "MON", LOADS, 50.0)
    open_loop = substrate.guarded_response(y, ports, GM1, RO, 0.0, "INJ", LOADS, 50.0)["MON"]
    nulled = substrate.guarded_response(y, ports, GM1, RO, gm, "INJ", LOADS, 50.0)["MON"]
    assert gm > 0
    assert abs(nulled) < 2e-3 * abs(open_loop)


def test_lsb_signal_changes_sign_about_the_null():
    ports, y = substrate.read_subcircuit(NETWORK, 50.0)
    gm = substrate.ring_null(y, ports, GM1, RO, "INJ", "MON", LOADS, 50.0)
    above = substrate.lsb_signal(y, ports, GM1, RO, gm, LSB, LOADS, 50.0)
    below = substrate.lsb_signal(y, ports, GM1, RO, gm, -LSB, LOADS, 50.0)
    # more drive than the null over-cancels, which turns MON's in-phase part negative
    assert above < 0 < below
    assert abs(above) == pytest.approx(abs(below), rel=0.1)


def test_guard_model_rejects_bad_input():
    ports, y = substrate.read_subcircuit(NETWORK, 50.0)
    with pytest.raises(ValueError):
        substrate.ring_null(y, ports, -GM1, RO, "INJ", "MON", LOADS)
    short = [p for p in ports if p != "FB"]
    keep = [ports.index(p) for p in short]
    with pytest.raises(substrate.GeometryError):
        substrate.ring_null(y[np.ix_(keep, keep)], short, GM1, RO, "INJ", "MON", LOADS)
