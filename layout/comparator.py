# AURIS comparator layout

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "comparator.gds")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")

PCELLS = os.path.join(KIT, "libs.tech", "klayout", "python")
sys.path[:0] = [PCELLS, os.path.join(PCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
METALS = [METAL1, METAL2, METAL3, METAL4]
VIAS = [VIA1, VIA2, VIA3]

# Floorplan, in um about the cell's vertical axis
HALF_WIDTH = 6.2
INPUT_COLUMNS = (-2.4, -0.8, 0.8, 2.4)
LATCH_COLUMNS = (-2.1, -0.7, 0.7, 2.1)
RESET_OUTPUT, RESET_BRANCH = 3.3, 4.6
TAIL_Y, SIGNAL_Y, THRESHOLD_Y = 1.6, 5.4, 8.0
BRANCH_TRACKS = (11.7, 12.3)
LATCH_N_Y, LATCH_P_Y = 12.8, 15.4
VDD_CORE = (16.7, 17.5)
LOGIC_Y = 18.4
ROW_HEIGHT = 3.78
PAD_OFFSET = 0.45
TRACK_END = 2.6
OUTPUT_X = 2.39
BRANCH_X = 4.345
CLOCK_X = 5.6
LOGIC_VSS_X = 4.9
JUMPER_X = 0.6

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("comparator")
cells = {}


def nm(value):
    return int(round(value * 1000))


def box(layer, x0, y0, x1, y1):
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def hline(layer, x0, x1, y, width=0.29):
    """Metal line with square ends, so that corners and pads join without notches."""
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vline(layer, x, y0, y1, width=0.29):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def label(layer, name, x, y):
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(nm(x), nm(y))))


def via(x, y, bottom, upper, bottom_pad=True, long="y"):
    """Stack of vias from metal index bottom to upper, with longer pads between, for their area."""
    for level in range(bottom, upper):
        square(VIAS[level], x, y, 0.19)
    for level in range(bottom, upper + 1):
        if bottom < level < upper:
            dx, dy = (0.145, 0.25) if long == "y" else (0.25, 0.145)
            box(METALS[level], x - dx, y - dy, x + dx, y + dy)
        elif level > bottom or bottom_pad:
            square(METALS[level], x, y, 0.31 if level == 0 else 0.29)


def place(cell, x, y, mirror=False):
    trans = db.Trans(db.Trans.M90 if mirror else db.Trans.R0, nm(x), nm(y))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def mos(kind, x, y, width, length, fingers=1):
    """Transistor with its first gate centred on x and its active from y to y + width / fingers."""
    cell = pcell(kind, w=width * 1e-6, l=length * 1e-6, ng=fingers)
    place(cell, x - 0.34 - length / 2, y)
    offset = length / 2 + 0.19
    return x - offset, x + offset


def gate_pad(x, y_pad, y_gate, length):
    """Poly contact at y_pad, joined to the gate end at y_gate by poly of the gate's length."""
    box(GATPOLY, x - length / 2, y_pad, x + length / 2, y_gate)
    square(GATPOLY, x, y_pad, 0.3)
    square(CONT, x, y_pad, 0.16)
    square(METAL1, x, y_pad, 0.31)


def contacts(x0, y0, x1, y1):
    """Contacts on a 0.34 um grid inside a tap's active."""
    columns = int((x1 - x0 - 0.3) // 0.34) + 1
    rows = int((y1 - y0 - 0.3) // 0.34) + 1
    left = (x0 + x1) / 2 - (columns - 1) * 0.17
    bottom = (y0 + y1) / 2 - (rows - 1) * 0.17
    for column in range(columns):
        for row in range(rows):
            square(CONT, left + 0.34 * column, bottom + 0.34 * row, 0.16)


def crossed(first, second, low, high, reach=TRACK_END, first_reach=None):
    """Two tracks that change places at the axis, first low on the left, so each sees both levels."""
    first_reach = first_reach or reach
    hline(METAL2, -first_reach, -JUMPER_X, low)
    via(-JUMPER_X, low, 1, 3)
    vline(METAL4, -JUMPER_X, low, high)
    hline(METAL4, -JUMPER_X, JUMPER_X, high)
    via(JUMPER_X, high, 1, 3)
    hline(METAL2, JUMPER_X, reach, high)
    hline(METAL2, -reach, 0, high)
    vline(METAL2, 0, low, high)
    hline(METAL2, 0, first_reach, low)
    return lambda net, x: low if (net == first) == (x < 0) else high


def mirrored(x):
    return (-x, x)


# tie the substrate under the vss rail
print("comparator: placing the kit's devices, one PCell at a time")
tap = pcell("ptap1", w=2 * (HALF_WIDTH - 0.1) * 1e-6, l=0.78e-6)
place(tap, -HALF_WIDTH + 0.1, 0.01)
box(METAL1, -HALF_WIDTH, 0, HALF_WIDTH, 0.8)
label(METAL1, "vss", 0, 0.4)

# draw the tail as two fingers about the axis
mos("nmos", -0.255, TAIL_Y, 4, 0.13, fingers=2)
for x in mirrored(0.51):
    vline(METAL1, x, 0.8, TAIL_Y + 0.5, 0.16)
box(GATPOLY, -0.32, TAIL_Y - 0.6, 0.32, TAIL_Y - 0.18)
square(CONT, 0, TAIL_Y - 0.45, 0.16)
via(0, TAIL_Y - 0.45, 0, 1)
via(0, TAIL_Y + 0.4, 0, 2)

# Shield the input tracks from the clock track below. Magic counts Metal2 fringe over several um,
# and without it clk reached inp with 0.1 fF and inn with almost nothing.
hline(METAL2, -3.5, 3.5, TAIL_Y + 1.4)
for x in mirrored(0.51):
    via(x, TAIL_Y + 1.4, 0, 1)

# Input pairs, each as one row ABBA. The signal pair has inp outside and the threshold pair has
# thp outside, so every branch holds one outer and one inner unit.
# The threshold row is the signal row turned by 180 degrees with left and right exchanged, which
# gives both branches the same wiring. Each branch is a few femtofarads, and 0.1 fF of difference
# moved the threshold by about 1.6 mV.
for y, outer, inner, outer_drain, inner_drain, below in (
        (SIGNAL_Y, "inp", "inn", "left", "right", True),
        (THRESHOLD_Y, "thp", "thn", "right", "left", False)):
    side = 1 if below else -1
    middle = y + 1.0
    tracks = {"tail": middle - 0.6 * side, outer_drain: middle, inner_drain: middle + 0.6 * side}
    pad = y - PAD_OFFSET if below else y + 2 + PAD_OFFSET
    far = pad - 0.6 * side

    # Gate tracks change places at the axis, so that inp and inn each run half their length
    # beside the tail track. With inn alone beside it, inn took 0.64 fF from the tail and inp
    # 0.15 fF. The mapping keeps the threshold row the signal row's image.
    if below:
        level = crossed(inner, outer, far, pad, reach=2.99)
    else:
        level = crossed(inner, outer, pad, far, reach=2.99)
    label(METAL2, outer, -2.4, level(outer, -1))
    label(METAL2, inner, -2.4, level(inner, -1))
    for index, x in enumerate(INPUT_COLUMNS):
        left_stripe, right_stripe = mos("nmos", x, y, 2, 0.5)
        near_stripe, far_stripe = (right_stripe, left_stripe) if x < 0 else (left_stripe, right_stripe)
        via(near_stripe, tracks["tail"], 0, 1)
        via(far_stripe, tracks[outer_drain if index in (0, 3) else inner_drain], 0, 1)

        # contact the gate, with a stub where its track is the farther one
        gate_pad(x, pad, y if below else y + 2, 0.5)
        track = level(outer if index in (0, 3) else inner, x)
        vline(METAL1, x, pad, track, 0.16)
        via(x, track, 0, 1)
    hline(METAL2, -2.99, 2.99, tracks["tail"])
    hline(METAL2, -BRANCH_X - 0.145, 2.99, tracks["left"])
    hline(METAL2, -2.99, BRANCH_X + 0.145, tracks["right"])
    via(0, tracks["tail"], 1, 2)
    via(-BRANCH_X, tracks["left"], 1, 2)
    via(BRANCH_X, tracks["right"], 1, 2)
vline(METAL3, 0, TAIL_Y + 0.4, THRESHOLD_Y + 1.6)

# cross the branch tracks under the latch
branch = crossed("left", "right", *BRANCH_TRACKS, first_reach=BRANCH_X + 0.145)
via(-BRANCH_X, branch("left", -1), 1, 2)
via(BRANCH_X, branch("right", 1), 1, 2)

# Latch NMOS, E F F E, each source on the outer stripe of its unit and down to the branch tracks.
# With the F sources inside, the left branch carried 0.18 fF more than the right.
n_tracks = crossed("outn", "outp", LATCH_N_Y + 0.22, LATCH_N_Y + 0.78)
for index, x in enumerate(LATCH_COLUMNS):
    left_stripe, right_stripe = mos("nmos", x, LATCH_N_Y, 1, 0.3)
    source, drain = (left_stripe, right_stripe) if x < 0 else (right_stripe, left_stripe)
    source_net, drain_net = ("left", "outn") if index in (0, 3) else ("right", "outp")
    vline(METAL1, source, branch(source_net, x), LATCH_N_Y + 0.5, 0.16)
    via(source, branch(source_net, x), 0, 1)
    via(drain, n_tracks(drain_net, x), 0, 1)

# place the latch PMOS, G H H G, each gate shared with the NMOS below it
p_tracks = crossed("outn", "outp", LATCH_P_Y + 0.22, LATCH_P_Y + 0.78, first_reach=RESET_OUTPUT + 0.145)
gate_y = LATCH_N_Y + 1 + PAD_OFFSET
gates = crossed("outp", "outn", gate_y, gate_y + 0.6)
for index, x in enumerate(LATCH_COLUMNS):
    left_stripe, right_stripe = mos("pmos", x, LATCH_P_Y, 1, 0.2)
    outer_stripe, inner_stripe = (left_stripe, right_stripe) if x < 0 else (right_stripe, left_stripe)
    if index in (0, 3):
        source, drain, drain_net, gate_net = outer_stripe, inner_stripe, "outn", "outp"
    else:
        source, drain, drain_net, gate_net = inner_stripe, outer_stripe, "outp", "outn"
    vline(METAL1, source, LATCH_P_Y + 0.5, VDD_CORE[0] + 0.1, 0.16)
    via(drain, p_tracks(drain_net, x), 0, 1)
    gate_pad(x, gate_y, LATCH_N_Y + 1, 0.3)
    box(GATPOLY, x - 0.1, gate_y, x + 0.1, LATCH_P_Y)
    vline(METAL1, x, gate_y, gates(gate_net, x), 0.16)
    via(x, gates(gate_net, x), 0, 1)

# place the reset PMOS outside the latch, sources up to the rail
reset_pad_y = LATCH_P_Y - PAD_OFFSET
for sign in (-1, 1):
    for x, kind in ((RESET_OUTPUT, "output"), (RESET_BRANCH, "branch")):
        left_stripe, right_stripe = mos("pmos", sign * x, LATCH_P_Y, 1, 0.13)
        outer_stripe, inner_stripe = (left_stripe, right_stripe) if sign < 0 else (right_stripe, left_stripe)
        vline(METAL1, outer_stripe, LATCH_P_Y + 0.5, VDD_CORE[0] + 0.1, 0.16)
        gate_pad(sign * x, reset_pad_y, LATCH_P_Y, 0.13)
        via(sign * x, reset_pad_y, 0, 1)
        if kind == "output":
            via(inner_stripe, p_tracks("outn" if sign < 0 else "outp", sign), 0, 1)
        else:
            via(inner_stripe, LATCH_P_Y + 0.5, 0, 2)
            vline(METAL3, inner_stripe, SIGNAL_Y + 1.0, LATCH_P_Y + 0.5)

# run the clock along the bottom and up both outer edges, away from the input gates
hline(METAL2, -CLOCK_X, CLOCK_X, TAIL_Y - 0.45)
label(METAL2, "clk", -CLOCK_X + 0.3, TAIL_Y - 0.45)
for x in mirrored(CLOCK_X):
    via(x, TAIL_Y - 0.45, 1, 2)
    via(x, reset_pad_y, 1, 2)
    vline(METAL3, x, TAIL_Y - 0.45, reset_pad_y)
    hline(METAL2, x, RESET_OUTPUT * x / CLOCK_X, reset_pad_y)

# join each output node by one vertical a side, mirrored
for net, x in (("outn", -OUTPUT_X), ("outp", OUTPUT_X)):
    rows = [n_tracks(net, x), gates(net, x), p_tracks(net, x)]
    for y in rows:
        via(x, y, 1, 2)
    vline(METAL3, x, min(rows), LOGIC_Y + 0.5)

# draw the well, its tie and the core's vdd rail
box(NWELL, -5.5, LATCH_P_Y - 0.33, 5.5, VDD_CORE[1] + 0.2)
box(PSD, -RESET_BRANCH - 0.6, LATCH_P_Y - 0.3, RESET_BRANCH + 0.6, LATCH_P_Y + 1.3)
box(ACTIV, -5.2, VDD_CORE[0] + 0.25, 5.2, VDD_CORE[1] - 0.08)
contacts(-5.2, VDD_CORE[0] + 0.25, 5.2, VDD_CORE[1] - 0.08)
box(METAL1, -HALF_WIDTH, VDD_CORE[0], HALF_WIDTH, VDD_CORE[1])

# place the SR latch of kit cells, mirrored about the axis: inverter, NOR, NOR, inverter
print("comparator: placing sg13g2_inv_1 and sg13g2_nor2_1 from %s" % STDCELLS)
library = db.Layout()
library.read(STDCELLS)
kit_cells = {}
for name in ("sg13g2_inv_1", "sg13g2_nor2_1"):
    kit_cells[name] = layout.create_cell(name)
    kit_cells[name].copy_tree(library.cell(name))
place(kit_cells["sg13g2_inv_1"], -1.92, LOGIC_Y, mirror=True)
place(kit_cells["sg13g2_nor2_1"], 0, LOGIC_Y, mirror=True)
place(kit_cells["sg13g2_nor2_1"], 0, LOGIC_Y)
place(kit_cells["sg13g2_inv_1"], 1.92, LOGIC_Y)
box(METAL1, -HALF_WIDTH, LOGIC_Y + ROW_HEIGHT - 0.22, HALF_WIDTH, LOGIC_Y + ROW_HEIGHT + 0.22)
label(METAL1, "vdd", 0, LOGIC_Y + ROW_HEIGHT)

# join the rails, vdd by the outer straps, the kit cells' vss by Metal4 to the bottom
for sign in (-1, 1):
    box(METAL1, sign * (HALF_WIDTH - 0.4), VDD_CORE[0], sign * HALF_WIDTH, LOGIC_Y + ROW_HEIGHT)
    box(METAL1, sign * 3.36, LOGIC_Y - 0.22, sign * (LOGIC_VSS_X + 0.2), LOGIC_Y + 0.22)
    via(sign * LOGIC_VSS_X, LOGIC_Y, 0, 3)
    via(sign * LOGIC_VSS_X, 0.4, 0, 3)
    vline(METAL4, sign * LOGIC_VSS_X, 0.4, LOGIC_Y)

# bring the comparator outputs into the inverters
for sign in (-1, 1):
    x = sign * OUTPUT_X
    via(x, LOGIC_Y + 0.5, 1, 2)
    vline(METAL2, x, LOGIC_Y + 0.5, LOGIC_Y + 1.685, 0.2)
    via(x, LOGIC_Y + 1.685, 0, 1, bottom_pad=False)

# route set and reset from the inverters to the NOR inputs A
for sign in (-1, 1):
    via(sign * 2.89, LOGIC_Y + 1.2, 0, 2, bottom_pad=False)
    via(sign * 0.515, LOGIC_Y + 1.685, 0, 2, bottom_pad=False, long="x")
    hline(METAL3, sign * 2.89, sign * 0.515, LOGIC_Y + 1.2, 0.2)
    vline(METAL3, sign * 0.515, LOGIC_Y + 1.2, LOGIC_Y + 1.685, 0.2)

# cross-couple the NORs, q on Metal3 and qb on Metal2 as mirror images
cross_y = LOGIC_Y + 2.19
via(1.41, LOGIC_Y + 2.7, 0, 2, bottom_pad=False, long="x")
via(-1.415, LOGIC_Y + 1.685, 0, 2, bottom_pad=False, long="x")
vline(METAL3, 1.41, cross_y, LOGIC_Y + 2.7, 0.2)
vline(METAL3, -1.415, LOGIC_Y + 1.685, cross_y, 0.2)
hline(METAL3, -1.415, 1.41, cross_y, 0.2)
label(METAL3, "q", 0, cross_y)
via(-1.41, LOGIC_Y + 2.7, 0, 1, bottom_pad=False)
via(1.415, LOGIC_Y + 1.685, 0, 1, bottom_pad=False)
vline(METAL2, -1.41, cross_y, LOGIC_Y + 2.7, 0.2)
vline(METAL2, 1.415, LOGIC_Y + 1.685, cross_y, 0.2)
hline(METAL2, -1.41, 1.415, cross_y, 0.2)
label(METAL2, "qb", 0, cross_y)

# write the GDS
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
bbox = top.dbbox()
print("comparator: %.2f x %.2f um, %.1f um2, written to %s" % (bbox.width(), bbox.height(), bbox.area(), OUT))
