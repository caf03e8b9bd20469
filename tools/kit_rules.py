#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db


class RulesError(Exception):
    pass


# LAYERS (GDS layer, datatype)

ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
CONT = (6, 0)
METAL1 = (8, 0)
IND = (27, 0)

# RULE VALUES (um)

LU_B_LIMIT = 20.0

# rule, layer, GDS layer, wider than, run above, least space
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", METAL1, 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.60),
]
for number, gds in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    WIDE_SPACE_RULES += [
        (f"M{number}.e", f"Metal{number}", gds, 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", gds, 10.0, 10.0, 0.60),
    ]
WIDE_SPACE_RULES.append(("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0))


# INPUT

def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}")
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = " ".join(top.name for top in tops) or "none"
            raise RulesError(f"{path}: {len(tops)} top cells ({names}), name one with --cell")
        cell = tops[0]
    if all(cell.bbox_per_layer(index).empty() for index in layout.layer_indexes()):
        raise RulesError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def region(layout, cell, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def um(layout, value):
    return value * layout.dbu


def where(layout, box):
    center = box.center()
    return f"({um(layout, center.x):.3f}, {um(layout, center.y):.3f})"


# LU.B

def substrate_areas(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    outside_well = activ - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)
    n_plus = outside_well - psd - region(layout, cell, NSD_BLOCK)
    contacts = region(layout, cell, CONT) & region(layout, cell, METAL1)
    ties = (outside_well & psd).interacting(contacts)
    return n_plus, ties


def disc(radius):
    # Inscribed polygon whose sag stays under half a database unit up to about 100 um, and
    # under a part in 200000 beyond, to keep large figures quick.
    count = min(1024, max(64, math.ceil(math.pi / math.acos(1 - 0.5 / max(radius, 1)))))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                       round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def beyond(n_plus, ties, radius):
    return n_plus - ties.minkowski_sum(disc(radius))


def lu_b(layout, cell):
    n_plus, ties = substrate_areas(layout, cell)
    if n_plus.is_empty():
        return None, db.Region(), n_plus, ties
    if ties.is_empty():
        return math.inf, n_plus.merged(), n_plus, ties

    limit = round(LU_B_LIMIT / layout.dbu)
    outside = beyond(n_plus, ties, limit)
    if outside.is_empty():
        near, far = 0, limit
    else:
        extent = (n_plus + ties).bbox()
        near, far = limit, math.ceil(math.hypot(extent.width(), extent.height())) + 1
    while far - near > 1:
        middle = (near + far) // 2
        if beyond(n_plus, ties, middle).is_empty():
            far = middle
        else:
            near = middle
    return um(layout, far), outside.merged(), n_plus, ties


# WIDE-LINE SPACE

def wide_space(layout, cell):
    found = []
    for rule, name, gds, wider, run, space in WIDE_SPACE_RULES:
        metal = region(layout, cell, gds)
        judged = metal - region(layout, cell, IND) if rule == "TM2.bR" else metal
        half = round(wider / 2 / layout.dbu)
        wide = judged.sized(-half).sized(half)

        # Shielding is off because a line's own edge would hide it from a wide neighbour. A gap
        # with metal inside it is dropped instead, and a gap between two wide lines is seen from both sides.
        pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection,
                                       None, round(run / layout.dbu) + 1, None, False)
        seen = set()
        for pair in pairs.each():
            box = pair.bbox()
            key = (box.left, box.bottom, box.right, box.top)
            if key in seen or not (db.Region(pair.polygon(0)) & metal).is_empty():
                continue
            seen.add(key)
            found.append((rule, name, um(layout, pair.distance()), space, box))
    return found


# REPORT

def report(layout, cell):
    lines = []
    worst, outside, n_plus, ties = lu_b(layout, cell)
    counts = f"{n_plus.merged().count()} N+ areas, {ties.merged().count()} ties"
    if worst is None:
        lines.append("lu_b_worst_um = none (no N+ Activ outside NWell, nothing to check)")
    elif math.isinf(worst):
        lines.append(f"lu_b_worst_um = inf (limit {LU_B_LIMIT:g}, {counts}, no contacted substrate tie)")
    else:
        lines.append(f"lu_b_worst_um = {worst:.3f} (limit {LU_B_LIMIT:g}, {counts})")
    for polygon in outside.each():
        box = polygon.bbox()
        lines.append(f"lu_b_violation N+ Activ beyond {LU_B_LIMIT:g} um of a tie, box "
                     f"({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f}) to "
                     f"({um(layout, box.right):.3f}, {um(layout, box.top):.3f})")
    lu_b_holds = outside.is_empty()

    faults = wide_space(layout, cell)
    if faults:
        rule, name, space, limit, box = max(faults, key=lambda fault: fault[3] - fault[2])
        lines.append(f"metal_wide_space_violations = {len(faults)} "
                     f"(worst {rule} {name} {space:.3f} um against {limit:g} um at {where(layout, box)})")
    else:
        lines.append("metal_wide_space_violations = 0")
    for rule, name, space, limit, box in sorted(faults, key=lambda fault: (fault[0], fault[2])):
        lines.append(f"metal_wide_space_violation {rule} {name} {space:.3f} um against {limit:g} um "
                     f"at {where(layout, box)}")
    return lines, lu_b_holds and not faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line metal space on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.cell)
        lines, holds = report(layout, cell)
    except RulesError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 2
    print(f"cell {cell.name} of {args.gds}")
    print("\n".join(lines))
    return 0 if holds else 1


if __name__ == "__main__":
    sys.exit(main())
