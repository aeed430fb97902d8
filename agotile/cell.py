# Cell with device and pin records

import re
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import tech

NET_NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# Marker layers whose narrow gaps are filled on output, with the spacing rule that sets the gap.
# A fill never covers the other implant.
CLOSED = {"nwell": "nwell.2a", "nsdm": "nsd.1", "psdm": "nsd.1", "lvtn": "lvtn.2", "hvtp": "hvtp.2", "npc": "npc.2"}
OTHER_IMPLANT = {"nsdm": "psdm", "psdm": "nsdm"}


@dataclass
class Device:
    name: str
    model: str
    w: int
    l: int
    d: str
    g: str
    s: str
    b: str

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Pin:
    net: str
    layer: str
    box: tuple


@dataclass
class Placement:
    cell: "Cell"
    name: str
    x: int
    y: int
    mirror_x: bool = False   # flip about the x axis, so the cell is mirrored top to bottom
    mirror_y: bool = False   # flip about the y axis, so the cell is mirrored left to right
    nets: dict = field(default_factory=dict)


class Cell:
    """A layout cell that records each device it draws and each pin it exposes."""

    def __init__(self, name, ports=()):
        if not NET_NAME.match(name):
            raise ValueError(f"bad cell name {name!r}")
        self.name = name
        self.ports = list(ports)
        self.devices = []
        self.pins = []
        self.labels = []
        self.placements = []
        self._names = set()
        self.shapes = {}
        self.width = self.height = None

    # geometry

    def rect(self, layer, x1, y1, x2, y2):
        tech.layer(layer)
        x1, y1, x2, y2 = (tech.on_grid(v, f"{layer} edge") for v in (x1, y1, x2, y2))
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        if x1 == x2 or y1 == y2:
            raise ValueError(f"{layer} rectangle ({x1}, {y1}, {x2}, {y2}) has no area")
        self.shapes.setdefault(layer, []).append((x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def box(self, layer, cx, cy, width, height):
        """Rectangle centred on (cx, cy); the sizes must be even multiples of the grid."""
        for value, what in ((width, "width"), (height, "height")):
            if value % (2 * tech.GRID):
                raise ValueError(f"{layer} {what} {value} nm can't be centred on the {tech.GRID} nm grid")
        return self.rect(layer, cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """Straight wire between two points, as a rectangle of the given width."""
        if layer not in tech.ROUTING:
            raise ValueError(f"{layer} is not a routing layer")
        width = width or tech.rule(tech.ROUTING[layer]["width"])
        tech.at_least(width, tech.ROUTING[layer]["width"], f"{layer} wire width")
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{layer} wire ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        half = width // 2
        if x1 == x2:
            return self.rect(layer, x1 - half, min(y1, y2), x1 - half + width, max(y1, y2))
        return self.rect(layer, min(x1, x2), y1 - half, max(x1, x2), y1 - half + width)

    def cut(self, bottom, top, cx, cy, long_below="x", long_above="y"):
        """One cut between two adjacent routing layers with its pads.

        long_below and long_above name the direction ("x" or "y") in which each pad takes its
        larger, one-direction enclosure."""
        key = (bottom, top)
        if key not in tech.CUTS:
            raise ValueError(f"no cut joins {bottom} and {top}")
        cut_layer, size, _, enc_below, dir_below, enc_above, dir_above = tech.CUTS[key]
        size = tech.rule(size)
        self.box(cut_layer, cx, cy, size, size)
        pads = []
        for layer, enc, enc_dir, long in ((bottom, enc_below, dir_below, long_below), (top, enc_above, dir_above, long_above)):
            small = tech.rule(enc) if enc else 0
            large = max(small, tech.rule(enc_dir) if enc_dir else 0)
            wx, wy = (large, small) if long == "x" else (small, large)
            wx, wy = size + 2 * wx, size + 2 * wy
            floor = tech.rule(tech.ROUTING[layer]["width"])
            pads.append(self.box(layer, cx, cy, max(wx, floor), max(wy, floor)))
        if bottom == "poly":
            self.box("npc", cx, cy, size + 2 * tech.rule("licon.15"), size + 2 * tech.rule("licon.15"))
        return pads

    def via_stack(self, bottom, top, cx, cy, long="y"):
        """Cuts from bottom up to top at one point, each pad long in the given direction."""
        lo, hi = tech.STACK.index(bottom), tech.STACK.index(top)
        if lo >= hi:
            raise ValueError(f"a via stack must go up, not from {bottom} to {top}")
        for a, b in zip(tech.STACK[lo:hi], tech.STACK[lo + 1:hi + 1]):
            self.cut(a, b, cx, cy, long_below=long, long_above=long)

    # records

    def check_device(self, name, model, w, l, nets=()):
        """Raise unless the device can be drawn: a known model, sizes on the grid and at least
        the model's least width and length, and legal net names."""
        recipe = tech.recipe(model)
        w = tech.on_grid(w, f"{name} width")
        l = tech.on_grid(l, f"{name} length")
        if w < recipe.min_w:
            raise ValueError(f"{name}: width {w} nm is under the least width of {model} ({recipe.min_w} nm)")
        if l < recipe.min_l:
            raise ValueError(f"{name}: length {l} nm is under poly.1a ({recipe.min_l} nm)")
        tech.check_model_window(model, w, l, name)
        if any(device.name == name for device in self.devices):
            raise ValueError(f"device {name} is drawn twice in {self.name}")
        for net in nets:
            if not NET_NAME.match(net):
                raise ValueError(f"{name}: bad net name {net!r}")
        return w, l

    def add_device(self, name, model, w, l, d, g, s, b):
        w, l = self.check_device(name, model, w, l, (d, g, s, b))
        device = Device(name, model, w, l, d, g, s, b)
        self.devices.append(device)
        return device

    def label(self, net, layer, x, y):
        if layer not in tech.LABELS:
            raise ValueError(f"labels go on li or metal, not {layer}")
        self.labels.append((net, layer, tech.on_grid(x, "label x"), tech.on_grid(y, "label y")))

    def pin(self, net, layer, x1, y1, x2, y2):
        """A port on metal: the shape, its pin purpose and its label."""
        if net not in self.ports:
            raise ValueError(f"{net} is not a port of {self.name}")
        box = self.rect(layer, x1, y1, x2, y2)
        self.pins.append(Pin(net, layer, box))
        self.label(net, layer, (box[0] + box[2]) // 2 // tech.GRID * tech.GRID, (box[1] + box[3]) // 2 // tech.GRID * tech.GRID)

    def place(self, cell, name, x, y, mirror_x=False, mirror_y=False, nets=None):
        nets = dict(nets or {p: p for p in cell.ports})
        missing = [p for p in cell.ports if p not in nets]
        if missing:
            raise ValueError(f"{name}: ports {', '.join(missing)} of {cell.name} are not connected")
        extra = [p for p in nets if p not in cell.ports]
        if extra:
            raise ValueError(f"{name}: {cell.name} has no port {', '.join(extra)}")
        if name in self._names:
            raise ValueError(f"{self.name}: instance name {name} is used twice")
        self._names.add(name)
        placement = Placement(cell, name, tech.on_grid(x, f"{name} x"), tech.on_grid(y, f"{name} y"), mirror_x, mirror_y, nets)
        self.placements.append(placement)
        return placement

    def set_size(self, width, height):
        self.width = tech.on_grid(width, "cell width")
        self.height = tech.on_grid(height, "cell height")

    # checks

    def terminal_nets(self):
        nets = {net for device in self.devices for net in device.nets}
        for placement in self.placements:
            nets |= set(placement.nets.values())
        return nets

    def check(self, _seen=None):
        """Raise before anything is written when the records don't form a circuit."""
        seen = {} if _seen is None else _seen
        seen[self.name] = self
        nets = self.terminal_nets()
        for port in self.ports:
            if port not in nets:
                raise ValueError(f"{self.name}: port {port} is a net that no terminal has")
        for net, layer, _, _ in self.labels:
            if net not in nets:
                raise ValueError(f"{self.name}: label {net} on {layer} names a net that no terminal has")
        pinned = {pin.net for pin in self.pins}
        for port in self.ports:
            if port not in pinned:
                raise ValueError(f"{self.name}: port {port} has no pin on metal")
        if self.width is None:
            raise ValueError(f"{self.name}: the cell has no size")
        # markers may pass the edge, where output clips them; anything else must lie inside
        for layer, rects in self.shapes.items():
            if layer in CLOSED:
                continue
            for x1, y1, x2, y2 in rects:
                if x1 < 0 or y1 < 0 or x2 > self.width or y2 > self.height:
                    raise ValueError(f"{self.name}: {layer} ({x1}, {y1}, {x2}, {y2}) lies outside the cell's "
                                     f"{self.width} by {self.height} nm")
        # each subcell once, however often it is placed
        for placement in self.placements:
            child = placement.cell
            if seen.get(child.name) is child:
                continue
            if child.name in seen:
                raise ValueError(f"{self.name}: two different cells are named {child.name}")
            child.check(seen)

    # output

    def build(self, layout, built=None):
        """Put this cell and its subcells into a KLayout layout; returns the klayout cell."""
        built = {} if built is None else built
        if self.name in built:
            return built[self.name]
        top = layout.create_cell(self.name)
        built[self.name] = top
        regions = {}
        for name, rects in self.shapes.items():
            region = db.Region()
            for rect in rects:
                region.insert(db.Box(*rect))
            regions[name] = region.merged()
        for name, region in list(regions.items()):
            if name in CLOSED:
                half = -(-tech.rule(CLOSED[name]) // 2)
                half += -half % tech.GRID
                fill = region.sized(half).sized(-half) - region
                fill += self._edge_strips(region + fill, half)
                fill = (region + fill).sized(half).sized(-half) - region
                if OTHER_IMPLANT.get(name) in regions:
                    fill -= regions[OTHER_IMPLANT[name]]
                regions[name] = (region + fill).merged()
                # clip at the edge, where a mirrored neighbour carries the same marker on
                if self.width is not None:
                    regions[name] &= db.Region(db.Box(0, 0, self.width, self.height))
        for name, region in regions.items():
            top.shapes(layout.layer(*tech.layer(name))).insert(region)
        for net, layer, x, y in self.labels:
            top.shapes(layout.layer(*tech.LABELS[layer])).insert(db.Text(net, db.Trans(x, y)))
        for pin in self.pins:
            top.shapes(layout.layer(*tech.PINS[pin.layer])).insert(db.Box(*pin.box))
        top.shapes(layout.layer(*tech.layer("boundary"))).insert(db.Box(0, 0, self.width, self.height))
        for placement in self.placements:
            child = placement.cell.build(layout, built)
            trans = db.Trans(db.Trans.M0 if placement.mirror_x else db.Trans.R0, placement.x, placement.y)
            if placement.mirror_y:
                trans = db.Trans(db.Trans.M90 if not placement.mirror_x else db.Trans.R180, placement.x, placement.y)
            top.insert(db.CellInstArray(child.cell_index(), trans))
        return top

    def _edge_strips(self, region, reach):
        """Strips that carry a marker shape out to the cell edge when it stops within reach of it.

        A mirrored neighbour then meets the same shape at the edge instead of leaving a gap under
        the spacing rule."""
        strips = db.Region()
        if self.width is None:
            return strips
        w, h = self.width, self.height
        # sideways first, then up and down from the widened shape, so corners are filled too
        passes = [
            {(0, 0, reach, h): (-reach, 0), (w - reach, 0, w, h): (reach, 0)},
            {(0, 0, w, reach): (0, -reach), (0, h - reach, w, h): (0, reach)},
        ]
        for sweeps in passes:
            grown = region + strips
            for box, (dx, dy) in sweeps.items():
                band = db.Region(db.Box(*box))
                strips += (grown & band).minkowski_sum(db.Edge(0, 0, dx, dy)) & band
        return strips - region

    def write_gds(self, path):
        self.check()
        layout = db.Layout()
        layout.dbu = tech.DBU_UM
        self.build(layout)
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        # no time stamps, so the same drawing always gives the same file
        options = db.SaveLayoutOptions()
        options.gds2_write_timestamps = False
        layout.write(str(path), options)
        return path
