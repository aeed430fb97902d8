# rf8x8 periphery drawing helpers

import argparse
import importlib.util
from dataclasses import dataclass
from pathlib import Path

from agotile import netlist, tech
from agotile.taps import EDGE_GAP, EDGE_TAP_CENTRE, edge_tap_row
from agotile.tech import rule, snap  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "periphery.json"
BITCELL_SIZES = ROOT / "design" / "sizes.json"

# size wires like the via pads, and met2 strips like the bitcell's
M1 = rule("via.1a") + 2 * rule("via.4a")
M2 = rule("via.1a") + 2 * rule("m2.4")
M3 = rule("via2.1a") + 2 * rule("m3.4")
LICON = rule("licon.1")
LI = rule("li.1")


@dataclass(frozen=True)
class Frame:
    """The bitcell's size, the x spans of its met2 strips and the y spans of its met3 lines, and
    the x spans of the substrate tap and its implant along its bottom edge."""
    width: int
    height: int
    tracks: dict
    lines: dict
    tap: tuple
    tap_implant: tuple

    @property
    def well_edge(self):
        """Least x at which a column cell's nwell meets its top or bottom edge: difftap.11 right
        of the end of the bitcell's tap. The tap stands EDGE_GAP inside the edge, more than
        difftap.11, so this keeps the well further from the tap than the rule asks."""
        return self.tap[1] + rule("difftap.11")

    @property
    def implant_edge(self):
        """Least x of a column cell's psdm near its top or bottom edge, nsd.1 from the
        bitcell's tap implant."""
        return self.tap_implant[1] + rule("nsd.1")

    def x(self, net):
        x1, x2 = self.tracks[net]
        return (x1 + x2) // 2

    def y(self, net):
        y1, y2 = self.lines[net]
        return (y1 + y2) // 2


def generator(name):
    """The module of cells/NAME/layout.py."""
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bitcell(sizes=BITCELL_SIZES):
    """Draw sram8t with its generator."""
    module = generator("sram8t")
    return module.draw(module.load_sizes(sizes))


def bitcell_frame(sizes=BITCELL_SIZES, cell=None):
    """Read the tile's size and its pin positions from sram8t, drawn here unless given."""
    cell = cell or bitcell(sizes)
    tracks = {pin.net: (pin.box[0], pin.box[2]) for pin in cell.pins if pin.layer == "met2"}
    lines = {pin.net: (pin.box[1], pin.box[3]) for pin in cell.pins if pin.layer == "met3"}
    taps = [box for box in cell.shapes["tap"] if box[1] == EDGE_GAP]
    # the psdm around those taps, which the tile carries on to its edge when it is built
    implants = [box for box in cell.shapes["psdm"] if box[1] <= EDGE_GAP < box[3]
                and any(box[0] <= tap[0] and box[2] >= tap[2] for tap in taps)]
    if not taps or not implants:
        raise ValueError("the bitcell has no substrate tap along its bottom edge")
    tap = (min(box[0] for box in taps), max(box[2] for box in taps))
    implant = (max(0, min(box[0] for box in implants)), max(box[2] for box in implants))
    return Frame(cell.width, cell.height, tracks, lines, tap, implant)


def load_sizes(name, path=SIZES):
    """The cell's sizes, which must name the devices of its hand-written schematic."""
    schematic = ROOT / "cells" / name / f"{name}.spice"
    devices = [line.split()[0] for line in schematic.read_text().splitlines()
               if line[:1].upper() == "X" and "sky130_fd_pr__" in line]
    return tech.read_sizes(path, name, devices)


def down(value):
    """Round down to the grid."""
    return value // tech.GRID * tech.GRID


def node_contacts(cell, x, cy, width):
    """More licons along a contacted node of a stack centred on x, and the li that joins them.

    stack() contacts a node once, at its centre; a wide device gets a row at the least pitch."""
    pitch = LICON + rule("licon.2")
    reach = width // 2 - rule("licon.5c") - LICON // 2
    count = reach // pitch
    if count == 0:
        return
    for k in range(1, count + 1):
        for side in (-1, 1):
            cell.box("licon", x + side * k * pitch, cy, LICON, LICON)
    half = count * pitch + LICON // 2 + rule("li.5")
    cell.rect("li", x - half, cy - LICON // 2, x + half, cy + LICON // 2)


def path(cell, layer, points, width=None):
    """A wire through the points, each straight run carried half its width past its ends so that
    the corners are filled."""
    width = width or rule(tech.ROUTING[layer]["width"])
    half = width // 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"{layer} run ({x1}, {y1}) to ({x2}, {y2}) is not straight")
        cell.rect(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) - half + width, max(y1, y2) - half + width)


def poly_contact(cell, x, y, poly="y", li="y"):
    """A poly licon with its npc, and poly and li pads each long in the given direction."""
    cell.cut("poly", "li", x, y, long_below=poly, long_above=li)


def edge_tap(cell, x1, x2, edge):
    """A substrate tap along the bottom edge (edge 0) or the top edge (edge = the cell's height).

    The tap stands EDGE_GAP inside the edge, as the bitcell's does, so that a neighbour's edge tap
    faces it across the seam at difftap.3. Returns the y of its contacts."""
    return edge_tap_row(cell, "p", x1, x2, edge, "bottom" if edge == 0 else "top")


def edge_tap_span(frame, limit):
    """x span of an edge tap that ends at or left of limit: the bitcell's tap span, less whole
    contact pitches at its right end."""
    pitch = LICON + rule("licon.2")
    x1, x2 = frame.tap
    while x2 > limit:
        x2 -= pitch
    if x2 - x1 < LICON + 2 * rule("licon.7"):
        raise ValueError(f"no edge tap fits left of x = {limit} nm")
    return x1, x2


def edge_tap_stack(cell, x, edge, top="met2"):
    """A via stack from an edge tap's li up to top, between the tap and the edge, as far off the
    edge as the bitcell's, so that it keeps ct.2 and m1.2 from a mirrored neighbour's; each pad is
    long along the edge."""
    lift = max(rule("ct.2") // 2 + rule("ct.1") // 2, rule("m1.2") // 2 + rule("via.1a") // 2 + rule("via.4a"))
    tap_y, stack_y = (EDGE_TAP_CENTRE, lift) if edge == 0 else (edge - EDGE_TAP_CENTRE, edge - lift)
    cell.rect("li", x - LI // 2, min(tap_y, stack_y) - LI // 2, x + LI // 2, max(tap_y, stack_y) + LI // 2)
    cell.via_stack("li", top, x, stack_y, long="x")


def strap(cell, x, y, track_x):
    """From an li pad at (x, y) up to a met2 strip at track_x: mcon, a met1 run and a via."""
    cell.cut("li", "met1", x, y, long_above="x")
    if x != track_x:
        cell.wire("met1", x, y, track_x, y, M1)
    cell.cut("met1", "met2", track_x, y, long_below="y", long_above="y")


def tie_to_vdd(cell, sources, vdd_x, ntap_y):
    """Join pfet sources, each an li pad at (x, y), and the well tap at ntap_y to the VDD strip."""
    for x, y in sources:
        cell.rect("li", x, y - LICON // 2, vdd_x + LICON // 2 + rule("li.5"), y + LICON // 2)
        cell.via_stack("li", "met2", vdd_x, y, long="x")
    cell.via_stack("li", "met2", vdd_x, ntap_y)


def pin_strips(cell, strips, width, height):
    """Pin each (net, x) met2 strip from the bottom edge to the top, and give the cell its size."""
    for net, x in strips:
        cell.pin(net, "met2", x - M2 // 2, 0, x + M2 // 2, height)
    cell.set_size(width, height)
    return cell


def to_line(cell, x, y, bottom="li"):
    """A via stack from bottom up to met3 at (x, y), each pad long in y."""
    cell.via_stack(bottom, "met3", x, y, long="y")


def devices(cell):
    """Devices of the cell and of everything placed in it."""
    return len(cell.devices) + sum(devices(placement.cell) for placement in cell.placements)


def write(cell, gds, spice):
    netlist.write_gds_and_spice(cell, gds, spice)
    print(f"{cell.name}: {cell.width / 1000:.3f} x {cell.height / 1000:.3f} um, {devices(cell)} devices; "
          f"wrote {Path(gds).relative_to(ROOT) if Path(gds).is_relative_to(ROOT) else gds} and the netlist")


def main(name, draw):
    parser = argparse.ArgumentParser(description=f"Draw {name} and write its GDS and SPICE.")
    parser.add_argument("--sizes", default=SIZES)
    parser.add_argument("--gds", default=ROOT / "build" / "gds" / f"{name}.gds")
    parser.add_argument("--spice", default=ROOT / "build" / "netlist" / f"{name}.spice")
    args = parser.parse_args()
    try:
        sizes = load_sizes(name, args.sizes)
        print(f"{name}: reading the bitcell frame from cells/sram8t/layout.py")
        frame = bitcell_frame()
        write(draw(sizes, frame), args.gds, args.spice)
    except (ValueError, OSError) as error:
        parser.exit(1, f"{name}: error: {' '.join(str(error).split())}\n")
