# col_keeper layout generator

import math
import sys
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "col_keeper")

from agotile.cell import Cell
from agotile.mos import Gate, Node, stack
from agotile.taps import EDGE_TAP_CENTRE, TAP_HEIGHT, tap_row
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402
from periphery import LICON, M1, M2, M3, down, edge_tap, edge_tap_stack, path, pin_strips, poly_contact, snap  # noqa: E402

PORTS = ["KT0", "KT1", "SENSE_N", "RBL", "VDD", "VSS"]


def draw(sizes, frame):
    """Draw the trimmable keeper of one column, as wide as the bitcell.

    Three pfet columns stand in one nwell: leg 1 at the left, the weak leg in the middle and leg 2
    at the right. Their long SENSE_N gates line up in two poly plates across all three, contacted
    at the left edge, and their RBL drains share an li bar at the top. Below the long gates, legs
    1 and 2 carry their enable pfet and, on the same diffusion past a VDD node, the pfet of their
    trim inverter. The trim nfets stand under them along the bottom edge, with the substrate tap.
    Each trim inverter's gates are joined by a poly strip at the left of its column; its output
    goes on li to the enable gate, whose contact is at the left edge for leg 1 and under the weak
    leg for leg 2. SENSE_N enters on met2 at the bottom edge, at the x of the bitcell's WBL strip."""
    cell = Cell("col_keeper", PORTS)
    w = {name: size[0] for name, size in sizes.items()}
    l = {name: size[1] for name, size in sizes.items()}
    width = frame.width
    cap, poly_space, edge_poly = rule("poly.8"), rule("poly.2"), rule("poly.2") // 2
    pad_short, pad_long = LICON + 2 * rule("licon.8"), LICON + 2 * rule("licon.8a")
    end = rule("licon.11") + LICON + rule("licon.5a")
    middle = 2 * rule("licon.11") + LICON
    psd = rule("nsd.5a")
    sense_x, vss_x, rbl_x, vdd_x = frame.x("WBL"), frame.x("VSS"), frame.x("RBL"), frame.x("VDD")
    long_l = {l[name] for name in ("XKWA", "XKWB", "XKL1A", "XKL1B", "XKL2A", "XKL2B")}
    if len(long_l) != 1 or l["XKWA"] != l["XKWB"]:
        raise ValueError("the long SENSE_N gates share two poly plates and must have one length")
    long_l = long_l.pop()

    # place the left-edge contacts, leg 1, the weak leg and leg 2
    left_x = edge_poly + pad_short // 2
    w1 = max(w[n] for n in ("XKL1A", "XKL1B", "XKE1", "XI0P", "XI0N"))
    ww = max(w["XKWA"], w["XKWB"])
    w2 = max(w[n] for n in ("XKL2A", "XKL2B", "XKE2", "XI1P", "XI1N"))
    c1_left = left_x + LICON // 2 + rule("licon.9") + psd
    c1 = c1_left + w1 // 2
    cw_left = c1_left + w1 + rule("difftap.3")
    cw = cw_left + ww // 2
    c2_left = cw_left + ww + rule("difftap.3")
    c2 = c2_left + w2 // 2
    if c2_left + w2 + cap > width - edge_poly:
        raise ValueError("the keeper legs do not fit the column")
    # place the leg-2 enable contact under the weak leg, each trim contact left of its nfet
    ke2_x = c2_left - psd - rule("licon.9") - LICON // 2
    kt0_x = c1 - w["XI0N"] // 2 - rule("licon.14") - LICON // 2
    kt1_x = c2 - w["XI1N"] // 2 - rule("licon.14") - LICON // 2
    # stand the KT1 stack on met2 between the RBL and VDD strips
    kt1_stack_x = snap((frame.tracks["RBL"][1] + frame.tracks["VDD"][0]) // 2)

    # stack the trim nfets over the substrate tap along the bottom edge
    tap_y = EDGE_TAP_CENTRE
    n_low = tap_y + TAP_HEIGHT // 2 + rule("difftap.3")
    n_top = n_low + 2 * end + max(l["XI0N"], l["XI1N"])
    p_low = n_top + rule("difftap.9") + rule("difftap.8")
    # Make K2 longer than the weak leg's VDD node, because the leg-2 enable gate passes under
    # the weak leg at poly.4.
    k2 = end + rule("poly.4")
    # Make the VDD nodes long enough for each enable contact's pad to keep poly.2 from the trim
    # gate strip below it: straight below at leg 1, diagonally across the gap at leg 2.
    vdd1 = snap(max(middle, pad_long + 2 * poly_space - poly_space - l["XKE1"]))
    ke2_drop = end + psd + rule("licon.9") + LICON // 2 + pad_long // 2     # pad bottom under the long gate
    strip_gap = (c2 - w["XI1N"] // 2 - rule("poly.4") - rule("poly.1a")) - (ke2_x + pad_short // 2)
    rise = math.isqrt(max(0, poly_space ** 2 - strip_gap ** 2)) + 1 if strip_gap < poly_space else 0
    vdd2 = snap(max(middle, rule("poly.7") + rule("poly.4"), ke2_drop + rise - k2 - l["XKE2"]))
    below1 = end + l["XI0P"] + vdd1 + l["XKE1"] + poly_space
    below2 = end + l["XI1P"] + vdd2 + l["XKE2"] + k2
    ga_low = p_low + max(below1, below2)
    gb_top = ga_low + 2 * long_l + poly_space
    legs_top = gb_top + end
    rbl_y = legs_top - rule("licon.5a") - LICON // 2
    ntap_y = legs_top + rule("difftap.3") + TAP_HEIGHT // 2
    well_top = legs_top + rule("difftap.8")
    height = snap(max(ntap_y + TAP_HEIGHT // 2 + rule("difftap.10"), well_top + -(-rule("nwell.2a") // 2)))

    # draw the legs from the top: RBL, the long gates, the enable and trim pfets
    col1 = stack(cell, c1, legs_top, [
        Node("RBL"), Gate("XKL1B", "SENSE_N", w["XKL1B"], long_l, "pfet_01v8"), Node("K1B", contact=False),
        Gate("XKL1A", "SENSE_N", w["XKL1A"], long_l, "pfet_01v8"), Node("K1", contact=False),
        Gate("XKE1", "KT0_N", w["XKE1"], l["XKE1"], "pfet_01v8"), Node("VDD", length=vdd1),
        Gate("XI0P", "KT0", w["XI0P"], l["XI0P"], "pfet_01v8"), Node("KT0_N")], bulk="VDD")
    weak = stack(cell, cw, legs_top, [
        Node("RBL"), Gate("XKWB", "SENSE_N", w["XKWB"], long_l, "pfet_01v8"), Node("KW", contact=False),
        Gate("XKWA", "SENSE_N", w["XKWA"], long_l, "pfet_01v8"), Node("VDD")], bulk="VDD")
    col2 = stack(cell, c2, legs_top, [
        Node("RBL"), Gate("XKL2B", "SENSE_N", w["XKL2B"], long_l, "pfet_01v8"), Node("K2B", contact=False),
        Gate("XKL2A", "SENSE_N", w["XKL2A"], long_l, "pfet_01v8"), Node("K2", contact=False, length=k2),
        Gate("XKE2", "KT1_N", w["XKE2"], l["XKE2"], "pfet_01v8"), Node("VDD", length=vdd2),
        Gate("XI1P", "KT1", w["XI1P"], l["XI1P"], "pfet_01v8"), Node("KT1_N")], bulk="VDD")
    n0 = stack(cell, c1, n_top, [Node("KT0_N"), Gate("XI0N", "KT0", w["XI0N"], l["XI0N"], "nfet_01v8"), Node("VSS")], bulk="VSS")
    n1 = stack(cell, c2, n_top, [Node("KT1_N"), Gate("XI1N", "KT1", w["XI1N"], l["XI1N"], "nfet_01v8"), Node("VSS")], bulk="VSS")
    if col1.diff[1] < p_low or col2.diff[1] < p_low:
        raise ValueError("the trim pfets come under difftap.9 from the trim nfets")
    ga = col1.gates["XKL1A"]
    if weak.gates["XKWA"][1] != ga[1] or col2.gates["XKL2A"][1] != ga[1]:
        raise ValueError("the long gates of the three legs do not line up")

    # join the SENSE_N plates across the legs and at the left, and contact them
    plate_left, plate_right = c1_left - cap, c2_left + w2 + cap
    for name in ("XKL1A", "XKL1B"):
        g = col1.gates[name]
        cell.rect("poly", plate_left, g[1], plate_right, g[3])
    strip_right = c1_left - rule("poly.4")
    strip = (strip_right - rule("poly.1a"), strip_right)
    cell.rect("poly", strip[0], ga[1], strip_right, col1.gates["XKL1B"][3])
    sense_y = ga[1] + 2 * pad_long
    poly_contact(cell, left_x, sense_y)
    cell.rect("poly", left_x, sense_y - pad_long // 2, strip_right, sense_y + pad_long // 2)
    cell.cut("li", "met1", left_x, sense_y, long_above="x")
    cell.wire("met1", left_x, sense_y, sense_x, sense_y, M1)
    cell.cut("met1", "met2", sense_x, sense_y, long_below="y", long_above="y")
    cell.pin("SENSE_N", "met2", sense_x - M2 // 2, 0, sense_x + M2 // 2, sense_y + (rule("via.1a") + 2 * rule("m2.5")) // 2)

    # join each trim nfet gate to its pfet gate with a strip at the left
    gate_y = {}
    for net, n, ngate, col, pgate, x in (("KT0", n0, "XI0N", col1, "XI0P", kt0_x), ("KT1", n1, "XI1N", col2, "XI1P", kt1_x)):
        gn, gp = n.gates[ngate], col.gates[pgate]
        right = gn[0] - rule("poly.4")
        cell.rect("poly", right - rule("poly.1a"), gn[1], right, gp[3])
        gate_y[net] = down((gn[1] + gn[3]) // 2)
        poly_contact(cell, x, gate_y[net])
        cell.rect("poly", x, gn[1], gn[0], gn[3])

    # contact the enable gates, leg 1's at the left edge and leg 2's under the weak leg
    ke1, ke2 = col1.gates["XKE1"], col2.gates["XKE2"]
    ke1_y = ga[1] - poly_space - pad_long // 2
    cell.rect("poly", left_x, ke1[1], ke1[0], ke1[3])
    poly_contact(cell, left_x, ke1_y)
    weak_psdm = weak.diff[1] - psd
    ke2_y = min((ke2[1] + ke2[3]) // 2, weak_psdm - rule("licon.9") - LICON // 2)
    cell.rect("poly", ke2_x, ke2[1], ke2[0], ke2[3])
    poly_contact(cell, ke2_x, ke2_y)

    # run each trim output on li up to its pfet drain and over to its enable contact
    turn_y = snap((n_top + p_low) // 2)
    for n, col, contact_x, contact_y in ((n0, col1, left_x, ke1_y), (n1, col2, ke2_x, ke2_y)):
        x = (n.diff[0] + n.diff[2]) // 2
        cell.wire("li", x, n.nodes[0][1], x, col.nodes[-1][1])
        path(cell, "li", [(x, turn_y), (contact_x, turn_y), (contact_x, contact_y)])

    # bring KT0 straight down from its line, and KT1 on met1 from a stack between the strips
    kt0_line = gate_y["KT0"]
    kt1_line = kt0_line + M3 + rule("m3.2")
    periphery.to_line(cell, kt0_x, kt0_line)
    cell.cut("li", "met1", kt1_x, gate_y["KT1"], long_above="x")
    path(cell, "met1", [(kt1_x, gate_y["KT1"]), (kt1_stack_x, gate_y["KT1"]), (kt1_stack_x, kt1_line)], M1)
    periphery.to_line(cell, kt1_stack_x, kt1_line, bottom="met1")
    for net, y in (("KT0", kt0_line), ("KT1", kt1_line)):
        cell.pin(net, "met3", 0, y - M3 // 2, width, y + M3 // 2)

    # tie both trim nfet sources into the substrate tap
    tap = periphery.edge_tap_span(frame, width)
    edge_tap(cell, *tap, 0)
    edge_tap_stack(cell, vss_x, 0)
    path(cell, "li", [(c1, n0.nodes[-1][1]), (c1, tap_y), (c2, tap_y), (c2, n1.nodes[-1][1])])

    # join the VDD nodes to the VDD strip, leg 2's on li and the others on met1
    vdd2_y = col2.nodes[-2][1]
    cell.rect("li", c2, vdd2_y - LICON // 2, vdd_x + LICON // 2 + rule("li.5"), vdd2_y + LICON // 2)
    cell.via_stack("li", "met2", vdd_x, vdd2_y, long="x")
    vdd1_y = col1.nodes[-2][1]
    cell.cut("li", "met1", c1, vdd1_y, long_above="x")
    path(cell, "met1", [(c1, vdd1_y), (vdd_x, vdd1_y), (vdd_x, vdd2_y)], M1)
    weak_y = weak.nodes[-1][1]
    cell.cut("li", "met1", cw, weak_y, long_above="x")
    path(cell, "met1", [(cw, weak_y), (vdd_x, weak_y), (vdd_x, vdd1_y)], M1)

    # join the three RBL drains on li and drop them to the RBL strip
    cell.rect("li", c1, rbl_y - LICON // 2, c2, rbl_y + LICON // 2)
    cell.via_stack("li", "met2", rbl_x, rbl_y, long="x")

    # cover the legs with one nwell, which meets the top edge only right of the bitcell's tap
    tap_row(cell, "n", frame.well_edge + rule("difftap.10"), width - rule("difftap.10"), ntap_y)
    cell.via_stack("li", "met2", vdd_x, ntap_y)
    cell.rect("nwell", 0, p_low - rule("difftap.8"), width, well_top)
    cell.rect("nwell", frame.well_edge, well_top, width, height)

    # pin the strips from edge to edge
    return pin_strips(cell, (("RBL", rbl_x), ("VSS", vss_x), ("VDD", vdd_x)), width, height)


if __name__ == "__main__":
    periphery.main("col_keeper", draw)
