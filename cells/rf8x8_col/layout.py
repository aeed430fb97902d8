# rf8x8_col layout generator

import argparse
import sys
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "rf8x8_col")

from agotile.cell import Cell
from agotile.tiling import Tile, placed_box, stack

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402
from periphery import M2  # noqa: E402

ROWS = 8
PERIPHERY = ["col_sense", "col_keeper", "col_pre", "col_wdrv"]
PORTS = ([f"RWL{k}" for k in range(ROWS)] + [f"WWL{k}" for k in range(ROWS)] + [f"W0_{k}" for k in range(ROWS)]
         + ["PRE_N", "KT0", "KT1", "D", "Q", "VDD", "VSS"])


def row_nets(row, column):
    return {"WBL": "WBL", "RBL": "RBL", "WWL": f"WWL{row}", "RWL": f"RWL{row}", "W0": f"W0_{row}",
            "VDD": "VDD", "VSS": "VSS"}


def draw(cells, frame):
    """Draw one column of the register file: col_sense, col_keeper and col_pre at the bottom,
    eight mirrored bitcells, and col_wdrv at the top.

    cells holds the drawn sram8t and periphery cells. The bitcells' bottom and top rows both show
    their tap edge. col_pre carries no VSS, so the column runs the VSS strip through it on met2.
    WBL ends at the array's bottom and RBL at its top."""
    cell = Cell("rf8x8_col", PORTS)
    sense, keeper, pre, wdrv, bit = (cells[name] for name in PERIPHERY + ["sram8t"])
    width = frame.width

    # join VSS through col_pre before the seams are checked
    pre_y = sense.height + keeper.height
    vss_x1, vss_x2 = frame.tracks["VSS"]
    cell.rect("met2", vss_x1, pre_y, vss_x2, pre_y + pre.height)

    blocks = stack(cell, [Tile(sense, name="SENSE"), Tile(keeper, name="KEEP"), Tile(pre, name="PRE"),
                          Tile(bit, rows=ROWS, name="R{row}", nets=row_nets), Tile(wdrv, name="WDRV")],
                   ends=("WBL", "RBL"))
    array = blocks[3]
    cell.array_y = array.y
    height = sum(block.height for block in blocks)

    # word lines of each row, from the bitcell's met3 lines
    for row in array.placements:
        placement = row[0]
        for pin in bit.pins:
            if pin.layer == "met3":
                x1, y1, x2, y2 = placed_box(placement, pin.box)
                cell.pin(placement.nets[pin.net], "met3", x1, y1, x2, y2)

    # shared lines, D and Q from the periphery
    for block in blocks[:3] + blocks[4:]:
        placement = block.placements[0][0]
        for pin in placement.cell.pins:
            if pin.net in ("PRE_N", "KT0", "KT1", "D", "Q"):
                cell.pin(pin.net, pin.layer, *placed_box(placement, pin.box))

    # supplies along the whole column
    for net in ("VDD", "VSS"):
        x = frame.x(net)
        cell.pin(net, "met2", x - M2 // 2, 0, x + M2 // 2, height)
    cell.set_size(width, height)
    return cell


def draw_all(sizes=periphery.BITCELL_SIZES, periphery_sizes=periphery.SIZES):
    """Draw the bitcell, the periphery and the column."""
    bit = periphery.bitcell(sizes)
    frame = periphery.bitcell_frame(cell=bit)
    cells = {"sram8t": bit}
    for name in PERIPHERY:
        cells[name] = periphery.generator(name).draw(periphery.load_sizes(name, periphery_sizes), frame)
    return draw(cells, frame), frame


def main():
    parser = argparse.ArgumentParser(description="Draw rf8x8_col and write its GDS and SPICE.")
    parser.add_argument("--gds", default=ROOT / "build" / "gds" / "rf8x8_col.gds")
    parser.add_argument("--spice", default=ROOT / "build" / "netlist" / "rf8x8_col.spice")
    args = parser.parse_args()
    try:
        cell, _ = draw_all()
        periphery.write(cell, args.gds, args.spice)
    except (ValueError, OSError) as error:
        parser.exit(1, f"rf8x8_col: error: {' '.join(str(error).split())}\n")


if __name__ == "__main__":
    main()
