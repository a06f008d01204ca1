# LU.b substrate tie distance
import math
import sys

import klayout.db as db

import gds
from gds import region

LIMIT_UM = 20.0
CIRCLE_POINTS = 256

# Layer numbers from SG13G2 Layout Rules, section 2 (Layer Table), same as the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)


def fail(message):
    gds.fail("lu_b", message)


def load(path, cell_name):
    return gds.load("lu_b", path, cell_name)


def grown(ties, distance):
    # Grow by a polygon inscribed in the circle, so the distance is never understated
    circle = db.Polygon([
        db.Point(round(distance * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(distance * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])

    # Sweep the circle along the tie edges, which is far faster than a sum over whole rings
    result = ties.dup()
    for edge in ties.edges().each():
        result.insert(circle.minkowski_sum(edge, False))
    return result.merged()


def worst_distance(n_plus, ties):
    box = n_plus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height()) * 1.01) + 10
    low = 0
    left = n_plus - ties

    # Bisect to one database unit on the distance that covers every N+ point
    while high - low > 1:
        middle = (low + high) // 2
        uncovered = n_plus - grown(ties, middle)
        if uncovered.is_empty():
            high = middle
        else:
            low, left = middle, uncovered
    return high, left.bbox().center()


def main(argv):
    if len(argv) != 3:
        fail("usage: latchup.py LAYOUT.gds TOP_CELL")
    layout, cell = load(argv[1], argv[2])
    dbu = layout.dbu

    def layer(number):
        return region(layout, cell, number)

    activ = layer(ACTIV)
    outside_pwell = layer(NWELL) + layer(PWELL_BLOCK)
    pwell_drawn = layer(PWELL)

    # Derive the layers of LU.b
    # SG13G2 Layout Rules, section 4.2 and rule LU.b in section 7.2.2. N+ area is Activ AND nSD inside
    # PWell, with nSD = NOT (pSD OR nSD:block) OR nSD:drawing and PWell = NOT (NWell OR PWell:block)
    # OR PWell:drawing. A substrate tie is Activ AND pSD inside PWell, and it counts here only where it
    # holds a Cont. That is stricter than section 4.2, because a tie without a contact ties nothing.
    p_plus = activ & layer(PSD)
    n_plus = (activ - p_plus - layer(NSD_BLOCK)) + (activ & layer(NSD))
    n_plus = ((n_plus - outside_pwell) + (n_plus & pwell_drawn)).merged()
    ties = ((p_plus - outside_pwell) + (p_plus & pwell_drawn)).merged()
    ties = ties.overlapping(layer(CONT))
    print(f"lu_b: {argv[2]} in {argv[1]}")
    print(f"lu_b: N+ areas outside NWell: {n_plus.count()}, substrate ties with contact: {ties.count()}")

    # Report the empty case plainly
    if n_plus.is_empty():
        print("lu_b: no N+ area outside NWell, so nothing needs a tie")
        print(f"lu_b_worst_um = 0 (limit {LIMIT_UM:g})")
        return 0

    if ties.is_empty():
        print("lu_b: VIOLATION, N+ areas but no substrate tie with contact")
        print(f"lu_b_worst_um = inf (limit {LIMIT_UM:g})")
        return 1

    # Measure the farthest N+ point
    distance, where = worst_distance(n_plus, ties)
    worst = distance * dbu
    verdict = "VIOLATION" if distance > round(LIMIT_UM / dbu) else "pass"
    print(f"lu_b: {verdict}, worst N+ point near ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um "
          f"is {worst:.3f} um from a tie")
    print(f"lu_b_worst_um = {worst:.3f} (limit {LIMIT_UM:g})")
    return 1 if verdict == "VIOLATION" else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
