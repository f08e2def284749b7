# -----------------------------------------------------------------------------------------------------
# gs_scquad.py   Layout of the bridged capacitor quad
# -----------------------------------------------------------------------------------------------------
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# -----------------------------------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------------------------------
# The block is four arm tiles, each a quarter turn of the one at the top, so the top-plate routes of
# the switched capacitors are congruent. A tile holds two switched units on one edge of the 4 x 4
# core, one corner and one inner bridge unit, five ring dummies, its transmission gates and its lanes.
# A faces D across the array and B faces C, so a linear gradient cancels in (gA + gD) - (gB + gC).
# Coordinates are in um, in the frame of the top tile, with the array centre at the origin.

PITCH      = 12.5     # unit pitch
HALF_MIM   = 4.055    # half side of a 100 fF unit
HALF_SW    = 3.965    # half side of a switched unit, which its top-plate wiring brings to 100 fF
HALF_PAD   = 3.78     # half side of its TopMetal1 pad
HALF_PLATE = 4.655    # half side of its Metal5 plate
RING_EDGE  = 2.5 * PITCH + HALF_PLATE

BT_X   = -PITCH       # bridge top plates, TopMetal1
BB_X   = -14.4        # bridge bottom plates, Metal4
LO_X   = 1.43         # lo side of the gates
TAP_X  = -3.5         # tap column
STEM_Y = 40.2         # top plate lands on the gates

# Lanes outside the gates, centre and width. The gate lines run between VDDA guards and under the
# VDDA lane, and the lo lane comes next, so N and ELEC run furthest from the clock edges.
CLOCK_LANES = [(50.5, 0.4), (51.5, 0.4), (52.5, 0.4), (53.5, 0.4)]
GUARD_LANES = [(49.5, 0.4), (54.5, 0.4)]
VDD_LANE    = (52.0, 4.0)
LO_LANE     = (56.7, 2.0)
HI_LANE     = (60.4, 2.0)
JUMP_Y      = 47.5    # bridge top riser drops to Metal5 under the VDDA lane

# Arms clockwise from the top. hi is the bridge top plate (N or ELEC) and lo the other node. Gate lines
# are listed as (nmos lo, pmos lo, nmos hi, pmos hi). A lane end that meets the next tile's lane of the
# same net is marked True, as (clockwise end, counter-clockwise end).
ARMS = [
    # turn            hi      lo      gate lines                      hi ends         lo ends         clock ends
    (db.DTrans.R0,   "N",    "VREF", ("P1", "P1B", "P2", "P2B"),     (True, False),  (False, False), (True, False)),
    (db.DTrans.R270, "N",    "VO",   ("P2", "P2B", "P1", "P1B"),     (False, True),  (True, False),  (False, True)),
    (db.DTrans.R180, "ELEC", "VO",   ("PD2", "PD2B", "PD1", "PD1B"), (True, False),  (False, True),  (False, False)),
    (db.DTrans.R90,  "ELEC", "VIN",  ("PC1", "PC1B", "PC2", "PC2B"), (False, True),  (False, False), (False, False)),
]
CLOCK_ORDER = ["1", "1B", "2", "2B"]

# -----------------------------------------------------------------------------------------------------
# Layers and kit cells
# -----------------------------------------------------------------------------------------------------
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gs_scquad")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "Via4": (66, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
TEXT = {name: layout.layer(spec[0], 25) for name, spec in LAYERS.items() if "Metal" in name}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def kit_cell(name, **params):
    return layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})


UNIT = kit_cell("cmim", w="8.11u", l="8.11u")
SWITCHED_UNIT = kit_cell("cmim", w="7.93u", l="7.93u")
NMOS = kit_cell("nmosHV", w="0.6u", l="0.45u", ng="1")
PMOS = kit_cell("pmosHV", w="1.2u", l="0.4u", ng="1")
PTAP = kit_cell("ptap1", w="1u", l="1u")
NTAP = kit_cell("ntap1", w="1u", l="1u")
STACKS = {}

# -----------------------------------------------------------------------------------------------------
# Drawing in a tile frame
# -----------------------------------------------------------------------------------------------------
def box(turn, layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(x1, y1, x2, y2).transformed(turn))


def place(turn, cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), turn * db.DTrans(x, y)))


def via(turn, bottom, top_layer, x, y):
    key = (bottom, top_layer)
    if key not in STACKS:
        count = 2 if top_layer == "TopMetal1" else 1
        STACKS[key] = layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top_layer, "vn_columns": count, "vn_rows": count})
    place(turn, STACKS[key], x, y)

    # a single via leaves its pads under the minimum metal area
    if top_layer != "TopMetal1":
        first = METALS.index(bottom) if bottom in METALS else 0
        for layer in METALS[first:METALS.index(top_layer) + 1]:
            box(turn, layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def label(turn, layer, name, x, y):
    top.shapes(TEXT[layer]).insert(db.DText(name, turn * db.DTrans(x, y)))


def centre(row, column):
    return (column - 1.5) * PITCH, (1.5 - row) * PITCH


def grid(turn, row, column):
    point = turn * db.DPoint(*centre(row, column))
    return round(1.5 - point.y / PITCH), round(point.x / PITCH + 1.5)


# -----------------------------------------------------------------------------------------------------
# Capacitor units
# -----------------------------------------------------------------------------------------------------
SWITCHED = [(0, 1), (0, 2)]
BRIDGES  = [(0, 0), (1, 1)]
DUMMIES  = [(-1, column) for column in range(-1, 4)]


def draw_units(turn):
    for row, column in SWITCHED + BRIDGES + DUMMIES:
        x, y = centre(row, column)
        if (row, column) in SWITCHED:
            place(turn, SWITCHED_UNIT, x - HALF_SW, y - HALF_SW)
        else:
            place(turn, UNIT, x - HALF_MIM, y - HALF_MIM)

    # dummy top plates to their own bottom plates, clear of the MIM
    for row, column in DUMMIES:
        x, y = centre(row, column)
        box(turn, "TopMetal1", x - 1.0, y + HALF_PAD - 0.5, x + 1.0, RING_EDGE + 1.4)
        box(turn, "TopVia1", x - 0.21, RING_EDGE + 0.5, x + 0.21, RING_EDGE + 0.92)

    # ground bar along the ring
    box(turn, "Metal5", -RING_EDGE, RING_EDGE - 0.5, 1.5 * PITCH + HALF_PLATE, RING_EDGE + 1.6)


def draw_ground_mesh(grounded):
    for row, column in grounded:
        for other in ((row, column + 1), (row + 1, column)):
            if other not in grounded:
                continue
            x1, y1 = centre(row, column)
            x2, y2 = centre(*other)
            if y1 == y2:
                box(db.DTrans.R0, "Metal5", x1, y1 - 1.5, x2, y1 + 1.5)
            else:
                box(db.DTrans.R0, "Metal5", x1 - 1.5, y2, x1 + 1.5, y1)


# -----------------------------------------------------------------------------------------------------
# Top plate and bridge routes
# -----------------------------------------------------------------------------------------------------
def draw_top_route(turn):
    y = centre(0, 1)[1]
    box(turn, "TopMetal1", -2.6, y - 1.5, 2.6, y + 1.5)
    box(turn, "TopMetal1", -0.82, y - 1.5, 0.82, STEM_Y)
    via(turn, "Metal1", "TopMetal1", 0.0, STEM_Y)


def draw_bridges(turn):
    corner_x, corner_y = centre(0, 0)
    inner_x, inner_y = centre(1, 1)

    # top plates
    box(turn, "TopMetal1", BT_X - 0.82, inner_y - 0.82, BT_X + 0.82, JUMP_Y)
    via(turn, "Metal5", "TopMetal1", BT_X, JUMP_Y)
    box(turn, "Metal5", BT_X - 0.2, JUMP_Y, BT_X + 0.2, HI_LANE[0])
    via(turn, "Metal5", "TopMetal1", BT_X, HI_LANE[0])
    box(turn, "TopMetal1", BT_X - 0.82, inner_y - 0.82, inner_x - HALF_PAD + 0.5, inner_y + 0.82)
    box(turn, "TopMetal1", corner_x + HALF_PAD - 0.5, corner_y - 0.82, BT_X + 0.82, corner_y + 0.82)

    # bottom plates, through the plate margins
    inner_via = inner_x - HALF_PLATE + 0.3
    box(turn, "Metal4", BB_X - 0.2, inner_y - 0.3, BB_X + 0.2, LO_LANE[0])
    box(turn, "Metal4", BB_X - 0.2, inner_y - 0.3, inner_via + 0.2, inner_y + 0.3)
    box(turn, "Via4", inner_via - 0.095, inner_y - 0.095, inner_via + 0.095, inner_y + 0.095)
    for y in (corner_y - 1.0, corner_y + 1.0):
        box(turn, "Via4", BB_X - 0.095, y - 0.095, BB_X + 0.095, y + 0.095)
    via(turn, "Metal4", "TopMetal1", BB_X, LO_LANE[0])


# -----------------------------------------------------------------------------------------------------
# Transmission gates
# -----------------------------------------------------------------------------------------------------
NMOS_Y = 43.0
PMOS_Y = 45.62
LINK_Y = 44.3

# gate contacts and risers, as (nmos lo, pmos lo, nmos hi, pmos hi)
GATE_CONTACTS = [(1.035, 42.0, 0.225), (1.01, 47.9, 0.2), (-1.035, 41.3, 0.225), (-1.01, 48.6, 0.2)]
GATE_X = [3.0, 5.4, 4.2, 6.6]


def draw_gates(turn):
    # hi on the left, lo on the right, top plate between
    place(turn, NMOS, -1.6, NMOS_Y)
    place(turn, NMOS, 0.47, NMOS_Y)
    place(turn, PMOS, -1.55, PMOS_Y)
    place(turn, PMOS, 0.47, PMOS_Y)
    box(turn, "ThickGateOx", -2.4, 40.8, 2.4, 49.2)
    box(turn, "NWell", -4.6, 45.0, 2.4, 47.6)

    # top plate node
    box(turn, "Metal1", -0.70, NMOS_Y + 0.1, 0.70, NMOS_Y + 0.5)
    box(turn, "Metal1", -0.70, PMOS_Y + 0.4, 0.70, PMOS_Y + 0.8)
    box(turn, "Metal1", -0.15, STEM_Y, 0.15, PMOS_Y + 0.8)

    # hi to the bridge top riser, lo up to its lane
    box(turn, "Metal1", -1.53, NMOS_Y, -1.32, PMOS_Y + 1.2)
    box(turn, "Metal1", 1.32, NMOS_Y, 1.53, PMOS_Y + 1.2)
    via(turn, "Metal1", "Metal2", -1.43, LINK_Y)
    box(turn, "Metal2", BT_X, LINK_Y - 0.15, -1.43, LINK_Y + 0.15)
    via(turn, "Metal2", "TopMetal1", BT_X, LINK_Y)
    via(turn, "Metal1", "Metal3", LO_X, LINK_Y)
    box(turn, "Metal3", LO_X - 0.15, LINK_Y, LO_X + 0.15, LO_LANE[0])
    via(turn, "Metal3", "TopMetal1", LO_X, LO_LANE[0])

    # gate contacts, out to the right
    for (x, y, half), riser in zip(GATE_CONTACTS, GATE_X):
        edge = NMOS_Y - 0.18 if y < NMOS_Y else PMOS_Y + 1.38
        box(turn, "GatPoly", x - half, min(y - 0.15, edge), x + half, max(y + 0.15, edge))
        via(turn, "GatPoly", "Metal2", x, y)
        box(turn, "Metal2", x, y - 0.15, riser, y + 0.15)
        via(turn, "Metal2", "Metal3", riser, y)

    # taps
    place(turn, PTAP, TAP_X - 0.5, 42.8)
    via(turn, "Metal1", "Metal5", TAP_X, 43.3)
    box(turn, "Metal5", TAP_X - 0.35, RING_EDGE, TAP_X + 0.35, 43.3)
    place(turn, NTAP, TAP_X - 0.5, 45.7)
    via(turn, "Metal1", "Metal4", TAP_X, 46.2)
    box(turn, "Metal4", TAP_X - 0.2, 46.2, TAP_X + 0.2, VDD_LANE[0])
    via(turn, "Metal4", "TopMetal1", TAP_X, VDD_LANE[0])

    # VDDA screen between the bridge top jumper and the gate lines, and guards either side of them
    box(turn, "Metal4", BT_X - 1.2, 48.9, TAP_X + 0.2, 54.3)
    for y, width in GUARD_LANES:
        via(turn, "Metal2", "Metal4", TAP_X, y)


# -----------------------------------------------------------------------------------------------------
# Lanes
# -----------------------------------------------------------------------------------------------------
def lane(turn, layer, y, width, low, high, ends):
    # a joined end runs to the corner, where the next tile's lane turns in
    high = y + width / 2 if ends[0] else high
    low = -(y + width / 2) if ends[1] else low
    box(turn, layer, low, y - width / 2, high, y + width / 2)


def draw_lanes(turn, gates, hi_ends, lo_ends, clock_ends):
    lane(turn, "TopMetal1", *HI_LANE, BT_X - 0.82, BT_X + 0.82, hi_ends)
    lane(turn, "TopMetal1", *LO_LANE, BB_X - 0.82, LO_X + 0.82, lo_ends)
    lane(turn, "TopMetal1", *VDD_LANE, 0.0, 0.0, (True, True))
    for guard in GUARD_LANES:
        lane(turn, "Metal2", *guard, 0.0, 0.0, (True, True))

    for net, riser, (_, y, _) in zip(gates, GATE_X, GATE_CONTACTS):
        lane_y, width = CLOCK_LANES[CLOCK_ORDER.index(net.lstrip("PCD"))]
        lane(turn, "Metal2", lane_y, width, min(GATE_X) - 0.3, max(GATE_X) + 0.3, clock_ends)
        box(turn, "Metal3", riser - 0.15, y, riser + 0.15, lane_y)
        via(turn, "Metal2", "Metal3", riser, lane_y)


# -----------------------------------------------------------------------------------------------------
# Block
# -----------------------------------------------------------------------------------------------------
grounded = set()
for turn, hi, lo, gates, hi_ends, lo_ends, clock_ends in ARMS:
    draw_units(turn)
    draw_top_route(turn)
    draw_bridges(turn)
    draw_gates(turn)
    draw_lanes(turn, gates, hi_ends, lo_ends, clock_ends)
    grounded.update(grid(turn, *position) for position in SWITCHED + DUMMIES)
draw_ground_mesh(grounded)

# port labels, once each
labelled = set()
for turn, hi, lo, gates, hi_ends, lo_ends, clock_ends in ARMS:
    for net, y in ((hi, HI_LANE[0]), (lo, LO_LANE[0])):
        if net not in labelled:
            label(turn, "TopMetal1", net, -8.0 if net == lo else BT_X, y)
            labelled.add(net)
    for net, riser in zip(gates, GATE_X):
        if net not in labelled:
            label(turn, "Metal2", net, riser, CLOCK_LANES[CLOCK_ORDER.index(net.lstrip("PCD"))][0])
            labelled.add(net)
label(db.DTrans.R0, "TopMetal1", "VDDA", TAP_X, VDD_LANE[0])
label(db.DTrans.R0, "Metal5", "VSSA", TAP_X, RING_EDGE + 0.5)

layout.write(sys.argv[1])
