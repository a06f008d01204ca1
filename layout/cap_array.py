# AURIS capacitor array layout

import importlib.util
import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "cap_array.gds")

PCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [PCELLS, os.path.join(PCELLS, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def schematic_sizes():
    path = os.path.join(ROOT, "xschem", "cap_array.py")
    spec = importlib.util.spec_from_file_location("cap_array_schematic", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return {name: float(getattr(module, name).rstrip("u")) for name in ("UNIT", "FINE", "BRIDGE", "CENTRE")}


SIZE = schematic_sizes()
UNIT = SIZE["UNIT"]
PITCH = 5.4
PLATE = UNIT + 1.2
GAP = PITCH - PLATE
# Keep two dummy rows between the blocks and two dummy columns between Cb and the trim units.
# Magic counts fringe out to 8 um, and with one row each summing-node strip put 4 aF on the top
# trim row.
SIDE_COLUMNS = 11
AXIS = SIDE_COLUMNS + 1
COLUMNS = 2 * SIDE_COLUMNS + 3
ROWS = 12
TRIM_ROWS = range(1, 5)
MAIN_ROWS = range(7, 11)
BRIDGE_ROW, VIA_ROW = 4, 3

# GDS layers
METAL1, VIA1, METAL2, VIA2, METAL3, VIA3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0)
METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (50, 0), (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)
TEXT = {METAL3: (30, 25), METAL4: (50, 25), TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cap_array")
cells = {}


def nm(value):
    return int(round(value * 1000))


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", params)
    return cells[key]


def column(local, side):
    """Global column of a side's local column, counted from the axis."""
    return AXIS - 1 - local if side == "p" else AXIS + 1 + local


def x_of(local):
    """Left edge of a site of side p, which side n mirrors."""
    return column(local, "p") * PITCH


def box(layer, x0, y0, x1, y1, side="p"):
    x0, x1 = min(x0, x1), max(x0, x1)
    if side == "n":
        axis = 2 * AXIS * PITCH + UNIT
        x0, x1 = axis - x1, axis - x0
    top.shapes(layout.layer(*layer)).insert(db.Box(nm(x0), nm(min(y0, y1)), nm(x1), nm(max(y0, y1))))


def via(layer, x, y, size, side="p"):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, side)


def label(layer, name, x, y, side="p"):
    if side == "n":
        x = 2 * AXIS * PITCH + UNIT - x
    top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(name, db.Trans(nm(x), nm(y))))


# Plan the sites of both sides. Cs and Cf alternate as a checkerboard, which on 10 x 4 sites is its
# own image turned by 180 degrees, so the two share one centroid.
sites = {}
for side in ("p", "n"):
    for local in range(10):
        for step, row in enumerate(MAIN_ROWS):
            kind = "cf" if (local + step) % 2 == 0 else "cs"
            sites[column(local, side), row] = ["fine" if (local, step) == (4, 1) else kind, side, None]
    sites[column(0, side), BRIDGE_ROW] = ["cb", side, None]
    sites[column(0, side), VIA_ROW] = ["via", side, None]
    trim = [(local, row) for row in reversed(TRIM_ROWS) for local in range(3, 11)]
    sites[column(3, side), BRIDGE_ROW] = ["bc", side, None]
    for index, (local, row) in enumerate(trim[1:]):
        sites[column(local, side), row] = ["u", side, index]
for c in range(COLUMNS):
    for r in range(ROWS):
        sites.setdefault((c, r), ["dummy", None, None])

# place the capacitors, the smaller ones centred on their site
for (c, r), (kind, _, _) in sites.items():
    if kind == "via":
        continue
    width = {"fine": SIZE["FINE"], "cb": SIZE["BRIDGE"], "bc": SIZE["CENTRE"]}.get(kind, UNIT)
    offset = round((UNIT - width) / 2 / 0.005) * 0.005
    cell = pcell("cmim", w=width * 1e-6, l=width * 1e-6)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(c * PITCH + offset), nm(r * PITCH + offset))))

# join neighbouring dummies on TopMetal1 and Metal5 and short them through TopVia1 in the gap
for (c, r), (kind, _, _) in sites.items():
    if kind != "dummy":
        continue
    x, y = c * PITCH, r * PITCH
    if sites.get((c + 1, r), [None])[0] == "dummy":
        box(METAL5, x + PLATE - 0.6, y + 0.8, x + PITCH - 0.6, y + 2.8)
        box(TOPMETAL1, x + 0.54, y + 0.54, x + PITCH + 3.06, y + 3.06)
        via(TOPVIA1, x + UNIT + GAP / 2 + 0.6, y + 1.8, 0.42)
    if sites.get((c, r + 1), [None])[0] == "dummy":
        box(METAL5, x + 0.8, y + PLATE - 0.6, x + 2.8, y + PITCH - 0.6)
        box(TOPMETAL1, x + 0.54, y + 0.54, x + 3.06, y + PITCH + 3.06)
        via(TOPVIA1, x + 1.8, y + UNIT + GAP / 2 + 0.6, 0.42)

# tie the substrate under the lower corners to the dummy plates
for c in (0, COLUMNS - 1):
    x, y = c * PITCH + 1.8, 1.8
    tap = pcell("ptap1", w=1e-6, l=1e-6)
    top.insert(db.CellInstArray(tap.cell_index(), db.Trans(nm(x - 0.5), nm(y - 0.5))))
    for metal in (METAL1, METAL2, METAL3, METAL4):
        box(metal, x - 0.6, y - 0.6, x + 0.6, y + 0.6)
    for layer in (VIA1, VIA2, VIA3, VIA4):
        for dx in (-0.205, 0.205):
            for dy in (-0.205, 0.205):
                via(layer, x + dx, y + dy, 0.19)
label(TOPMETAL1, "vss", 1.8, 1.8)

for side in ("p", "n"):
    axis_side, outer_side = x_of(0), x_of(10)

    # Join top plates on TopMetal2, so that every unit of a kind sees the same metal over its plate
    # margins. A TopMetal1 plate over the Cs and Cf block put 0.15 fF more on the Cf units round the
    # smaller fine unit, and TopMetal1 bars cover the end units of a row differently.
    # join the summing node, a strip a row and a spine down to Cb
    for row in MAIN_ROWS:
        y = row * PITCH
        box(TOPMETAL2, x_of(9) - 0.8, y + 0.8, axis_side + UNIT + 0.8, y + 2.8, side)
        for local in range(10):
            via(TOPVIA2, x_of(local) + 1.8, y + 1.8, 0.9, side)
    box(TOPMETAL2, axis_side + 0.8, BRIDGE_ROW * PITCH + 0.8, axis_side + 2.8, MAIN_ROWS[-1] * PITCH + 2.8, side)
    via(TOPVIA2, axis_side + 1.8, BRIDGE_ROW * PITCH + 1.8, 0.9, side)
    label(TOPMETAL2, "x" + side, axis_side + 1.8, MAIN_ROWS[-1] * PITCH + 1.8, side)

    # bring Cb's bottom plate up to TopMetal2 in the via site below it
    y = VIA_ROW * PITCH
    cb_plate = BRIDGE_ROW * PITCH + round((UNIT - SIZE["BRIDGE"]) / 2 / 0.005) * 0.005 - 0.6
    box(METAL5, axis_side + 1.55, y + 2.3, axis_side + 2.05, cb_plate + 0.1, side)
    box(METAL5, axis_side + 1.3, y + 1.3, axis_side + 2.3, y + 2.3, side)
    via(TOPVIA1, axis_side + 1.8, y + 1.8, 0.42, side)
    box(TOPMETAL1, axis_side + 0.85, y + 0.85, axis_side + 2.75, y + 2.75, side)
    via(TOPVIA2, axis_side + 1.8, y + 1.8, 0.9, side)
    box(TOPMETAL2, axis_side + 2.8, y + 0.8, x_of(3) + UNIT + 0.8, y + 2.8, side)

    # join the bridge node, a strip a trim row and a spine
    for row in TRIM_ROWS:
        y = row * PITCH
        box(TOPMETAL2, outer_side - 0.8, y + 0.8, x_of(3) + UNIT + 0.8, y + 2.8, side)
        for local in range(3, 11):
            via(TOPVIA2, x_of(local) + 1.8, y + 1.8, 0.9, side)

            # A centring unit under 2.4 um gets one TopVia1 and a top plate too narrow for TopVia2.
            via(TOPMETAL1, x_of(local) + 1.8, y + 1.8, 1.9, side)
    box(TOPMETAL2, x_of(3) + 0.8, TRIM_ROWS[0] * PITCH + 0.8, x_of(3) + 2.8, TRIM_ROWS[-1] * PITCH + 2.8, side)
    label(TOPMETAL2, "t" + side, x_of(3) + 1.8, BRIDGE_ROW * PITCH + 1.8, side)

    # route Cs and Cf on mirrored Metal4 tracks a row, to Metal3 spines under the outer dummy column
    top_edge = (ROWS - 1) * PITCH + PLATE - 0.6
    for net, name, lane, track in (("cs", "bs", 1.2, 0.9), ("cf", "bf", 2.4, 2.7)):
        spine = outer_side + lane
        box(METAL3, spine - 0.15, MAIN_ROWS[0] * PITCH + track - 0.15, spine + 0.15, top_edge, side)
        label(METAL3, name + side, spine, top_edge - 0.2, side)
        for row in MAIN_ROWS:
            y = row * PITCH + track
            box(METAL4, outer_side + 1.0, y - 0.15, axis_side + PLATE - 0.6, y + 0.15, side)
            via(VIA3, spine, y, 0.19, side)
            for local in range(10):
                kind = sites[column(local, "p"), row][0]
                if kind == net or (kind, net) == ("fine", "cs"):
                    via(VIA4, x_of(local) + 1.8, y, 0.19, side)

    # Route every trim and centring plate on its own Metal4 track down to the lower edge. Each track
    # runs the full height of the block, so that each crosses the same gaps under the bridge node.
    for local in range(3, 11):
        for lane, row in enumerate(reversed(TRIM_ROWS)):
            x = x_of(local) + 0.75 + 0.7 * lane
            box(METAL4, x - 0.15, -0.6, x + 0.15, TRIM_ROWS[-1] * PITCH + 3.3, side)
            via(VIA4, x, row * PITCH + 1.8, 0.19, side)
            kind, _, index = sites[column(local, "p"), row]
            label(METAL4, ("bc" if kind == "bc" else "u%d" % index) + side, x, -0.4, side)

# write the GDS
os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print("cap_array: %d capacitors on a %.1f um pitch, %.1f x %.1f um, written to %s" % (
    sum(kind != "via" for kind, _, _ in sites.values()), PITCH, COLUMNS * PITCH - GAP, ROWS * PITCH - GAP, OUT))
