#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULE VALUES
LATCHUP_DISTANCE = 20.0  # LU.b, um
CIRCLE_POINTS = 256  # error below 2 nm at 20 um

# rule, layer, wider than, run above, min space (um)
WIDE_SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(2, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class InputError(Exception):
    pass


# INPUT
def load_layout(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"GDS file not found: {path}")
    if os.path.getsize(path) == 0:
        raise InputError(f"GDS file is empty: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None

    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"no cell named {top_name} in {path}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"no cells in {path}")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise InputError(f"several top cells in {path} ({names}), name one")
        top = tops[0]
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


# REPORTING
def um(value, dbu):
    return f"{value * dbu:.3f}"


def box_text(box, dbu):
    return f"({um(box.left, dbu)}, {um(box.bottom, dbu)}; {um(box.right, dbu)}, {um(box.top, dbu)})"


def count_text(count):
    return f"{count} violation" + ("" if count == 1 else "s")


def markers(edge_pairs):
    # Both lines of a wide pair report the same gap, so touching edge pairs are merged into one marker.
    shapes = db.Region()
    for pair in edge_pairs.each():
        shapes.insert(pair.bbox().enlarged(1, 1))
    shapes.merge()

    found = []
    for polygon in shapes.each():
        box = polygon.bbox()
        pairs = [pair for pair in edge_pairs.each() if box.contains(pair.bbox().center())]
        space = min(pair.distance() for pair in pairs)
        run = max(max(pair.first.length(), pair.second.length()) for pair in pairs)
        found.append((box.enlarged(-1, -1), space, run))
    return found


# LU.b
def substrate_ties(layers, extent):
    substrate = extent - layers["nwell"] - layers["pwell_block"]
    pactiv = layers["activ"] & layers["psd"]
    return (pactiv & substrate).interacting(layers["cont"]), substrate


def n_plus_in_substrate(layers, substrate):
    nactiv = layers["activ"] - (layers["psd"] + layers["nsd_block"])
    return nactiv & substrate


def disk(radius, points):
    # Vertices sit on the circle, so the disk is slightly inside it and the check errs towards flagging.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / points)),
                 round(radius * math.sin(2 * math.pi * k / points)))
        for k in range(points)
    ])


def check_latchup(layers, extent, dbu):
    lines = []
    ties, substrate = substrate_ties(layers, extent)
    n_plus = n_plus_in_substrate(layers, substrate)

    # Only the parts of an N+ area beyond the limit are flagged, and a tie must carry a contact. The kit
    # deck instead flags a whole N+ area with no P+ in substrate at all within reach.
    limit = round(LATCHUP_DISTANCE / dbu)
    covered = db.Region()
    for tie in ties.each():
        covered.insert(db.Region(tie).minkowski_sum(disk(limit, CIRCLE_POINTS)))
    covered.merge()

    tie_edges = list(ties.edges().each())
    for piece in (n_plus - covered).each():
        if tie_edges:
            # Pieces lie outside every tie, so the distance to the tie edges is the distance to the ties.
            farthest = max(min(edge.euclidian_distance(point) for edge in tie_edges)
                           for point in piece.each_point_hull())
            note = f"farthest vertex {um(farthest, dbu)} um from a tie"
        else:
            note = "no substrate tie in the layout"
        lines.append(
            f"LU.b  N+ at {box_text(piece.bbox(), dbu)} um lies beyond {LATCHUP_DISTANCE:g} um of a "
            f"substrate tie ({piece.area() * dbu * dbu:.3f} um2, {note})"
        )
    summary = f"{n_plus.count()} N+ areas in substrate, {ties.count()} substrate ties"
    return lines, summary


# WIDE METAL SPACING
def check_wide_space(rule, metal, wide_limit, run_limit, space_limit, region, wide_source, dbu):
    half = round(wide_limit / dbu / 2)
    wide = wide_source.sized(-half).sized(half)
    # Shielding is turned off because the edges of a wide line shield themselves when both neighbours are
    # wide, and such a pair would then pass. Through-measurements only add to markers already found.
    pairs = region.separation_check(
        wide,
        round(space_limit / dbu),
        False,
        db.Region.Projection,
        None,
        round(run_limit / dbu) + 1,
        None,
        False,
    )
    lines = [
        f"{rule}  {metal} space {um(space, dbu)} um < {space_limit:g} um beside a line wider than "
        f"{wide_limit:g} um, run {um(run, dbu)} um, at {box_text(box, dbu)} um"
        for box, space, run in markers(pairs)
    ]
    return lines, f"{wide.count()} wide parts"


# MAIN
def main():
    parser = argparse.ArgumentParser(description="Check LU.b and the wide-metal space rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?", help="top cell (default: the only top cell)")
    args = parser.parse_args()

    try:
        layout, top = load_layout(args.gds, args.top)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    dbu = layout.dbu

    base = {
        "activ": ACTIV, "cont": CONT, "nsd_block": NSD_BLOCK, "psd": PSD,
        "nwell": NWELL, "pwell_block": PWELL_BLOCK, "ind": IND,
    }
    layers = {name: flat_region(layout, top, layer) for name, layer in base.items()}
    metals = {name: flat_region(layout, top, layer) for name, layer in METALS.items()}
    if layers["activ"].is_empty() and all(region.is_empty() for region in metals.values()):
        print(f"rules: {args.gds} cell {top.name} has no Activ and no metal shapes, nothing to check",
              file=sys.stderr)
        return 2

    print(f"rules: {args.gds} cell {top.name}, dbu {dbu:g} um")
    summaries = []
    total = 0

    if layers["activ"].is_empty():
        summaries.append("LU.b  not checked, no Activ shapes")
    else:
        extent = db.Region(top.bbox())
        lines, note = check_latchup(layers, extent, dbu)
        for line in lines:
            print(line)
        total += len(lines)
        summaries.append(f"LU.b  {count_text(len(lines))} ({note})")

    for rule, metal, wide_limit, run_limit, space_limit in WIDE_SPACE_RULES:
        region = metals[metal]
        if region.is_empty():
            summaries.append(f"{rule}  not checked, no {metal} shapes")
            continue

        # Inductor turns are not taken as wide TopMetal2 lines, as in the kit deck.
        wide_source = region - layers["ind"] if metal == "TopMetal2" else region
        lines, note = check_wide_space(rule, metal, wide_limit, run_limit, space_limit, region, wide_source, dbu)
        for line in lines:
            print(line)
        total += len(lines)
        summaries.append(f"{rule}  {count_text(len(lines))} ({note})")

    print(*summaries, sep="\n")
    print(f"rules: {'FAIL' if total else 'PASS'}, {count_text(total)}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
