# Guard ring check

import subprocess
import sys
from pathlib import Path

from agotile.cell import Cell
from agotile.guard import around, guard_ring
from agotile.mos import Gate, Node, stack

CHECK = Path(__file__).resolve().parents[1] / "tools" / "guard_ring_check.py"


def run_check(path, name="ringed"):
    return subprocess.run([sys.executable, str(CHECK), str(path), name], capture_output=True, text=True, timeout=60)


def ringed(ring=True, mark="label"):
    """A two-high n stack at x = 3000 nm, in a guard ring unless ring is False."""
    cell = Cell("ringed")
    items = [Node("D"), Gate("XA", "G1", 420, 150, "nfet_01v8"), Node("M"),
             Gate("XB", "G2", 420, 150, "nfet_01v8"), Node("VSS")]
    result = stack(cell, 3000, 3000, items, bulk="VSS")
    drawn = guard_ring(cell, around(cell), mark=mark) if ring else None
    return cell, result, drawn


def write(cell, tmp_path):
    cell.set_size(6000, 6000)
    return cell.write_gds(tmp_path / f"{cell.name}.gds")


def passes(result, gates):
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("guard ring: ringed has a closed p+ ring on VSS of ")
    assert result.stdout.strip().endswith(f"with all {gates} gates inside")


def fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert result.stdout == ""


def test_closed_ring_passes(tmp_path):
    cell, _, _ = ringed()
    passes(run_check(write(cell, tmp_path)), 2)


def test_label_joined_through_li_passes(tmp_path):
    cell, result, ring = ringed(mark=None)
    _, cy, _ = result.nodes[-1]
    cell.wire("li", 3000, cy, 3000, ring.inner[1] - 10)
    cell.label("VSS", "li", 3000, cy)
    passes(run_check(write(cell, tmp_path)), 2)


def test_ring_with_a_gap(tmp_path):
    cell, _, ring = ringed()
    # split the left side of the tap 300 nm apart
    x1, y1, _, y2 = ring.outer
    left = (x1, y1 + ring.width, x1 + ring.width, y2 - ring.width)
    middle = (left[1] + left[3]) // 10 * 5
    cell.shapes["tap"].remove(left)
    cell.shapes["tap"] += [(left[0], left[1], left[2], middle - 150), (left[0], middle + 150, left[2], left[3])]
    fails(run_check(write(cell, tmp_path)), "ringed: the p+ tap has no hole, so no guard ring is closed")


def test_deleted_ring(tmp_path):
    cell, result, _ = ringed(ring=False)
    cell.label("VSS", "li", 3000, result.nodes[-1][1])
    fails(run_check(write(cell, tmp_path)), "ringed: no p+ tap (tap 65/44 under psdm 94/20)")


def test_device_outside_the_ring(tmp_path):
    cell, _, _ = ringed()
    stack(cell, 3000, 5000, [Node("Y"), Gate("XC", "A", 420, 150, "nfet_01v8"), Node("VSS")], bulk="VSS")
    fails(run_check(write(cell, tmp_path)), "ringed: 1 of 3 gates are outside the closed p+ ring: (3.000, 4.")


def test_ring_not_on_vss(tmp_path):
    cell, _, _ = ringed(mark=None)
    fails(run_check(write(cell, tmp_path)), "ringed: the p+ ring is not on VSS (no label on its li or met1)")


def test_vss_label_away_from_the_ring(tmp_path):
    cell, result, _ = ringed(mark=None)
    cell.label("VSS", "li", 3000, result.nodes[-1][1])
    fails(run_check(write(cell, tmp_path)), "ringed: the p+ ring is not on VSS (no label on its li or met1)")


def test_ring_shorted_to_another_net(tmp_path):
    cell, _, ring = ringed()
    cell.label("D", "met1", ring.outer[0] + 145, 2500)
    fails(run_check(write(cell, tmp_path)), "ringed: the p+ ring joins VSS to D")


def test_no_devices(tmp_path):
    cell = Cell("ringed")
    guard_ring(cell, (1000, 1000, 2000, 2000), mark=None)
    fails(run_check(write(cell, tmp_path)), "ringed: no devices")
