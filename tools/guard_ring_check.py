#!/usr/bin/env python3
# Guard ring check

import sys

import klayout.db as db

import layout_read
from layout_read import CheckError, read, region, texts, um

TAP, PSDM = (65, 44), (94, 20)
DIFF, POLY = (65, 20), (66, 20)

# The ring's own stack, bottom up: each layer joins the ones beside it where they overlap.
STACK = {"tap": (65, 44), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20)}

# Texts that name the net of li and met1: the drawing, label and pin purposes.
TEXTS = {"li": [(67, 20), (67, 5), (67, 16)], "met1": [(68, 20), (68, 5), (68, 16)]}

NET = "VSS"


def best_hole(ring, gates):
    """The polygon of the ring and the hole in it that hold the most gates."""
    best = None
    for polygon in ring.each():
        for h in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(h))))
            inside = gates.inside(hole)
            if best is None or inside.count() > best[2].count():
                best = (polygon, hole, inside)
    return best


def ring_nets(layout, cell, polygon):
    """Names of the labels on the metal joined to the ring polygon through its own stack."""
    layers = {name: region(layout, cell, spec) for name, spec in STACK.items()}
    order = list(STACK)
    net = {name: db.Region() for name in order}
    net["tap"] = layers["tap"].interacting(db.Region(polygon))
    count = -1
    # grow the net one layer at a time until it stops growing
    while count != sum(r.count() for r in net.values()):
        count = sum(r.count() for r in net.values())
        for k, name in enumerate(order):
            touching = net[name].dup()
            for other in order[max(k - 1, 0):k + 2]:
                if other != name and not net[other].is_empty():
                    touching += layers[name].overlapping(net[other])
            net[name] = touching.merged()
    names = set()
    for metal, specs in TEXTS.items():
        for spec in specs:
            for text in texts(layout, cell, spec).interacting(net[metal]).each():
                names.add(text.string)
    return names


def check(path, name):
    """Return a line that says what was checked; raise CheckError on a failure."""
    layout, cell = read(path, name)
    dbu = layout.dbu

    # gates: poly over diff
    gates = region(layout, cell, POLY) & region(layout, cell, DIFF)
    if gates.is_empty():
        raise CheckError(f"{name}: no devices (no poly {POLY[0]}/{POLY[1]} over diff {DIFF[0]}/{DIFF[1]})")
    total = gates.count()

    # p+ tap and the ring in it
    tap = region(layout, cell, TAP)
    ring = (tap & region(layout, cell, PSDM)).merged()
    if ring.is_empty():
        raise CheckError(f"{name}: no p+ tap (tap {TAP[0]}/{TAP[1]} under psdm {PSDM[0]}/{PSDM[1]}), so no guard ring")
    best = best_hole(ring, gates)
    if best is None:
        raise CheckError(f"{name}: the p+ tap has no hole, so no guard ring is closed (a ring with a gap is open)")
    polygon, hole, inside = best
    outside = gates - inside
    if not outside.is_empty():
        places = [f"({um(box.center().x, dbu)}, {um(box.center().y, dbu)}) um"
                  for box in sorted(g.bbox() for g in outside.each())]
        more = f" and {len(places) - 5} more" if len(places) > 5 else ""
        raise CheckError(f"{name}: {outside.count()} of {total} gates are outside the closed p+ ring: "
                         f"{', '.join(places[:5])}{more}")

    # net of the ring
    names = ring_nets(layout, cell, polygon)
    if NET not in names:
        found = f"its labels: {', '.join(sorted(names))}" if names else "no label on its li or met1"
        raise CheckError(f"{name}: the p+ ring is not on {NET} ({found})")
    if len(names) > 1:
        raise CheckError(f"{name}: the p+ ring joins {NET} to {', '.join(sorted(names - {NET}))}")
    box = hole.bbox()
    return (f"guard ring: {name} has a closed p+ ring on {NET} of {polygon.area() * dbu * dbu:.3f} um2 "
            f"around a {um(box.width(), dbu)} by {um(box.height(), dbu)} um hole, with all {total} gates inside")


def main(argv=None):
    return layout_read.main(check, "Check that a closed p+ ring on VSS surrounds every gate of a cell.", "guard ring", argv)


if __name__ == "__main__":
    sys.exit(main())
