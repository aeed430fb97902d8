# Mirrored tiling and stacking

from dataclasses import dataclass

from . import tech


@dataclass
class Block:
    """The placements of one grid, row by row, and their outline in the parent."""
    cell: object
    placements: list
    x: int
    y: int
    width: int
    height: int

    @property
    def rows(self):
        return len(self.placements)

    @property
    def columns(self):
        return len(self.placements[0])

    def edge(self, side):
        """The placements along one side, with their offsets along it."""
        if side in ("left", "right"):
            k = 0 if side == "left" else -1
            return [(row[k], row[k].y - (self.cell.height if row[k].mirror_x else 0)) for row in self.placements]
        k = 0 if side == "bottom" else -1
        return [(p, p.x - (self.cell.width if p.mirror_y else 0)) for p in self.placements[k]]


@dataclass(frozen=True)
class Tile:
    """One entry of a stack: a cell repeated in a mirrored grid (once by default).

    name is a format string of row and column, and nets gives each copy's port-to-net map."""
    cell: object
    rows: int = 1
    columns: int = 1
    name: str = None
    nets: object = None


def count(value, what):
    if not isinstance(value, int) or isinstance(value, bool):
        raise ValueError(f"{what} = {value!r} is not a whole number")
    if value < 1:
        raise ValueError(f"{what} = {value!r} is under 1")
    return value


def frame(cell):
    """The cell's width and height, which must be set and on the grid."""
    if cell.width is None or cell.height is None:
        raise ValueError(f"{cell.name} has no size, so it can't be tiled")
    return tech.on_grid(cell.width, f"{cell.name} frame width"), tech.on_grid(cell.height, f"{cell.name} frame height")


def _edge_pins(cell, mirror_x, mirror_y, side, cache):
    """(port, layer, low, high) of each pin that touches one side of the placed frame, the span
    measured along that side from the frame's corner."""
    key = (id(cell), mirror_x, mirror_y, side)
    if key in cache:
        return cache[key]
    width, height = cell.width, cell.height
    out = []
    for pin in cell.pins:
        x1, y1, x2, y2 = pin.box
        if mirror_y:
            x1, x2 = width - x2, width - x1
        if mirror_x:
            y1, y2 = height - y2, height - y1
        touches = {"left": x1 == 0, "right": x2 == width, "bottom": y1 == 0, "top": y2 == height}[side]
        if touches:
            low, high = (y1, y2) if side in ("left", "right") else (x1, x2)
            out.append((pin.net, pin.layer, low, high))
    cache[key] = tuple(out)
    return cache[key]


def _covered(parent, layer, box):
    """True when a shape of the parent itself on layer overlaps the box, which lies just across
    the seam from the pin, so that the shape reaches the pin from the far side or crosses it."""
    x1, y1, x2, y2 = box
    return any(a < x2 and c > x1 and b < y2 and d > y1 for a, b, c, d in parent.shapes.get(layer, ()))


def _meet(parent, first, second, side, offset, line, ends, cache):
    """Check the seam where second abuts first on first's side (right or top).

    offset is second's corner minus first's along the seam, and line the seam's position in the
    parent. Every pin that touches the seam must overlap a pin of the same layer and net across
    it, or a shape of the parent, or be a net named in ends."""
    other = "left" if side == "right" else "bottom"
    nets_first, nets_second = first.nets, second.nets
    mine = _edge_pins(first.cell, first.mirror_x, first.mirror_y, side, cache)
    theirs = [(port, layer, low + offset, high + offset)
              for port, layer, low, high in _edge_pins(second.cell, second.mirror_x, second.mirror_y, other, cache)]
    # only the part of the seam that both frames share
    length = first.cell.height if side == "right" else first.cell.width
    length2 = second.cell.height if side == "right" else second.cell.width
    shared = (max(0, offset), min(length, offset + length2))
    mine = [pin for pin in mine if pin[2] < shared[1] and pin[3] > shared[0]]
    theirs = [pin for pin in theirs if pin[2] < shared[1] and pin[3] > shared[0]]
    start = first.y if side == "right" else first.x
    start -= first.cell.height if side == "right" and first.mirror_x else 0
    start -= first.cell.width if side == "top" and first.mirror_y else 0

    def beyond(low, high, own):
        # the band one grid step deep on the far side of the seam from the pin's own cell
        near, far = (line, line + tech.GRID) if own is first else (line - tech.GRID, line)
        if side == "right":
            return (near, start + low, far, start + high)
        return (start + low, near, start + high, far)

    def unmet(placement, port, net, layer, low, high, across):
        if net in ends or _covered(parent, layer, beyond(low, high, placement)):
            return
        raise ValueError(f"{parent.name}: pin {port} of {placement.name} on {layer} meets no pin of {across.name} "
                         f"across their seam at {'x' if side == 'right' else 'y'} = {line} nm")

    for port, layer, low, high in mine:
        net = nets_first[port]
        met = False
        for port2, layer2, low2, high2 in theirs:
            if layer2 != layer or low2 >= high or high2 <= low:
                continue
            if nets_second[port2] != net:
                raise ValueError(f"{parent.name}: pin {port} of {first.name} ({net}) on {layer} meets pin {port2} "
                                 f"of {second.name} ({nets_second[port2]}), a short")
            met = True
        if not met:
            unmet(first, port, net, layer, low, high, second)
    for port2, layer2, low2, high2 in theirs:
        if not any(layer == layer2 and low < high2 and high > low2 for _, layer, low, high in mine):
            unmet(second, port2, nets_second[port2], layer2, low2, high2, first)


def grid(parent, cell, rows=1, columns=1, x=0, y=0, name=None, nets=None, ends=()):
    """Place rows by columns copies of cell from (x, y) up and to the right, odd rows mirrored top
    to bottom and odd columns left to right, so that each copy abuts its neighbours as the cell is
    drawn to. name is a format string of row and column for the instance names, and nets(row,
    column) gives a copy's port-to-net map (the ports' own names by default). Every pin that
    touches an inner seam must meet a pin of the same net across it. Returns a Block."""
    count(rows, f"{cell.name} rows")
    count(columns, f"{cell.name} columns")
    width, height = frame(cell)
    x, y = tech.on_grid(x, f"{cell.name} grid x"), tech.on_grid(y, f"{cell.name} grid y")
    name = name or cell.name + "_{row}_{column}"
    placements = []
    for r in range(rows):
        row = []
        for c in range(columns):
            flip_x, flip_y = r % 2 == 1, c % 2 == 1
            mapping = nets(r, c) if nets else None
            placement = parent.place(cell, name.format(row=r, column=c), x + (c + flip_y) * width,
                                     y + (r + flip_x) * height, mirror_x=flip_x, mirror_y=flip_y, nets=mapping)
            row.append(placement)
        placements.append(row)
    block = Block(cell, placements, x, y, columns * width, rows * height)

    # inner seams
    cache = {}
    for r in range(rows):
        for c in range(columns):
            here = placements[r][c]
            if c + 1 < columns:
                _meet(parent, here, placements[r][c + 1], "right", 0, x + (c + 1) * width, ends, cache)
            if r + 1 < rows:
                _meet(parent, here, placements[r + 1][c], "top", 0, y + (r + 1) * height, ends, cache)
    return block


def meet(parent, first, second, ends=()):
    """Check the seam between two blocks, second abutting first on its right or on its top.

    Every pin that touches the shared part of the seam must meet a pin of the same layer and net
    across it, or a shape that the parent has drawn over the seam, or be a net named in ends."""
    if first.x + first.width == second.x:
        side, line = "right", second.x
        low, high = max(first.y, second.y), min(first.y + first.height, second.y + second.height)
    elif first.y + first.height == second.y:
        side, line = "top", second.y
        low, high = max(first.x, second.x), min(first.x + first.width, second.x + second.width)
    else:
        raise ValueError(f"{parent.name}: {first.cell.name} and {second.cell.name} do not abut")
    if low >= high:
        raise ValueError(f"{parent.name}: {first.cell.name} and {second.cell.name} share no seam")
    there = "left" if side == "right" else "bottom"
    cache = {}
    for p, p_start in first.edge(side):
        span = first.cell.height if side == "right" else first.cell.width
        for q, q_start in second.edge(there):
            q_span = second.cell.height if side == "right" else second.cell.width
            if q_start >= p_start + span or q_start + q_span <= p_start:
                continue
            _meet(parent, p, q, side, q_start - p_start, line, ends, cache)


def stack(parent, tiles, x=0, y=0, ends=()):
    """Stack tiles of equal width from (x, y) upwards, each a grid, and check every seam.
    Returns the Blocks, bottom first."""
    if not tiles:
        raise ValueError(f"{parent.name}: nothing to stack")
    blocks = []
    for tile in tiles:
        width = frame(tile.cell)[0] * count(tile.columns, f"{tile.cell.name} columns")
        if blocks and width != blocks[0].width:
            raise ValueError(f"{parent.name}: {tile.cell.name} is {width} nm wide and {blocks[0].cell.name} "
                             f"{blocks[0].width} nm, so they can't be stacked")
        # a cell stacked again takes its place in the stack into its default names
        repeat = sum(block.cell is tile.cell for block in blocks)
        name = tile.name or (f"{tile.cell.name}_{repeat}" + "_{row}_{column}" if repeat else None)
        block = grid(parent, tile.cell, tile.rows, tile.columns, x, y, name, tile.nets, ends)
        if blocks:
            meet(parent, blocks[-1], block, ends)
        blocks.append(block)
        y += block.height
    return blocks


def placed_box(placement, box):
    """A box of the placed cell in the parent's coordinates."""
    x1, y1, x2, y2 = box
    if placement.mirror_y:
        x1, x2 = -x2, -x1
    if placement.mirror_x:
        y1, y2 = -y2, -y1
    return (x1 + placement.x, y1 + placement.y, x2 + placement.x, y2 + placement.y)
