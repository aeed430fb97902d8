# row_w0 layout generator

import sys
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "row_w0")

from agotile.cell import Cell
from agotile.mos import Gate, Node, stack
from agotile.taps import TAP_HEIGHT, tap_row
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402
from periphery import LICON, M1, M2, M3, edge_tap, edge_tap_stack, node_contacts, path, poly_contact, snap, to_line  # noqa: E402

PORTS = ["WWL", "W0", "VDD", "VSS"]


def draw(sizes, frame):
    """Draw the write-assist inverter of one row, as high as the bitcell.

    The pfet stands in an nwell at the left and the nfet at the right, with the top edges of their
    gates level, so that one poly bar joins them, and its contact in the gap between them. The
    drains meet on met1 at the W0 line. The word lines run on met3 at the bitcell's heights, and
    VDD and VSS on met2 strips from edge to edge."""
    cell = Cell("row_w0", PORTS)
    (wp, lp), (wn, ln) = sizes["XWP"], sizes["XWN"]
    cap = rule("poly.8")
    height = frame.height
    w0_y, wwl_y = frame.y("W0"), frame.y("WWL")

    # place the pfet, the poly contact and the nfet, clear of the bitcell's word-line poly
    p_left = rule("poly.2") // 2 + snap(cap)
    xp = p_left + wp // 2
    xc = p_left + wp + rule("nsd.5a") + rule("licon.9") + LICON // 2
    # Widen the gap to nsd.1 between implants, because the columns' implants face each other
    # corner to corner.
    n_left = max(xc + LICON // 2 + rule("licon.14"), p_left + wp + 2 * rule("nsd.5a") + rule("nsd.1"))
    xn = n_left + wn // 2
    width = n_left + wn + cap + rule("poly.2")
    well_right = n_left - rule("difftap.9")

    # level the gates' top edges and put the shorter gate's drain on the W0 line
    end = rule("licon.11") + LICON + rule("licon.5a")
    top = w0_y - rule("licon.5a") - LICON // 2 + 2 * end + min(lp, ln)
    p = stack(cell, xp, top, [Node("VDD"), Gate("XWP", "WWL", wp, lp, "pfet_01v8"), Node("W0")], bulk="VDD")
    n = stack(cell, xn, top, [Node("VSS"), Gate("XWN", "WWL", wn, ln, "nfet_01v8"), Node("W0")], bulk="VSS")
    if p.diff[1] < rule("difftap.3") // 2:
        raise ValueError("the pfet stands under difftap.3 from its mirrored copy below")
    for s, w in ((p, wp), (n, wn)):
        for _, y, _ in (s.nodes[0], s.nodes[-1]):
            node_contacts(cell, (s.diff[0] + s.diff[2]) // 2, y, w)
    supply_y = p.nodes[0][1]

    # join both gates at their top edges and run poly up the gap to the contact
    gate_top = p.gates["XWP"][3]
    bar = gate_top - min(lp, ln)
    cell.rect("poly", xp + wp // 2, bar, xn - wn // 2, gate_top)
    pad = LICON + 2 * rule("licon.8")
    cell.rect("poly", xc - pad // 2, bar, xc + pad // 2, wwl_y)
    poly_contact(cell, xc, wwl_y)
    to_line(cell, xc, wwl_y)

    # lift each drain on met1 to the W0 line, join them there and drop them to met3
    for x, s in ((xp, p), (xn, n)):
        drain_y = s.nodes[-1][1]
        cell.cut("li", "met1", x, drain_y, long_above="x")
        if drain_y != w0_y:
            # a block from the drain to the W0 line and over to the gap, so that no notch stays
            # between the contact and the line
            low, high = sorted((drain_y, w0_y))
            cell.rect("met1", min(x, xc) - M1 // 2, low, max(x, xc) + M1 // 2, high)
    path(cell, "met1", [(xp, w0_y), (xn, w0_y)], M1)
    to_line(cell, xc, w0_y, bottom="met1")

    # draw the well tap above the pfet and the substrate tap along the bottom edge, its implant
    # carried to the right edge to meet the bitcell's and to the left edge to join the pfet's
    # without a neck narrower than psdm.2
    ntap_y = snap(top + rule("difftap.3") + TAP_HEIGHT // 2)
    tap_row(cell, "n", p_left, p_left + wp, ntap_y)
    ptap_y = edge_tap(cell, n_left, n_left + wn, 0)
    if n.diff[1] - (ptap_y + TAP_HEIGHT // 2) < rule("difftap.3"):
        raise ValueError("the nfet stands under difftap.3 from the substrate tap")
    cell.rect("psdm", 0, 0, width, ptap_y + TAP_HEIGHT // 2 + rule("nsd.5a"))
    cell.rect("nwell", 0, 0, well_right, height)

    # run the supply strips over the devices, joined to their sources and taps
    cell.via_stack("li", "met2", xp, ntap_y)
    edge_tap_stack(cell, xn, 0)
    for net, x in (("VDD", xp), ("VSS", xn)):
        cell.via_stack("li", "met2", x, supply_y)
        cell.pin(net, "met2", x - M2 // 2, 0, x + M2 // 2, height)

    # put the word lines at the bitcell's heights
    cell.pin("WWL", "met3", 0, wwl_y - M3 // 2, width, wwl_y + M3 // 2)
    cell.pin("W0", "met3", xc - M3 // 2, w0_y - M3 // 2, width, w0_y + M3 // 2)

    cell.set_size(width, height)
    return cell


if __name__ == "__main__":
    periphery.main("row_w0", draw)
