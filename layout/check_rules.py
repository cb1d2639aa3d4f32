#!/usr/bin/env python3
"""Own check of LU.b and the wide-metal spacing rules on a flattened GDS."""
import argparse
import math
import sys

import klayout.db as db

# drawn layers (layer, datatype), as in the PDK's layers_def.drc
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b reach from any N+ to a substrate tie (um)
TIE_REACH = 20.0

# rule, layer, line wider than, parallel run above, minimum space (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    # The PDK runs TM2.bR only as a recommended rule and leaves out TopMetal2
    # under IND (27/0). We check it as a hard rule on all of TopMetal2.
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

# The tie reach is grown with this polygon inscribed in a circle, so it is never
# overstated and falls short by about 6 nm at most.
CIRCLE_POINTS = 128


class CheckError(Exception):
    pass


def load(path, top_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")

    if top_name:
        if not layout.has_cell(top_name):
            raise CheckError(f"{path} has no cell {top_name}")
        top = layout.cell(top_name)
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path} needs --top, its top cells are: {names}")
        top = tops[0]

    if top.bbox().empty():
        raise CheckError(f"cell {top.name} in {path} is empty")
    return layout, top


def shapes(layout, top, layer):
    """Shapes of one layer, flattened from the whole hierarchy below top."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def count(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def report(rule, layer, box, note):
    return (f"{rule} {layer} ({box.left:.3f}, {box.bottom:.3f}) to "
            f"({box.right:.3f}, {box.top:.3f}) um: {note}")


def by_place(boxes):
    return sorted(set(boxes), key=lambda box: (box.left, box.bottom, box.right, box.top))


def latchup(layout, top):
    def region(layer):
        return shapes(layout, top, layer)

    um = 1 / layout.dbu
    activ = region(ACTIV)
    psd = region(PSD)
    digisub = region(DIGISUB)

    # PWell is everything outside NWell and PWell:block, cut along the DigiSub edge
    digisub_gap = digisub - digisub.sized(-max(1, round(0.001 * um)))
    not_pwell = region(NWELL) + region(PWELL_BLOCK) + digisub_gap

    nplus = activ - (psd + region(NSD_BLOCK)) - not_pwell
    ties = (activ & psd) - not_pwell

    radius = TIE_REACH * um
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle).merged()

    # The PDK passes a whole N+ shape when any part of it is within reach of a
    # tie. We flag every part that is out of reach, as the rule text reads.
    far = nplus - reach
    found = [report("LU.b", "Activ", box.to_dtype(layout.dbu),
                    f"N+ beyond {TIE_REACH:g} um of a substrate tie")
             for box in by_place(polygon.bbox() for polygon in far.each())]
    return found, f"{count(nplus.count(), 'N+ area')}, {count(ties.count(), 'substrate tie')}"


def wide_spacing(layout, top):
    um = 1 / layout.dbu
    found = []
    drawn = []
    for rule, name, wider, run, space in WIDE_SPACING:
        metal = shapes(layout, top, METALS[name]).merged()
        if metal.is_empty():
            continue
        if name not in drawn:
            drawn.append(name)

        # opening by half the width keeps the wide parts
        half = round(wider * um / 2)
        wide = metal.sized(-half).sized(half)

        # Shielding is off, because each wide part lies on its own metal and would
        # hide the space between two wide lines (the PDK deck keeps it on and
        # misses such pairs). The run limit is inclusive, so one dbu is added.
        pairs = metal.separation_check(
            wide, round(space * um), metrics=db.Metrics.Projection,
            min_projection=round(run * um) + 1, shielded=False)

        # two wide lines give the same gap twice, once from each side
        gaps = {}
        for pair in pairs.each():
            gaps.setdefault(pair.bbox(), pair)
        for box in by_place(gaps):
            pair = gaps[box]
            found.append(report(rule, name, box.to_dtype(layout.dbu),
                                f"space {pair.distance() / um:.3f} um over a "
                                f"{pair.first.length() / um:.3f} um run"))
    return found, f"metal on {', '.join(drawn) or 'no layer'}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the GDS has several")
    args = parser.parse_args(argv)

    try:
        layout, top = load(args.gds, args.top)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    checked = [shapes(layout, top, layer) for layer in [ACTIV, *METALS.values()]]
    if all(region.is_empty() for region in checked):
        print(f"error: cell {top.name} has no Activ or metal shapes on the PDK's layers",
              file=sys.stderr)
        return 2

    failed = False
    for title, rule in [("LU.b", latchup), ("wide-metal spacing", wide_spacing)]:
        found, scope = rule(layout, top)
        for violation in found:
            print(violation)
        print(f"{title}: {count(len(found), 'violation')} ({scope})")
        failed = failed or bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
