# Tap and strap rows

from . import tech
from .tech import rule

TAP_HEIGHT = rule("licon.1") + 2 * rule("licon.5c")


def tap_row(cell, kind, x1, x2, cy, pitch=None):
    """A horizontal tap from x1 to x2 centred on cy, contacted along its length and covered in li.

    kind "p" ties the substrate (psdm); kind "n" ties an nwell (nsdm), and the row draws the well
    around itself. Returns the tap's box."""
    if kind not in ("p", "n"):
        raise ValueError(f"tap kind {kind!r} is neither 'p' nor 'n'")
    x1, x2, cy = (tech.on_grid(v, "tap edge") for v in (x1, x2, cy))
    size, end, space = rule("licon.1"), rule("licon.7"), rule("licon.2")
    pitch = pitch or size + space
    tech.at_least(pitch - size, "licon.2", "tap contact spacing")
    length = x2 - x1
    if length < size + 2 * end:
        raise ValueError(f"tap of {length} nm is under licon.7 ({size + 2 * end} nm with one contact)")
    count = (length - 2 * end - size) // pitch + 1
    span = (count - 1) * pitch + size
    start = x1 + (length - span) // 2 // tech.GRID * tech.GRID
    box = cell.rect("tap", x1, cy - TAP_HEIGHT // 2, x2, cy + TAP_HEIGHT // 2)
    for k in range(count):
        lx = start + k * pitch
        cell.rect("licon", lx, cy - size // 2, lx + size, cy + size // 2)
    cell.rect("li", start - rule("li.5"), cy - size // 2, start + span + rule("li.5"), cy + size // 2)
    grow = rule("nsd.5a")
    cell.rect("psdm" if kind == "p" else "nsdm", x1 - grow, box[1] - grow, x2 + grow, box[3] + grow)
    if kind == "n":
        grow = rule("difftap.10")
        cell.rect("nwell", x1 - grow, box[1] - grow, x2 + grow, box[3] + grow)
    return box


# A tap along a cell's edge stands EDGE_GAP inside it: half of difftap.3, rounded up to the grid,
# so that the edge taps of two cells that abut there keep difftap.3 from each other. That is more
# than nsd.5a, so the tap's psdm, which the cell clips at its edge, still encloses it by psd.5b on
# that side.
EDGE_GAP = tech.snap(-(-rule("difftap.3") // 2))
EDGE_TAP_CENTRE = EDGE_GAP + TAP_HEIGHT // 2
tech.at_least(EDGE_GAP, "nsd.5a", "edge tap's implant on the edge side")


def edge_tap_row(cell, kind, x1, x2, edge, side="bottom"):
    """A substrate tap_row from x1 to x2 along a cell's bottom edge (side "bottom", the tap above
    the edge at y = edge) or its top edge (side "top", the tap below it), EDGE_GAP inside the edge.

    Its psdm stops short of the edge by less than half of nsd.1, and the cell carries it on to the
    edge when it is built. Only a p-tap may stand at an edge, because an n-tap's well would have
    to pass the edge by difftap.10. Returns the y of the tap's contacts."""
    if kind != "p":
        raise ValueError(f"an edge tap of kind {kind!r}: only a p-tap stands at a cell edge")
    if side not in ("bottom", "top"):
        raise ValueError(f"edge side {side!r} is neither 'bottom' nor 'top'")
    cy = edge + EDGE_TAP_CENTRE if side == "bottom" else edge - EDGE_TAP_CENTRE
    tap_row(cell, kind, x1, x2, cy)
    return cy
