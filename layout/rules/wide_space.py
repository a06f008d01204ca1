# Wide-line spacing on the metals
import sys

import klayout.db as db

import gds
from gds import region

# Wide-line rules as (name, width above, parallel run above, minimum space) in um
# SG13G2 Layout Rules, section 5.16 (M1.e, M1.f), section 5.17 (Mn.e, Mn.f) and section 5.25 (TM2.bR)
METAL1 = [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]
METALN = [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6)]
TOPMETAL2 = [("TM2.bR", 5.0, 50.0, 5.0)]

# Layer numbers from SG13G2 Layout Rules, section 2 (Layer Table), same as the kit's layer map
LAYERS = [
    ("Metal1", (8, 0), METAL1),
    ("Metal2", (10, 0), METALN),
    ("Metal3", (30, 0), METALN),
    ("Metal4", (50, 0), METALN),
    ("Metal5", (67, 0), METALN),
    ("TopMetal2", (134, 0), TOPMETAL2),
]
IND = (27, 0)

# Pairs farther apart than the rule plus this are not measured
WINDOW_UM = 1.0


def fail(message):
    gds.fail("wide_space", message)


def load(path, cell_name):
    return gds.load("wide_space", path, cell_name)


def closest_pair(metal, candidates, rule, dbu):
    name, width, run, space = rule
    half = round(width / dbu / 2)

    # Keep the parts wider than the rule's width
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Measure facing edges with a run strictly above the rule's run
    # Shielding is off because a wide line on both inputs would shield itself and hide the pair.
    pairs = metal.separation_check(wide, round((space + WINDOW_UM) / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None, False)
    if pairs.is_empty():
        return None

    # Count each gap once, since two wide lines give the same gap in both orders
    gaps = {}
    for pair in pairs.each():
        gaps[pair.bbox()] = pair
    closest = min(gaps.values(), key=lambda pair: pair.distance())
    violations = sum(1 for pair in gaps.values() if pair.distance() < round(space / dbu))
    return closest.distance() * dbu, closest.bbox().center(), violations


def main(argv):
    if len(argv) != 3:
        fail("usage: wide_space.py LAYOUT.gds TOP_CELL")
    layout, cell = load(argv[1], argv[2])
    dbu = layout.dbu
    print(f"wide_space: {argv[2]} in {argv[1]}")

    # TM2.bR is not checked inside IND (its note 1), so inductors never count as wide lines
    inductor = region(layout, cell, IND)

    checked = 0
    violations = 0
    worst = None
    for layer_name, layer, rules in LAYERS:
        metal = region(layout, cell, layer)
        if metal.is_empty():
            print(f"{layer_name}: no shapes")
            continue
        checked += 1
        candidates = metal - inductor if layer_name == "TopMetal2" else metal

        # Find the smallest margin over this layer's rules
        layer_worst = None
        for rule in rules:
            found = closest_pair(metal, candidates, rule, dbu)
            if found is None:
                continue
            space, where, count = found
            violations += count
            margin = space - rule[3]
            if layer_worst is None or margin < layer_worst[0]:
                layer_worst = (margin, rule, space, where)

        if layer_worst is None:
            print(f"{layer_name}: no wide-line pair within its rule plus {WINDOW_UM:g} um")
            continue
        margin, (name, width, run, space_rule), space, where = layer_worst
        verdict = "VIOLATION" if margin < -dbu / 2 else "pass"
        print(f"{layer_name}: {verdict}, {name} space {space:.3f} um against {space_rule:g} um "
              f"(wider than {width:g} um, run above {run:g} um), margin {margin:.3f} um "
              f"at ({where.x * dbu:.3f}, {where.y * dbu:.3f}) um")
        if worst is None or margin < worst[0]:
            worst = (margin, layer_name, name)

    # Refuse a layout with none of the metals
    if checked == 0:
        print("wide_space: none of Metal1 to Metal5 or TopMetal2 is drawn, nothing was checked")
        return 2

    if worst is None:
        print("wide_space_worst_margin_um = none (no wide line with a close neighbour)")
    else:
        print(f"wide_space_worst_margin_um = {worst[0]:.3f} ({worst[1]} {worst[2]})")
    print(f"wide_space_violations = {violations}")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
