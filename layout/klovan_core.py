#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# klovan_core.py: pump core layout on IHP SG13G2
# ----------------------------------------------------------------------------

import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ----------------------------------------------------------------------------
# Layers and rules
# ----------------------------------------------------------------------------

LAYERS = {
    "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0),
}
LABEL = 25

GRID = 0.005
WIRE = 0.3             # Metal1 to Metal4 wires
TRACK_PITCH = 0.8      # resistor array tracks
TRACK_GAP = 2.0        # resistor ends to the first track
TM1_WIRE = 3.0         # TopMetal1 straps, over the 1.64 um minimum

# ----------------------------------------------------------------------------
# Floorplan, um
# ----------------------------------------------------------------------------

CAP_UNIT = 70.5        # 4970 um2, under the 5625 um2 of one MIM (MIM.g)
CAP_PITCH = 71.7       # Metal5 bottom plates abut
C1_AT = (0.0, 0.0)
C2_AT = (146.0, 0.0)

STAGE1_Y = 158.0       # stage 1 and the clamp, above the flying capacitors
DIVIDER_AT = (330.0, 0.0)
DIVIDER_PITCH = 2.0
DIVIDER_L = 290.0
STRING_AT = (150.0, 220.0)
STRING_PITCH = 3.5
STRING_L = 116.0

VSS_X = 300.0          # vss trunk, Metal3
VREF_X = 322.0         # vref, Metal3
OUT_X = 366.0          # out trunk, Metal3
OUT_Y = 188.0          # out to the clamp, Metal4
VSS_Y = 192.0          # vss to the wells, Metal4

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("klovan_core")
cells = {}


def snap(value):
    return round(value / GRID) * GRID


def layer(name, datatype=None):
    number, drawing = LAYERS[name]
    return layout.layer(number, drawing if datatype is None else datatype)


def box(name, x1, y1, x2, y2):
    shape = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    top.shapes(layer(name)).insert(shape)


def wire(name, points, width=WIRE):
    """Straight segments, each a box of the given width."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        box(name, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def pin(name, metal, x, y):
    top.shapes(layer(metal, LABEL)).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))


METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]


def via(x, y, bottom, upper, columns=1, rows=1):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=columns, vn_rows=rows), x, y)

    # landing pads on the metals passed through, for the minimum area
    if bottom in METALS:
        for metal in METALS[METALS.index(bottom) + 1:METALS.index(upper)]:
            box(metal, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def shapes_of(cell, name):
    return sorted((shape.dbbox() for shape in cell.shapes(layer(name)).each()), key=lambda b: b.left)


# ----------------------------------------------------------------------------
# Transistors with their bars
# ----------------------------------------------------------------------------

def mos(kind, x, y, w, l, ng, diode=False):
    """Place a MOS, join even strips below (source) and odd strips above
    (drain), and join the gates below the source bar. Returns the bar centres."""
    cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=str(ng))
    place(cell, x, y)
    strips = [b.moved(x, y) for b in shapes_of(cell, "Metal1")]
    fingers = [b for b in shapes_of(cell, "GatPoly") if b.height() > 1.0]
    fingers = [b.moved(x, y) for b in fingers]
    height = max(b.top for b in strips) - y

    def bar(group, y1, y2, grow):
        left, right = min(b.left for b in group), max(b.right for b in group)
        if right - left < 0.6:
            left, right = (left - 0.6, right) if grow < 0 else (left, right + 0.6)
        box("Metal1", left, y1, right, y2)
        for strip in group:
            box("Metal1", strip.left, min(y1, strip.bottom), strip.right, max(y2, strip.top))
        return (left + right) / 2, (y1 + y2) / 2

    source = bar(strips[0::2], y - 0.85, y - 0.45, -1)
    drain = bar(strips[1::2], y + height + 0.45, y + height + 0.85, +1)

    # gate bar, contacted at every finger
    for finger in fingers:
        box("GatPoly", finger.left, y - 1.6, finger.right, finger.bottom)
        via(finger.center().x, y - 1.7, "GatPoly", "Metal1")
    left, right = fingers[0].left, fingers[-1].right
    box("GatPoly", left, y - 1.9, right, y - 1.5)
    box("Metal1", left, y - 1.85, right, y - 1.55)
    gate = ((left + right) / 2, y - 1.7)
    if diode:
        box("Metal1", strips[0].left, y - 1.85, fingers[0].right, y - 0.45)
    box("ThickGateOx", x + cell.dbbox().left, y - 2.3, x + cell.dbbox().right, y + height + 1.3)
    return {"source": source, "drain": drain, "gate": gate,
            "right": x + max(b.right for b in strips), "height": height}


def tie(kind, x, y, length):
    """A 1 um wide tap, vertical."""
    place(pcell(kind, w="1u", l=f"{length}u"), x, y)


def ring(x1, y1, x2, y2):
    """Substrate tie ring of 1 um ptap, outer corners given."""
    width = x2 - x1
    height = y2 - y1
    place(pcell("ptap1", w=f"{width}u", l="1u"), x1, y1)
    place(pcell("ptap1", w=f"{width}u", l="1u"), x1, y2 - 1)
    place(pcell("ptap1", w="1u", l=f"{height - 2}u"), x1, y1 + 1)
    place(pcell("ptap1", w="1u", l=f"{height - 2}u"), x2 - 1, y1 + 1)
    box("Metal1", x1 + 0.08, y1 + 0.03, x2 - 0.08, y1 + 0.97)
    box("Metal1", x1 + 0.08, y2 - 0.97, x2 - 0.08, y2 - 0.03)
    box("Metal1", x1 + 0.08, y1 + 0.03, x1 + 0.92, y2 - 0.03)
    box("Metal1", x2 - 0.92, y1 + 0.03, x2 - 0.08, y2 - 0.03)


# ----------------------------------------------------------------------------
# Flying capacitors, 2 x 2 MIM units each, top plate on the pumped node
# ----------------------------------------------------------------------------

def capacitor(x, y):
    unit = pcell("cmim", w=f"{CAP_UNIT}u", l=f"{CAP_UNIT}u")
    for column in range(2):
        for row in range(2):
            place(unit, x + column * CAP_PITCH, y + row * CAP_PITCH)
    far = CAP_PITCH + CAP_UNIT
    box("TopMetal1", x - 0.03, y - 0.03, x + far + 0.03, y + far + 0.03)
    box("Metal5", x - 0.6, y - 0.6, x + far + 0.6, y + far + 0.6)
    return y + far


cap_top = capacitor(*C1_AT)
capacitor(*C2_AT)
pin("c1", "Metal5", C1_AT[0] + CAP_UNIT, C1_AT[1] + 1)
pin("c2", "Metal5", C2_AT[0] + CAP_UNIT, C2_AT[1] + 1)

# n1 and n2 straps up to their landings
for name, x in (("n1", 119.5), ("n2", 159.5)):
    box("TopMetal1", x - TM1_WIRE / 2, cap_top - 2, x + TM1_WIRE / 2, 151.5)
    via(x, 150.5, "Metal2", "TopMetal1")

# ----------------------------------------------------------------------------
# Stage 1 (D1, D2) in its own well, ringed
# ----------------------------------------------------------------------------

y = STAGE1_Y
tie("ntap1", 130.5, y, 5)
d1 = mos("pmosHV", 133.5, y, 20, 0.5, 4, diode=True)    # n1 to vss
d2 = mos("pmosHV", 141.5, y, 20, 0.5, 4, diode=True)    # n2 to n1
box("NWell", 129.0, 154.5, 147.0, 166.0)
ring(126.0, 151.5, 150.0, 169.0)

# well tap and ring to D1's source
box("Metal1", 130.58, d1["source"][1] - 0.2, d1["source"][0], d1["source"][1] + 0.2)
box("Metal1", 130.58, d1["source"][1] - 0.2, 131.42, y + 0.2)
box("Metal1", 126.2, 160.3, 131.42, 160.7)

# n1: C1, D1 drain, D2 source
wire("Metal2", [(119.5, 150.5), (139.4, 150.5), (139.4, d1["drain"][1]), (d1["drain"][0], d1["drain"][1])])
wire("Metal2", [(139.4, d2["source"][1]), (d2["source"][0], d2["source"][1])])
via(*d1["drain"], "Metal1", "Metal2")
via(*d2["source"], "Metal1", "Metal2")

# ----------------------------------------------------------------------------
# D3 and the output clamp, second well
# ----------------------------------------------------------------------------

d3 = mos("pmosHV", 163.5, y, 20, 0.5, 4, diode=True)    # out to n2
clamp = mos("pmosHV", 171.5, y, 4, 2, 1)                  # out to vss, gate on other
tie("ntap1", 176.0, y, 5)
box("NWell", 161.5, 154.5, 178.5, 166.0)

# n2: C2, D2 drain, D3 source
wire("Metal2", [(d2["drain"][0], d2["drain"][1]), (155.5, d2["drain"][1]), (155.5, 150.5),
                (d3["source"][0], 150.5), d3["source"]])
via(*d2["drain"], "Metal1", "Metal2")
via(*d3["source"], "Metal1", "Metal2")

# out: D3 drain, clamp drain, up to the trunk
wire("Metal2", [d3["drain"], (clamp["drain"][0], d3["drain"][1]), clamp["drain"]])
wire("Metal2", [(clamp["drain"][0], d3["drain"][1]), (180.0, d3["drain"][1])])
via(*d3["drain"], "Metal1", "Metal2")
via(*clamp["drain"], "Metal1", "Metal2")
via(180.0, d3["drain"][1], "Metal2", "Metal3")
wire("Metal3", [(180.0, d3["drain"][1]), (180.0, OUT_Y)])
via(180.0, OUT_Y, "Metal3", "Metal4")
wire("Metal4", [(180.0, OUT_Y), (OUT_X, OUT_Y)])
via(OUT_X, OUT_Y, "Metal3", "Metal4")

# clamp source to the well tap
source_y = clamp["source"][1]
box("Metal1", clamp["source"][0] - 0.3, source_y - 0.2, 176.92, source_y + 0.2)
box("Metal1", 176.08, source_y - 0.2, 176.92, y + 0.2)

# other: clamp gate
via(*clamp["gate"], "Metal1", "Metal2")
wire("Metal2", [clamp["gate"], (clamp["gate"][0], 153.0)])
pin("other", "Metal2", clamp["gate"][0], 153.0)

# vss: ring and second well up to the Metal4 line, then to the trunk
via(138.0, 168.5, "Metal1", "Metal3")
wire("Metal3", [(138.0, 168.5), (138.0, VSS_Y)])
via(176.5, source_y, "Metal1", "Metal3")
wire("Metal3", [(176.5, source_y), (176.5, VSS_Y)])
for x in (138.0, 176.5, VSS_X):
    via(x, VSS_Y, "Metal3", "Metal4")
wire("Metal4", [(138.0, VSS_Y), (VSS_X, VSS_Y)])
pin("vss", "Metal4", 200.0, VSS_Y)

# vdd33 has no device in the core
box("Metal2", 100.0, 170.0, 102.0, 172.0)
pin("vdd33", "Metal2", 101.0, 171.0)

# ----------------------------------------------------------------------------
# Resistor arrays: units in common centroid, dummies at both ends
# ----------------------------------------------------------------------------

def array(x0, y0, pitch, w, length, order, top_nets, bottom_nets, extend):
    """Place one rhigh unit a column and join its ends on Metal2 tracks.

    order lists (name, first net, second net) for each column, None for a
    dummy. top_nets and bottom_nets give the track order from the array out."""
    unit = pcell("rhigh", w=f"{w}u", l=f"{length}u", b="0", ps="0.18u")
    tracks = {("top", net): y0 + length + TRACK_GAP + TRACK_PITCH * i for i, net in enumerate(top_nets)}
    tracks.update({("bottom", net): y0 - TRACK_GAP - TRACK_PITCH * i for i, net in enumerate(bottom_nets)})
    reach = {}
    for column, entry in enumerate(order):
        x = x0 + column * pitch
        cell = unit
        place(cell, x, y0)
        top_pad = y0 + cell.dbbox().top - 0.33
        ends = ("vss", "vss") if entry is None else entry[1:]
        sides = ("bottom", "top") if column_side(order, column) else ("top", "bottom")
        for net, side in zip(ends, sides):
            track = tracks[(side, net)]
            centre = x + w / 2
            pad = y0 - 0.28 if side == "bottom" else top_pad
            box("Metal1", centre - 0.23, min(pad, track) - 0.15, centre + 0.23, max(pad, track) + 0.15)
            via(centre, track, "Metal1", "Metal2")
            reach.setdefault((side, net), []).append(centre)
    for (side, net), xs in reach.items():
        xs = xs + extend.get(net, [])
        wire("Metal2", [(min(xs), tracks[(side, net)]), (max(xs), tracks[(side, net)])])
    return tracks


def column_side(order, column):
    """True where the unit's first net is at the bottom end."""
    entry = order[column]
    return entry is None or int(entry[0][1:]) % 2 == 1


# divider: F1..F3 above the tap, F4..F14 below, vref at F1
upper = {"F1": 4, "F2": 8, "F3": 11}
lower = [c for c in range(1, 15) if c not in upper.values()]
nodes = ["vref", "f1", "f2", "tap"] + [f"f{k}" for k in range(4, 14)] + ["out"]
columns = {**upper, **{f"F{k}": c for k, c in zip(range(4, 15), lower)}}
divider = [None] * 16
for k in range(1, 15):
    divider[columns[f"F{k}"]] = (f"F{k}", nodes[k - 1], nodes[k])

top_nets = ["f1", "tap", "f5", "f7", "f9", "f11", "f13", "vss"]
bottom_nets = ["vref", "f2", "f4", "f6", "f8", "f10", "f12", "out", "vss"]
tracks = array(*DIVIDER_AT, DIVIDER_PITCH, 0.5, DIVIDER_L, divider, top_nets, bottom_nets,
               {"vref": [VREF_X], "out": [OUT_X], "vss": [VSS_X]})

for side in ("top", "bottom"):
    via(VSS_X, tracks[(side, "vss")], "Metal2", "Metal3")
via(VREF_X, tracks[("bottom", "vref")], "Metal2", "Metal3")
via(OUT_X, tracks[("bottom", "out")], "Metal2", "Metal3")
pin("tap", "Metal2", DIVIDER_AT[0] + 15.0, tracks[("top", "tap")])

# tap capacitor over the lower units, tap on top
cf_x, cf_y = 335.0, 310.0
place(pcell("cmim", w="14u", l="14u"), cf_x, cf_y)
tap_y = tracks[("top", "tap")]
via(342.0, tap_y, "Metal2", "Metal3")
wire("Metal3", [(342.0, tap_y), (342.0, 304.0)])
via(342.0, 304.0, "Metal3", "TopMetal1")
box("TopMetal1", 341.0, 303.0, 343.0, cf_y + 2)
via(OUT_X, cf_y + 7, "Metal3", "Metal5")
box("Metal5", cf_x + 14, cf_y + 6.5, OUT_X + 0.4, cf_y + 7.5)

# out trunk and vref
out_bottom = tracks[("bottom", "out")]
wire("Metal3", [(OUT_X, out_bottom), (OUT_X, cf_y + 7)])
pin("out", "Metal3", OUT_X, 100.0)

# string: stop, S1..S18, thr_hi, S19, ref06, S20, thr_lo, S21..S38, vss
nodes = (["stop"] + [f"s{k}" for k in range(1, 18)] + ["thr_hi", "ref06", "thr_lo"]
         + [f"s{k}" for k in range(21, 38)] + ["vss"])
string = [None] * 40
string[19] = ("S19", "thr_hi", "ref06")
string[20] = ("S20", "ref06", "thr_lo")
pairs = [(p, 39 - p) for p in range(1, 19)]
upper = [c for p, q in pairs if p % 2 == 1 for c in (p, q)]
lower = [c for p, q in pairs if p % 2 == 0 for c in (p, q)]
for k, column in zip(range(1, 19), upper):
    string[column] = (f"S{k}", nodes[k - 1], nodes[k])
for k, column in zip(range(21, 39), lower):
    string[column] = (f"S{k}", nodes[k - 1], nodes[k])

top_nets = [f"s{k}" for k in range(1, 18, 2)] + ["ref06"] + [f"s{k}" for k in range(21, 38, 2)] + ["vss"]
bottom_nets = (["stop"] + [f"s{k}" for k in range(2, 17, 2)] + ["thr_hi", "thr_lo"]
               + [f"s{k}" for k in range(22, 37, 2)] + ["vss"])
tracks = array(*STRING_AT, STRING_PITCH, 2.0, STRING_L, string, top_nets, bottom_nets,
               {"vss": [VSS_X], "stop": [295.0]})
for side in ("top", "bottom"):
    via(VSS_X, tracks[(side, "vss")], "Metal2", "Metal3")
pin("ref06", "Metal2", STRING_AT[0] + 70.0, tracks[("top", "ref06")])
pin("thr_hi", "Metal2", STRING_AT[0] + 70.0, tracks[("bottom", "thr_hi")])
pin("thr_lo", "Metal2", STRING_AT[0] + 70.0, tracks[("bottom", "thr_lo")])

# vss trunk over its whole height
wire("Metal3", [(VSS_X, -TRACK_GAP - TRACK_PITCH * 8 - 1), (VSS_X, tracks[("top", "vss")])])

# ----------------------------------------------------------------------------
# vref switch beside the string
# ----------------------------------------------------------------------------

switch = mos("nmosHV", 305.0, 205.0, 20, 0.5, 4)        # vref to stop, gate on on
tie("ptap1", 302.5, 205.0, 5)
box("Metal1", 302.58, 207.3, 303.42, 207.7)
via(VSS_X, 207.5, "Metal1", "Metal3")
box("Metal1", VSS_X, 207.3, 302.58, 207.7)

# stop from the string's track down to the switch source
stop_y = tracks[("bottom", "stop")]
via(295.0, stop_y, "Metal2", "Metal3")
wire("Metal3", [(295.0, stop_y), (295.0, switch["source"][1])])
via(295.0, switch["source"][1], "Metal2", "Metal3")
wire("Metal2", [(295.0, switch["source"][1]), switch["source"]])
via(*switch["source"], "Metal1", "Metal2")

# vref from the switch drain down to the divider
via(*switch["drain"], "Metal1", "Metal2")
wire("Metal2", [switch["drain"], (VREF_X, switch["drain"][1])])
via(VREF_X, switch["drain"][1], "Metal2", "Metal3")
wire("Metal3", [(VREF_X, switch["drain"][1]), (VREF_X, DIVIDER_AT[1] - TRACK_GAP)])
pin("vref", "Metal3", VREF_X, 100.0)

# on: switch gate
via(*switch["gate"], "Metal1", "Metal2")
wire("Metal2", [switch["gate"], (switch["gate"][0] + 6.0, switch["gate"][1])])
pin("on", "Metal2", switch["gate"][0] + 6.0, switch["gate"][1])

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

target = sys.argv[1] if len(sys.argv) > 1 else "build/gds/klovan_core.gds"
os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
layout.write(target)
