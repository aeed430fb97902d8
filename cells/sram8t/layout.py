# sram8t layout generator

import argparse
import math
from pathlib import Path

from agotile.command import quiet_interrupt

quiet_interrupt(__name__, "sram8t")

from agotile import netlist, tech
from agotile.cell import Cell
from agotile.mos import Gate, Node, cross_pair, stack
from agotile.taps import EDGE_TAP_CENTRE, TAP_HEIGHT, edge_tap_row, tap_row
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[2]
PORTS = ["WBL", "RBL", "WWL", "RWL", "W0", "VDD", "VSS"]


DEVICES = ("XPU1", "XPU2", "XPD1", "XPD2", "XTWA", "XAX", "XRA", "XRWA")


def load_sizes(path=ROOT / "design" / "sizes.json"):
    return tech.read_sizes(path, "sram8t", DEVICES)


def draw(sizes):
    """Draw the bitcell tile.

    Three vertical diffusions carry the devices: A (write port and the Q pull-down with its
    write assist), B (read port and the QB pull-down) and C (the two hvt pull-ups). The QB gates
    of all three share one poly bar, with its contact between A and B, and the Q gates of B and
    C another, with its contact between B and C. The word lines run on met3, the bit lines and
    supplies on met2. The substrate tap runs along the bottom edge, EDGE_GAP inside it, where the
    mirrored neighbour's tap faces it across the seam."""
    cell = Cell("sram8t", PORTS)
    w = {name: size[0] for name, size in sizes.items()}
    l = {name: size[1] for name, size in sizes.items()}
    cap, pad_enc, pad_dir = rule("poly.8"), rule("licon.8"), rule("licon.8a")
    lic = rule("licon.1")
    end = rule("licon.11") + lic + rule("licon.5a")
    # contacted node between B's VSS and C's VDD gates, one length so the Q gates line up
    node = step(w, "XRWA", "XPD2", 2 * rule("licon.11") + lic)
    pad = lic + 2 * pad_enc                               # poly pad across its short side
    li = rule("li.1")

    # columns
    margin_licon = (rule("licon.15"), rule("licon.15") + lic)   # word-line contacts at the left edge
    wa = max(w["XAX"], w["XPD1"], w["XTWA"])
    wb = max(w["XRA"], w["XRWA"], w["XPD2"])
    wc = max(w["XPU1"], w["XPU2"])
    xa = tech.snap(margin_licon[1] + rule("licon.14") + wa // 2)
    a_right = xa + wa // 2
    gap_ab = max(2 * rule("licon.14") + lic, 2 * cap + rule("poly.2"))
    qb_x = a_right + gap_ab // 2 // tech.GRID * tech.GRID  # QB contact between A and B
    xb = tech.snap(a_right + gap_ab + wb // 2)
    b_right = xb + wb // 2
    gap_licon = b_right + rule("licon.14")                # left edge of the licons between B and C
    gap_x = gap_licon + lic // 2
    xc = gap_licon + lic + rule("licon.9") + rule("nsd.5a") + wc // 2
    width = tech.snap(xc + wc // 2 + cap + rule("poly.2") // 2)
    well_left = b_right + rule("difftap.9")
    if xc - wc // 2 - rule("difftap.8") < well_left:
        raise ValueError("the pull-ups stand under difftap.8 from the nwell edge")

    # rows, from the bottom edge of the QB gates at y = 0 (shifted up at the end)
    qb_pad_top = pad                                      # QB contact pad between A and B
    a_top = l["XPD1"] + (rule("lvtn.4b") + rule("lvtn.3b")) + l["XAX"] + end
    # the RWL bar clears the QB pad, and the RBL stack's met1 clears the Q row on met1
    q_row_top = max(l["XPD1"] + (rule("lvtn.4b") + rule("lvtn.3b")) // 2,
                    l["XPU1"] + end - rule("licon.5a") - lic // 2) + (rule("ct.1") + 2 * rule("m1.4")) // 2
    rbl_stack = rule("licon.5a") + lic // 2 + rule("via.1a") // 2 + rule("via.5a")
    n2 = tech.snap(max(step(w, "XRA", "XRWA", rule("poly.2")), qb_pad_top + rule("poly.2") - l["XRWA"],
                  q_row_top + rule("m1.2") + rbl_stack - end - l["XRA"] - l["XRWA"]))
    b_top = l["XRWA"] + n2 + l["XRA"] + end
    c_top = l["XPU1"] + end

    a = stack(cell, xa, a_top, [
        Node("WBL"), Gate("XAX", "WWL", w["XAX"], l["XAX"], "nfet_01v8_lvt"),
        Node("Q", length=rule("lvtn.4b") + rule("lvtn.3b")), Gate("XPD1", "QB", w["XPD1"], l["XPD1"], "nfet_01v8"),
        Node("N1", contact=False), Gate("XTWA", "W0", w["XTWA"], l["XTWA"], "nfet_01v8"),
        Node("VSS")], bulk="VSS")
    b = stack(cell, xb, b_top, [
        Node("RBL"), Gate("XRA", "RWL", w["XRA"], l["XRA"], "nfet_01v8"),
        Node("N2", contact=False, length=n2), Gate("XRWA", "QB", w["XRWA"], l["XRWA"], "nfet_01v8"),
        Node("VSS", length=node), Gate("XPD2", "Q", w["XPD2"], l["XPD2"], "nfet_01v8"),
        Node("QB")], bulk="VSS")
    if wc != w["XPU1"] or wc != w["XPU2"] or l["XPU1"] != l["XPU2"]:
        raise ValueError("the pull-ups share one cross-coupled pair and must have one size")
    c = cross_pair(cell, xc, c_top, "pfet_01v8_hvt", ("XPU1", "XPU2"), "Q", "QB", "VDD", wc, l["XPU1"],
                   bulk="VDD", common_length=node)
    nodes = {(col, net): y for col, s in (("a", a), ("b", b), ("c", c)) for net, y, _ in s.nodes}

    # taps: substrate under A along the bottom edge, and well above C
    tap_edge = EDGE_TAP_CENTRE                            # tap centre to the bottom edge
    # lift the tap's stack off the edge, clear of the mirrored neighbour's mcon and met1
    lift = max(rule("ct.2") // 2 + rule("ct.1") // 2, rule("m1.2") // 2 + rule("via.1a") // 2 + rule("via.4a"))
    qb_low = nodes[("b", "QB")]
    ptap_y = min(a.diff[1] - rule("difftap.3") - TAP_HEIGHT // 2,
                 qb_low - li // 2 - rule("li.3") - li // 2 - max(0, lift - tap_edge))
    ptap_y -= ptap_y % tech.GRID
    bottom = ptap_y - tap_edge
    ptap_right = xb - wb // 2 - rule("difftap.3")
    tap_margin = rule("difftap.3") // 2 + tech.GRID
    edge_tap_row(cell, "p", tap_margin, ptap_right, bottom)
    ntap_y = tech.snap(c.diff[3] + rule("difftap.3") + TAP_HEIGHT // 2)
    ntap = tap_row(cell, "n", xc - wc // 2, xc + wc // 2, ntap_y)
    top = max(ntap[3] + rule("difftap.10"), a.diff[3] + tap_margin, b.diff[3] + tap_margin)
    bottom = min(bottom, b.diff[1] - tap_margin, c.diff[1] - tap_margin)

    # QB poly: one bar through A, B and C, with its contact between A and B
    cell.rect("poly", xa - wa // 2 - cap, 0, xc + wc // 2 + cap, min(l["XPD1"], l["XRWA"], l["XPU1"]))
    qb_y = pad // 2 // tech.GRID * tech.GRID
    cell.cut("poly", "li", qb_x, qb_y, long_below="x", long_above="y")
    # join the pad to the read-assist gate, which may be narrower than column B
    cell.rect("poly", qb_x, 0, b.gates["XRWA"][0], min(pad, l["XRWA"]))

    # Q poly: the bar through B and C, with its contact between B and C, clear of the QB bar
    q_gate = b.gates["XPD2"]
    q_top = min(q_gate[3], c.gates["XPU2"][3])
    cell.rect("poly", xb - wb // 2 - cap, q_top - min(l["XPD2"], l["XPU2"]), xc + wc // 2 + cap, q_top)
    q_y = -rule("poly.2") - pad // 2
    q_y -= q_y % tech.GRID
    cell.cut("poly", "li", gap_x, q_y, long_below="x", long_above="y")
    # join the pad to the Q gate of C, which may be longer than the bar
    pu2 = c.gates["XPU2"]
    cell.rect("poly", gap_x, pu2[1], pu2[0], pu2[3])
    if q_y - pad // 2 >= q_top:
        raise ValueError("the Q contact pad does not reach the Q bar")

    # RWL poly: from B to a contact between B and C, above the read assist and clear of Q's li
    ra = b.gates["XRA"]
    q_high = nodes[("c", "Q")]
    rwl_y = tech.snap(max(l["XRWA"] + rule("poly.2") + pad_enc + lic // 2,
                     q_high + lic // 2 + rule("li.3") + rule("li.5") + lic // 2))
    cell.rect("poly", ra[2], ra[1], gap_x, ra[3])
    cell.cut("poly", "li", gap_x, rwl_y, long_below="x", long_above="y")
    if rwl_y > ra[1]:
        cell.rect("poly", gap_x - lic // 2 - pad_dir, ra[1], gap_x + lic // 2 + pad_dir, rwl_y)

    # WWL and W0 poly: out to contacts at the left edge, the W0 pad hanging below its gate
    margin_x = (margin_licon[0] + margin_licon[1]) // 2
    word_y = {}
    for net, gate in (("WWL", "XAX"), ("W0", "XTWA")):
        g = a.gates[gate]
        gy = (g[1] + g[3]) // 2 // tech.GRID * tech.GRID
        if net == "W0":
            gy = min(gy, g[3] - pad // 2)
        word_y[net] = gy
        cell.rect("poly", 0, g[1], g[0], g[3])
        cell.cut("poly", "li", margin_x, gy, long_below="x", long_above="y")
        cell.rect("poly", 0, gy - lic // 2 - pad_enc, margin_x, gy + lic // 2 + pad_enc)

    # well: one stripe from the B-C gap to the right edge, for the whole height
    cell.rect("nwell", well_left, bottom, width, top)

    # li: QB from its contact down the A-B gap and across to B's QB contact
    cell.wire("li", qb_x, qb_y, qb_x, qb_low - li // 2)
    cell.rect("li", qb_x - li // 2, qb_low - li // 2, xb, qb_low + li // 2)

    # li: Q from its contact up the B-C gap and across to C's Q contact
    cell.wire("li", gap_x, q_y, gap_x, q_high + li // 2)
    cell.rect("li", gap_x - li // 2, q_high - li // 2, xc, q_high + li // 2)

    # li: A's VSS down into the substrate tap, and the tap across to the VSS rail
    vss_x = qb_x
    cell.wire("li", xa, nodes[("a", "VSS")], xa, ptap_y)
    cell.wire("li", xa, ptap_y, vss_x, ptap_y)

    # met1: Q from A's contact across to C's
    qa_y = nodes[("a", "Q")]
    cell.cut("li", "met1", xa, qa_y, long_above="x")
    cell.cut("li", "met1", xc, q_high, long_above="x")
    m1 = rule("ct.1") + 2 * rule("m1.4")
    cell.wire("met1", xa, q_high, xc, q_high, m1)
    m1_pad = rule("ct.1") + 2 * rule("m1.5")
    cell.rect("met1", xa - m1_pad // 2, min(qa_y, q_high) - m1 // 2, xa + m1_pad // 2, max(qa_y, q_high) + m1 // 2)
    cell.label("Q", "met1", (xa + xc) // 2 // tech.GRID * tech.GRID, q_high)

    # met1: QB from B's bottom contact across to C's
    qb_bottom = nodes[("c", "QB")]
    cell.cut("li", "met1", xb, qb_low, long_above="x")
    cell.cut("li", "met1", xc, qb_bottom, long_above="x")
    cell.wire("met1", xb, qb_low, xc, qb_low, m1)
    cell.rect("met1", xc - m1_pad // 2, min(qb_low, qb_bottom) - m1 // 2, xc + m1_pad // 2, max(qb_low, qb_bottom) + m1 // 2)
    cell.label("QB", "met1", (xb + xc) // 2 // tech.GRID * tech.GRID, qb_low)

    # met1: B's VSS across to the VSS rail in the A-B gap
    b_vss = nodes[("b", "VSS")]
    cell.cut("li", "met1", xb, b_vss, long_above="x")
    cell.wire("met1", vss_x, b_vss, xb, b_vss, m1)
    cell.cut("met1", "met2", vss_x, b_vss)

    # bit lines and supplies: vertical met2, each joined by a via stack
    cell.via_stack("li", "met2", xa, nodes[("a", "WBL")])
    cell.via_stack("li", "met2", xb, nodes[("b", "RBL")])
    tap_stack_y = bottom + lift
    low, high = sorted((ptap_y, tap_stack_y))
    cell.rect("li", vss_x - li // 2, low - li // 2, vss_x + li // 2, high + li // 2)
    cell.via_stack("li", "met2", vss_x, tap_stack_y, long="x")
    cell.via_stack("li", "met2", xc, nodes[("c", "VDD")], long="x")
    cell.via_stack("li", "met2", xc, ntap_y)
    m2 = rule("via.1a") + 2 * rule("m2.4")
    for net, x in (("WBL", xa), ("VSS", vss_x), ("RBL", xb), ("VDD", xc)):
        cell.pin(net, "met2", x - m2 // 2, bottom, x + m2 // 2, top)

    # word lines: met3 tracks across the cell, each fed by a stack from its poly contact
    m3 = rule("via2.1a") + 2 * rule("m3.4")
    pitch = m3 + rule("m3.2")
    rwl_track = tech.snap(top - rule("m3.2") // 2 - m3 // 2)
    tracks = {"RWL": rwl_track, "WWL": rwl_track - pitch, "W0": rwl_track - 2 * pitch}
    if tracks["W0"] - m3 // 2 < bottom + rule("m3.2") // 2:
        raise ValueError("the word-line tracks do not fit the tile height")
    link(cell, "li", gap_x, rwl_y, gap_x, rwl_track)
    cell.via_stack("li", "met3", gap_x, rwl_track)
    # keep each via2 half the via2 spacing from the edge, clear of the mirrored neighbour's
    stack_x = max(margin_x, tech.snap(rule("via2.2") // 2 + rule("via2.1a") // 2))
    half1 = (rule("via.1a") + 2 * rule("via.5a")) // 2
    half2 = (rule("via2.1a") + 2 * rule("via2.4a")) // 2
    spans = {net: sorted((word_y[net], tracks[net])) for net in ("WWL", "W0")}
    if spans["W0"][1] + rule("li.3") + lic + 2 * rule("li.5") > spans["WWL"][0]:
        raise ValueError("the WWL and W0 li at the left edge come under li.3 from each other")
    for net in ("WWL", "W0"):
        gy, ty = word_y[net], tracks[net]
        link(cell, "li", margin_x, gy, margin_x, ty)
        link(cell, "li", margin_x, ty, stack_x, ty)
        cell.via_stack("li", "met3", stack_x, ty)
        # carry the met1 and met2 pads to the left edge, where they merge with the mirrored
        # neighbour's, which would otherwise stand under m1.2 and m2.2 from them
        cell.rect("met1", 0, ty - half1, stack_x, ty + half1)
        cell.rect("met2", 0, ty - half2, stack_x, ty + half2)
    for net, y in tracks.items():
        cell.pin(net, "met3", 0, y - m3 // 2, width, y + m3 // 2)

    # move the lower left corner to the origin
    shift(cell, -bottom)
    cell.set_size(width, top - bottom)
    return cell


def step(w, upper, lower, least):
    """Least length of a node between two gates, with room for a change of width."""
    if w[upper] != w[lower]:
        return max(least, rule("poly.7") + rule("poly.4"))
    return least


def link(cell, layer, x1, y1, x2, y2):
    if (x1, y1) != (x2, y2):
        cell.wire(layer, x1, y1, x2, y2)


def shift(cell, dy):
    for layer, rects in cell.shapes.items():
        cell.shapes[layer] = [(x1, y1 + dy, x2, y2 + dy) for x1, y1, x2, y2 in rects]
    cell.labels = [(net, layer, x, y + dy) for net, layer, x, y in cell.labels]
    for pin in cell.pins:
        x1, y1, x2, y2 = pin.box
        pin.box = (x1, y1 + dy, x2, y2 + dy)


def main():
    parser = argparse.ArgumentParser(description="Draw sram8t and write its GDS and SPICE.")
    parser.add_argument("--sizes", default=ROOT / "design" / "sizes.json")
    parser.add_argument("--gds", default=ROOT / "build" / "gds" / "sram8t.gds")
    parser.add_argument("--spice", default=ROOT / "build" / "netlist" / "sram8t.spice")
    args = parser.parse_args()
    try:
        cell = draw(load_sizes(args.sizes))
        netlist.write_gds_and_spice(cell, args.gds, args.spice)
    except (ValueError, OSError) as error:
        parser.exit(1, f"sram8t: error: {' '.join(str(error).split())}\n")
    print(f"sram8t: {cell.width / 1000:.3f} x {cell.height / 1000:.3f} um = "
          f"{cell.width * cell.height / 1e6:.3f} um2, {len(cell.devices)} devices")


if __name__ == "__main__":
    main()
