# AURIS threshold ladder layout

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "ladder.gds")

PCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PCELLS, os.path.join(PCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# Sizes from the schematic
SEGMENT_W, SEGMENT_L = 2.0, 14.0
CAP = 36.0
SWITCHES = {"nmos": (120.0, 24), "pmos": (160.0, 32)}

# Placement
PITCH = 3.0
COLUMNS = 10
RESISTOR_Y = 7.0
AXIS = ((COLUMNS - 1) * PITCH + SEGMENT_W) / 2
CAP_GAP = 10.0
CAP_Y = 26.0
NMOS_ORIGIN = (-16.0, 4.0)
PMOS_ORIGIN = (33.5, 6.0)
FINGER_PITCH = 0.51
LEFT, RIGHT = -30.2, 2 * AXIS + 30.2
RAIL = 2.0
TOP_RAIL_Y = CAP_Y + CAP + 1.6

# GDS layers
GATPOLY, CONT, NWELL = (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0)
METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
TEXT = {METAL1: (8, 25), TOPMETAL1: (126, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ladder")


def nm(value):
    return int(round(value * 1000))


def place(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(x), nm(y))))
    return cell


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(
        db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(nm(x), nm(y))))


def mirror(x):
    return 2 * AXIS - x


def cut(layer, x, y):
    for dx in (-0.205, 0.205):
        for dy in (-0.205, 0.205):
            square(layer, x + dx, y + dy, 0.19)


def stack(x, y):
    """Pads from Metal1 up to Metal5, with four cuts a level."""
    for level, metal in enumerate((METAL1, METAL2, METAL3, METAL4, METAL5)):
        square(metal, x, y, 1.2)
        if level:
            cut((VIA1, VIA2, VIA3, VIA4)[level - 1], x, y)


def join_x(left, right):
    return (left + right) * PITCH / 2 + SEGMENT_W / 2


def head_y(end):
    return RESISTOR_Y - 0.28 if end == "bottom" else RESISTOR_Y + SEGMENT_L + 0.28


# place eight segments between two dummies, all in one orientation
for column in range(COLUMNS):
    place("rppd", column * PITCH, RESISTOR_Y, w=SEGMENT_W * 1e-6, l=SEGMENT_L * 1e-6, b=0, ps=0.18e-6)

# join the segments as a serpentine, so that t3 and t5 land on the top ends of mirrored pairs
joins = [(1, 2, "top", "t1"), (2, 3, "bottom", "t2"), (3, 4, "top", "t3"), (4, 5, "bottom", "t4"),
         (5, 6, "top", "t5"), (6, 7, "bottom", "t6"), (7, 8, "top", "t7")]
for left, right, end, name in joins:
    y = head_y(end)
    box(METAL1, left * PITCH + 0.02, y - 0.15, right * PITCH + SEGMENT_W - 0.02, y + 0.15)
    label(METAL1, name, join_x(left, right), y)

# short each dummy to vss with a strap on its outer side
for column, strap in ((0, -1.4), (COLUMNS - 1, mirror(-1.4) - 0.5)):
    x = column * PITCH
    box(METAL1, strap, 0, strap + 0.5, head_y("top") + 0.15)
    for end in ("bottom", "top"):
        y = head_y(end)
        box(METAL1, min(strap, x + 0.02), y - 0.15, max(strap + 0.5, x + SEGMENT_W - 0.02), y + 0.15)

# tie the substrate under both rails
for y in (0.0, TOP_RAIL_Y):
    box(METAL1, LEFT, y, RIGHT, y + RAIL)
    place("ptap1", LEFT + 0.7, y + 0.5, w=(RIGHT - LEFT - 1.4) * 1e-6, l=1e-6)
label(METAL1, "vss", LEFT + 2.0, 1.0)


def switch(kind, x0, y0):
    """Place a switch and join its gates, sources and drains with combs.

    Returns the gate pad centre and the source and drain comb centres in y.
    """
    width, fingers = SWITCHES[kind]
    place(kind, x0, y0, w=width * 1e-6, l=0.13e-6, ng=fingers)
    strip = lambda i: x0 + 0.07 + FINGER_PITCH * i
    last_gate = x0 + 0.34 + FINGER_PITCH * (fingers - 1)

    # gates up to a poly bar, contacted beyond the first strip
    for i in range(fingers):
        box(GATPOLY, x0 + 0.34 + FINGER_PITCH * i, y0 + 5.0, x0 + 0.47 + FINGER_PITCH * i, y0 + 5.86)
    box(GATPOLY, x0 - 1.1, y0 + 5.5, last_gate + 0.13, y0 + 5.86)
    box(GATPOLY, x0 - 1.1, y0 + 5.38, x0 - 0.5, y0 + 5.98)
    square(CONT, x0 - 0.8, y0 + 5.68, 0.16)
    box(METAL1, x0 - 1.1, y0 + 5.38, x0 - 0.5, y0 + 5.98)

    # sources down to one comb, drains up to another
    for i in range(fingers + 1):
        if i % 2 == 0:
            box(METAL1, strip(i), y0 - 0.7, strip(i) + 0.16, y0 + 0.1)
        else:
            box(METAL1, strip(i), y0 + 4.9, strip(i) + 0.16, y0 + 6.2)
    box(METAL1, strip(0), y0 - 1.2, strip(fingers) + 0.16, y0 - 0.7)
    box(METAL1, strip(1), y0 + 6.2, strip(fingers - 1) + 0.16, y0 + 6.7)
    return (x0 - 0.8, y0 + 5.68), y0 - 0.95, y0 + 6.45


# place the NMOS switch at the refn end
(gate_x, gate_y), source_y, drain_y = switch("nmos", *NMOS_ORIGIN)
label(METAL1, "pdb", gate_x, gate_y)
label(METAL1, "refn", NMOS_ORIGIN[0] + 1.0, source_y)
label(METAL1, "t0", NMOS_ORIGIN[0] + 1.0, drain_y)

# take t0 on Metal2 to the bottom of the first segment
route_x = -4.5
bottom = head_y("bottom")
for x, y in ((route_x, drain_y), (PITCH + 1.0, bottom)):
    box(METAL1, x - 0.3, y - 0.15, x + 0.3, y + 0.15)
    square(VIA1, x, y, 0.19)
box(METAL2, route_x - 0.15, bottom - 0.15, route_x + 0.15, drain_y + 0.15)
box(METAL2, route_x - 0.15, bottom - 0.15, PITCH + 1.3, bottom + 0.15)

# place the PMOS switch at the refp end, its well on refp through a tap row under the sources
x0, y0 = PMOS_ORIGIN
(gate_x, gate_y), source_y, drain_y = switch("pmos", x0, y0)
span = FINGER_PITCH * SWITCHES["pmos"][1] + 0.3
box(NWELL, x0 - 1.5, y0 - 3.1, x0 + span + 0.8, y0 + 5.5)
place("ntap1", x0, y0 - 2.8, w=span * 1e-6, l=1e-6)
box(METAL1, x0, y0 - 1.9, x0 + span, y0 - 1.0)
label(METAL1, "pd", gate_x, gate_y)
label(METAL1, "refp", x0 + 1.0, source_y)
label(METAL1, "t8", x0 + 1.0, drain_y)

# take t8 on Metal2 to the bottom of the last segment
route_x = x0 - 1.5
via_x = x0 + 1.0
for x, y in ((via_x, drain_y), (8 * PITCH + 1.0, bottom)):
    box(METAL1, x - 0.3, y - 0.15, x + 0.3, y + 0.15)
    square(VIA1, x, y, 0.19)
box(METAL2, route_x - 0.15, bottom - 0.15, route_x + 0.15, drain_y + 0.15)
box(METAL2, 8 * PITCH + 0.7, bottom - 0.15, route_x + 0.15, bottom + 0.15)
box(METAL2, route_x - 0.15, drain_y - 0.15, via_x + 0.15, drain_y + 0.15)

# place the decoupling MIMs above the row, mirrored about its axis
left_cap = AXIS - CAP_GAP / 2 - 0.6 - CAP
right_cap = AXIS + CAP_GAP / 2 + 0.6
for x in (left_cap, right_cap):
    place("cmim", x, CAP_Y, w=CAP * 1e-6, l=CAP * 1e-6)

# lift each tap from its pair's top join to Metal5 and reach its top plate on TopMetal1
for name, tap_x, side in (("t3", join_x(3, 4), -1), ("t5", join_x(5, 6), 1)):
    y = head_y("top")
    box(METAL1, tap_x - 0.3, y, tap_x + 0.3, y + 2.0)
    stack(tap_x, y + 2.0)
    square(TOPVIA1, tap_x, y + 2.0, 0.42)
    plate = tap_x + side * 4.5
    box(TOPMETAL1, tap_x - side * 0.95, y + 1.05, plate + side * 1.0, y + 2.95)
    box(TOPMETAL1, plate - 1.0, y + 1.05, plate + 1.0, CAP_Y + 1.5)
    label(TOPMETAL1, name, plate, CAP_Y + 1.0)

# tie both bottom plates to vss through straps at the cell's sides
for strap, cap_edge in ((LEFT, left_cap - 0.6), (RIGHT - 1.2, right_cap + CAP + 0.6)):
    box(METAL1, strap, 0, strap + 1.2, TOP_RAIL_Y + RAIL)
    for y in (CAP_Y + 4.0, CAP_Y + CAP / 2, CAP_Y + CAP - 4.0):
        stack(strap + 0.6, y)
        box(METAL5, strap, y - 0.6, cap_edge + (1.0 if strap < AXIS else -1.0), y + 0.6)

# write the GDS
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bounds = top.dbbox()
print("ladder: %d segments and 2 dummies, %.1f x %.1f um (%.0f um2), written to %s" % (
    COLUMNS - 2, bounds.width(), bounds.height(), bounds.width() * bounds.height(), OUT))
