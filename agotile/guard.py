# Substrate guard ring

from dataclasses import dataclass

from . import tech
from .cell import NET_NAME
from .taps import TAP_HEIGHT
from .tech import rule

# Least space from the ring's tap to a shape of each layer inside it, by the rule that sets it.
# n+ diffusion keeps difftap.3; p+ diffusion sits in an nwell, which keeps difftap.11, or near a p+ tap
# whose implant keeps nsd.1 from the ring's.
CLEARANCE = {
    "diff": "difftap.3",
    "tap": "difftap.3",
    "nwell": "difftap.11",
    "poly": "poly.5",
    "licon": "licon.14",
    "nsdm": "nsd.5a",
    "psdm": "nsd.1",
    "li": "li.3",
    "met1": "m1.2",
}

MARKS = ("label", "pin", None)


@dataclass(frozen=True)
class Ring:
    """Where a drawn guard ring lies. extent is the outer edge of its psdm, which the cell's size
    must hold, because markers are clipped at the cell edge."""
    inner: tuple
    outer: tuple
    extent: tuple
    width: int
    net: str
    licons: int
    mcons: int


def least_width():
    """Least ring width: a licon across the tap, with licon.7 along the ring."""
    return max(rule("difftap.1"), rule("licon.1"))


def _metal_band(width):
    """Depths of the met1 band and of the mcon row, measured inwards from the tap's outer edge."""
    size, enclosure = rule("ct.1"), rule("m1.4")
    offset = (width - size) // 2 // tech.GRID * tech.GRID
    return min(0, offset - enclosure), max(width, offset + size + enclosure), offset


def clearance(layer, width=None):
    """Least space in nm from the ring's inner tap edge to a shape of layer inside the ring."""
    if layer not in CLEARANCE:
        raise ValueError(f"no guard ring clearance for {layer}; known: {', '.join(CLEARANCE)}")
    space = rule(CLEARANCE[layer])
    if layer == "psdm":
        # another p+ implant keeps its spacing from the ring's own, which passes the tap
        space += rule("nsd.5a")
    if layer == "met1":
        # a ring narrower than its mcon pad carries met1 past the tap's inner edge
        width = TAP_HEIGHT if width is None else width
        space += _metal_band(width)[1] - width
    return space


def around(cell, width=None):
    """Least inner box that clears every shape drawn so far in the cell itself (not its
    placements), for a ring of the given width."""
    boxes = []
    for layer in CLEARANCE:
        rects = cell.shapes.get(layer, [])
        if not rects:
            continue
        space = clearance(layer, width)
        boxes.append((min(r[0] for r in rects) - space, min(r[1] for r in rects) - space,
                      max(r[2] for r in rects) + space, max(r[3] for r in rects) + space))
    if not boxes:
        raise ValueError(f"{cell.name}: nothing is drawn for a guard ring to go around")
    x1, y1 = min(b[0] for b in boxes), min(b[1] for b in boxes)
    x2, y2 = max(b[2] for b in boxes), max(b[3] for b in boxes)
    # round outwards to the grid
    return (x1 // tech.GRID * tech.GRID, y1 // tech.GRID * tech.GRID,
            -(-x2 // tech.GRID) * tech.GRID, -(-y2 // tech.GRID) * tech.GRID)


def _frame(cell, layer, outer, near, far):
    """A closed band between depths near and far, measured inwards from the outer box."""
    x1, y1, x2, y2 = outer
    cell.rect(layer, x1 + near, y1 + near, x2 - near, y1 + far)
    cell.rect(layer, x1 + near, y2 - far, x2 - near, y2 - near)
    cell.rect(layer, x1 + near, y1 + far, x1 + far, y2 - far)
    cell.rect(layer, x2 - far, y1 + far, x2 - near, y2 - far)


def _run(start, stop, size, pitch):
    """Left edges of as many cuts as fit from start to stop, centred on the span."""
    length = stop - start
    if length < size:
        return []
    count = (length - size) // pitch + 1
    span = (count - 1) * pitch + size
    first = start + (length - span) // 2 // tech.GRID * tech.GRID
    return [first + k * pitch for k in range(count)]


def _cuts(cell, layer, outer, offset, size, space, end):
    """Square cuts along the ring at the given depth: rows across the top and bottom that stop
    end short of the outer corners, and columns up the sides that keep space from the rows."""
    x1, y1, x2, y2 = outer
    pitch = size + space
    rows = _run(x1 + end, x2 - end, size, pitch)
    for x in rows:
        cell.rect(layer, x, y1 + offset, x + size, y1 + offset + size)
        cell.rect(layer, x, y2 - offset - size, x + size, y2 - offset)
    columns = _run(y1 + offset + size + space, y2 - offset - size - space, size, pitch)
    for y in columns:
        cell.rect(layer, x1 + offset, y, x1 + offset + size, y + size)
        cell.rect(layer, x2 - offset - size, y, x2 - offset, y + size)
    return 2 * (len(rows) + len(columns))


def guard_ring(cell, inner, width=None, net="VSS", mark="label"):
    """Draw a closed p+ substrate ring around the inner box, contacted along its length, with
    li and met1 over it, on the net named.

    mark "label" puts a met1 label of the net on the ring, "pin" makes the ring's bottom met1 a
    pin of the cell (the net must be a port), and None leaves the net to the caller. The ring
    records no device, so some device's terminal must be on the net before the cell is written.
    Returns a Ring."""
    if mark not in MARKS:
        raise ValueError(f"guard ring mark {mark!r} is none of 'label', 'pin' or None")
    if not NET_NAME.match(net):
        raise ValueError(f"guard ring: bad net name {net!r}")
    if mark == "pin" and net not in cell.ports:
        raise ValueError(f"{net} is not a port of {cell.name}, so the guard ring can't pin it")
    if len(inner) != 4:
        raise ValueError(f"guard ring inner box {inner!r} is not (x1, y1, x2, y2)")
    x1, y1, x2, y2 = (tech.on_grid(v, "guard ring inner edge") for v in inner)
    width = tech.on_grid(TAP_HEIGHT if width is None else width, "guard ring width")

    # sizes, checked before anything is drawn
    tech.at_least(width, "difftap.1", "guard ring width")
    if width < rule("licon.1"):
        raise ValueError(f"guard ring width = {width} nm is too narrow for a licon ({rule('licon.1')} nm) "
                         "with its tap enclosure licon.7 along the ring")
    least = rule("difftap.3")
    if x2 - x1 < least or y2 - y1 < least:
        raise ValueError(f"guard ring inner box {x2 - x1} by {y2 - y1} nm is under difftap.3 "
                         f"({least} nm), so the ring can't close")
    near, far, offset = _metal_band(width)
    hole = (x2 - x1 - 2 * (far - width)) * (y2 - y1 - 2 * (far - width))
    if hole < rule("m1.7"):
        raise ValueError(f"guard ring inner box {x2 - x1} by {y2 - y1} nm leaves a met1 hole of {hole} nm2, "
                         f"under m1.7 ({rule('m1.7')} nm2)")

    # tap and li on the same band, psdm around it
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    _frame(cell, "tap", outer, 0, width)
    _frame(cell, "li", outer, 0, width)
    grow = rule("nsd.5a")
    _frame(cell, "psdm", outer, -grow, width + grow)
    size = rule("licon.1")
    licons = _cuts(cell, "licon", outer, (width - size) // 2 // tech.GRID * tech.GRID, size,
                   rule("licon.2"), rule("licon.7"))

    # met1 over the li, with mcons down to it
    _frame(cell, "met1", outer, near, far)
    mcons = _cuts(cell, "mcon", outer, offset, rule("ct.1"), rule("ct.2"), rule("m1.5"))

    # net name on the bottom met1
    bottom = (outer[0] + near, outer[1] + near, outer[2] - near, outer[1] + far)
    if mark == "pin":
        cell.pin(net, "met1", *bottom)
    elif mark == "label":
        cx = (bottom[0] + bottom[2]) // 2 // tech.GRID * tech.GRID
        cy = (bottom[1] + bottom[3]) // 2 // tech.GRID * tech.GRID
        cell.label(net, "met1", cx, cy)
    extent = (outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return Ring((x1, y1, x2, y2), outer, extent, width, net, licons, mcons)
