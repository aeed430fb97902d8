#!/usr/bin/env python3
# Implant check
#
# Every tap and diffusion shape lies inside nsdm or psdm (n/psd.9), and its implant encloses it by
# 0.125 um away from a butting edge (n/psd.5a, n/psd.5b). signoff's drc flags neither a bare tap
# nor a tap whose psdm ends at its edge.

import sys

import layout_read
from layout_read import CheckError, read, region, um

DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
ENCLOSURE = 125   # nm, n/psd.5a and n/psd.5b


def places(boxes, dbu):
    boxes = sorted(boxes)
    shown = [f"({um(box.left, dbu)}, {um(box.bottom, dbu)} to {um(box.right, dbu)}, {um(box.top, dbu)}) um"
             for box in boxes[:5]]
    more = f" and {len(boxes) - 5} more" if len(boxes) > 5 else ""
    return ", ".join(shown) + more


def unenclosed(found, own, other):
    """Edges of found (diffusion or tap) that own's implant encloses by less than ENCLOSURE,
    less the parts that butt diffusion or tap under the other implant."""
    inside = (found & own).merged()
    short = own.enclosing_check(inside, ENCLOSURE).second_edges()
    butting = inside.edges().inside_part(other.sized(1))
    return short - butting


def check(path, name):
    """Return a line that says what was checked; raise CheckError on a failure."""
    layout, cell = read(path, name)
    dbu = layout.dbu
    nsdm, psdm = region(layout, cell, NSDM), region(layout, cell, PSDM)
    implant = (nsdm + psdm).merged()
    shapes = {"tap": region(layout, cell, TAP), "diff": region(layout, cell, DIFF)}
    if all(found.is_empty() for found in shapes.values()):
        raise CheckError(f"{name}: no tap {TAP[0]}/{TAP[1]} and no diff {DIFF[0]}/{DIFF[1]}, so nothing to check")
    for layer, found in shapes.items():
        bare = found - implant
        if not bare.is_empty():
            raise CheckError(f"{name}: {layer} outside nsdm and psdm at {places([p.bbox() for p in bare.each()], dbu)}")
    active = (shapes["tap"] + shapes["diff"]).merged()
    for layer, rule in (("diff", "5a"), ("tap", "5b")):
        for kind, own, other in (("p", psdm, nsdm), ("n", nsdm, psdm)):
            edges = unenclosed(shapes[layer], own, active & other)
            if not edges.is_empty():
                raise CheckError(f"{name}: {kind}sd.{rule}: {kind}sdm encloses {layer} by less than "
                                 f"{ENCLOSURE * 0.001:.3f} um away from a butting edge at "
                                 f"{places([edge.bbox() for edge in edges.each()], dbu)}")
    area = sum(found.area() for found in shapes.values()) * dbu * dbu
    return (f"implant: every tap and diff shape of {name} ({shapes['tap'].count()} tap and {shapes['diff'].count()} "
            f"diff, {area:.3f} um2) lies inside nsdm or psdm, which encloses it by at least "
            f"{ENCLOSURE * 0.001:.3f} um away from a butting edge")


def main(argv=None):
    return layout_read.main(check, "Check that every tap and diffusion shape of a cell lies inside nsdm or psdm, "
                            "which encloses it by 0.125 um away from a butting edge.", "implant", argv)


if __name__ == "__main__":
    sys.exit(main())
