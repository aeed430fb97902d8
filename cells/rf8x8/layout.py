# rf8x8 layout generator

import argparse
import sys
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "rf8x8")

from agotile import guard, tech
from agotile.cell import Cell
from agotile.taps import TAP_HEIGHT
from agotile.tech import rule
from agotile.tiling import grid, meet, placed_box

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402

COLUMN = periphery.generator("rf8x8_col")
COLUMN_PORTS = COLUMN.PORTS

ROWS = 8
COLUMNS = 9
REPLICA = 4
PORTS = ([f"RWL{k}" for k in range(ROWS)] + [f"WWL{k}" for k in range(ROWS)] + ["PRE_N", "KT0", "KT1"]
         + [f"D{k}" for k in range(ROWS)] + [f"Q{k}" for k in range(ROWS)] + ["REP", "VDD", "VSS"])


def bit(column):
    """Data bit of a column, or None for the replica."""
    if column == REPLICA:
        return None
    return column if column < REPLICA else column - 1


def column_nets(row, column):
    nets = {port: port for port in COLUMN_PORTS}
    b = bit(column)
    nets["D"], nets["Q"] = ("VDD", "REP") if b is None else (f"D{b}", f"Q{b}")
    return nets


def w0_nets(row, column):
    return {"WWL": f"WWL{row}", "W0": f"W0_{row}", "VDD": "VDD", "VSS": "VSS"}


def draw(column, row_w0, ring_width=TAP_HEIGHT):
    """Draw the register file: the row_w0 column at the left, nine register-file columns mirrored
    in turn to its right, and a p+ guard ring on VSS around them.

    The word lines, PRE_N and the trim lines leave at the left edge on met3, D at the top edge and
    Q and REP at the bottom edge on met2. VDD runs on a met3 bus along the top edge and VSS on one
    along the bottom edge, over the ring. The replica's D goes up into the VDD bus."""
    cell = Cell("rf8x8", PORTS)
    grow = rule("nsd.5a")
    clear = max(guard.clearance(layer, ring_width) for layer in guard.CLEARANCE)
    origin = tech.snap(grow + ring_width + clear)
    column_x = origin + row_w0.width
    array_y = origin + column.array_y

    # met3 lines out to the left edge, drawn before the seams are checked
    lines = {}
    for pin in column.pins:
        if pin.layer == "met3" and not pin.net.startswith("W"):
            lines[pin.net] = (pin.box[1] + origin, pin.box[3] + origin)
    for net, (y1, y2) in lines.items():
        cell.pin(net, "met3", 0, y1, column_x, y2)

    # write-assist drivers and columns
    drivers = grid(cell, row_w0, ROWS, 1, origin, array_y, name="W{row}", nets=w0_nets)
    columns = grid(cell, column, 1, COLUMNS, column_x, origin, name="C{column}", nets=column_nets)
    meet(cell, drivers, columns)
    for row in drivers.placements:
        placement = row[0]
        (pin,) = [p for p in row_w0.pins if p.net == "WWL"]
        x1, y1, x2, y2 = placed_box(placement, pin.box)
        cell.pin(placement.nets["WWL"], "met3", 0, y1, x1, y2)

    # ring and macro size
    top = origin + column.height
    right = column_x + COLUMNS * column.width
    ring = guard.guard_ring(cell, (origin - clear, origin - clear, right + clear, top + clear), ring_width)
    if ring.extent[:2] != (0, 0):
        raise ValueError(f"the guard ring's implant starts at {ring.extent[:2]}, not at the origin")
    width, height = ring.extent[2], ring.extent[3]

    # supply buses over the ring, with the via rows at the ring's centre line
    low_y, high_y = grow + ring_width // 2, height - grow - ring_width // 2
    bus_low = low_y + (rule("via2.1a") // 2 + rule("m3.4"))
    bus_high = height - bus_low
    cell.pin("VSS", "met3", 0, 0, width, bus_low)
    cell.pin("VDD", "met3", 0, bus_high, width, height)

    def strips(placement):
        out = {}
        for pin in placement.cell.pins:
            if pin.layer == "met2" and pin.net in ("D", "Q", "VDD", "VSS"):
                out[pin.net] = placed_box(placement, pin.box)
        return out

    # each column's supplies, D and Q
    for placement in columns.placements[0]:
        boxes = strips(placement)
        x1, _, x2, _ = boxes["VDD"]
        cell.rect("met2", x1, top, x2, high_y)
        cell.via_stack("met2", "met3", (x1 + x2) // 2, high_y)
        x1, _, x2, _ = boxes["VSS"]
        cell.rect("met2", x1, low_y, x2, origin)
        cell.via_stack("met1", "met3", (x1 + x2) // 2, low_y, long="x")
        cell.rect("met2", x1, top, x2, high_y)
        cell.cut("met1", "met2", (x1 + x2) // 2, high_y, long_below="x", long_above="x")
        x1, _, x2, _ = boxes["Q"]
        cell.pin(placement.nets["Q"], "met2", x1, 0, x2, origin)
        x1, _, x2, _ = boxes["D"]
        if placement.nets["D"] == "VDD":
            cell.rect("met2", x1, top, x2, high_y)
            cell.via_stack("met2", "met3", (x1 + x2) // 2, high_y)
        else:
            cell.pin(placement.nets["D"], "met2", x1, top, x2, height)

    # the drivers' supplies
    boxes = {pin.net: pin.box for pin in row_w0.pins if pin.layer == "met2"}
    x1, x2 = boxes["VDD"][0] + origin, boxes["VDD"][2] + origin
    cell.rect("met2", x1, drivers.y + drivers.height, x2, high_y)
    cell.via_stack("met2", "met3", (x1 + x2) // 2, high_y)
    x1, x2 = boxes["VSS"][0] + origin, boxes["VSS"][2] + origin
    cell.rect("met2", x1, low_y, x2, drivers.y)
    cell.via_stack("met1", "met3", (x1 + x2) // 2, low_y, long="x")

    cell.set_size(width, height)
    return cell


def draw_all():
    column, frame = COLUMN.draw_all()
    row_w0 = periphery.generator("row_w0").draw(periphery.load_sizes("row_w0"), frame)
    return draw(column, row_w0)


def main():
    parser = argparse.ArgumentParser(description="Draw rf8x8 and write its GDS and SPICE.")
    parser.add_argument("--gds", default=ROOT / "build" / "gds" / "rf8x8.gds")
    parser.add_argument("--spice", default=ROOT / "build" / "netlist" / "rf8x8.spice")
    args = parser.parse_args()
    try:
        cell = draw_all()
        periphery.write(cell, args.gds, args.spice)
    except (ValueError, OSError) as error:
        parser.exit(1, f"rf8x8: error: {' '.join(str(error).split())}\n")
    bits = ROWS * (COLUMNS - 1)
    area = cell.width * cell.height / 1e6
    print(f"rf8x8: {area:.1f} um2, {area / bits:.2f} um2 per bit")


if __name__ == "__main__":
    main()
