# sram8t generator and the netlister against the schematic

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from agotile import netcompare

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


def write_sizes(tmp_path, device, w, l):
    sizes = json.loads((ROOT / "design" / "sizes.json").read_text())
    sizes["sram8t"][device] = {"w": w, "l": l}
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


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


def test_lvt_under_its_least_width_writes_nothing(generator, tmp_path):
    sizes = generator.load_sizes(write_sizes(tmp_path, "XAX", 0.36, 0.15))
    with pytest.raises(ValueError, match="XAX: width 360 nm is under the least width of nfet_01v8_lvt"):
        generator.draw(sizes)


def test_size_off_the_grid(generator, tmp_path):
    with pytest.raises(ValueError, match="XRA width = 422.5 nm is off the 5 nm grid"):
        generator.load_sizes(write_sizes(tmp_path, "XRA", 0.4225, 0.15))


def test_unequal_pull_ups_are_refused(generator, tmp_path):
    sizes = generator.load_sizes(write_sizes(tmp_path, "XPU2", 0.52, 0.15))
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
    sizes = generator.load_sizes(write_sizes(tmp_path, "XRA", 0.5, 0.15))
    schematic = tmp_path / "sram8t.spice"
    schematic.write_text(load_schematic_writer().text(sizes))
    assert "XRA RBL RWL N2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15" in schematic.read_text()

    # draw the changed cell and compare its netlist with the new schematic
    print("drawing sram8t with XRA at 0.50 um")
    from agotile import netlist
    built = tmp_path / "built.spice"
    netlist.write_spice(generator.draw(sizes), built)
    result = netcompare.compare(built, schematic, "sram8t", tmp_path / "netgen")
    assert result.matched, result.verdict
    result = netcompare.compare(built, SCHEMATIC, "sram8t", tmp_path / "netgen_old")
    assert not result.matched, "the drawing with XRA at 0.50 um matched the schematic of the committed sizes"


@pytest.mark.parametrize("patch", ["faults/weak_write_access.patch", "make_fails_at_tt.patch"])
def test_patches_of_the_sizes_keep_the_schematic_typed_out(patch, tmp_path):
    copy = tmp_path / "copy"
    for path in ("design/sizes.json", "cells/sram8t/sram8t.spice"):
        (copy / path).parent.mkdir(parents=True, exist_ok=True)
        (copy / path).write_text((ROOT / path).read_text())
    print(f"applying {patch}")
    applied = subprocess.run(["git", "apply", "--verbose", str(CASES / patch)], cwd=copy, capture_output=True,
                             text=True, env={**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path)})
    print(applied.stdout + applied.stderr)
    assert applied.returncode == 0
    writer = load_schematic_writer()
    patched = copy / "cells" / "sram8t" / "sram8t.spice"
    assert patched.read_text() != SCHEMATIC.read_text()
    assert patched.read_text() == writer.text(load_generator().load_sizes(copy / "design" / "sizes.json"))


def test_the_schematic_writer_refuses_a_garbled_file_and_writes_nothing(tmp_path):
    bad = tmp_path / "sizes.json"
    bad.write_text((ROOT / "design" / "sizes.json").read_text().replace('"XRA": {"w": 0.42', '"XRA": {"w": "0.5"'))
    out = tmp_path / "sram8t.spice"
    run = subprocess.run([sys.executable, str(ROOT / "cells" / "sram8t" / "schematic.py"), "--sizes", str(bad),
                          "--out", str(out)], capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT)})
    print(run.stderr)
    assert run.returncode == 1
    assert run.stderr.startswith("sram8t schematic: error: ") and run.stderr.count("\n") == 1
    assert str(bad) in run.stderr and "XRA" in run.stderr
    assert not out.exists()
