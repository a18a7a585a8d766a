import argparse
import math
import sys

import klayout.db as db

ACTIV, PSD, NWELL, POLY = (1, 0), (14, 0), (31, 0), (5, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# (layer, wider than, parallel run above, least space), all in um
WIDE_SPACING = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_SPACING += [(name, 0.39, 1.0, 0.24), (name, 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TopMetal2", 5.0, 50.0, 5.0))

TIE_REACH = 20.0
CIRCLE_SIDES = 128


class Unreadable(Exception):
    pass


def read(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise Unreadable(f"{path}: {error}") from None
    if name:
        if not layout.has_cell(name):
            raise Unreadable(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    tops = list(layout.each_top_cell())
    if len(tops) != 1:
        raise Unreadable(f"{path} has {len(tops)} top cells; name one with --cell")
    cell = layout.cell(tops[0])
    if cell.bbox().empty():
        raise Unreadable(f"{path}: cell {cell.name} is empty")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def untied(layout, cell):
    """parts of N+ active outside a well that lie further than the reach from every substrate tie"""
    active, implant, well, poly = (flat(layout, cell, layer) for layer in (ACTIV, PSD, NWELL, POLY))
    n_plus = active - implant - well
    ties = ((active & implant) - well).not_interacting(poly)
    # a polygon inside the circle keeps the test on the safe side
    radius = TIE_REACH / layout.dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES))) for k in range(CIRCLE_SIDES)])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    reach.merge()
    return n_plus, ties, n_plus - reach


def too_close(layout, cell, layer, width, run, space):
    """pairs of edges closer than the space, beside a part of the layer wider than width, over a run longer than run"""
    metal = flat(layout, cell, METALS[layer])
    half = round(width / layout.dbu / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    return metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Euclidian, None,
                                  round(run / layout.dbu) + 1, None)


def main(argv=None):
    parser = argparse.ArgumentParser(description="latch-up tie reach and wide-line spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)
    try:
        layout, cell = read(args.gds, args.cell)
    except Unreadable as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    n_plus, ties, far = untied(layout, cell)
    print(f"n_plus_areas = {n_plus.count()}")
    print(f"substrate_ties = {ties.count()}")
    print(f"lu_b_violations = {far.count()}")
    failed = far.count()
    for box in list(far.each())[:5]:
        centre = box.bbox().center()
        print(f"  LU.b: N+ at ({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) is over {TIE_REACH:g} um from a tie")

    for layer, width, run, space in WIDE_SPACING:
        pairs = too_close(layout, cell, layer, width, run, space)
        print(f"{layer.lower()}_space_{space:g}_violations = {pairs.count()}")
        failed += pairs.count()
        for pair in list(pairs.each())[:5]:
            centre = pair.bbox().center()
            print(f"  {layer}: under {space:g} um beside a line wider than {width:g} um at "
                  f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
