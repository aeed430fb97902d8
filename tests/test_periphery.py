# rf8x8 periphery generators against their schematics and the bitcell

import importlib.util
import json
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from agotile import netcompare, netlist, tech
from agotile.tech import rule

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
import periphery  # noqa: E402

COLUMNS = ["col_pre", "col_keeper", "col_sense", "col_wdrv"]
CELLS = COLUMNS + ["row_w0"]
STRIPS = {"WBL", "RBL", "VDD", "VSS"}
SHARED = {"PRE_N", "KT0", "KT1"}
MODEL = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\S+)\s+w=(\S+)\s+l=(\S+)", re.M)


def load_generator(name):
    spec = importlib.util.spec_from_file_location(f"{name}_layout", ROOT / "cells" / name / "layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def schematic(name):
    return ROOT / "cells" / name / f"{name}.spice"


def schematic_devices(name):
    """{device: (model, w nm, l nm, {d, s}, g, b)} of a hand-written schematic."""
    devices = {}
    for device, d, g, s, b, model, w, l in MODEL.findall(schematic(name).read_text()):
        devices[device] = (model, round(float(w) * 1000), round(float(l) * 1000), frozenset((d, s)), g, b)
    return devices


def pins(cell):
    out = {}
    for pin in cell.pins:
        out.setdefault(pin.net, []).append((pin.layer, pin.box))
    return out


@pytest.fixture(scope="module")
def frame():
    return periphery.bitcell_frame()


@pytest.fixture(scope="module")
def drawn(frame):
    cells = {}
    for name in CELLS:
        cells[name] = load_generator(name).draw(periphery.load_sizes(name), frame)
        print(f"{name}: {cells[name].width} x {cells[name].height} nm, {len(cells[name].devices)} devices")
    return cells


def test_frame_reads_the_bitcell(frame):
    assert set(frame.tracks) == STRIPS
    assert set(frame.lines) == {"RWL", "WWL", "W0"}
    assert frame.tracks["WBL"][0] < frame.tracks["VSS"][0] < frame.tracks["RBL"][0] < frame.tracks["VDD"][0]
    assert 0 < frame.tap[0] < frame.tap[1] < frame.well_edge < frame.width


@pytest.mark.parametrize("name", CELLS)
def test_devices_follow_the_schematic(drawn, name):
    got = {d.name: (d.model, d.w, d.l, frozenset((d.d, d.s)), d.g, d.b) for d in drawn[name].devices}
    assert got == schematic_devices(name)


@pytest.mark.parametrize("name", CELLS)
def test_sizes_come_from_periphery_json(drawn, name):
    sizes = json.loads(periphery.SIZES.read_text())[name]
    assert {d.name: (d.w, d.l) for d in drawn[name].devices} == {
        device: (round(size["w"] * 1000), round(size["l"] * 1000)) for device, size in sizes.items()}


@pytest.mark.parametrize("name", CELLS)
def test_netlist_matches_the_schematic(drawn, name, tmp_path):
    built = netlist.write_spice(drawn[name], tmp_path / f"{name}.spice")
    result = netcompare.compare(built, schematic(name), name, tmp_path / "netgen")
    print(f"{name}: {result.verdict}")
    assert result.matched, result.verdict


def test_altered_schematic_does_not_match(drawn, tmp_path):
    built = netlist.write_spice(drawn["col_wdrv"], tmp_path / "col_wdrv.spice")
    altered = tmp_path / "altered.spice"
    altered.write_text(schematic("col_wdrv").read_text().replace("XD2N WBL D_N VSS", "XD2N WBL D VSS"))
    assert not netcompare.compare(built, altered, "col_wdrv", tmp_path / "netgen").matched


@pytest.mark.parametrize("name", COLUMNS)
def test_columns_are_as_wide_as_the_bitcell(drawn, frame, name):
    assert drawn[name].width == frame.width


def test_row_cell_is_as_high_as_the_bitcell(drawn, frame):
    assert drawn["row_w0"].height == frame.height


@pytest.mark.parametrize("name", COLUMNS)
def test_column_strips_and_shared_lines(drawn, frame, name):
    cell = drawn[name]
    got = pins(cell)
    for net in STRIPS & set(cell.ports):
        x1, x2 = frame.tracks[net]
        assert got[net] == [("met2", (x1, 0, x2, cell.height))]
    for net in SHARED & set(cell.ports):
        (layer, box), = got[net]
        assert layer == "met3" and box[0] == 0 and box[2] == cell.width
        assert box[1] >= rule("m3.2") // 2 and box[3] <= cell.height - rule("m3.2") // 2


@pytest.mark.parametrize("name, net, edge", [("col_keeper", "SENSE_N", "bottom"), ("col_sense", "SENSE_N", "top"),
                                             ("col_sense", "Q", "bottom"), ("col_wdrv", "D", "top")])
def test_column_signals_leave_at_one_edge_on_the_free_strip(drawn, frame, name, net, edge):
    cell = drawn[name]
    (layer, box), = pins(cell)[net]
    free = "RBL" if name == "col_wdrv" else "WBL"
    assert layer == "met2" and (box[0], box[2]) == frame.tracks[free]
    assert (box[1] == 0) == (edge == "bottom") and (box[3] == cell.height) == (edge == "top")


def test_sense_n_strips_meet_across_the_keeper_and_sense_edge(drawn):
    (_, keeper), = pins(drawn["col_keeper"])["SENSE_N"]
    (_, sense), = pins(drawn["col_sense"])["SENSE_N"]
    assert keeper[0] == sense[0] and keeper[2] == sense[2]
    assert keeper[1] == 0 and sense[3] == drawn["col_sense"].height


def test_row_lines_and_strips(drawn, frame):
    cell = drawn["row_w0"]
    got = pins(cell)
    (layer, box), = got["WWL"]
    assert layer == "met3" and box == (0, frame.lines["WWL"][0], cell.width, frame.lines["WWL"][1])
    (layer, box), = got["W0"]
    assert layer == "met3" and (box[1], box[3]) == frame.lines["W0"] and box[2] == cell.width and box[0] > 0
    for net in ("VDD", "VSS"):
        (layer, box), = got[net]
        assert layer == "met2" and box[1] == 0 and box[3] == cell.height


@pytest.mark.parametrize("name", CELLS)
def test_gds_labels_every_port_on_metal(drawn, name, tmp_path):
    cell = drawn[name]
    path = cell.write_gds(tmp_path / f"{name}.gds")
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for number in (67, 68, 69, 70):
        for shape in top.shapes(layout.layer(number, 5)).each():
            labels.setdefault(shape.text.string, set()).add(number)
    assert set(labels) == set(cell.ports)
    assert top.bbox() == db.Box(0, 0, cell.width, cell.height)


def test_size_off_the_grid_is_refused(tmp_path):
    sizes = json.loads(periphery.SIZES.read_text())
    width = round(sizes["col_pre"]["XPRE"]["w"] * 1000) + tech.GRID / 2
    sizes["col_pre"]["XPRE"]["w"] = width / 1000
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(sizes))
    with pytest.raises(ValueError, match=f"XPRE width = {width:g} nm is off the 5 nm grid"):
        periphery.load_sizes("col_pre", path)


def test_wider_precharge_is_drawn_wider(frame, tmp_path):
    sizes = json.loads(periphery.SIZES.read_text())
    wider = round(sizes["col_pre"]["XPRE"]["w"] * 1000) + 20 * tech.GRID
    sizes["col_pre"]["XPRE"]["w"] = wider / 1000
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(sizes))
    cell = load_generator("col_pre").draw(periphery.load_sizes("col_pre", path), frame)
    assert [(d.name, d.w) for d in cell.devices] == [("XPRE", wider)]


def test_unequal_long_keeper_gates_are_refused(frame, tmp_path):
    sizes = json.loads(periphery.SIZES.read_text())
    sizes["col_keeper"]["XKL2B"]["l"] = (round(sizes["col_keeper"]["XKL2B"]["l"] * 1000) + 20 * tech.GRID) / 1000
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(sizes))
    with pytest.raises(ValueError, match="two poly plates"):
        load_generator("col_keeper").draw(periphery.load_sizes("col_keeper", path), frame)


def test_missing_cell_in_the_sizes_is_named(tmp_path):
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps({"note": "none"}))
    with pytest.raises(ValueError, match="has no sizes for col_pre"):
        periphery.load_sizes("col_pre", path)
