#!/usr/bin/env python3
# sram8t array tiling

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "cells"))

from agotile import netlist  # noqa: E402
from agotile.cell import Cell  # noqa: E402
from agotile.tiling import grid, placed_box  # noqa: E402

import periphery  # noqa: E402

# the bitcell's ports that run along a column, and those that run along a row
COLUMN_LINES = ("WBL", "RBL")
ROW_LINES = {"WWL": "WWL{}", "RWL": "RWL{}", "W0": "W0_{}"}
SUPPLIES = ("VDD", "VSS")


def ports(rows, columns):
    names = [f"{line}{c}" for line in COLUMN_LINES for c in range(columns)]
    names += [pattern.format(r) for pattern in ROW_LINES.values() for r in range(rows)]
    return names + list(SUPPLIES)


def copy_nets(row, column):
    nets = {line: f"{line}{column}" for line in COLUMN_LINES}
    nets.update({port: pattern.format(row) for port, pattern in ROW_LINES.items()})
    nets.update({net: net for net in SUPPLIES})
    return nets


def draw(bit, rows, columns):
    """Tile the bitcell rows by columns, mirrored, with the bit lines and supplies pinned on met2
    at the bottom edge and the word lines on met3 at the left edge."""
    cell = Cell(f"{bit.name}_{rows}x{columns}", ports(rows, columns))
    block = grid(cell, bit, rows, columns, name="R{row}_C{column}", nets=copy_nets)

    # pin the column strips of the bottom row
    for placement in block.placements[0]:
        for pin in bit.pins:
            if pin.layer == "met2":
                cell.pin(placement.nets[pin.net], "met2", *placed_box(placement, pin.box))

    # pin the word lines of the left column
    for row in block.placements:
        placement = row[0]
        for pin in bit.pins:
            if pin.layer == "met3":
                cell.pin(placement.nets[pin.net], "met3", *placed_box(placement, pin.box))

    cell.set_size(block.width, block.height)
    return cell


def main():
    parser = argparse.ArgumentParser(description="Tile sram8t in a mirrored array and write its GDS and SPICE.")
    parser.add_argument("--rows", type=int, required=True)
    parser.add_argument("--columns", type=int, required=True)
    parser.add_argument("--gds", type=Path, required=True)
    parser.add_argument("--spice", type=Path, required=True)
    args = parser.parse_args()

    print("tile_array: drawing sram8t with cells/sram8t/layout.py", flush=True)
    bit = periphery.bitcell()

    print(f"tile_array: placing {args.rows} x {args.columns} copies", flush=True)
    cell = draw(bit, args.rows, args.columns)

    print(f"tile_array: writing {args.gds} and {args.spice}", flush=True)
    cell.write_gds(args.gds)
    netlist.write_spice(cell, args.spice)

    instances = len(cell.placements)
    print(f"{cell.name}: {cell.width / 1000:.3f} x {cell.height / 1000:.3f} um, {instances} instances, "
          f"{instances * len(bit.devices)} transistors")


if __name__ == "__main__":
    main()
