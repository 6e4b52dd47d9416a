import argparse
import os
import sys

import klayout.db as db

ACTIVE, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_LIMIT_UM = 20.0

# layer, width that makes a line wide, space beside it, parallel run above which it applies
WIDE_RULES = [
    ((8, 0), 0.30, 0.22, 1.0),
    ((10, 0), 0.39, 0.24, 1.0),
    ((30, 0), 0.39, 0.24, 1.0),
    ((50, 0), 0.39, 0.24, 1.0),
    ((67, 0), 0.39, 0.24, 1.0),
    ((8, 0), 10.0, 0.60, 10.0),
    ((10, 0), 10.0, 0.60, 10.0),
    ((30, 0), 10.0, 0.60, 10.0),
    ((50, 0), 10.0, 0.60, 10.0),
    ((67, 0), 10.0, 0.60, 10.0),
    ((134, 0), 5.0, 5.0, 50.0),
]


def read(path):
    if not os.path.isfile(path):
        raise SystemExit("rules: no layout at %s" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit("rules: cannot read %s: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit("rules: %s has %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(pair[0], pair[1])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_distance(layout, top):
    """Greatest distance in um from N+ active outside a well to the nearest substrate tie (LU.b)."""
    active = region(layout, top, ACTIVE)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    n_plus = active - psd - well
    ties = (active & psd) - well
    if n_plus.is_empty():
        raise SystemExit("rules: no N+ active outside a well, so LU.b has nothing to measure")
    if ties.is_empty():
        raise SystemExit("rules: no substrate tie in the layout")

    # bisect on the grown tie area, the octagonal growth reads at most 8% long on a diagonal
    dbu = layout.dbu
    low, high = 0, int(round(1000.0 / dbu))
    if not (n_plus - ties.sized(high, high, 2)).is_empty():
        raise SystemExit("rules: N+ active lies more than 1 mm from every tie")
    while high - low > int(round(0.01 / dbu)):
        middle = (low + high) // 2
        if (n_plus - ties.sized(middle, middle, 2)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def wide_violations(layout, top):
    """Spacings below the wide-line rules, each facing pair of edges counted once."""
    found = set()
    dbu = layout.dbu
    for pair, width, space, run in WIDE_RULES:
        metal = region(layout, top, pair)
        if metal.is_empty():
            continue
        half = int(round(width / dbu / 2)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = metal.edges() & wide.edges()
        pairs = wide_edges.separation_check(
            metal.edges(), int(round(space / dbu)), False, db.Metrics.Projection, None,
            int(round(run / dbu)))
        for edge_pair in pairs.each():
            first, second = str(edge_pair.first), str(edge_pair.second)
            found.add((pair, space) + tuple(sorted((first, second))))
    return len(found)


def main():
    parser = argparse.ArgumentParser(description="LU.b tie distance and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    arguments = parser.parse_args()
    layout, top = read(arguments.gds)
    print("tie_distance_um = %.2f" % tie_distance(layout, top))
    print("wide_spacing_violations = %d" % wide_violations(layout, top))


if __name__ == "__main__":
    sys.exit(main())
