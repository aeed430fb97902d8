# Implant check: every tap and diffusion shape lies inside nsdm or psdm, which encloses it by
# 0.125 um away from a butting edge

import subprocess
import sys
from pathlib import Path

import pytest

from agotile.cell import Cell
from agotile.mos import Gate, Node, stack
from agotile.taps import tap_row

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "tools" / "implant_check.py"
CELLS = ["sram8t", "col_pre", "col_keeper", "col_sense", "col_wdrv", "row_w0", "rf8x8_col", "rf8x8"]


def run_check(path, name="implanted"):
    return subprocess.run([sys.executable, str(CHECK), str(path), name], capture_output=True, text=True, timeout=60)


def drawn(tap=True, device=True):
    """A p-tap row from x = 1000 to 3000 nm at y = 1000 nm and an nfet stack at x = 2000 nm."""
    cell = Cell("implanted")
    box = tap_row(cell, "p", 1000, 3000, 1000) if tap else None
    if device:
        stack(cell, 2000, 3000, [Node("D"), Gate("XA", "G", 420, 150, "nfet_01v8"), Node("S")], bulk="VSS")
    return cell, box


def write(cell, tmp_path):
    cell.set_size(4000, 4000)
    return cell.write_gds(tmp_path / f"{cell.name}.gds")


def passes(result):
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("implant: every tap and diff shape of implanted (")


def fails(result, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert result.stdout == ""


def tap_implant(cell, box):
    """The psdm rectangle that tap_row drew around box."""
    found = [shape for shape in cell.shapes["psdm"] if shape[0] <= box[0] and shape[2] >= box[2]
             and shape[1] <= box[1] and shape[3] >= box[3]]
    assert len(found) == 1
    return found[0]


def test_a_drawn_tap_and_device_pass(tmp_path):
    cell, _ = drawn()
    passes(run_check(write(cell, tmp_path)))


@pytest.mark.parametrize("past, message", [
    (125, None),
    (120, "implanted: psd.5b: psdm encloses tap by less than 0.125 um away from a butting edge at "
          "(3.000, 0.855 to 3.000, 1.145) um"),
    (0, "implanted: psd.5b: psdm encloses tap by less than 0.125 um"),
    (-5, "implanted: tap outside nsdm and psdm at (2.995,")])
def test_an_implant_past_the_tap_by_the_rule_just_under_it_at_it_and_short_of_it(tmp_path, past, message):
    cell, box = drawn()
    implant = tap_implant(cell, box)
    cell.shapes["psdm"].remove(implant)
    cell.rect("psdm", implant[0], implant[1], box[2] + past, implant[3])
    result = run_check(write(cell, tmp_path))
    if message is None:
        passes(result)
    else:
        fails(result, message)


def test_a_diffusion_whose_implant_falls_one_grid_step_short_of_the_rule_fails(tmp_path):
    cell, _ = drawn(tap=False)
    (implant,) = cell.shapes["nsdm"]
    cell.shapes["nsdm"].remove(implant)
    cell.rect("nsdm", implant[0] + 5, implant[1], implant[2], implant[3])
    fails(run_check(write(cell, tmp_path)), "implanted: nsd.5a: nsdm encloses diff by less than 0.125 um "
          "away from a butting edge at (1.790,")


def test_an_n_tap_whose_implant_falls_short_at_its_top_fails(tmp_path):
    cell = Cell("implanted")
    box = tap_row(cell, "n", 1000, 3000, 1000)
    (implant,) = cell.shapes["nsdm"]
    cell.shapes["nsdm"].remove(implant)
    cell.rect("nsdm", implant[0], implant[1], implant[2], box[3] + 120)
    fails(run_check(write(cell, tmp_path)), "implanted: nsd.5b: nsdm encloses tap by less than 0.125 um away "
          "from a butting edge at (1.000, 1.145 to 3.000, 1.145) um")


@pytest.mark.parametrize("across, message", [
    (True, None),
    (False, "implanted: psd.5b: psdm encloses tap by less than 0.125 um away from a butting edge at "
            "(3.000, 0.855 to 3.000, 1.145) um")])
def test_a_psdm_that_ends_at_the_tap_against_nsdm_passes_only_with_a_diffusion_butting_there(tmp_path, across, message):
    cell, box = drawn(device=False)
    implant = tap_implant(cell, box)
    cell.shapes["psdm"].remove(implant)
    cell.rect("psdm", implant[0], implant[1], box[2], implant[3])
    cell.rect("nsdm", box[2], implant[1], box[2] + 500 + 125, implant[3])
    if across:
        cell.rect("diff", box[2], box[1], box[2] + 500, box[3])
    result = run_check(write(cell, tmp_path))
    if message is None:
        passes(result)
    else:
        fails(result, message)


def test_a_tap_covered_by_both_implants_together_passes(tmp_path):
    cell, box = drawn(device=False)
    implant = tap_implant(cell, box)
    cell.shapes["psdm"].remove(implant)
    middle = (box[0] + box[2]) // 2
    cell.rect("psdm", implant[0], implant[1], middle, implant[3])
    cell.rect("nsdm", middle, implant[1], implant[2], implant[3])
    passes(run_check(write(cell, tmp_path)))


def test_a_tap_without_its_implant_fails(tmp_path):
    cell, box = drawn()
    cell.shapes["psdm"].remove(tap_implant(cell, box))
    where = ", ".join(f"{value / 1000:.3f}" for value in box[:2]) + " to " + ", ".join(f"{value / 1000:.3f}" for value in box[2:])
    fails(run_check(write(cell, tmp_path)), f"implanted: tap outside nsdm and psdm at ({where}) um")


def test_a_diffusion_without_its_implant_fails(tmp_path):
    cell, _ = drawn(tap=False)
    cell.shapes.pop("nsdm")
    fails(run_check(write(cell, tmp_path)), "implanted: diff outside nsdm and psdm at (1.790,")


def test_a_cell_with_no_tap_or_diffusion_fails(tmp_path):
    cell = Cell("implanted")
    cell.rect("met1", 0, 0, 1000, 1000)
    fails(run_check(write(cell, tmp_path)), "implanted: no tap 65/44 and no diff 65/20, so nothing to check")


@pytest.mark.parametrize("name", CELLS)
def test_every_drawn_cell_passes(name):
    # make gds draws them before pytest runs
    result = run_check(ROOT / "build" / "gds" / f"{name}.gds", name)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"implant: every tap and diff shape of {name} (")
