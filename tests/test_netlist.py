# Netlister

import pytest

from agotile import netlist
from agotile.cell import Cell
from conftest import pin_ports


def leaf():
    cell = Cell("leaf", ["A", "B", "VSS"])
    cell.add_device("XN", "nfet_01v8_lvt", 420, 300, "A", "B", "VSS", "VSS")
    pin_ports(cell)
    cell.set_size(1200, 400)
    return cell


def test_device_line_in_um_with_the_kit_name():
    text = netlist.subckt(leaf())
    assert "XN A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3" in text.splitlines()


def test_repeated_instances_never_use_m():
    child = leaf()
    top = Cell("pair", ["A", "B", "VSS"])
    top.place(child, "L0", 0, 0)
    top.place(child, "L1", 0, 400, mirror_x=True, nets={"A": "A", "B": "B", "VSS": "VSS"})
    pin_ports(top, "met2", 800)
    top.set_size(1200, 800)
    text = netlist.spice(top)
    assert "m=" not in text
    lines = text.splitlines()
    assert lines.index(".subckt leaf A B VSS") < lines.index(".subckt pair A B VSS")
    assert "XL0 A B VSS leaf" in lines and "XL1 A B VSS leaf" in lines
    assert text.count(".subckt leaf") == 1


def test_placement_with_an_unconnected_port():
    top = Cell("top", ["A"])
    with pytest.raises(ValueError, match="ports B, VSS of leaf are not connected"):
        top.place(leaf(), "L0", 0, 0, nets={"A": "A"})
