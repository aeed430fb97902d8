# col_sense layout generator

import sys
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "col_sense")

from agotile.cell import Cell
from agotile.mos import Gate, Node, stack
from agotile.taps import EDGE_TAP_CENTRE, TAP_HEIGHT, tap_row
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402
from periphery import LI, LICON, M1, M2, down, edge_tap, edge_tap_stack, node_contacts, pin_strips, poly_contact, snap, tie_to_vdd  # noqa: E402

PORTS = ["RBL", "SENSE_N", "Q", "VDD", "VSS"]


def draw(sizes, frame):
    """Draw the read sense of one column, as wide as the bitcell.

    The long sense nfet stands at the left of the lower part, beside the output inverter (its
    nfet in the middle, its pfet in the nwell at the right, their gate contact in the gap). The
    wide sense pfet spans the upper part, in an nwell that widens there to hold it and that
    meets the edges only at the right. Both sense gates go on met1 to the RBL strip. SENSE_N
    leaves on met2 at the top edge and Q on met2 at the bottom edge, both at the x of the
    bitcell's WBL strip, which this cell does not carry."""
    cell = Cell("col_sense", PORTS)
    (wsp, lsp), (wsn, lsn) = sizes["XSP"], sizes["XSN"]
    (wop, lop), (won, lon) = sizes["XOP"], sizes["XON"]
    width = frame.width
    cap, edge_poly = rule("poly.8"), rule("poly.2") // 2
    out_x, vss_x, rbl_x, vdd_x = frame.x("WBL"), frame.x("VSS"), frame.x("RBL"), frame.x("VDD")
    end = rule("licon.11") + LICON + rule("licon.5a")
    contact_gap = LI + rule("li.3")

    # place the sense nfet, the output nfet, its gate contact and the output pfet
    sn_left = edge_poly + cap
    xsn = sn_left + wsn // 2
    on_left = snap(sn_left + wsn + 2 * cap + rule("poly.2"))
    xon = on_left + won // 2
    on_right = on_left + won
    xc = on_right + rule("licon.14") + LICON // 2
    op_left = snap(max(xc + LICON // 2 + rule("licon.9") + rule("nsd.5a"), on_right + rule("difftap.9") + rule("difftap.8")))
    xop = op_left + wop // 2
    if op_left + wop + cap > width - edge_poly:
        raise ValueError("the output pfet does not fit the column")
    well_low = max(on_right + rule("difftap.9"), op_left - rule("difftap.8"), frame.well_edge)

    # push the sense pfet right to its poly margin, its gate contact left of it
    sp_right = width - edge_poly - cap
    sp_left = sp_right - wsp
    xsp = sp_left + wsp // 2
    spc_x = sp_left - rule("nsd.5a") - rule("licon.9") - LICON // 2
    if spc_x - LICON // 2 - rule("licon.8a") < edge_poly:
        raise ValueError("XSP leaves no room for its gate contact in the column")
    well_wide = sp_left - rule("difftap.8")

    # stack the lower part on the substrate tap along the bottom edge
    tap_edge = EDGE_TAP_CENTRE
    low = tap_edge + TAP_HEIGHT // 2 + rule("difftap.3")
    top_out = low + 2 * end + max(lon, lop)
    top_sn = low + 2 * end + lsn
    # keep the widened well of the upper part difftap.9 from the lower nfets
    band_low = max(top_sn, top_out) + rule("difftap.9")
    sp_low = band_low + rule("difftap.8")
    sp_top = sp_low + 2 * end + lsp
    band_high = sp_top + rule("difftap.8")
    ntap_y = sp_top + rule("difftap.3") + TAP_HEIGHT // 2
    # Keep the widened well half nwell.2a from the top edge, where only its right part may meet
    # the edge.
    height = max(ntap_y + TAP_HEIGHT // 2 + rule("difftap.10"), band_high + -(-rule("nwell.2a") // 2))
    height = snap(height)

    # draw the devices
    sn = stack(cell, xsn, top_sn, [Node("SENSE_N"), Gate("XSN", "RBL", wsn, lsn, "nfet_01v8"), Node("VSS")], bulk="VSS")
    on = stack(cell, xon, top_out, [Node("Q"), Gate("XON", "SENSE_N", won, lon, "nfet_01v8"), Node("VSS")], bulk="VSS")
    op = stack(cell, xop, top_out, [Node("Q"), Gate("XOP", "SENSE_N", wop, lop, "pfet_01v8"), Node("VDD")], bulk="VDD")
    sp = stack(cell, xsp, sp_top, [Node("VDD"), Gate("XSP", "RBL", wsp, lsp, "pfet_01v8"), Node("SENSE_N")], bulk="VDD")
    for s, w in ((sn, wsn), (on, won), (op, wop), (sp, wsp)):
        x = (s.diff[0] + s.diff[2]) // 2
        for _, y, _ in (s.nodes[0], s.nodes[-1]):
            node_contacts(cell, x, y, w)

    # draw the taps and the nwell, widened around the sense pfet
    tap = periphery.edge_tap_span(frame, op_left - 2 * rule("nsd.5a") - rule("nsd.1"))
    tap_y = edge_tap(cell, *tap, 0)
    edge_tap_stack(cell, vss_x, 0)
    tap_row(cell, "n", frame.well_edge + rule("difftap.10"), width - rule("difftap.10"), ntap_y)
    cell.rect("nwell", well_low, 0, width, band_low)
    cell.rect("nwell", well_wide, band_low, width, band_high)
    cell.rect("nwell", frame.well_edge, band_high, width, height)

    # join the output gates and contact them in the gap
    g_on, g_op = on.gates["XON"], op.gates["XOP"]
    bar = (max(g_on[1], g_op[1]), min(g_on[3], g_op[3]))
    cell.rect("poly", g_on[2], bar[0], g_op[0], bar[1])
    out_gate_y = down((bar[0] + bar[1]) // 2)
    poly_contact(cell, xc, out_gate_y, li="y")

    # tie the nfet sources into the edge tap, and the pfet sources and well tap to VDD
    cell.wire("li", xsn, sn.nodes[-1][1], xsn, tap_y)
    cell.wire("li", vss_x, on.nodes[-1][1], vss_x, tap_y)
    cell.wire("li", xsn, tap_y, vss_x, tap_y)
    tie_to_vdd(cell, ((xop, op.nodes[-1][1]), (xsp, sp.nodes[0][1])), vdd_x, ntap_y)

    # join the output drains on met1 and take Q out at the bottom edge
    q_y = on.nodes[0][1]
    cell.cut("li", "met1", xon, q_y, long_above="x")
    cell.cut("li", "met1", xop, q_y, long_above="x")
    cell.wire("met1", out_x, q_y, xop, q_y, M1)
    cell.cut("met1", "met2", out_x, q_y, long_below="y", long_above="y")
    q_top = q_y + (rule("via.1a") + 2 * rule("m2.5")) // 2
    cell.pin("Q", "met2", out_x - M2 // 2, 0, out_x + M2 // 2, q_top)

    # take SENSE_N out at the top edge, join the sense pfet's drain to it, and bring it down
    # the gap to the output gate
    sn_y = sn.nodes[0][1]
    cell.rect("li", xsn, sn_y - LICON // 2, out_x + LICON // 2 + rule("li.5"), sn_y + LICON // 2)
    cell.via_stack("li", "met2", out_x, sn_y, long="x")
    strip_low = sn_y - (rule("via.1a") + 2 * rule("m2.5")) // 2
    cell.pin("SENSE_N", "met2", out_x - M2 // 2, strip_low, out_x + M2 // 2, height)
    cell.wire("met1", out_x, sn_y, xc, sn_y, M1)
    cell.cut("li", "met1", xc, sn_y, long_above="x")
    cell.wire("li", xc, sn_y, xc, out_gate_y)
    sp_drain_y = sp.nodes[-1][1]
    pitch = LICON + rule("licon.2")
    drain_x = xsp - (wsp // 2 - rule("licon.5c") - LICON // 2) // pitch * pitch
    cell.cut("li", "met1", drain_x, sp_drain_y, long_above="x")
    cell.wire("met1", out_x, sp_drain_y, drain_x, sp_drain_y, M1)
    cell.cut("met1", "met2", out_x, sp_drain_y, long_below="y", long_above="y")

    # contact both sense gates and join them to the RBL strip on met1
    g_sn = sn.gates["XSN"]
    snc_x = g_sn[2] + rule("licon.14") + LICON // 2
    snc_y = snap(max(on.diff[3] + rule("licon.14") + LICON // 2 + LICON, (g_sn[1] + g_sn[3]) // 2))
    pad = LICON + 2 * rule("licon.8")
    cell.rect("poly", g_sn[2], snc_y - pad // 2, snc_x, snc_y + pad // 2)
    poly_contact(cell, snc_x, snc_y, poly="x", li="x")
    cell.cut("li", "met1", snc_x, snc_y, long_above="x")
    cell.wire("met1", snc_x, snc_y, rbl_x, snc_y, M1)
    cell.cut("met1", "met2", rbl_x, snc_y, long_below="y", long_above="y")
    g_sp = sp.gates["XSP"]
    spc_y = down((g_sp[1] + g_sp[3]) // 2)
    cell.rect("poly", spc_x, g_sp[1], g_sp[0], g_sp[3])
    poly_contact(cell, spc_x, spc_y, poly="y", li="x")
    rbl_y = spc_y + contact_gap
    cell.wire("li", spc_x, spc_y, spc_x, rbl_y)
    cell.cut("li", "met1", spc_x, rbl_y, long_above="x")
    cell.wire("met1", spc_x, rbl_y, rbl_x, rbl_y, M1)
    cell.cut("met1", "met2", rbl_x, rbl_y, long_below="y", long_above="y")

    # pin the strips from edge to edge
    return pin_strips(cell, (("RBL", rbl_x), ("VSS", vss_x), ("VDD", vdd_x)), width, height)


if __name__ == "__main__":
    periphery.main("col_sense", draw)
