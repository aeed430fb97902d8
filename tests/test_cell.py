# Cell records, geometry checks and GDS output

import klayout.db as db
import pytest

from agotile import netlist
from agotile.cell import Cell
from conftest import pin_ports


def inverter():
    cell = Cell("inv", ["A", "Y", "VDD", "VSS"])
    cell.add_device("XN", "nfet_01v8", 420, 150, "Y", "A", "VSS", "VSS")
    cell.add_device("XP", "pfet_01v8_hvt", 420, 150, "Y", "A", "VDD", "VDD")
    pin_ports(cell)
    cell.set_size(2000, 1000)
    return cell


def test_device_under_least_width_names_the_model():
    cell = Cell("c")
    with pytest.raises(ValueError, match=r"under the least width of nfet_01v8_lvt \(420 nm\)"):
        cell.add_device("XA", "nfet_01v8_lvt", 415, 150, "D", "G", "S", "B")
    assert cell.devices == []


def test_device_just_at_least_width_is_recorded():
    cell = Cell("c")
    cell.add_device("XA", "nfet_01v8_lvt", 420, 150, "D", "G", "S", "B")
    assert cell.devices[0].w == 420


def test_device_under_least_length_names_the_rule():
    with pytest.raises(ValueError, match="poly.1a"):
        Cell("c").add_device("XA", "nfet_01v8", 420, 145, "D", "G", "S", "B")


def test_device_off_grid():
    with pytest.raises(ValueError, match="XA width = 422 nm is off the 5 nm grid"):
        Cell("c").add_device("XA", "nfet_01v8", 422, 150, "D", "G", "S", "B")


def test_unknown_model():
    with pytest.raises(ValueError, match="unknown model nokit_nfet"):
        Cell("c").add_device("XA", "nokit_nfet", 420, 150, "D", "G", "S", "B")


def test_device_drawn_twice():
    cell = Cell("c")
    cell.add_device("XA", "nfet_01v8", 420, 150, "D", "G", "S", "B")
    with pytest.raises(ValueError, match="drawn twice"):
        cell.add_device("XA", "nfet_01v8", 420, 150, "D", "G", "S", "B")


def test_rect_off_grid():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        Cell("c").rect("li", 0, 0, 172, 170)


def test_wire_under_width_names_the_rule():
    with pytest.raises(ValueError, match=r"under li.1 \(170 nm\)"):
        Cell("c").wire("li", 0, 0, 1000, 0, 160)


def test_no_cut_between_distant_layers():
    with pytest.raises(ValueError, match="no cut joins li and met2"):
        Cell("c").cut("li", "met2", 0, 0)


def test_poly_cut_draws_its_npc():
    cell = Cell("c")
    cell.cut("poly", "li", 0, 0)
    assert cell.shapes["npc"] == [(-185, -185, 185, 185)]
    assert cell.shapes["licon"] == [(-85, -85, 85, 85)]


def test_label_on_a_net_no_terminal_has_writes_nothing(tmp_path):
    cell = inverter()
    cell.label("QX", "met1", 100, 100)
    gds, spice = tmp_path / "c.gds", tmp_path / "c.spice"
    with pytest.raises(ValueError, match="label QX on met1 names a net that no terminal has"):
        cell.write_gds(gds)
    with pytest.raises(ValueError, match="net that no terminal has"):
        netlist.write_spice(cell, spice)
    assert not gds.exists() and not spice.exists()


def test_port_that_no_terminal_has(tmp_path):
    cell = Cell("c", ["A", "Z"])
    cell.add_device("XA", "nfet_01v8", 420, 150, "A", "A", "A", "A")
    cell.set_size(1000, 1000)
    with pytest.raises(ValueError, match="port Z is a net that no terminal has"):
        cell.write_gds(tmp_path / "c.gds")
    assert not (tmp_path / "c.gds").exists()


def test_port_without_a_pin(tmp_path):
    cell = Cell("c", ["A"])
    cell.add_device("XA", "nfet_01v8", 420, 150, "A", "A", "A", "A")
    cell.set_size(1000, 1000)
    with pytest.raises(ValueError, match="port A has no pin on metal"):
        cell.write_gds(tmp_path / "c.gds")


def test_pin_for_a_name_that_is_no_port():
    with pytest.raises(ValueError, match="Q is not a port of inv"):
        inverter().pin("Q", "met1", 0, 0, 200, 200)


def test_gds_holds_shapes_pins_labels_and_boundary(tmp_path):
    cell = inverter()
    cell.rect("li", 0, 0, 170, 500)
    path = cell.write_gds(tmp_path / "inv.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert top.name == "inv"
    texts = {s.text.string for s in top.shapes(layout.layer(68, 5)).each() if s.is_text()}
    assert texts == {"A", "Y", "VDD", "VSS"}
    assert top.shapes(layout.layer(68, 16)).size() == 4
    assert top.bbox() == db.Box(0, 0, 2000, 1000)


def test_implant_gap_under_the_spacing_rule_is_closed(tmp_path):
    cell = inverter()
    cell.rect("nsdm", 100, 100, 600, 600)
    cell.rect("nsdm", 900, 100, 1400, 600)
    path = cell.write_gds(tmp_path / "inv.gds")
    layout = db.Layout()
    layout.read(str(path))
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(93, 44))).merged()
    assert region.count() == 1
    assert region.space_check(380).count() == 0


def nsdm_after_build(tmp_path, gap):
    cell = inverter()
    cell.rect("nsdm", gap, 400, 800, 800)
    path = cell.write_gds(tmp_path / "inv.gds")
    layout = db.Layout()
    layout.read(str(path))
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(93, 44))).merged()


def test_implant_just_inside_half_its_spacing_reaches_the_edge(tmp_path):
    assert nsdm_after_build(tmp_path, 185).bbox().left == 0


def test_implant_just_past_half_its_spacing_stays(tmp_path):
    assert nsdm_after_build(tmp_path, 195).bbox().left == 195


def test_marker_past_the_edge_is_clipped(tmp_path):
    cell = inverter()
    cell.rect("psdm", -125, -125, 600, 400)
    cell.rect("li", 0, 0, 170, 500)
    path = cell.write_gds(tmp_path / "inv.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    assert db.Region(top.begin_shapes_rec(layout.layer(94, 20))).merged().bbox() == db.Box(0, 0, 600, 400)
    assert top.bbox() == db.Box(0, 0, 2000, 1000)


@pytest.mark.parametrize("layer, box, refused", [
    ("tap", (-5, 0, 300, 290), True),
    ("met1", (0, 0, 1005, 200), True),
    ("tap", (0, 0, 300, 290), False),
    ("psdm", (-125, -125, 425, 415), False),
])
def test_shapes_outside_the_cell_are_refused_but_markers_pass(tmp_path, layer, box, refused):
    cell = pin_ports(Cell("edge", ["VSS"]))
    cell.add_device("XN", "nfet_01v8", 420, 150, "VSS", "VSS", "VSS", "VSS")
    cell.rect(layer, *box)
    cell.set_size(1000, 1000)
    if refused:
        with pytest.raises(ValueError, match=f"{layer} .* lies outside the cell's 1000 by 1000 nm"):
            cell.write_gds(tmp_path / "edge.gds")
    else:
        cell.write_gds(tmp_path / "edge.gds")
