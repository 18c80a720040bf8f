#!/usr/bin/env python3
import argparse
import sys

import klayout.db as db

# rule, layer, a line wider than (um), over a parallel run of more than (um), keeps at least (um)
RULES = (
    ("M2.e", "Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("TM2.bR", "TopMetal2", (134, 0), 5.0, 50.0, 5.0),
)
SHOWN = 5


def violations(layout, cell, layer, wider, run, space):
    def to_dbu(um):
        return int(round(um / layout.dbu))

    metal = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    metal.merge()
    if metal.is_empty():
        return None

    # the parts of the metal at least as wide as the rule's line, and their edges
    half = to_dbu(wider / 2.0)
    wide_edges = metal.sized(-half).sized(half).edges()

    # A pair of facing edges closer than the space over more than the run breaks the rule when
    # the wide part's edge takes more than the run of one side of it.
    pairs = metal.space_check(to_dbu(space), False, db.Metrics.Projection, None, to_dbu(run) + 1, None)
    found = []
    for pair in pairs.each():
        if any((db.Edges([edge]) & wide_edges).length() > to_dbu(run) for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def check(path, top=None):
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(top) if top else layout.top_cell()
    if cell is None:
        raise SystemExit(f"wide_spacing: {path} has no cell {top}")
    failed = False
    for rule, name, layer, wider, run, space in RULES:
        found = violations(layout, cell, layer, wider, run, space)
        if found is None:
            print(f"{rule}: {path} holds no {name} ({layer[0]}/{layer[1]}), so the rule cannot be judged")
            failed = True
            continue
        where = []
        for pair in found[:SHOWN]:
            centre = pair.bbox().to_dtype(layout.dbu).center()
            where.append(f"({centre.x:.3f}, {centre.y:.3f}) {pair.distance() * layout.dbu:.3f} um")
        more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
        verdict = "FAIL" if found else "PASS"
        places = "place" if len(found) == 1 else "places"
        print(f"{verdict} {rule}: {len(found)} {places} where {name} beside a line wider than {wider} um, "
              f"over a run of more than {run} um, is under {space} um"
              + (": " + ", ".join(where) + more if found else ""))
        failed |= bool(found)
    return not failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--top")
    arguments = parser.parse_args()
    sys.exit(0 if check(arguments.gds, arguments.top) else 1)


if __name__ == "__main__":
    main()
