# col_pre layout generator

import sys
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "col_pre")

from agotile.cell import Cell
from agotile.mos import Gate, Node, stack
from agotile.taps import TAP_HEIGHT, tap_row
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402
from periphery import LICON, M2, M3, poly_contact, snap, strap, to_line  # noqa: E402

PORTS = ["PRE_N", "RBL", "VDD"]


def draw(sizes, frame):
    """Draw the read-bitline precharge of one column, as wide as the bitcell.

    The pfet and its well tap stand in the nwell at the right, which meets the top and bottom
    edges only where the bitcell's substrate tap leaves room for it. PRE_N runs on met3 from
    edge to edge and comes down to a poly contact at the x of the bitcell's WBL strip."""
    cell = Cell("col_pre", PORTS)
    w, l = sizes["XPRE"]
    width = frame.width
    rbl_x, vdd_x = frame.x("RBL"), frame.x("VDD")

    # keep the pfet's implant nsd.1 from the bitcell's tap implant across the edge
    p_left = snap(max(frame.well_edge + rule("difftap.8"), frame.implant_edge + rule("nsd.5a")))
    xp = p_left + w // 2
    if p_left + w + rule("poly.8") > width - rule("poly.2") // 2:
        raise ValueError("XPRE does not fit the column")
    # The gate contact stands under the bitcell's WBL track, which this cell does not carry, so
    # the column can run its VSS strip through.
    xc = frame.x("WBL")

    # stack the well tap, then the pfet with RBL at the top
    ntap_y = rule("difftap.10") + TAP_HEIGHT // 2
    bottom = ntap_y + TAP_HEIGHT // 2 + rule("difftap.3")
    end = rule("licon.11") + LICON + rule("licon.5a")
    top = bottom + 2 * end + l
    height = top + rule("difftap.8")
    p = stack(cell, xp, top, [Node("RBL"), Gate("XPRE", "PRE_N", w, l, "pfet_01v8"), Node("VDD")], bulk="VDD")
    rbl_y, vdd_y = p.nodes[0][1], p.nodes[-1][1]
    tap_right = width - rule("difftap.10")
    tap_row(cell, "n", frame.well_edge + rule("difftap.10"), tap_right, ntap_y)
    cell.rect("nwell", frame.well_edge, 0, width, height)

    # carry the gate to a contact left of the pfet and up to the PRE_N line
    gate = p.gates["XPRE"]
    gate_y = (gate[1] + gate[3]) // 2
    cell.rect("poly", xc, gate[1], gate[0], gate[3])
    poly_contact(cell, xc, gate_y, poly="x", li="y")
    to_line(cell, xc, gate_y)
    cell.pin("PRE_N", "met3", 0, gate_y - M3 // 2, width, gate_y + M3 // 2)

    # strap the drain, the source and the well tap to their strips
    strap(cell, xp, rbl_y, rbl_x)
    strap(cell, xp, vdd_y, vdd_x)
    cell.via_stack("li", "met2", vdd_x, ntap_y)
    for net, x in (("RBL", rbl_x), ("VDD", vdd_x)):
        cell.pin(net, "met2", x - M2 // 2, 0, x + M2 // 2, height)

    cell.set_size(width, height)
    return cell


if __name__ == "__main__":
    periphery.main("col_pre", draw)
