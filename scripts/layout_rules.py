#!/usr/bin/env python3
"""The two layout rules that the LOIS specification names, measured on a GDS.

LU.b (latch-up): the largest distance from any point of N+ active in the p-well (Activ 1/0 not
under pSD 14/0, outside NWell 31/0) to the nearest substrate tie (Activ under pSD, outside NWell),
as the kit's deck defines both. The kit's limit is 20 um.

Wide-metal space: on Metal1 to Metal5 (8/0, 10/0, 30/0, 50/0, 67/0), the least space from a part
of a line wider than 10 um to another shape on the same layer whose parallel run with it exceeds
10 um (rules M1.f to M5.f, at least 0.6 um); on TopMetal2 (134/0), lines wider than 5 um with a
parallel run over 50 um (TM2.bR, at least 5 um). A wide part is what survives an opening of the
layer by half the width. Space inside one shape (a notch) is not measured.

    python3 scripts/layout_rules.py build/gds/lois_bigfet.gds [more.gds ...]

Prints, for each file, `FILE: lu_b_um = X (at most 20)` and `FILE: wide_space_um LAYER = Y (at
least Z)` lines, with 'none' where the layout has nothing to measure (no N+, or no wide line with
a neighbour within 20 um), and a last line with the worst of each over all files. Exits 1 when a
rule is broken, 2 when a file can't be read or holds no cell.
"""
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
WIDE_RULES = [  # layer name, (layer, datatype), wider than, parallel run over, least space (um)
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]
LU_B_MAX = 20.0
SEARCH_UM = 20.0       # wide-metal neighbours farther than this are not looked for
RESOLUTION_UM = 0.005  # the LU.b distance is found to within this


class RuleError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise RuleError("cannot read %s: %s" % (path, str(e).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError("%s: %d top cells, need one" % (path, len(tops)))
    return layout, tops[0]


def region(layout, top, ld):
    idx = layout.find_layer(*ld)
    if idx is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(idx)).merged()


def lu_b_um(layout, top):
    """Largest distance (um) from N+ active in the p-well to a substrate tie; None if no N+."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, ld) for ld in (ACTIV, PSD, NWELL))
    nact = (activ - psd) - nwell
    if nact.is_empty():
        return None
    ptap = (activ & psd) - nwell
    if ptap.is_empty():
        return float("inf")
    lo, hi = 0.0, 1.0
    while not (nact - ptap.sized(int(round(hi / dbu)))).is_empty():
        lo, hi = hi, hi * 2
        if hi > 1e5:
            return float("inf")
    while hi - lo > RESOLUTION_UM:
        mid = (lo + hi) / 2
        if (nact - ptap.sized(int(round(mid / dbu)))).is_empty():
            hi = mid
        else:
            lo = mid
    return hi


def wide_space_um(layout, top, ld, wider, run):
    """Least space (um) from a part wider than `wider` to another shape with a parallel run over
    `run`; None if there is no such pair within SEARCH_UM."""
    dbu = layout.dbu
    metal = region(layout, top, ld)
    half = int(round(wider / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    best = None
    for poly in metal.interacting(wide).each():
        own = db.Region(poly)
        others = metal.not_interacting(own)
        if others.is_empty():
            continue
        pairs = (wide & own).separation_check(
            others, int(round(SEARCH_UM / dbu)), False, db.Region.Projection, None,
            int(round(run / dbu)) + 1, None)
        for ep in pairs.each():
            d = ep.distance() * dbu
            if best is None or d < best:
                best = d
    return best


def measure(path):
    layout, top = read_top(path)
    figures = [("lu_b_um", lu_b_um(layout, top), LU_B_MAX, "max")]
    for name, ld, wider, run, least in WIDE_RULES:
        figures.append(("wide_space_um " + name, wide_space_um(layout, top, ld, wider, run),
                        least, "min"))
    return figures


def show(value):
    if value is None:
        return "none"
    if value == float("inf"):
        return "inf (no substrate tie)"
    return "%.3f" % value


def main(argv):
    if len(argv) < 2:
        print("usage: layout_rules.py FILE.gds [...]", file=sys.stderr)
        return 2
    worst = {}
    broken = False
    for path in argv[1:]:
        try:
            figures = measure(path)
        except RuleError as e:
            print("layout_rules.py: %s" % e, file=sys.stderr)
            return 2
        for name, value, limit, kind in figures:
            bound = "at most" if kind == "max" else "at least"
            bad = value is not None and (value > limit if kind == "max" else value < limit)
            broken |= bad
            print("%s: %s = %s (%s %g)%s" % (path, name, show(value), bound, limit,
                                             " BROKEN" if bad else ""))
            if value is not None:
                w = worst.get(name)
                if w is None or (value > w[0] if kind == "max" else value < w[0]):
                    worst[name] = (value, path)
    for name, (value, path) in worst.items():
        print("worst %s = %s (%s)" % (name, show(value), path))
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
