import os

import klayout.db as db

OUTPUT = "build/layout/guard_core.gds"
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
          "Via3": (49, 0), "Metal4": (50, 0)}
METAL = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4"}
CUT = {1: "Via1", 2: "Via2", 3: "Via3"}
PITCH = 0.5         # channel track pitch
GAP = 1.0           # between neighbouring devices of a row

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("guard_core")


# SHAPES

def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)
    return shape


def via(level, x, y, ends="hv"):
    """A cut from metal level to the next; ends says whether each metal's endcaps lie across (h) or along (v)."""
    for layer, end in zip((METAL[level], METAL[level + 1]), ends):
        wide, high = (0.145, 0.105) if end == "h" else (0.105, 0.145)
        box(layer, x - wide, y - high, x + wide, y + high)
    box(CUT[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vwire(level, x, y1, y2):
    box(METAL[level], x - 0.105, min(y1, y2) - 0.145, x + 0.105, max(y1, y2) + 0.145)


def hwire(level, y, x1, x2, width=0.21):
    box(METAL[level], min(x1, x2) - 0.145, y - width / 2, max(x1, x2) + 0.145, y + width / 2)


def poly_contact(x, y):
    box("GatPoly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tap(net, x1, y1, x2, y2):
    """A contacted tap under a Metal1 rail: p+ in the substrate for VSS, n+ in the well for VDD."""
    box("Metal1", x1, y1, x2, y2)
    box("Activ", x1 + 0.12, y1 + 0.12, x2 - 0.12, y2 - 0.12)
    if net == "VSS":
        box("pSD", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1 if horizontal else y2 - y1) - 0.6
    count = int(length / 0.5)
    for number in range(count + 1):
        along = 0.3 + length * number / max(count, 1)
        cx, cy = (x1 + along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, y1 + along)
        box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def label(net, level, x, y):
    number = LAYERS[METAL[level]][0]
    top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(layout.layer(number, 25)).insert(db.DText(net, x, y))


def pcell(name, x, y, mirror=False, rotation=0, **params):
    variant = layout.create_cell(name, "SG13_dev", params)
    return top.insert(db.DCellInstArray(variant.cell_index(), db.DCplxTrans(1, rotation, mirror, snap(x), snap(y))))


def shapes_of(instance, layer):
    region = db.Region(instance.cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu).transformed(instance.dcplx_trans) for polygon in region.each()),
                  key=lambda shape: shape.left)


# FLOORPLAN
# PMOS row on top (sources up to VDD), NMOS row below it (sources down to VSS), the M7 array under the NMOS
# row. Every other net meets the channel between the two rows on a Metal3 track, reached by a straight Metal2
# drop from each terminal; the array's nets leave the channel on Metal4.
TRACKS = [f"C{net}{bit}" for net in "BT" for bit in range(5)] + [f"G{bit}" for bit in range(5)] + ["FB", "P", "X", "PD", "G5", "VBP"]
NMOS_EDGE = 0.0
CHANNEL = NMOS_EDGE + 1.2
PMOS_EDGE = CHANNEL + PITCH * (len(TRACKS) - 1) + 1.2
VSS_Y = NMOS_EDGE - 3.0
VDD_Y = PMOS_EDGE + 3.9

terminals = {}          # device: {net: (x, y, metal level)}
supplies = []           # (strip, rail y)
drops = {}              # net: [x on its track]
runs = []               # Metal2 drops drawn so far, to refuse a short between two of them


def track_y(net):
    return CHANNEL + PITCH * TRACKS.index(net)


def run(net, x, low, high):
    """A vertical Metal2 run through the channel; two nets' runs must keep apart."""
    for other, x_other, low_other, high_other in runs:
        if other != net and abs(x - x_other) < 0.42 and low < high_other + 0.21 and low_other < high + 0.21:
            raise ValueError(f"runs of {net} and {other} meet at x = {x:.2f}")
    runs.append((net, x, low, high))
    box("Metal2", x - 0.105, low, x + 0.105, high)


def drop(net, x, y, level):
    """Metal2 from a terminal on Metal1 or Metal2 at (x, y) straight to the net's track."""
    target = track_y(net)
    if level == 1:
        via(1, x, y)
    run(net, x, *((y, target + 0.145) if target > y else (target - 0.145, y)))
    # a drop of the same net close by shares that one's via
    beside = [x_other for other, x_other, _, _ in runs[:-1] if other == net and 0 < abs(x_other - x) < 0.5]
    if beside:
        box("Metal2", x, target - 0.145, beside[0], target + 0.145)
    else:
        via(2, x, target, "vh")
    drops.setdefault(net, []).append(x)


def mos(name, kind, x, finger, l, strips, gates, rails=(), gate_at="left"):
    """A multi-finger MOS in the NMOS row or, mirrored, in the PMOS row; returns the right end of its box.

    strips names each diffusion strip's net and gates each finger's. The gate bar and its Metal1 strap face the
    channel, and strips of the gate's own net run into that strap. Supply strips run away from the channel to
    the row's rail. rails lists the other nets, nearest the channel first, each on a Metal2 rail over the
    active area: the nearest drops from the end away from the gate's drop, the others from their first strip.
    """
    facing = 1 if kind == "nmos" else -1
    edge, rail_y = (NMOS_EDGE, VSS_Y) if kind == "nmos" else (PMOS_EDGE, VDD_Y)
    width = finger * len(gates)
    instance = pcell(kind, x, edge - facing * finger, mirror=facing < 0, w=f"{width:.3f}u", l=l, ng=str(len(gates)))
    metal, fingers, active = shapes_of(instance, "Metal1"), shapes_of(instance, "GatPoly"), instance.dbbox()
    near = lambda distance: edge + facing * distance
    gate = gates[0]
    gate_x = x - 0.45 if gate_at == "left" else fingers[-1].right + 0.55
    ends = {gate: (gate_x, near(0.4), 1)}

    # gate bar and strap
    for poly in fingers:
        box("GatPoly", poly.left, near(0), poly.right, near(0.55))
        poly_contact(poly.center().x, near(0.4))
    box("GatPoly", fingers[0].center().x - 0.15, near(0.25), fingers[-1].center().x + 0.15, near(0.55))
    box("Metal1", min(x - 0.6, gate_x), near(0.27), max(fingers[-1].right + 0.1, gate_x + 0.15), near(0.53))

    for strip, net in zip(metal, strips):
        if net == gate:
            box("Metal1", strip.left, strip.center().y, strip.right, near(0.4))
        elif net in ("VDD", "VSS") and net not in rails:
            supplies.append((strip, rail_y))

    # rails over the active area
    for number, net in enumerate(rails):
        depth = near(-finger / 2 if len(gates) == 1 or len(rails) == 1 else -0.2 - 0.45 * number)
        mine = [strip.center().x for strip, name in zip(metal, strips) if name == net]
        for strip_x in mine:
            via(1, strip_x, depth, "hh")
            box("Metal1", strip_x - 0.15, depth - 0.16, strip_x + 0.15, depth + 0.16)
        hwire(2, depth, mine[0], mine[-1], 0.22)
        ends[net] = (mine[0] if number or gate_at == "right" else mine[-1], depth, 2)
    terminals[name] = ends
    return (active.right if kind == "nmos" else active.right - 0.31) + GAP


# NMOS ROW
x = mos("MF", "nmos", 0.0, 2.0, "0.13u", ["FB", "VDD"] * 4 + ["FB"], ["X"] * 8, rails=["VDD", "FB"])
# M3 and M4 share one row of fingers: M3's five drain strips sit between M4's seven, the last of which
# serves one finger (M3 10 fingers, M4 13).
drains = ["X", "P"] * 5 + ["X", "X"]
x = mos("M34", "nmos", x, 0.6, "0.13u", [net for drain in drains for net in ("VSS", drain)], ["P"] * 23, rails=["X"],
        gate_at="right")
x = mos("M1", "nmos", x + 0.4, 2.0, "0.13u", ["SENSE", "P"] * 4, ["VB1"] * 7, rails=["P", "SENSE"])

# gate switches, two each bit, width doubling with the bit
for bit in range(5):
    gate = f"G{bit}"
    fingers = [1, 1, 1, 2, 4][bit]
    strips = [gate, "P"] * (fingers // 2) + [gate] if fingers > 1 else ["P", gate]
    x = mos(f"SP{bit}", "nmos", x, 0.3 * 2 ** bit / fingers, "0.13u", strips, [f"CT{bit}"] * fingers, rails=["P", gate])
    strips = ["PD" if net == "P" else net for net in strips]
    x = mos(f"SD{bit}", "nmos", x, 0.3 * 2 ** bit / fingers, "0.13u", strips, [f"CB{bit}"] * fingers, rails=["PD", gate])
nmos_right = mos("MD", "nmos", x, 0.665, "0.13u", ["VSS", "PD", "VSS"], ["PD"] * 2)

# PMOS ROW
mf_vdd = terminals["MF"]["VDD"]
# 20.5 um in 11 fingers of 1.86 um, the nearest width on the grid
x = mos("MPX", "pmos", mf_vdd[0] + 1.1, 1.86, "0.5u", ["VDD", "X"] * 6, ["VBP"] * 11, rails=["X"])
x = mos("M6", "pmos", x, 1.5, "0.13u", ["X", "VDD"], ["X"])
x = mos("M5", "pmos", x, 2.5, "0.13u", ["VDD", "X", "VDD"], ["G5"] * 2, rails=["X"])
x = mos("MR", "pmos", x, 1.0, "0.7u", ["X", "G5"], ["VMR"], rails=["X", "G5"])
x = mos("M2", "pmos", x, 3.0, "0.5u", ["VDD", "P"] * 3, ["VBP"] * 5, rails=["P"])
x = mos("MDP", "pmos", x, 2.0, "0.5u", ["PD", "VDD"], ["VBP"], rails=["PD"])
bits_x = max(x, nmos_right) + 0.5

# CODE RECEIVERS
# Each inverter stands PMOS over NMOS, and its gate and output run straight across the channel.
for bit in range(5):
    code = f"CODE{bit}"
    for stage, (net_in, net_out) in enumerate(((code, f"CB{bit}"), (f"CB{bit}", f"CT{bit}"))):
        at = bits_x + 2.0 * (2 * bit + stage)
        mos(f"IN{bit}{stage}", "nmos", at, 0.3, "0.13u", [net_out, "VSS"], [net_in], rails=[net_out])
        right = mos(f"IP{bit}{stage}", "pmos", at, 0.6, "0.13u", [net_out, "VDD"], [net_in], rails=[net_out])
    lower, upper = terminals[f"IN{bit}0"][code], terminals[f"IP{bit}0"][code]
    via(1, *lower[:2])
    via(1, *upper[:2])
    run(code, lower[0], lower[1] - 0.145, upper[1] + 0.145)
    label(code, 2, lower[0], CHANNEL - 0.5)

# RING DRIVER LOAD
# The rppd lies on its side under MF and M1; its FB end climbs to Metal4 and the channel.
resistor = pcell("rppd", 11.6, VSS_Y - 3.0, rotation=90, w="2u", l="11u", b="0")
rs_vss, rs_fb = shapes_of(resistor, "Metal1")[0], shapes_of(resistor, "Metal1")[-1]
box("Metal1", rs_vss.left, rs_vss.center().y, rs_vss.right, VSS_Y)
fb_x, fb_y = rs_fb.center().x, rs_fb.center().y
via(1, fb_x, fb_y, "hh")
box("Metal2", fb_x - 0.2, fb_y - 0.2, fb_x + 0.2, fb_y + 0.2)
via(2, fb_x, fb_y, "hh")
box("Metal3", fb_x - 0.2, fb_y - 0.2, fb_x + 0.2, fb_y + 0.2)
via(3, fb_x, fb_y, "hv")
vwire(4, fb_x, fb_y, track_y("FB"))
via(3, fb_x, track_y("FB"))
drops["FB"] = [fb_x]

# M7 ARRAY
# Common centroid, bit number of each unit, top row first; D is a dummy, tied to VSS, and a ring of dummies
# surrounds the array. Each row has its drains on a Metal2 rail to X on the left, its sources on a Metal1 rail
# to VSS on the left, and its gates on Metal3 tracks that meet the bits' Metal4 spines on the right.
CENTROID = ["DDDDDDDDD",
            "DD43424DD",
            "D4342434D",
            "D3410143D",
            "D4342434D",
            "DD42434DD",
            "DDDDDDDDD"]
UNIT_X, UNIT_Y = 1.1, 3.0
array_x = rs_fb.right + 3.2
array_y = VSS_Y - 1.2 - UNIT_Y * (len(CENTROID) - 1)
spine_x = {f"G{bit}": array_x + UNIT_X * len(CENTROID[0]) + 0.6 + 0.6 * bit for bit in range(5)}
spine_x["X"] = array_x - 2.0
spine_low = {}
x_rail = []
for row, text in enumerate(reversed(CENTROID)):
    base = array_y + UNIT_Y * row
    bits = sorted({int(mark) for mark in text if mark != "D"})
    box("Metal1", array_x - 0.9, base - 0.62, array_x + UNIT_X * len(text), base - 0.36)
    drains = []
    for column, mark in enumerate(text):
        unit = pcell("nmos", array_x + UNIT_X * column, base, w="0.27u", l="0.13u", ng="1")
        drain, source = shapes_of(unit, "Metal1")
        poly = shapes_of(unit, "GatPoly")[0]
        gate_x = poly.center().x
        box("Metal1", source.left, base - 0.4, source.right, source.center().y)
        if mark == "D":
            box("Metal1", drain.left, base - 0.4, drain.right, drain.center().y)
            box("GatPoly", poly.left, base - 0.49, poly.right, poly.bottom + 0.01)
            poly_contact(gate_x, base - 0.49)
            continue
        via(1, drain.center().x, base + 0.15, "hh")
        box("Metal1", drain.left - 0.07, base - 0.01, drain.right + 0.07, base + 0.31)
        drains.append(drain.center().x)
        level = base + 1.2 + 0.48 * bits.index(int(mark))
        box("GatPoly", poly.left, poly.top - 0.01, poly.right, base + 0.7)
        poly_contact(gate_x, base + 0.7)
        box("Metal1", gate_x - 0.15, base + 0.54, gate_x + 0.15, base + 0.86)
        via(1, gate_x, base + 0.7)
        vwire(2, gate_x, base + 0.7, level)
        via(2, gate_x, level, "vh")
    for number, bit in enumerate(bits):
        level = base + 1.2 + 0.48 * number
        gate = f"G{bit}"
        first = min(array_x + UNIT_X * column + 0.435 for column, mark in enumerate(text) if mark == str(bit))
        hwire(3, level, first, spine_x[gate])
        via(3, spine_x[gate], level)
        spine_low.setdefault(gate, level)
    if drains:
        hwire(2, base + 0.15, spine_x["X"], drains[-1], 0.22)
        x_rail.append(base + 0.15)

# array tap and spines
tap("VSS", array_x - 1.3, array_y - 0.9, array_x - 0.5, VSS_Y - 0.3)
box("pSD", array_x - 1.23, VSS_Y - 0.5, array_x - 0.57, VSS_Y)
vwire(2, spine_x["X"], x_rail[0], x_rail[-1])
via(2, spine_x["X"], x_rail[-1], "hh")
hwire(3, x_rail[-1], spine_x["X"], spine_x["X"] - 0.6)
via(3, spine_x["X"] - 0.6, x_rail[-1])
spine_low["X"] = x_rail[-1]
spine_x["X"] -= 0.6
for net, low in spine_low.items():
    vwire(4, spine_x[net], low, track_y(net))
    via(3, spine_x[net], track_y(net))
    drops.setdefault(net, []).append(spine_x[net])

# WIRING
for name, ends in terminals.items():
    for net, (x, y, level) in ends.items():
        if net in ("VB1", "VMR", "SENSE", "VDD") or net.startswith("CODE"):
            continue
        drop(net, x, y, level)
for net, places in drops.items():
    hwire(3, track_y(net), min(places), max(places))

# SUPPLIES
for strip, rail_y in supplies:
    box("Metal1", strip.left, strip.center().y, strip.right, rail_y)
left = min(rs_vss.left, array_x - 1.3)
tap("VSS", left, VSS_Y - 0.3, right, VSS_Y + 0.3)
box("Metal1", mf_vdd[0] - 0.3, VDD_Y - 0.3, right, VDD_Y + 0.3)
tap("VDD", terminals["MPX"]["VBP"][0] - 0.3, VDD_Y - 0.3, right, VDD_Y + 0.3)
box("NWell", terminals["MPX"]["VBP"][0] - 0.5, PMOS_EDGE - 0.31, right + 0.3, VDD_Y + 0.55)
# MF's drain reaches the VDD rail past the left end of the PMOS row
run("VDD", mf_vdd[0], mf_vdd[1], VDD_Y + 0.145)
via(1, mf_vdd[0], VDD_Y)

# PORTS
label("VDD", 1, mf_vdd[0], VDD_Y)
label("VSS", 1, left + 0.5, VSS_Y)
label("VBP", 3, min(drops["VBP"]), track_y("VBP"))
label("VB1", 1, *terminals["M1"]["VB1"][:2])
label("VMR", 1, *terminals["MR"]["VMR"][:2])
label("SENSE", 2, *terminals["M1"]["SENSE"][:2])
label("FB", 3, min(drops["FB"]), track_y("FB"))

# OUTPUT
# The PCells' own pins and labels go, so that only the ports above name nets.
for index in top.called_cells():
    for layer in layout.layer_indexes():
        layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
        if layout.get_info(layer).datatype == 2:
            layout.cell(index).shapes(layer).clear()
top.flatten(True)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
area = top.dbbox()
print(f"wrote {OUTPUT}: {area.width():.2f} um x {area.height():.2f} um = {area.area():.0f} um2")
