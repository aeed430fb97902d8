# Guard ring primitive

import subprocess
import sys
from pathlib import Path

import pytest

from agotile.cell import Cell
from agotile.guard import around, clearance, guard_ring, least_width
from agotile.mos import Gate, Node, stack

CHECK = Path(__file__).resolve().parents[1] / "tools" / "guard_ring_check.py"


def two_high(cell):
    items = [Node("D"), Gate("XA", "G1", 420, 150, "nfet_01v8"), Node("M"),
             Gate("XB", "G2", 420, 150, "nfet_01v8"), Node("S")]
    return stack(cell, 2000, 3000, items, bulk="VSS")


def run_check(path, name):
    return subprocess.run([sys.executable, str(CHECK), str(path), name], capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("width, mark", [(None, "label"), (170, "pin"), (175, "label")])
def test_ring_around_a_stack_passes_the_check(tmp_path, width, mark):
    cell = Cell("ringed", ["VSS"] if mark == "pin" else [])
    two_high(cell)
    ring = guard_ring(cell, around(cell, width), width=width, mark=mark)
    cell.set_size(ring.extent[2] + 100, ring.extent[3] + 100)
    result = run_check(cell.write_gds(tmp_path / "ringed.gds"), "ringed")
    assert result.returncode == 0, result.stderr
    assert "closed p+ ring on VSS" in result.stdout and "all 2 gates inside" in result.stdout


def test_ring_records_its_boxes():
    ring = guard_ring(Cell("c"), (1000, 1000, 2000, 1500), width=300)
    assert ring.outer == (700, 700, 2300, 1800)
    assert ring.extent == (575, 575, 2425, 1925)
    assert ring.licons > 0 and ring.mcons > 0 and ring.net == "VSS"


def test_around_clears_the_stack():
    cell = Cell("c")
    result = two_high(cell)
    x1, y1, x2, y2 = around(cell)
    assert x1 <= result.diff[0] - clearance("diff") and x2 >= result.diff[2] + clearance("diff")
    assert y1 <= result.diff[1] - clearance("diff") and y2 >= result.diff[3] + clearance("diff")


def test_clearances():
    assert clearance("diff") == 270 and clearance("nwell") == 130
    # a ring under the met1 pad width carries met1 30 nm past the tap
    assert clearance("met1", 170) == 170 and clearance("met1", 290) == 140
    # another p+ implant keeps nsd.1 from the ring's, which passes the tap by nsd.5a
    assert clearance("psdm") == 380 + 125
    with pytest.raises(ValueError, match="no guard ring clearance for nokit"):
        clearance("nokit")


def test_around_an_empty_cell():
    with pytest.raises(ValueError, match="nothing is drawn"):
        around(Cell("c"))


@pytest.mark.parametrize("inner, rule", [((0, 0, 265, 1000), "difftap.3"), ((0, 0, 1000, 265), "difftap.3"),
                                         ((0, 0, 270, 515), "m1.7")])
def test_inner_box_too_small_draws_nothing(inner, rule):
    cell = Cell("c")
    with pytest.raises(ValueError, match=rule):
        guard_ring(cell, inner)
    assert cell.shapes == {} and cell.labels == []


def test_inner_box_at_the_least_size():
    guard_ring(Cell("c"), (0, 0, 270, 520))
    guard_ring(Cell("c"), (0, 0, 270, 730), width=170)


@pytest.mark.parametrize("width, rule", [(145, "difftap.1"), (165, "licon.7")])
def test_width_under_a_rule(width, rule):
    with pytest.raises(ValueError, match=rf"width = {width} nm .*{rule}"):
        guard_ring(Cell("c"), (0, 0, 1000, 1000), width=width)


def test_width_at_the_least():
    assert least_width() == 170
    guard_ring(Cell("c"), (0, 0, 1000, 1000), width=170)


@pytest.mark.parametrize("inner, width, what", [((0, 0, 1002, 1000), None, "inner edge = 1002"),
                                                ((0, 0, 1000.5, 1000), None, "inner edge = 1000.5"),
                                                ((0, 0, 1000, 1000), 292, "width = 292")])
def test_off_grid(inner, width, what):
    with pytest.raises(ValueError, match=f"guard ring {what} nm is off the 5 nm grid"):
        guard_ring(Cell("c"), inner, width=width)


def test_bad_arguments():
    with pytest.raises(ValueError, match="not a port"):
        guard_ring(Cell("c", ["A"]), (0, 0, 1000, 1000), mark="pin")
    with pytest.raises(ValueError, match="mark 'text'"):
        guard_ring(Cell("c"), (0, 0, 1000, 1000), mark="text")
    with pytest.raises(ValueError, match="bad net name"):
        guard_ring(Cell("c"), (0, 0, 1000, 1000), net="V SS")
    with pytest.raises(ValueError, match=r"not \(x1, y1, x2, y2\)"):
        guard_ring(Cell("c"), (0, 0, 1000))
