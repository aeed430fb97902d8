# sram8t generator and the netlister against the schematic

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from agotile import netcompare, tech
from conftest import bitcell_size, sizes_with, um_steps

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "cells" / "sram8t" / "sram8t.spice"
BUILT = ROOT / "build" / "netlist" / "sram8t.spice"


def load_generator():
    spec = importlib.util.spec_from_file_location("sram8t_layout", ROOT / "cells" / "sram8t" / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def generator():
    return load_generator()


@pytest.fixture(scope="module")
def cell(generator):
    return generator.draw(generator.load_sizes())


def test_devices_follow_the_device_table(cell):
    table = {d.name: (d.model, d.d, d.g, d.s, d.b) for d in cell.devices}
    assert table == {
        "XPU1": ("pfet_01v8_hvt", "Q", "QB", "VDD", "VDD"),
        "XPD1": ("nfet_01v8", "Q", "QB", "N1", "VSS"),
        "XTWA": ("nfet_01v8", "N1", "W0", "VSS", "VSS"),
        "XPU2": ("pfet_01v8_hvt", "VDD", "Q", "QB", "VDD"),
        "XPD2": ("nfet_01v8", "VSS", "Q", "QB", "VSS"),
        "XAX": ("nfet_01v8_lvt", "WBL", "WWL", "Q", "VSS"),
        "XRA": ("nfet_01v8", "RBL", "RWL", "N2", "VSS"),
        "XRWA": ("nfet_01v8", "N2", "QB", "VSS", "VSS"),
    }


def test_gds_has_ports_and_q_qb_on_metal(cell, tmp_path):
    path = cell.write_gds(tmp_path / "sram8t.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for layer in (68, 69, 70):
        for shape in top.shapes(layout.layer(layer, 5)).each():
            labels.setdefault(shape.text.string, set()).add(layer)
    assert set(labels) == {"WBL", "RBL", "WWL", "RWL", "W0", "VDD", "VSS", "Q", "QB"}
    assert labels["Q"] == {68} and labels["QB"] == {68}
    assert top.bbox() == db.Box(0, 0, cell.width, cell.height)


def test_lvt_one_step_under_its_least_width_writes_nothing(generator, tmp_path):
    least = tech.RECIPES["nfet_01v8_lvt"].min_w
    sizes = generator.load_sizes(sizes_with(tmp_path, "XAX", w=(least - tech.GRID) / 1000))
    with pytest.raises(ValueError, match=f"XAX: width {least - tech.GRID} nm is under the least width of nfet_01v8_lvt"):
        generator.draw(sizes)


@pytest.mark.xfail(strict=True, reason="listed in tests/misses.md: the generator can't draw a long write access")
def test_a_long_write_access_is_drawn(generator, tmp_path):
    length = 10 * tech.RECIPES["nfet_01v8_lvt"].min_l
    print(f"drawing sram8t with XAX {length} nm long")
    cell = generator.draw(generator.load_sizes(sizes_with(tmp_path, "XAX", l=length / 1000)))
    assert [(device.w, device.l) for device in cell.devices if device.name == "XAX"] == [
        (round(bitcell_size("XAX")[0] * 1000), length)]


def test_size_off_the_grid(generator, tmp_path):
    width = round(bitcell_size("XRA")[0] * 1000) + tech.GRID / 2
    with pytest.raises(ValueError, match=f"XRA width = {width:g} nm is off the 5 nm grid"):
        generator.load_sizes(sizes_with(tmp_path, "XRA", w=width / 1000))


def test_unequal_pull_ups_are_refused(generator, tmp_path):
    sizes = generator.load_sizes(sizes_with(tmp_path, "XPU2", w=um_steps(bitcell_size("XPU1")[0], 20)))
    with pytest.raises(ValueError, match="pull-ups"):
        generator.draw(sizes)


def test_built_netlist_matches_the_schematic(tmp_path):
    assert BUILT.is_file(), "build/netlist/sram8t.spice is missing: run make gds first"
    result = netcompare.compare(BUILT, SCHEMATIC, "sram8t", tmp_path)
    assert result.matched, result.verdict


@pytest.mark.parametrize("case", ["sram8t_swapped_gate.spice", "sram8t_short_read_assist.spice"])
def test_altered_schematic_does_not_match(case, tmp_path):
    assert BUILT.is_file(), "build/netlist/sram8t.spice is missing: run make gds first"
    result = netcompare.compare(BUILT, CASES / case, "sram8t", tmp_path)
    assert not result.matched
    print(f"{case}: {result.verdict}")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(netcompare.CompareError, match="missing"):
        netcompare.compare(tmp_path / "absent.spice", SCHEMATIC, "sram8t", tmp_path)


def test_report_cut_off_before_its_result_fails():
    with pytest.raises(netcompare.CompareError, match="no final result"):
        netcompare.read_report(CASES / "netgen_cut_off.out")


def test_truncated_schematic_does_not_match(tmp_path):
    truncated = tmp_path / "truncated.spice"
    truncated.write_text(".subckt sram8t WBL RBL\nXPU1 Q QB\n")
    assert not netcompare.compare(BUILT, truncated, "sram8t", tmp_path).matched


def test_text_that_is_no_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("this is not spice at all\n")
    with pytest.raises(netcompare.CompareError, match="no report"):
        netcompare.compare(BUILT, garbled, "sram8t", tmp_path)


# the schematic typed out from the sizes

def load_schematic_writer():
    spec = importlib.util.spec_from_file_location("sram8t_schematic", ROOT / "cells" / "sram8t" / "schematic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_schematic_is_what_its_writer_gives_for_the_committed_sizes(generator):
    writer = load_schematic_writer()
    committed = SCHEMATIC.read_text()
    assert committed.splitlines()[0].startswith("* sram8t: generated by cells/sram8t/schematic.py")
    assert committed == writer.text(generator.load_sizes())


def test_a_size_change_reaches_the_schematic_and_matches_the_drawing(generator, tmp_path):
    width, length = bitcell_size("XRA")
    wider = um_steps(width, 16)
    sizes = generator.load_sizes(sizes_with(tmp_path, "XRA", w=wider))
    schematic = tmp_path / "sram8t.spice"
    schematic.write_text(load_schematic_writer().text(sizes))
    assert f"XRA RBL RWL N2 VSS sky130_fd_pr__nfet_01v8 w={wider:g} l={length:g}" in schematic.read_text()

    # draw the changed cell and compare its netlist with the new schematic
    print(f"drawing sram8t with XRA at {wider:g} um in place of {width:g} um")
    from agotile import netlist
    built = tmp_path / "built.spice"
    netlist.write_spice(generator.draw(sizes), built)
    result = netcompare.compare(built, schematic, "sram8t", tmp_path / "netgen")
    assert result.matched, result.verdict
    result = netcompare.compare(built, SCHEMATIC, "sram8t", tmp_path / "netgen_old")
    assert not result.matched, f"the drawing with XRA at {wider:g} um matched the schematic of the current sizes"


def patched_copy(patch, tmp_path):
    """A copy of the bitcell's generators and sizes with a patch applied."""
    copy = tmp_path / "copy"
    for path in ("design/sizes.json", "cells/sram8t/layout.py", "cells/sram8t/schematic.py"):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        (copy / path).write_text((ROOT / path).read_text())
    print(f"applying {patch}")
    applied = subprocess.run(["git", "apply", "--verbose", str(CASES / patch)], cwd=copy, capture_output=True,
                             text=True, env={**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path)})
    print(applied.stdout + applied.stderr)
    assert applied.returncode == 0, f"{patch} does not apply: {' '.join(applied.stderr.split())}"
    return copy


def access_line(schematic):
    return next(line for line in schematic.splitlines() if line.startswith("XAX "))


@pytest.mark.parametrize("patch, size", [
    ("faults/weak_write_access.patch", lambda w, l: (tech.RECIPES["nfet_01v8_lvt"].min_w, 4 * l)),
    ("make_fails_at_tt.patch", lambda w, l: (w, tech.snap(w * 11 // 5))),
])
def test_patches_of_the_access_reach_both_views(patch, size, tmp_path):
    copy = patched_copy(patch, tmp_path)

    # type out the copy's schematic with the copy's own writer
    out = tmp_path / "sram8t.spice"
    run = subprocess.run([sys.executable, str(copy / "cells" / "sram8t" / "schematic.py"), "--out", str(out)],
                         capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(run.stdout + run.stderr)
    assert run.returncode == 0

    # the access as the patch sets it, and the same in the drawing
    width, length = (round(value * 1000) for value in bitcell_size("XAX"))
    weak = size(width, length)
    assert access_line(out.read_text()) == (f"XAX WBL WWL Q VSS sky130_fd_pr__nfet_01v8_lvt w={weak[0] / 1000:g} "
                                            f"l={weak[1] / 1000:g}")
    assert access_line(out.read_text()) != access_line(SCHEMATIC.read_text())
    spec = importlib.util.spec_from_file_location("patched_layout", copy / "cells" / "sram8t" / "layout.py")
    patched = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(patched)
    drawn = next(device for device in patched.draw(patched.load_sizes(copy / "design" / "sizes.json")).devices
                 if device.name == "XAX")
    assert (drawn.w, drawn.l) == weak


@pytest.mark.parametrize("patch", ["faults/weak_write_access.patch", "make_fails_at_tt.patch"])
def test_patches_of_the_access_apply_after_any_size_change(patch, tmp_path):
    copy = tmp_path / "edited"
    for path in ("design/sizes.json", "cells/sram8t/layout.py"):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        (copy / path).write_text((ROOT / path).read_text())

    # every bitcell size moved by two grid steps
    sizes = json.loads((copy / "design" / "sizes.json").read_text())
    for size in sizes["sram8t"].values():
        size.update(w=um_steps(size["w"], 2), l=um_steps(size["l"], 2))
    (copy / "design" / "sizes.json").write_text(json.dumps(sizes))
    applied = subprocess.run(["git", "apply", "--check", str(CASES / patch)], cwd=copy, capture_output=True,
                             text=True, env={**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path)})
    print(applied.stdout + applied.stderr)
    assert applied.returncode == 0


def test_the_schematic_writer_refuses_a_garbled_file_and_writes_nothing(tmp_path):
    sizes = json.loads((ROOT / "design" / "sizes.json").read_text())
    sizes["sram8t"]["XRA"]["w"] = str(sizes["sram8t"]["XRA"]["w"])
    bad = tmp_path / "sizes.json"
    bad.write_text(json.dumps(sizes))
    out = tmp_path / "sram8t.spice"
    run = subprocess.run([sys.executable, str(ROOT / "cells" / "sram8t" / "schematic.py"), "--sizes", str(bad),
                          "--out", str(out)], capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.startswith("sram8t schematic: error: ") and run.stderr.count("\n") == 1
    assert str(bad) in run.stderr and "XRA w is '" in run.stderr
    assert not out.exists()
