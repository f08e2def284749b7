# -----------------------------------------------------------------------------------------------------
# gs_hamp.py   Layout of the Howland amplifier
# -----------------------------------------------------------------------------------------------------
import math
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# =====================================================================================================
# devices
# =====================================================================================================
# Device groups with every gate strapped on Metal2 at the outer side and every source and drain strapped
# at the channel side. Each net of a group rises on Metal3 to its own Metal4 track in the channel.
# Units: name, width, length, fingers, gate, source, drain. Matched devices are split into units and
# interleaved, and each matched row ends in a dummy tied to the group's rail.

NDUMMY_PAIR = ("dummy", 5.0, 0.6, 1, "VSSA", "VSSA", "VSSA")
NDUMMY_CASC = ("dummy", 4.0, 0.5, 1, "VSSA", "VSSA", "VSSA")
NDUMMY_MIRR = ("dummy", 4.0, 1.0, 1, "VSSA", "VSSA", "VSSA")
PDUMMY_TOP  = ("dummy", 10.0, 1.0, 1, "VDDA", "VDDA", "VDDA")
PDUMMY_CASC = ("dummy", 5.0, 0.5, 1, "VDDA", "VDDA", "VDDA")

M1  = ("XM1", 10.0, 0.6, 2, "INN", "tail", "f1")
M2  = ("XM2", 10.0, 0.6, 2, "INP", "tail", "f2")
M3  = ("XM3", 10.0, 1.0, 1, "vbp", "VDDA", "f1")
M4  = ("XM4", 10.0, 1.0, 1, "vbp", "VDDA", "f2")
M5  = ("XM5", 5.0, 0.5, 1, "vcp", "f1", "d5")
M6  = ("XM6", 5.0, 0.5, 1, "vcp", "f2", "gp")
M7  = ("XM7", 4.0, 1.0, 1, "d5", "VSSA", "s9")
M8  = ("XM8", 4.0, 1.0, 1, "d5", "VSSA", "s10")
M9  = ("XM9", 4.0, 0.5, 1, "vcn", "s9", "d5")
M10 = ("XM10", 4.0, 0.5, 1, "vcn", "s10", "gn")

GROUPS = [
    dict(name="nbias", kind="n", tap="VSSA", units=[
        ("XMB0", 4.0, 1.0, 1, "IB", "VSSA", "IB"),
        ("XMB1", 8.0, 1.0, 1, "IB", "VSSA", "vbp"),
        ("XMB2", 4.0, 1.0, 1, "IB", "VSSA", "vcp"),
        ("XMB3", 8.0, 1.0, 1, "IB", "VSSA", "vbpab"),
        ("XMT", 64.0, 1.0, 8, "IB", "VSSA", "tail"),
        ("XMNC", 1.0, 2.5, 1, "vcn", "VSSA", "vcn"),
    ]),
    dict(name="pair", kind="n", tap="VSSA",
         units=[NDUMMY_PAIR, M1, M2, M2, M1, NDUMMY_PAIR]),
    dict(name="ncasc", kind="n", tap="VSSA",
         units=[NDUMMY_CASC, M9, M10, M10, M9, NDUMMY_CASC,
                NDUMMY_MIRR, M7, M8, M8, M7, NDUMMY_MIRR]),
    dict(name="nstack", kind="n", tap="VSSA", units=[
        ("XMNS1", 2.0, 0.5, 1, "nb1", "VSSA", "nb1"),
        ("XMNS2", 4.0, 0.5, 1, "vbnab", "nb1", "vbnab"),
        ("XMNAB", 4.0, 0.5, 1, "vbnab", "gn", "gp"),
    ]),
    dict(name="nout", kind="n", tap="VSSA", units=[
        ("XMNO", 48.0, 0.5, 8, "gn", "VSSA", "OUT"),
    ]),
    dict(name="pbias", kind="p", tap="VDDA", units=[
        ("XMPS1", 2.0, 0.4, 1, "pb1", "VDDA", "pb1"),
        ("XMPC", 1.0, 1.4, 1, "vcp", "VDDA", "vcp"),
        ("XMP1", 5.0, 1.0, 1, "vbp", "VDDA", "vcn"),
        ("XMP2", 10.0, 1.0, 1, "vbp", "VDDA", "vbnab"),
        PDUMMY_TOP, M3, M4, M4, M3, M3, M4, M4, M3, M3, M4, M4, M3,
        ("XMP0", 10.0, 1.0, 1, "vbp", "VDDA", "vbp"),
        PDUMMY_TOP,
    ]),
    dict(name="pcasc", kind="p", tap="VDDA", gap=2.2,
         units=[PDUMMY_CASC, M5, M6, M6, M5, PDUMMY_CASC]),
    dict(name="pstack", kind="p", tap="pb1", gap=4.5, units=[
        ("XMPS2", 8.0, 0.4, 1, "vbpab", "pb1", "vbpab"),
    ]),
    dict(name="pab", kind="p", tap="gp", gap=4.5, units=[
        ("XMPAB", 8.0, 0.4, 1, "vbpab", "gp", "gn"),
    ]),
    dict(name="pout", kind="p", tap="VDDA", gap=4.5, units=[
        ("XMPO", 48.0, 0.4, 8, "gp", "VDDA", "OUT"),
    ]),
]

PORTS = ["INP", "INN", "OUT", "IB", "VDDA", "VSSA"]

# =====================================================================================================
# layers and rules (um)
# =====================================================================================================
LAYERS = dict(activ=(1, 0), poly=(5, 0), cont=(6, 0), m1=(8, 0), psd=(14, 0), nwell=(31, 0),
              tgo=(44, 0), via1=(19, 0), m2=(10, 0), via2=(29, 0), m3=(30, 0), via3=(49, 0),
              m4=(50, 0), m4pin=(50, 2), m4text=(50, 25), via4=(66, 0), m5=(67, 0),
              topvia1=(125, 0), tm1=(126, 0))

WIRE       = 0.30
PITCH      = 0.70
VIA        = 0.19
PAD        = 0.29
UNIT_GAP   = 0.60
GROUP_GAP  = 1.40
STRAP_LIFT = 0.70
GATE_DROP  = 1.30

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gs_hamp")
layer = {key: layout.layer(*value) for key, value in LAYERS.items()}


def box(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(name, x, y, lower, upper):
    square(name, x, y, VIA)
    square(lower, x, y, PAD)
    square(upper, x, y, PAD)


def pcell(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    return cell


def shapes_of(cell, name):
    result = []
    for shape in cell.each_shape(layer[name]):
        if shape.is_box() or shape.is_polygon():
            result.append(shape.dbbox())
    return result


def um(value):
    return "%gu" % round(value, 3)


# =====================================================================================================
# device rows
# =====================================================================================================
# The NMOS row faces the PMOS row across the channel. Risers of the NMOS row sit on even grid places and
# those of the mirrored PMOS row on odd ones, so the two never meet in the channel.
GRID = 1.4
TRACK_PITCH = 1.0
ROWS = {"n": [g for g in GROUPS if g["kind"] == "n"], "p": [g for g in GROUPS if g["kind"] == "p"]}
gate_rows = max(len({unit[4] for unit in group["units"]}) for group in GROUPS)
TAP_Y = -GATE_DROP - PITCH * (gate_rows - 1) - 1.3


def plan(group, x_cursor):
    device = "nmosHV" if group["kind"] == "n" else "pmosHV"
    group.update(x0=x_cursor, cells=[], strips={}, gates={}, height=0.0)
    for _, width, length, fingers, gate, source, drain in group["units"]:
        cell = layout.create_cell(device, "SG13_dev", {"w": um(width), "l": um(length), "ng": str(fingers)})
        activ = max(shapes_of(cell, "activ"), key=lambda b: b.width() * b.height())
        finger = activ.height()
        group["height"] = max(group["height"], finger)
        group["cells"].append((cell, x_cursor))
        metal = sorted(shapes_of(cell, "m1"), key=lambda b: b.left)
        for index, strip in enumerate(metal):
            net = source if index % 2 == 0 else drain
            group["strips"].setdefault(net, []).append((x_cursor + strip.center().x, finger))
        for poly in shapes_of(cell, "poly"):
            group["gates"].setdefault(gate, []).append((x_cursor + poly.left, x_cursor + poly.right))
        x_cursor += activ.right + UNIT_GAP
    x_cursor -= UNIT_GAP

    # straps and risers
    top_nets = sorted(group["strips"], key=lambda net: (net in ("VSSA", "VDDA"), net))
    gate_nets = sorted(group["gates"], key=lambda net: (net in ("VSSA", "VDDA"), net))
    group["top_y"] = {net: group["height"] + STRAP_LIFT + PITCH * k for k, net in enumerate(top_nets)}
    group["gate_y"] = {net: -GATE_DROP - PITCH * k for k, net in enumerate(gate_nets)}
    nets = list(dict.fromkeys(top_nets + gate_nets + [group["tap"]]))
    offset = 0.15 if group["kind"] == "n" else 0.15 + GRID / 2
    first = math.ceil((group["x0"] + 0.15 - offset) / GRID)
    group["riser_x"] = {net: offset + GRID * (first + k) for k, net in enumerate(nets)}
    group["x1"] = max(x_cursor, max(group["riser_x"].values()) + 0.15)
    group["strap_top"] = max(group["top_y"].values())
    return group["x1"]


for row in ROWS.values():
    x_cursor = 0.0
    for group in row:
        x_cursor = plan(group, x_cursor + group.get("gap", GROUP_GAP))

TRACKS = ["VSSA", "IB", "INN", "tail", "INP", "s9", "s10", "nb1", "vcn", "f1", "d5", "f2", "gn", "OUT",
          "gp", "vbnab", "vbpab", "vcp", "vbp", "pb1", "VDDA"]
channel_y = max(g["strap_top"] for g in ROWS["n"]) + 1.2
track_y = {net: channel_y + TRACK_PITCH * k for k, net in enumerate(TRACKS)}
track_x = {net: [] for net in TRACKS}
mirror_y = channel_y + TRACK_PITCH * (len(TRACKS) - 1) + 1.2 + max(g["strap_top"] for g in ROWS["p"])
wells = []

for group in GROUPS:
    flip = group["kind"] == "p"

    def fy(y):
        return mirror_y - y if flip else y

    def fbox(name, x0, y0, x1, y1):
        box(name, x0, fy(y0), x1, fy(y1))

    def place(cell, x, y):
        trans = db.DTrans(db.DTrans.M0, x, fy(y)) if flip else db.DTrans(x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))

    x0, x1, riser_x = group["x0"], group["x1"], group["riser_x"]
    landings = {net: [] for net in riser_x}
    for cell, x in group["cells"]:
        place(cell, x, 0.0)

    # sources and drains up to their straps
    for net, points in group["strips"].items():
        y = group["top_y"][net]
        for x, finger in points:
            fbox("m1", x - 0.08, finger - 0.1, x + 0.08, y)
            via("via1", x, fy(y), "m1", "m2")
        xs = [x for x, _ in points] + [riser_x[net]]
        fbox("m2", min(xs) - 0.145, y - WIRE / 2, max(max(xs) + 0.145, min(xs) + 0.6), y + WIRE / 2)
        landings[net].append(fy(y))

    # gates down to their straps
    for net, polys in group["gates"].items():
        y = group["gate_y"][net]
        for left, right in polys:
            x = (left + right) / 2
            fbox("poly", left, -0.60, right, -0.18)
            square("cont", x, fy(-0.45), 0.16)
            fbox("m1", x - 0.13, y, x + 0.13, -0.32)
            via("via1", x, fy(y), "m1", "m2")
        xs = [(left + right) / 2 for left, right in polys] + [riser_x[net]]
        fbox("m2", min(xs) - 0.145, y - WIRE / 2, max(max(xs) + 0.145, min(xs) + 0.6), y + WIRE / 2)
        landings[net].append(fy(y))

    # body tap along the outer edge
    tap = layout.create_cell("ptap1" if group["kind"] == "n" else "ntap1", "SG13_dev",
                             {"w": um(x1 - x0), "l": "1u"})
    place(tap, x0, TAP_Y - 0.5)
    x = riser_x[group["tap"]]
    via("via1", x, fy(TAP_Y), "m1", "m2")
    fbox("m2", x - 0.15, TAP_Y - 0.25, x + 0.15, TAP_Y + 0.25)
    landings[group["tap"]].append(fy(TAP_Y))

    # implants and wells
    if flip:
        fbox("psd", x0 - 0.3, -0.4, x1 + 0.3, group["height"] + 0.4)
        wells.append((group["tap"], x0 - 0.9, fy(TAP_Y - 1.2), x1 + 0.9, fy(group["height"] + 0.7)))

    # risers into the channel
    for net, x in riser_x.items():
        ys = landings[net] + [track_y[net]]
        box("m3", x - WIRE / 2, min(ys) - 0.145, x + WIRE / 2, max(ys) + 0.145)
        for y in landings[net]:
            via("via2", x, y, "m2", "m3")
        via("via3", x, track_y[net], "m3", "m4")
        track_x[net].append(x)

# neighbouring wells on one net are bridged, so no notch is left between them
for index, (net, x0, y0, x1, y1) in enumerate(wells):
    box("nwell", x0, y0, x1, y1)
    if index and wells[index - 1][0] == net:
        box("nwell", wells[index - 1][3] - 0.5, y0, x0 + 0.5, y1)

row_right = max(g["x1"] for g in GROUPS)
box("tgo", -0.5, TAP_Y - 1.0, row_right + 0.5, mirror_y - TAP_Y + 1.0)

# =====================================================================================================
# Miller capacitors
# =====================================================================================================
# Each capacitor sits past the row over its own stretch of channel. The bottom plate (OUT) drops on
# Via4 into the OUT track, and the top plate leaves on TopMetal1 to a Metal5 landing over its track.
CAP = 14.1
cap_y = track_y["OUT"] - CAP / 2
cap_x = row_right + 3.0
for net in ("gp", "gn"):
    pcell("cmim", {"w": um(CAP), "l": um(CAP)}, cap_x, cap_y)
    for k in range(6):
        x = cap_x + 1.0 + 2.0 * k
        square("via4", x, track_y["OUT"], VIA)
        track_x["OUT"].append(x)
    pad_x = cap_x + CAP + 0.6 + 1.2
    y = track_y[net]
    box("tm1", cap_x + CAP - 1.0, y - 0.82, pad_x + 0.82, y + 0.82)
    square("topvia1", pad_x, y, 0.42)
    box("m5", pad_x - 0.5, y - 0.5, pad_x + 0.5, y + 0.5)
    via("via4", pad_x, y, "m4", "m5")
    track_x[net].append(pad_x)
    cap_x = pad_x + 0.82 + 1.64 + 0.6

for net, xs in track_x.items():
    y = track_y[net]
    box("m4", min(xs) - 0.145, y - WIRE / 2, max(max(xs) + 0.145, min(xs) + 1.0), y + WIRE / 2)

# port labels
for net in PORTS:
    x = min(track_x[net]) + 0.3
    y = track_y[net]
    box("m4pin", x - 0.3, y - 0.1, x + 0.3, y + 0.1)
    top.shapes(layer["m4text"]).insert(db.DText(net, db.DTrans(x, y)))

layout.write(sys.argv[1])
