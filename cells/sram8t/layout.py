# sram8t layout generator

import argparse
import json
import math
from pathlib import Path

from agotile import netlist, tech
from agotile.cell import Cell
from agotile.mos import Gate, Node, cross_pair, stack
from agotile.taps import TAP_HEIGHT, tap_row
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[2]
PORTS = ["WBL", "RBL", "WWL", "RWL", "W0", "VDD", "VSS"]


def load_sizes(path=ROOT / "design" / "sizes.json"):
    sizes = json.loads(Path(path).read_text())["sram8t"]
    out = {}
    for name, size in sizes.items():
        w, l = round(size["w"] * 1000, 3), round(size["l"] * 1000, 3)
        out[name] = (tech.on_grid(w, f"{name} width"), tech.on_grid(l, f"{name} length"))
    return out


def snap(value):
    return -(-value // tech.GRID) * tech.GRID


def draw(sizes):
    """Draw the bitcell tile.

    Three vertical diffusions carry the devices: A (write port and the Q pull-down with its
    write assist), B (read port and the QB pull-down) and C (the two hvt pull-ups). The QB gates
    of all three share one poly bar, and the Q gates of B and C another. The word lines run on
    met3, the bit lines and supplies on met2."""
    cell = Cell("sram8t", PORTS)
    w = {name: size[0] for name, size in sizes.items()}
    l = {name: size[1] for name, size in sizes.items()}
    cap, pad_enc, pad_dir = rule("poly.8"), rule("licon.8"), rule("licon.8a")
    lic = rule("licon.1")
    end = rule("licon.11") + lic + rule("licon.5a")

    # columns
    margin_licon = (100, 100 + lic)                       # word-line contacts at the left edge
    wa = max(w["XAX"], w["XPD1"], w["XTWA"])
    wb = max(w["XRA"], w["XRWA"], w["XPD2"])
    wc = max(w["XPU1"], w["XPU2"])
    xa = snap(margin_licon[1] + rule("licon.14") + wa // 2)
    gap_ab = 2 * cap + rule("poly.2")
    xb = xa + wa // 2 + gap_ab + wb // 2
    gap_licon = xb + wb // 2 + rule("licon.14")           # left edge of the licons between B and C
    gap_x = gap_licon + lic // 2
    xc = gap_licon + lic + rule("licon.9") + rule("nsd.5a") + wc // 2
    q_licon = xc + wc // 2 + rule("licon.9") + rule("nsd.5a")
    q_x = q_licon + lic // 2
    width = snap(q_x + lic // 2 + pad_enc + rule("poly.2") // 2)
    well_left = xb + wb // 2 + rule("difftap.9")

    # rows, from the top edge of the QB gates at y = 0 (shifted up at the end)
    band3 = -(l["XRWA"] + 2 * rule("licon.11") + lic)     # top edge of the Q and W0 gates
    qb_y = -l["XPD1"] // 2 // tech.GRID * tech.GRID
    qb_pad_top = qb_y + lic // 2 + pad_dir
    n2 = max(rule("poly.2"), qb_pad_top + rule("poly.2"))   # RWL bar clears the QB contact
    a_top = 0 + (rule("lvtn.4b") + rule("lvtn.3b")) + l["XAX"] + end
    b_top = n2 + l["XRA"] + end
    c_top = end

    a = stack(cell, xa, a_top, [
        Node("WBL"), Gate("XAX", "WWL", w["XAX"], l["XAX"], "nfet_01v8_lvt"),
        Node("Q", length=rule("lvtn.4b") + rule("lvtn.3b")), Gate("XPD1", "QB", w["XPD1"], l["XPD1"], "nfet_01v8"),
        Node("N1", contact=False, length=-l["XPD1"] - band3), Gate("XTWA", "W0", w["XTWA"], l["XTWA"], "nfet_01v8"),
        Node("VSS")], bulk="VSS")
    b = stack(cell, xb, b_top, [
        Node("RBL"), Gate("XRA", "RWL", w["XRA"], l["XRA"], "nfet_01v8"),
        Node("N2", contact=False, length=n2), Gate("XRWA", "QB", w["XRWA"], l["XRWA"], "nfet_01v8"),
        Node("VSS"), Gate("XPD2", "Q", w["XPD2"], l["XPD2"], "nfet_01v8"),
        Node("QB")], bulk="VSS")
    if wc != w["XPU1"] or wc != w["XPU2"] or l["XPU1"] != l["XPU2"]:
        raise ValueError("the pull-ups share one cross-coupled pair and must have one size")
    c = cross_pair(cell, xc, c_top, "pfet_01v8_hvt", ("XPU1", "XPU2"), "Q", "QB", "VDD", wc, l["XPU1"],
                   bulk="VDD", common_length=-l["XPU1"] - band3)
    nodes = {(col, net): y for col, s in (("a", a), ("b", b), ("c", c)) for net, y, _ in s.nodes}
    bottom_diff = min(a.diff[1], b.diff[1], c.diff[1])

    # taps: substrate under A and B, well above C
    ptap_y = snap(bottom_diff - rule("difftap.3") - TAP_HEIGHT // 2)
    ptap_right = well_left - rule("difftap.11")
    tap_margin = rule("difftap.3") // 2 + tech.GRID
    ptap = tap_row(cell, "p", tap_margin, ptap_right, ptap_y)
    # carry the tap implant under the pull-ups' psdm, so the two merge
    grow = rule("nsd.5a")
    cell.rect("psdm", ptap[2], ptap[1] - grow, xc + wc // 2 + grow, ptap[3] + grow)
    ntap_y = snap(c.diff[3] + rule("difftap.3") + TAP_HEIGHT // 2)
    ntap = tap_row(cell, "n", xc - wc // 2, xc + wc // 2, ntap_y)
    bottom = ptap[1] - tap_margin
    top = max(ntap[3] + rule("difftap.10"), a.diff[3] + tap_margin)

    # QB poly: one bar through A, B and C, with its contact between B and C
    cell.rect("poly", xa - wa // 2 - cap, -l["XPD1"], xc + wc // 2 + cap, 0)
    cell.cut("poly", "li", gap_x, qb_y, long_below="y", long_above="x")

    # RWL poly: from B to a contact between B and C, clear of the QB contact
    rwl_y = snap(qb_pad_top + rule("poly.2") + pad_enc + lic // 2)
    ra = b.gates["XRA"]
    cell.rect("poly", ra[2], ra[1], gap_x, ra[3])
    cell.cut("poly", "li", gap_x, rwl_y, long_below="x", long_above="y")

    # the long read-assist gate reaches the QB contact over its whole length
    rwa = b.gates["XRWA"]
    cell.rect("poly", rwa[2], rwa[1], gap_x, rwa[3])

    # Q poly: the bar through B and C, out to a contact right of C
    q_gate = b.gates["XPD2"]
    q_y = (q_gate[1] + q_gate[3]) // 2 // tech.GRID * tech.GRID
    cell.rect("poly", xb - wb // 2 - cap, q_gate[1], q_x, q_gate[3])
    cell.cut("poly", "li", q_x, q_y, long_below="y", long_above="y")

    # WWL and W0 poly: out to contacts at the left edge
    margin_x = (margin_licon[0] + margin_licon[1]) // 2
    for gate in ("XAX", "XTWA"):
        g = a.gates[gate]
        gy = (g[1] + g[3]) // 2 // tech.GRID * tech.GRID
        cell.rect("poly", 0, g[1], g[0], g[3])
        cell.cut("poly", "li", margin_x, gy, long_below="x", long_above="y")
        cell.rect("poly", 0, gy - lic // 2 - pad_enc, margin_x, gy + lic // 2 + pad_enc)

    # well: one stripe from the B-C gap to the right edge, for the whole height
    cell.rect("nwell", well_left, bottom, width, top)

    # li: QB from the gap contact down and across to the QB contacts of B and C
    li = rule("li.1")
    qb_low = nodes[("b", "QB")]
    cell.wire("li", gap_x, qb_y, gap_x, qb_low)
    cell.wire("li", xb, qb_low, xc, qb_low)

    # li: Q from the contact right of C up to C's Q contact
    q_high = nodes[("c", "Q")]
    cell.wire("li", q_x, q_y, q_x, q_high - li // 2)
    cell.rect("li", xc, q_high - li // 2, q_x + li // 2, q_high + li // 2)

    # li: VSS from A and B down to the substrate tap, through the A-B gap
    vss_x = (xa + wa // 2 + xb - wb // 2) // 2 // tech.GRID * tech.GRID
    cell.wire("li", xa, nodes[("a", "VSS")], xa, ptap_y)
    cell.wire("li", vss_x, nodes[("b", "VSS")], xb, nodes[("b", "VSS")])
    cell.wire("li", vss_x, nodes[("b", "VSS")], vss_x, ptap_y)

    # met1: Q from A's contact across to C's
    qa_y = nodes[("a", "Q")]
    cell.cut("li", "met1", xa, qa_y)
    cell.cut("li", "met1", xc, q_high)
    m1 = rule("ct.1") + 2 * rule("m1.4")
    cell.wire("met1", xa, qa_y, xc, qa_y, m1)
    cell.label("Q", "met1", (xa + xc) // 2 // tech.GRID * tech.GRID, qa_y)

    # met1: QB reaches metal at B's QB contact
    cell.cut("li", "met1", xb, qb_low)
    pad = math.isqrt(rule("m1.6")) + 2 * tech.GRID
    pad -= pad % (2 * tech.GRID)
    cell.box("met1", xb, qb_low, pad, pad)
    cell.label("QB", "met1", xb, qb_low)

    # bit lines and supplies: vertical met2, each joined by a via stack
    stack_y = snap(qa_y + m1 // 2 + rule("m1.2") + (rule("via.1a") + 2 * rule("via.5a")) // 2)
    stack_y = max(stack_y, nodes[("a", "WBL")])
    link(cell, "li", xa, nodes[("a", "WBL")], xa, stack_y)
    link(cell, "li", xb, nodes[("b", "RBL")], xb, stack_y)
    cell.via_stack("li", "met2", xa, stack_y)
    cell.via_stack("li", "met2", xb, stack_y)
    cell.via_stack("li", "met2", vss_x, nodes[("b", "VSS")])
    cell.via_stack("li", "met2", xc, nodes[("c", "VDD")])
    cell.via_stack("li", "met2", xc, ntap_y)
    m2 = rule("via.1a") + 2 * rule("m2.4")
    for net, x in (("WBL", xa), ("VSS", vss_x), ("RBL", xb), ("VDD", xc)):
        cell.pin(net, "met2", x - m2 // 2, bottom, x + m2 // 2, top)

    # word lines: met3 tracks across the cell, each fed by a stack from its poly contact
    m3 = rule("via2.1a") + 2 * rule("m3.4")
    pitch = m3 + rule("m3.2")
    rwl_track = snap(top - rule("m3.2") // 2 - m3 // 2)
    tracks = {"RWL": rwl_track, "WWL": rwl_track - pitch, "W0": rwl_track - 2 * pitch}
    cell.wire("li", gap_x, rwl_y, gap_x, rwl_track)
    cell.via_stack("li", "met3", gap_x, rwl_track)
    # keep each via2 half the via2 spacing from the edge, clear of the mirrored neighbour's
    stack_x = max(margin_x, snap(rule("via2.2") // 2 + rule("via2.1a") // 2))
    half1 = (rule("via.1a") + 2 * rule("via.5a")) // 2
    half2 = (rule("via2.1a") + 2 * rule("via2.4a")) // 2
    for net, gate in (("WWL", "XAX"), ("W0", "XTWA")):
        g = a.gates[gate]
        gy = (g[1] + g[3]) // 2 // tech.GRID * tech.GRID
        ty = tracks[net]
        cell.wire("li", margin_x, gy, margin_x, ty)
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
    cell = draw(load_sizes(args.sizes))
    cell.write_gds(args.gds)
    netlist.write_spice(cell, args.spice)
    print(f"sram8t: {cell.width / 1000:.3f} x {cell.height / 1000:.3f} um = "
          f"{cell.width * cell.height / 1e6:.3f} um2, {len(cell.devices)} devices")


if __name__ == "__main__":
    main()
