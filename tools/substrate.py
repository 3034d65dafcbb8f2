"""Resistive substrate solver and generator of the bench subcircuit `substrate`."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field

import numpy as np
import pyamg
import scipy.sparse as sp

EPS_SI = 11.7 * 8.8541878128e-12  # F/m
PORTS = ("AGG", "SENSE", "FB", "MON", "INJ", "VICT", "TAP")


class GeometryError(ValueError):
    pass


@dataclass
class Contact:
    name: str
    rects: list  # [x0, y0, x1, y1] in um, on the top surface


@dataclass
class Geometry:
    size: tuple  # x, y, depth in um
    contacts: list
    mesh: dict = field(default_factory=dict)
    pwell_ohm_sq: float = 0.0  # 0 leaves the p-well out
    pwell_block: list = field(default_factory=list)  # rects with no p-well


# GEOMETRY

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GeometryError(f"{what} must be a finite number, got {value!r}")
    return float(value)


def load_geometry(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError as error:
        raise GeometryError(f"no geometry file {path}") from error
    except tomllib.TOMLDecodeError as error:
        raise GeometryError(f"{path}: {error}") from error
    return parse_geometry(data)


def parse_geometry(data):
    block = data.get("block")
    if not isinstance(block, dict):
        raise GeometryError("missing [block]")
    size = tuple(_number(block.get(key), f"block.{key}") for key in ("x_um", "y_um", "depth_um"))
    if min(size) <= 0:
        raise GeometryError("block dimensions must be positive")

    contacts = []
    for entry in data.get("contact", []):
        name = entry.get("name")
        rects = entry.get("rects")
        if not isinstance(name, str) or not isinstance(rects, list) or not rects:
            raise GeometryError(f"contact {name!r} needs a name and a list of rects")
        clean = []
        for rect in rects:
            if not isinstance(rect, list) or len(rect) != 4:
                raise GeometryError(f"contact {name}: a rect is [x0, y0, x1, y1]")
            x0, y0, x1, y1 = (_number(v, f"contact {name}") for v in rect)
            if not (0 <= x0 < x1 <= size[0] and 0 <= y0 < y1 <= size[1]):
                raise GeometryError(f"contact {name}: rect {rect} is empty or off the block")
            clean.append((x0, y0, x1, y1))
        contacts.append(Contact(name, clean))
    if len(contacts) < 2:
        raise GeometryError("at least two contacts are needed")
    names = [c.name for c in contacts]
    if len(set(names)) != len(names):
        raise GeometryError("contact names repeat")
    pwell = data.get("pwell", {})
    sheet = _number(pwell.get("sheet_ohm_sq", 0.0), "pwell.sheet_ohm_sq")
    if sheet < 0:
        raise GeometryError("pwell.sheet_ohm_sq must not be negative")
    block_rects = [tuple(_number(v, "pwell.block") for v in r) for r in pwell.get("block", [])]
    return Geometry(size, contacts, dict(data.get("mesh", {})), sheet, block_rects)


# MESH

def axis_nodes(lo, hi, breaks, fine, coarse, growth):
    """Grid lines on [lo, hi] through every break, graded away from the breaks."""
    marks = sorted({lo, hi, *[b for b in breaks if lo <= b <= hi]})
    nodes = [marks[0]]
    for a, b in zip(marks, marks[1:]):
        length = b - a
        left, right = [], []
        step, x = fine, a
        while x + step < a + length / 2:
            x += step
            left.append(x)
            step = min(coarse, step * growth)
        step, x = fine, b
        while x - step > b - length / 2:
            x -= step
            right.append(x)
            step = min(coarse, step * growth)
        inner = sorted(left + right)
        merged = []
        for value in inner:
            if merged and value - merged[-1] < 0.5 * fine:
                merged[-1] = 0.5 * (merged[-1] + value)
            else:
                merged.append(value)
        nodes.extend(merged)
        nodes.append(b)
    out = np.array(nodes)
    return out[np.concatenate(([True], np.diff(out) > 1e-9))]


def depth_nodes(depth, fine, coarse, growth):
    nodes, step, z = [0.0], fine, 0.0
    while z + step < depth:
        z += step
        nodes.append(z)
        step = min(coarse, step * growth)
    if depth - nodes[-1] < 0.3 * step and len(nodes) > 1:
        nodes[-1] = depth
    else:
        nodes.append(depth)
    return np.array(nodes)


def cell_widths(nodes):
    """Extent of each node's control volume along one axis."""
    gaps = np.diff(nodes)
    widths = np.zeros(len(nodes))
    widths[:-1] += gaps / 2
    widths[1:] += gaps / 2
    return widths


# SOLVER

def conductance_matrix(geometry, rho_ohm_cm):
    """Port conductance matrix in siemens, in the order of geometry.contacts."""
    mesh = {"fine_um": 0.5, "coarse_um": 12.0, "growth": 1.35, "depth_fine_um": 0.5}
    mesh.update(geometry.mesh)
    fine, coarse, growth = mesh["fine_um"], mesh["coarse_um"], mesh["growth"]
    sx, sy, depth = geometry.size
    rects = [r for c in geometry.contacts for r in c.rects] + list(geometry.pwell_block)
    xb = [v for r in rects for v in (r[0], r[2])]
    yb = [v for r in rects for v in (r[1], r[3])]
    xs = axis_nodes(0.0, sx, xb, fine, coarse, growth)
    ys = axis_nodes(0.0, sy, yb, fine, coarse, growth)
    zs = depth_nodes(depth, min(mesh["depth_fine_um"], depth / 4), coarse, growth)
    nx, ny, nz = len(xs), len(ys), len(zs)
    wx, wy, wz = cell_widths(xs), cell_widths(ys), cell_widths(zs)

    sigma_um = 100.0 / rho_ohm_cm * 1e-6  # S per (um2 / um)
    index = np.arange(nx * ny * nz).reshape(nx, ny, nz)
    rows, cols, vals = [], [], []

    def link(a, b, g):
        rows.append(a.ravel())
        cols.append(b.ravel())
        vals.append(np.broadcast_to(g, a.shape).ravel())

    gx = sigma_um * (wy[None, :, None] * wz[None, None, :]) / np.diff(xs)[:, None, None]
    link(index[:-1], index[1:], gx)
    gy = sigma_um * (wx[:, None, None] * wz[None, None, :]) / np.diff(ys)[None, :, None]
    link(index[:, :-1], index[:, 1:], gy)
    gz = sigma_um * (wx[:, None, None] * wy[None, :, None]) / np.diff(zs)[None, None, :]
    link(index[:, :, :-1], index[:, :, 1:], gz)
    # p-well sheet on the surface, outside the blocked moat
    if geometry.pwell_ohm_sq > 0:
        well = np.ones((nx, ny), bool)
        for x0, y0, x1, y1 in geometry.pwell_block:
            inx = (xs > x0 + 1e-9) & (xs < x1 - 1e-9)
            iny = (ys > y0 + 1e-9) & (ys < y1 - 1e-9)
            well &= ~(inx[:, None] & iny[None, :])
        top = index[:, :, 0]
        sheet = 1.0 / geometry.pwell_ohm_sq
        gx_well = sheet * wy[None, :] / np.diff(xs)[:, None] * (well[:-1] & well[1:])
        gy_well = sheet * wx[:, None] / np.diff(ys)[None, :] * (well[:, :-1] & well[:, 1:])
        link(top[:-1], top[1:], gx_well)
        link(top[:, :-1], top[:, 1:], gy_well)
    a = np.concatenate(rows)
    b = np.concatenate(cols)
    g = np.concatenate(vals)

    # merge each contact's surface nodes into one node
    owner = np.full(nx * ny * nz, -1)
    tol = 1e-9
    for number, contact in enumerate(geometry.contacts):
        mask = np.zeros((nx, ny), bool)
        for x0, y0, x1, y1 in contact.rects:
            inx = (xs >= x0 - tol) & (xs <= x1 + tol)
            iny = (ys >= y0 - tol) & (ys <= y1 + tol)
            mask |= inx[:, None] & iny[None, :]
        surface = index[:, :, 0][mask]
        if surface.size == 0:
            raise GeometryError(f"contact {contact.name} covers no grid node")
        if np.any(owner[surface] >= 0):
            raise GeometryError(f"contact {contact.name} overlaps another contact")
        owner[surface] = number

    ports = len(geometry.contacts)
    free = np.flatnonzero(owner < 0)
    renumber = np.empty(nx * ny * nz, int)
    renumber[free] = np.arange(free.size) + ports
    held = owner >= 0
    renumber[held] = owner[held]
    a, b = renumber[a], renumber[b]
    keep = a != b
    a, b, g = a[keep], b[keep], g[keep]
    size = free.size + ports
    off = sp.coo_matrix((np.concatenate((-g, -g)), (np.concatenate((a, b)), np.concatenate((b, a)))),
                        shape=(size, size)).tocsr()
    laplacian = off - sp.diags(np.asarray(off.sum(axis=1)).ravel())

    # Kron reduction onto the ports
    l_uu = laplacian[ports:, ports:].tocsr()
    l_up = laplacian[ports:, :ports].toarray()
    l_pp = laplacian[:ports, :ports].toarray()
    l_pu = laplacian[:ports, ports:].tocsr()
    solver = pyamg.smoothed_aggregation_solver(l_uu, symmetry="symmetric", max_coarse=500)
    solution = np.zeros((free.size, ports))
    for port in range(ports):
        residuals = []
        x = solver.solve(-l_up[:, port], tol=1e-10, accel="cg", maxiter=200, residuals=residuals)
        if residuals[-1] > 1e-8 * residuals[0]:
            raise RuntimeError(f"solver did not converge for {geometry.contacts[port].name}")
        solution[:, port] = x
    y = l_pp + l_pu @ solution
    y = 0.5 * (y + y.T)
    return y, (nx, ny, nz)


# NETWORK

def branch_resistances(y):
    """Resistance of each branch of the full mesh, in ohms; None where no branch."""
    n = len(y)
    out = {}
    for i in range(n):
        for j in range(i + 1, n):
            g = -y[i, j]
            if g > 0:
                out[(i, j)] = 1.0 / g
    return out


def write_subcircuit(y, names, rho_ohm_cm, geometry_path, handle):
    order = [names.index(p) for p in PORTS]
    tau = rho_ohm_cm / 100.0 * EPS_SI
    handle.write("* Generated by tools/substrate.py from %s; do not edit.\n" % geometry_path)
    handle.write("* Branch resistances are solved at rho_sub = %g ohm cm and scale with the\n" % rho_ohm_cm)
    handle.write("* deck's rho_sub; each capacitor is rho eps_si G, which does not depend on rho.\n")
    handle.write(".subckt substrate %s\n" % " ".join(PORTS))
    count = 0
    for i in range(len(PORTS)):
        for j in range(i + 1, len(PORTS)):
            g = -y[order[i], order[j]]
            if g <= 0:
                continue
            count += 1
            r = 1.0 / g
            handle.write("R%d %s %s {%.6g*rho_sub/%g}\n" % (count, PORTS[i], PORTS[j], r, rho_ohm_cm))
            handle.write("C%d %s %s %.6g\n" % (count, PORTS[i], PORTS[j], tau * g))
    handle.write(".ends substrate\n")


# GUARD MODELS
# Two models of the guard core. In the follower model FB is driven to -A V(SENSE) through
# the driver's output resistance. In the transconductor model SENSE is loaded by M1's input
# conductance g1, and the M7 transconductor drives the current -Gm V(SENSE) into FB, which
# is terminated by a kit resistor r_term to VSS. TAP is VSS in both. Loads are admittances
# in siemens at the tone.

TONE_HZ = 12.5e6


def null_drive(y, ports, gm1, ro, drive, node, load_ohm=50.0):
    """Ring drive ratio A of the follower model that nulls `node` when `drive` is excited.

    SENSE is held by the sense stage's conductance gm1, FB is driven to -A V(SENSE) through
    the driver's output resistance ro, TAP is ground, VICT and AGG carry their 50 ohm loads.
    DC, so the answer is real.
    """
    index = {name: i for i, name in enumerate(ports)}
    base = y.copy()
    base[index["TAP"], index["TAP"]] += 1e6
    base[index["VICT"], index["VICT"]] += 1 / load_ohm
    base[index["AGG"], index["AGG"]] += 1 / load_ohm
    base[index["SENSE"], index["SENSE"]] += gm1
    base[index["FB"], index["FB"]] += 1 / ro
    excitation = np.zeros(len(ports))
    excitation[index[drive]] = 1.0

    def residual(ratio):
        a = base.copy()
        a[index["FB"], index["SENSE"]] += ratio / ro
        return np.linalg.solve(a, excitation)[index[node]]

    grid = np.linspace(0.0, 20.0, 401)
    values = [residual(r) for r in grid]
    for lo, hi, v_lo, v_hi in zip(grid, grid[1:], values, values[1:]):
        if v_lo == 0:
            return lo
        if v_lo * v_hi < 0:
            for _ in range(60):
                mid = 0.5 * (lo + hi)
                v_mid = residual(mid)
                if v_lo * v_mid <= 0:
                    hi = mid
                else:
                    lo, v_lo = mid, v_mid
            return 0.5 * (lo + hi)
    raise ValueError(f"no null of {node} under {drive} drive for ring drives 0 to 20")


def guard_matrix(y, ports, g1, r_term, loads, rho_ohm_cm=None, freq=TONE_HZ):
    """Nodal admittance of the guarded network at `freq`, without the Gm term."""
    index = {name: i for i, name in enumerate(ports)}
    missing = [p for p in ("SENSE", "FB", "TAP") if p not in index]
    if missing:
        raise GeometryError("network lacks ports " + " ".join(missing))
    if g1 <= 0 or r_term <= 0:
        raise ValueError("g1 and r_term must be positive")
    y = np.asarray(y, dtype=complex)
    if rho_ohm_cm is not None:
        y = y * (1 + 2j * np.pi * freq * rho_ohm_cm / 100.0 * EPS_SI)
    a = y.copy()
    a[index["TAP"], index["TAP"]] += 1e6
    a[index["SENSE"], index["SENSE"]] += g1
    a[index["FB"], index["FB"]] += 1 / r_term
    for name, admittance in loads.items():
        a[index[name], index[name]] += admittance
    return a, index


def ring_null(y, ports, g1, r_term, drive, node, loads, rho_ohm_cm=None):
    """Transconductance Gm (S) that nulls `node` under a current into `drive`.

    The Gm term is a rank-one update of the nodal matrix, so the null is closed-form:
    Gm = z_nd / (z_nf z_sd - z_nd z_sf), with z the impedances without the Gm term.
    """
    a, index = guard_matrix(y, ports, g1, r_term, loads, rho_ohm_cm)
    z = np.linalg.inv(a)
    n, d, s, f = index[node], index[drive], index["SENSE"], index["FB"]
    gm = z[n, d] / (z[n, f] * z[s, d] - z[n, d] * z[s, f])
    return gm.real


def guarded_response(y, ports, g1, r_term, gm, drive, loads, rho_ohm_cm=None):
    """Node voltages (V per A into `drive`) with the Gm term in place."""
    a, index = guard_matrix(y, ports, g1, r_term, loads, rho_ohm_cm)
    a[index["FB"], index["SENSE"]] += gm
    excitation = np.zeros(len(ports), complex)
    excitation[index[drive]] = 1.0
    return dict(zip(ports, np.linalg.solve(a, excitation)))


def lsb_signal(y, ports, g1, r_term, gm_null, lsb, loads, rho_ohm_cm=None, drive="INJ", node="MON"):
    """In-phase voltage at `node` (V per A into `drive`) for a Gm one LSB above the null."""
    above = guarded_response(y, ports, g1, r_term, gm_null * (1 + lsb), drive, loads, rho_ohm_cm)
    return above[node].real


def read_subcircuit(path, rho_ohm_cm):
    """Conductance matrix of a written `substrate` subcircuit at the given resistivity."""
    ports, branches = None, []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                ports = words[2:]
            elif words[0][0] in "Rr" and ports:
                if len(words) != 4 or not words[3].startswith("{"):
                    raise GeometryError(f"unreadable branch: {line.strip()}")
                value, solved_at = words[3].strip("{}").split("*rho_sub/")
                branches.append((words[1], words[2], float(value) * rho_ohm_cm / float(solved_at)))
    if not ports or not branches:
        raise GeometryError(f"{path} holds no substrate subcircuit")
    index = {name: i for i, name in enumerate(ports)}
    y = np.zeros((len(ports), len(ports)))
    for a, b, r in branches:
        i, j = index[a], index[b]
        y[i, j] -= 1 / r
        y[j, i] -= 1 / r
        y[i, i] += 1 / r
        y[j, j] += 1 / r
    return ports, y


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("geometry")
    parser.add_argument("--rho", type=float, default=50.0, help="ohm cm")
    parser.add_argument("--spice", help="write the subcircuit here")
    parser.add_argument("--matrix", help="write the conductance matrix (S) here as text")
    args = parser.parse_args(argv)
    geometry = load_geometry(args.geometry)
    names = [c.name for c in geometry.contacts]
    missing = [p for p in PORTS if p not in names]
    if args.spice and missing:
        raise GeometryError("geometry lacks ports " + " ".join(missing))
    y, shape = conductance_matrix(geometry, args.rho)
    print("grid %d x %d x %d" % shape, file=sys.stderr)
    if args.matrix:
        np.savetxt(args.matrix, y, header=" ".join(names))
    if args.spice:
        with open(args.spice, "w") as handle:
            write_subcircuit(y, names, args.rho, args.geometry, handle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
