# -----------------------------------------------------------------------------------------------------
# gs_nol.py   Layout of the non-overlap clock generator
# -----------------------------------------------------------------------------------------------------
import os
import re
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[0:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# =====================================================================================================
# placement
# =====================================================================================================
# Row pairs from the bottom, each an NMOS row over its ptap strip and a PMOS row under its ntap strip.
# A column holds XMN<k> and XMP<k>, which share one gate poly across the channel, and N.<k> or P.<k>
# stands alone. The level shifters start the first row pair. The three arms follow in the same order
# (gap delays, off detects, gates, drivers), so the drivers sit at the right-hand edge.
ROW_PAIRS = [
    "N.1 N.2 P.1 P.2 3 4 N.5 N.6 P.5 P.6 7 8 9 10 11 12 13 14 15 16 17 18",
    "39 40 41 45 42 43 44 46 33 34 35 36 37 38 19 21 22 24 25 26 27 28 29 30 31 32",
    "pc1t1 pc1t2 pc1t3 pc1t4 pc2t1 pc2t2 pc2t3 pc2t4 pc1o1 pc1o2 pc1o3 pc2o1 pc2o2 pc2o3 "
    "pc1r1 pc1r2 pc1g1 pc1g2 pc2g1 pc2g2 pc2g3 pc1d1 pc1d2 pc1d3 pc1d4 pc2d1 pc2d2 pc2d3 pc2d4",
    "pd1t1 pd1t2 pd1t3 pd1t4 pd2t1 pd2t2 pd2t3 pd2t4 pd1o1 pd1o2 pd1o3 pd2o1 pd2o2 pd2o3 "
    "pd1g1 pd1g2 pd1g3 pd2r1 pd2r2 pd2g1 pd2g2 pd1d1 pd1d2 pd1d3 pd1d4 pd2d1 pd2d2 pd2d3 pd2d4",
]

# Channel tracks of each row pair from the bottom, with the nets that share a track from left to right
TRACKS = [
    [
        "run",
        "ckb m_x set_s_x run_b",
        "ck run_x",
        "CLK EN set_m_x m run_b_x",
        "clk_b en_b set_m m_b set_s",
        "VDDD m_b_x",
        "clk_hv en_hv",
    ],
    [
        "ckb",
        "ck x2_n1 y1b y2b",
        "busy1 P2",
        "d1a d1b busy2 x1_n1 x2b",
        "free1d",
        "d2a d2b P1",
        "free2d",
        "p1i p2i x1b",
        "busy1_x busy2_x",
        "P1B",
        "P2B",
        "free1d_x free2d_x",
        "y1",
        "y2",
    ],
    [
        "run",
        "ckb xpc2b_n2 ypc1b ypc2b",
        "busypc1 PC2",
        "dpc1a dpc1b busypc2 req_pc1_x xpc1b",
        "freepc1d",
        "dpc2a dpc2b PC1",
        "freepc2d xpc2b_n1",
        "pc1i pc2i req_pc1 xpc2b",
        "busypc1_x busypc2_x xpc1b_n1",
        "PC1B",
        "PC2B",
        "freepc1d_x freepc2d_x",
        "ypc1",
        "ypc2",
    ],
    [
        "run xpd2b_n1",
        "ck xpd2b ypd2b",
        "busypd1 PD2",
        "dpd1a dpd1b busypd2 xpd1b_n1 req_pd2_x ypd1b",
        "freepd1d",
        "dpd2a dpd2b PD1",
        "freepd2d req_pd2",
        "pd1i pd2i xpd1b",
        "busypd1_x busypd2_x xpd1b_n2",
        "PD1B",
        "PD2B",
        "freepd1d_x freepd2d_x",
        "ypd1",
        "ypd2",
    ],
]

# nets that run between row pairs, on Metal5 spines at the left-hand edge
SPINES = {"ck": -1.0, "ckb": -2.6, "run": -4.2}

PORTS = ["CLK", "EN", "VDDD", "P1", "P1B", "P2", "P2B", "PC1", "PC1B", "PC2", "PC2B",
         "PD1", "PD1B", "PD2", "PD2B"]

# =====================================================================================================
# layers and rules (um)
# =====================================================================================================
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}

COLUMN_GAP   = 0.60     # Activ to Activ between columns
TAP_GAP      = 0.80     # ptap to NMOS and PMOS to ntap
CHANNEL_GAP  = 1.00     # NMOS to the first track
DROP_GAP     = 1.50     # last track to PMOS, past the stacks under the PMOS
TRACK_PITCH  = 0.50
PAIR_GAP     = 1.60     # ntap of one row pair to ptap of the next
POWER_X      = -6.4     # VSSA strap, Metal1
VDDA_X       = -5.4     # VDDA strap, Metal2
RAIL_LEFT    = -5.4     # left end of the ntap strips

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("gs_nol")
LAYER = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
TEXT = {name: layout.layer(spec[0], 25) for name, spec in LAYERS.items() if "Metal" in name}


def box(layer, x1, y1, x2, y2):
    top.shapes(LAYER[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pad(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via(name, x, y):
    pad(name, x, y, 0.19, 0.19)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def um(value):
    return "%gu" % round(value, 3)


# =====================================================================================================
# schematic devices
# =====================================================================================================
DEVICES = {}
for line in open(os.path.join(ROOT, "cells", "gs_nol.spice")):
    fields = line.split()
    if fields and re.match(r"XM[NP]", fields[0]):
        drain, gate, source = fields[1:4]
        size = dict(re.findall(r"(\w)=([\d.]+)u", line))
        DEVICES[fields[0]] = dict(drain=drain, gate=gate, source=source,
                                  w=float(size["w"]), l=float(size["l"]))


def column(token):
    kinds, _, suffix = token.rpartition(".")
    pair = {kind: DEVICES["XM" + kind + suffix] for kind in kinds or "NP"}
    assert len({device["gate"] for device in pair.values()}) == 1, token
    return pair


# =====================================================================================================
# row pairs
# =====================================================================================================
points = {}            # (row pair, net) -> x of every landing on its track
straps = {net: [] for net in list(SPINES) + ["VSSA", "VDDA"]}
base = 0.0
width_total = 0.0

for index, order in enumerate(ROW_PAIRS):
    columns = [column(token) for token in order.split()]
    n_height = max(c["N"]["w"] for c in columns if "N" in c)
    p_height = max(c["P"]["w"] for c in columns if "P" in c)
    tracks = TRACKS[index]
    n_y = base + 1.0 + TAP_GAP
    channel_y = n_y + n_height + CHANNEL_GAP
    p_top = channel_y + TRACK_PITCH * (len(tracks) - 1) + DROP_GAP + p_height
    ntap_y = p_top + TAP_GAP
    track_y = {net: channel_y + TRACK_PITCH * k for k, line in enumerate(tracks) for net in line.split()}

    # devices, sources and drains
    # NMOS terminals rise on Metal2 and PMOS terminals drop on Metal4, so the two rows cross freely.
    x = 0.0
    for pair in columns:
        width = max(device["l"] for device in pair.values()) + 0.68
        for kind, device in pair.items():
            w, length = device["w"], device["l"]
            y = n_y if kind == "N" else p_top - w
            place("nmosHV" if kind == "N" else "pmosHV", {"w": um(w), "l": um(length), "ng": "1"}, x, y)
            rail = "VSSA" if kind == "N" else "VDDA"
            for strip_x, net in ((x + 0.15, device["source"]), (x + length + 0.53, device["drain"])):
                if net == rail and kind == "N":
                    box("Metal1", strip_x - 0.08, base + 0.5, strip_x + 0.08, y + 0.1)
                elif net == rail:
                    box("Metal1", strip_x - 0.08, y + w - 0.1, strip_x + 0.08, ntap_y + 0.5)
                elif kind == "N":
                    lift = y + w + 0.3
                    box("Metal1", strip_x - 0.08, y + w - 0.1, strip_x + 0.08, lift)
                    pad("Metal1", strip_x, lift, 0.21, 0.29)
                    via("Via1", strip_x, lift)
                    box("Metal2", strip_x - 0.1, lift - 0.145, strip_x + 0.1, track_y[net])
                    pad("Metal2", strip_x, track_y[net], 0.2, 0.29)
                    via("Via2", strip_x, track_y[net])
                    points.setdefault((index, net), []).append(strip_x)
                else:
                    # stacked pads grown to the minimum metal area
                    drop = y - 0.35
                    box("Metal1", strip_x - 0.08, drop, strip_x + 0.08, y + 0.1)
                    pad("Metal1", strip_x, drop, 0.21, 0.29)
                    for name in ("Via1", "Via2", "Via3"):
                        via(name, strip_x, drop)
                    pad("Metal2", strip_x, drop, 0.4, 0.4)
                    pad("Metal3", strip_x, drop, 0.4, 0.4)
                    box("Metal4", strip_x - 0.1, drop + 0.145, strip_x + 0.1, track_y[net])
                    pad("Metal4", strip_x, track_y[net], 0.2, 0.29)
                    via("Via3", strip_x, track_y[net])
                    points.setdefault((index, net), []).append(strip_x)

        # gate poly across the channel, contacted at its track
        # The contact sits over the NMOS gate centre, where its Metal2 pad clears both NMOS risers.
        net = next(iter(pair.values()))["gate"]
        first = pair.get("N", pair.get("P"))
        gate_x = x + 0.34 + first["l"] / 2
        poly = min(device["l"] for device in pair.values())
        poly_left, poly_right = max(x + 0.34, gate_x - 0.25), min(x + 0.34 + poly, gate_x + 0.25)
        contact_y = track_y[net]
        low = n_y + pair["N"]["w"] + 0.1 if "N" in pair else contact_y - 0.15
        high = p_top - pair["P"]["w"] - 0.1 if "P" in pair else contact_y + 0.15
        box("GatPoly", poly_left, low, poly_right, high)
        pad("Cont", gate_x, contact_y, 0.16, 0.16)
        pad("Metal1", gate_x, contact_y, 0.34, 0.34)
        via("Via1", gate_x, contact_y)
        pad("Metal2", gate_x, contact_y, 0.2, 0.74)
        via("Via2", gate_x, contact_y)
        points.setdefault((index, net), []).append(gate_x)
        x += width + COLUMN_GAP
    right = x - COLUMN_GAP

    # taps, wells and implants
    place("ptap1", {"w": um(right - POWER_X), "l": "1u"}, POWER_X, base)
    box("Metal1", POWER_X, base + 0.1, right, base + 0.9)
    place("ntap1", {"w": um(right - RAIL_LEFT), "l": "1u"}, RAIL_LEFT, ntap_y)
    box("Metal1", RAIL_LEFT, ntap_y + 0.1, right, ntap_y + 0.9)
    p_bottom = p_top - p_height
    box("NWell", RAIL_LEFT - 0.62, p_bottom - 0.62, right + 0.62, ntap_y + 1.62)
    box("pSD", -0.18, p_bottom - 0.4, right + 0.18, p_top + 0.4)
    via("Via1", VDDA_X + 0.3, ntap_y + 0.5)

    # spines of the nets shared between row pairs
    for net, spine_x in SPINES.items():
        if (index, net) in points:
            points[(index, net)].append(spine_x)
            y = track_y[net]
            via("Via3", spine_x, y)
            via("Via4", spine_x, y)
            pad("Metal4", spine_x, y, 0.4, 0.4)
            pad("Metal5", spine_x, y, 0.4, 0.4)

    # tracks, each clear of the next net on its line
    for line in tracks:
        end = None
        for net in line.split():
            xs = points[(index, net)]
            assert end is None or min(xs) - end > 0.9, (index, net)
            end = max(xs)
            box("Metal3", min(xs) - 0.25, track_y[net] - 0.1, max(max(xs), min(xs) + 0.5) + 0.25,
                track_y[net] + 0.1)
            if net in PORTS:
                top.shapes(TEXT["Metal3"]).insert(db.DText(net, db.DTrans(max(xs) + 0.1, track_y[net])))
    for net in SPINES:
        if (index, net) in points:
            straps[net].append(track_y[net])
    straps["VSSA"].append(base + 0.5)
    straps["VDDA"].append(ntap_y + 0.5)
    base = ntap_y + 1.0 + PAIR_GAP
    width_total = max(width_total, right)

# =====================================================================================================
# spines, power straps and labels
# =====================================================================================================
for net, spine_x in SPINES.items():
    box("Metal5", spine_x - 0.2, min(straps[net]) - 0.2, spine_x + 0.2, max(straps[net]) + 0.2)
for net, layer, strap_x in (("VSSA", "Metal1", POWER_X), ("VDDA", "Metal2", VDDA_X)):
    box(layer, strap_x, min(straps[net]) - 0.4, strap_x + 0.6, max(straps[net]) + 0.4)
    top.shapes(TEXT[layer]).insert(db.DText(net, db.DTrans(strap_x + 0.3, min(straps[net]))))

box("ThickGateOx", POWER_X - 0.5, -0.5, width_total + 1.0, base - PAIR_GAP + 0.5)

layout.write(sys.argv[1])
