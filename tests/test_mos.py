# MOS stack, cross-coupled pair, tap row and edge tap row

import klayout.db as db
import pytest

from agotile import tech
from agotile.cell import Cell
from agotile.mos import Gate, Node, cross_pair, stack
from agotile.taps import EDGE_GAP, edge_tap_row, tap_row
from agotile.tech import rule


def two_high(model_top="nfet_01v8", model_bottom="nfet_01v8", middle=None, w=420):
    return [Node("D"), Gate("XA", "G1", w, 150, model_top), Node("M", length=middle),
            Gate("XB", "G2", w, 150, model_bottom), Node("S")]


def test_stack_records_devices_in_series():
    cell = Cell("c")
    result = stack(cell, 1000, 2000, two_high(), bulk="VSS")
    assert [(d.name, d.d, d.g, d.s, d.b) for d in cell.devices] == [
        ("XA", "D", "G1", "M", "VSS"), ("XB", "M", "G2", "S", "VSS")]
    assert [net for net, _, _ in result.nodes] == ["D", "M", "S"]
    top, bottom = result.gates["XA"], result.gates["XB"]
    assert top[3] - top[1] == 150 and top[1] > bottom[3]


def test_contacted_node_under_licon_11_draws_nothing():
    cell = Cell("c")
    with pytest.raises(ValueError, match=r"node M: length 275 nm is under licon.11 \(280 nm\)"):
        stack(cell, 1000, 2000, two_high(middle=275), bulk="VSS")
    assert cell.devices == [] and cell.shapes == {}


def test_contacted_node_at_licon_11_is_drawn():
    cell = Cell("c")
    stack(cell, 1000, 2000, two_high(middle=280), bulk="VSS")
    assert len(cell.devices) == 2


def test_lvt_beside_a_plain_gate_needs_lvtn_room():
    with pytest.raises(ValueError, match="lvtn.3b"):
        stack(Cell("c"), 1000, 2000, two_high("nfet_01v8_lvt", "nfet_01v8", middle=300), bulk="VSS")


def test_second_gate_under_least_width_draws_nothing():
    cell = Cell("c")
    items = [Node("D"), Gate("XA", "G1", 420, 150, "nfet_01v8"), Node("M"),
             Gate("XB", "G2", 415, 150, "nfet_01v8_lvt"), Node("S")]
    with pytest.raises(ValueError, match="under the least width of nfet_01v8_lvt"):
        stack(cell, 1000, 2000, items, bulk="VSS")
    assert cell.devices == [] and cell.shapes == {}


def test_unknown_model_in_a_stack():
    with pytest.raises(ValueError, match="unknown model nokit_pfet"):
        stack(Cell("c"), 1000, 2000, two_high("nokit_pfet"), bulk="VSS")


def test_mixed_polarity_stack():
    with pytest.raises(ValueError, match="can't mix n and p"):
        stack(Cell("c"), 1000, 2000, two_high("nfet_01v8", "pfet_01v8_hvt"), bulk="VSS")


def test_stack_must_alternate():
    with pytest.raises(ValueError, match="alternates"):
        stack(Cell("c"), 0, 0, [Node("D"), Gate("XA", "G", 420, 150, "nfet_01v8")], bulk="VSS")


def test_off_grid_stack_position():
    with pytest.raises(ValueError, match="stack x = 1002 nm is off the 5 nm grid"):
        stack(Cell("c"), 1002, 2000, two_high(), bulk="VSS")


def test_hvt_stack_draws_its_well_and_threshold_layer():
    cell = Cell("c")
    stack(cell, 1000, 2000, two_high("pfet_01v8_hvt", "pfet_01v8_hvt"), bulk="VDD")
    assert {"nwell", "hvtp", "psdm"} <= set(cell.shapes)
    assert "nsdm" not in cell.shapes


def test_cross_pair_gates_each_side_by_the_other():
    cell = Cell("c")
    cross_pair(cell, 1000, 2000, "pfet_01v8_hvt", ("XP1", "XP2"), "Q", "QB", "VDD", 420, 150, bulk="VDD")
    assert [(d.name, d.d, d.g, d.s) for d in cell.devices] == [("XP1", "Q", "QB", "VDD"), ("XP2", "VDD", "Q", "QB")]


def test_tap_row_contacts_and_implant():
    cell = Cell("c")
    box = tap_row(cell, "n", 0, 1000, 500)
    assert box == (0, 355, 1000, 645)
    assert cell.shapes["licon"] == [(245, 415, 415, 585), (585, 415, 755, 585)]
    assert "nwell" in cell.shapes and "nsdm" in cell.shapes


def test_tap_row_too_short_names_the_rule():
    with pytest.raises(ValueError, match="licon.7"):
        tap_row(Cell("c"), "p", 0, 400, 500)


def test_tap_row_of_unknown_kind():
    with pytest.raises(ValueError, match="neither"):
        tap_row(Cell("c"), "x", 0, 1000, 500)


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_edge_tap_row_stands_inside_the_edge_and_its_implant_reaches_it(side):
    cell = Cell("c")
    height = 3000
    edge = 0 if side == "bottom" else height
    cy = edge_tap_row(cell, "p", 500, 1500, edge, side)
    (tap,) = cell.shapes["tap"]
    assert (tap[1] + tap[3]) // 2 == cy
    gap = tap[1] - edge if side == "bottom" else edge - tap[3]
    assert gap == EDGE_GAP
    # two cells' edge taps face each other across the seam at difftap.3, and the psdm that the
    # built cell carries on to its edge encloses the tap by nsd.5a there
    assert 2 * gap >= rule("difftap.3") and gap >= rule("nsd.5a")
    cell.set_size(2000, height)
    layout = db.Layout()
    built = cell.build(layout)
    psdm = db.Region(built.begin_shapes_rec(layout.layer(*tech.layer("psdm"))))
    grow = rule("nsd.5a")
    low, high = (edge, tap[3] + grow) if side == "bottom" else (tap[1] - grow, edge)
    assert (psdm ^ db.Region(db.Box(tap[0] - grow, low, tap[2] + grow, high))).is_empty()


def test_edge_tap_row_of_unknown_side():
    with pytest.raises(ValueError, match="neither 'bottom' nor 'top'"):
        edge_tap_row(Cell("c"), "p", 0, 1000, 0, "left")


def test_edge_tap_row_refuses_an_n_tap_whose_well_would_pass_the_edge():
    with pytest.raises(ValueError, match="only a p-tap stands at a cell edge"):
        edge_tap_row(Cell("c"), "n", 0, 1000, 0)


def test_change_of_width_needs_poly_7_and_poly_4():
    items = [Node("D"), Gate("XA", "G1", 500, 150, "nfet_01v8"), Node("M", contact=False, length=320),
             Gate("XB", "G2", 420, 150, "nfet_01v8"), Node("S")]
    with pytest.raises(ValueError, match=r"node M: length 320 nm is under poly.7 \(325 nm\)"):
        stack(Cell("c"), 1000, 2000, items, bulk="VSS")


def test_wider_gate_keeps_its_width_poly_7_past_its_edge():
    cell = Cell("c")
    items = [Node("D"), Gate("XA", "G1", 420, 150, "nfet_01v8"), Node("M", contact=False),
             Gate("XB", "G2", 500, 150, "nfet_01v8"), Node("S")]
    result = stack(cell, 1000, 2000, items, bulk="VSS")
    upper, lower = result.gates["XA"], result.gates["XB"]
    assert upper[1] - lower[3] == 325
    wide = [r for r in cell.shapes["diff"] if r[2] - r[0] == 500]
    assert len(wide) == 1 and wide[0][3] == lower[3] + 250
