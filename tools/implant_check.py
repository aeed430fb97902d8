#!/usr/bin/env python3
# Implant check: every tap and diffusion shape of a cell lies inside nsdm or psdm
#
# It stands in for the sign-off's decks, which passed a col_wdrv whose p-tap had lost its psdm
# (the pending row rf8x8:faults:deleted_tap_implant says what was seen).

import sys

import layout_read
from layout_read import CheckError, read, region, um

DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)


def check(path, name):
    """Return a line that says what was checked; raise CheckError on a failure."""
    layout, cell = read(path, name)
    dbu = layout.dbu
    implant = (region(layout, cell, NSDM) + region(layout, cell, PSDM)).merged()
    shapes = {"tap": region(layout, cell, TAP), "diff": region(layout, cell, DIFF)}
    if all(found.is_empty() for found in shapes.values()):
        raise CheckError(f"{name}: no tap {TAP[0]}/{TAP[1]} and no diff {DIFF[0]}/{DIFF[1]}, so nothing to check")
    for layer, found in shapes.items():
        bare = found - implant
        if not bare.is_empty():
            places = [f"({um(box.left, dbu)}, {um(box.bottom, dbu)} to {um(box.right, dbu)}, {um(box.top, dbu)}) um"
                      for box in sorted(polygon.bbox() for polygon in bare.each())]
            more = f" and {len(places) - 5} more" if len(places) > 5 else ""
            raise CheckError(f"{name}: {layer} outside nsdm and psdm at {', '.join(places[:5])}{more}")
    area = sum(found.area() for found in shapes.values()) * dbu * dbu
    return (f"implant: every tap and diff shape of {name} ({shapes['tap'].count()} tap and {shapes['diff'].count()} "
            f"diff, {area:.3f} um2) lies inside nsdm or psdm")


def main(argv=None):
    return layout_read.main(check, "Check that every tap and diffusion shape of a cell lies inside nsdm or psdm.", "implant", argv)


if __name__ == "__main__":
    sys.exit(main())
