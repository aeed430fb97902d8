# col_wdrv layout generator

import sys
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "col_wdrv")

from agotile.cell import Cell
from agotile.mos import Gate, Node, stack
from agotile.taps import EDGE_TAP_CENTRE, TAP_HEIGHT, tap_row
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402
from periphery import LI, LICON, M1, M2, down, edge_tap, edge_tap_stack, pin_strips, poly_contact, snap, tie_to_vdd  # noqa: E402

PORTS = ["D", "WBL", "VDD", "VSS"]


def draw(sizes, frame):
    """Draw the write driver of one column, as wide as the bitcell.

    Two inverters stand one above the other, each an nfet at the left and a pfet in the nwell at
    the right, with their gates on one poly bar and its contact in the gap between them. The
    second inverter (D_N to WBL) is at the bottom; its sources go down to the substrate tap along
    the bottom edge and to the VDD strip. The first (D to D_N) is above it, its sources going up
    to the substrate tap along the top edge and to VDD. D_N comes down the gap on li, under the
    WBL run on met1, to the second gate. D enters on met2 at the top edge, at the x of the
    bitcell's RBL strip, which this cell does not carry."""
    cell = Cell("col_wdrv", PORTS)
    (w1p, l1p), (w1n, l1n) = sizes["XD1P"], sizes["XD1N"]
    (w2p, l2p), (w2n, l2n) = sizes["XD2P"], sizes["XD2N"]
    width = frame.width
    cap = rule("poly.8")
    wbl_x, vss_x, d_x, vdd_x = frame.x("WBL"), frame.x("VSS"), frame.x("RBL"), frame.x("VDD")

    # place the nfets at the left, the gate contacts in the gap, the pfets at the right
    wn, wp = max(w1n, w2n), max(w1p, w2p)
    xn = snap(rule("poly.2") // 2 + cap + wn // 2)
    n_right = xn + wn // 2
    xc = n_right + rule("licon.14") + LICON // 2
    p_left = snap(max(xc + LICON // 2 + rule("licon.9") + rule("nsd.5a"), n_right + 2 * rule("nsd.5a") + rule("nsd.1"),
                      n_right + rule("difftap.9") + rule("difftap.8")))
    if p_left + wp + cap > width - rule("poly.2") // 2:
        raise ValueError("the pfets do not fit the column")
    xp = p_left + wp // 2
    well_left = max(n_right + rule("difftap.9"), frame.well_edge)
    if well_left + rule("difftap.8") > p_left:
        raise ValueError("the nwell edge leaves the pfets under difftap.8")

    # stack the rows on the substrate tap along the bottom edge
    end = rule("licon.11") + LICON + rule("licon.5a")
    contact_gap = LI + rule("li.3")                      # li centre to centre
    bottom = EDGE_TAP_CENTRE + TAP_HEIGHT // 2 + rule("difftap.3")
    top2 = bottom + 2 * end + max(l2n, l2p)
    # lengthen the D_N node so that its li clears the D contact above it
    dn_length = snap(contact_gap + rule("licon.5a") + LICON // 2 - max(l1n, l1p) // 2)
    dn_length = max(dn_length, end)
    bottom1 = top2 + rule("difftap.3")
    top1 = bottom1 + dn_length + max(l1n, l1p) + end
    ntap_y = top1 + rule("difftap.3") + TAP_HEIGHT // 2
    height = ntap_y + TAP_HEIGHT // 2 + rule("difftap.10")

    # draw the second inverter with its sources at the bottom
    n2 = stack(cell, xn, top2, [Node("WBL"), Gate("XD2N", "D_N", w2n, l2n, "nfet_01v8"), Node("VSS")], bulk="VSS")
    p2 = stack(cell, xp, top2, [Node("WBL"), Gate("XD2P", "D_N", w2p, l2p, "pfet_01v8"), Node("VDD")], bulk="VDD")
    # draw the first inverter with its sources at the top
    n1 = stack(cell, xn, top1, [Node("VSS"), Gate("XD1N", "D", w1n, l1n, "nfet_01v8"), Node("D_N", length=dn_length)], bulk="VSS")
    p1 = stack(cell, xp, top1, [Node("VDD"), Gate("XD1P", "D", w1p, l1p, "pfet_01v8"), Node("D_N", length=dn_length)], bulk="VDD")
    for s, w in ((n2, w2n), (p2, w2p), (n1, w1n), (p1, w1p)):
        x = (s.diff[0] + s.diff[2]) // 2
        for _, y, _ in (s.nodes[0], s.nodes[-1]):
            periphery.node_contacts(cell, x, y, w)

    # join each gate pair across the gap and contact it there
    gate_y = {}
    for name, n, p, gn, gp in (("D_N", n2, p2, "XD2N", "XD2P"), ("D", n1, p1, "XD1N", "XD1P")):
        bar = (max(n.gates[gn][1], p.gates[gp][1]), min(n.gates[gn][3], p.gates[gp][3]))
        cell.rect("poly", n.gates[gn][2], bar[0], p.gates[gp][0], bar[1])
        gate_y[name] = down((bar[0] + bar[1]) // 2)
        poly_contact(cell, xc, gate_y[name], li="x")

    # draw substrate taps along both edges, short of nsd.1 from the pfets' implant, and the well tap
    tap = periphery.edge_tap_span(frame, p_left - 2 * rule("nsd.5a") - rule("nsd.1"))
    tap_low = edge_tap(cell, *tap, 0)
    tap_high = edge_tap(cell, *tap, height)
    edge_tap_stack(cell, vss_x, 0)
    edge_tap_stack(cell, vss_x, height)
    tap_row(cell, "n", well_left + rule("difftap.10"), width - rule("difftap.10"), ntap_y)
    cell.rect("nwell", well_left, 0, width, height)

    # tie both nfet sources into the edge taps
    cell.wire("li", xn, n2.nodes[-1][1], xn, tap_low)
    cell.wire("li", xn, n1.nodes[0][1], xn, tap_high)
    for y in (tap_low, tap_high):
        cell.wire("li", xn, y, vss_x, y)

    # join both pfet sources and the well tap to the VDD strip
    tie_to_vdd(cell, ((xp, p2.nodes[-1][1]), (xp, p1.nodes[0][1])), vdd_x, ntap_y)

    # join both WBL drains on met1 to the WBL strip
    wbl_y = n2.nodes[0][1]
    cell.via_stack("li", "met2", wbl_x, wbl_y, long="x")
    cell.cut("li", "met1", xp, wbl_y, long_above="x")
    cell.wire("met1", wbl_x, wbl_y, xp, wbl_y, M1)

    # join the D_N drains on li and bring them down the gap to the second gate
    dn_y = n1.nodes[-1][1]
    cell.rect("li", xn, dn_y - LICON // 2, xp, dn_y + LICON // 2)
    cell.wire("li", xc, dn_y, xc, gate_y["D_N"])

    # take D from its contact to a met2 strip that leaves at the top edge
    cell.cut("li", "met1", xc, gate_y["D"], long_above="x")
    cell.wire("met1", xc, gate_y["D"], d_x, gate_y["D"], M1)
    cell.cut("met1", "met2", d_x, gate_y["D"], long_below="y", long_above="y")
    cell.pin("D", "met2", d_x - M2 // 2, gate_y["D"], d_x + M2 // 2, height)

    # pin the strips from edge to edge
    return pin_strips(cell, (("WBL", wbl_x), ("VSS", vss_x), ("VDD", vdd_x)), width, height)


if __name__ == "__main__":
    periphery.main("col_wdrv", draw)
