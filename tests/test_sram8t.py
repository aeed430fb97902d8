# sram8t generator and the netlister against the schematic

import importlib.util
import json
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
