# Model windows

import importlib.util
import json
import re
from pathlib import Path

import pytest

from agotile import tech
from agotile.cell import Cell

ROOT = Path(__file__).resolve().parents[1]
HEADER = "\t".join(tech.WINDOW_COLUMNS)
SCANNED = "scanned\tnfet_01v8\t0.360\t3.000\t0.150\t2.000\ttt,ss\t-"
WINDOW = "window\tnfet_01v8\t0.500\t0.550\t0.400\t0.600\tss\tBSIM4 check: Pclm is not positive"


def load_scan():
    spec = importlib.util.spec_from_file_location("model_scan", ROOT / "design" / "model_scan.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table(tmp_path, *rows, header=HEADER):
    path = tmp_path / "windows.tsv"
    path.write_text("\n".join(["# generated for a test", header, *rows]) + "\n")
    return path


def design_devices():
    """(name, model, w, l) in nm of every device of the bitcell and the periphery, the models read
    from the schematics."""
    sections = [("sram8t", "sizes.json")] + [(cell, "periphery.json") for cell in
                                             ("col_pre", "col_keeper", "col_sense", "col_wdrv", "row_w0")]
    devices = []
    for cell, sizes_file in sections:
        models = {}
        for line in (ROOT / "cells" / cell / f"{cell}.spice").read_text().splitlines():
            match = re.match(r"^(X\w+)\s.*\ssky130_fd_pr__(\w+)\s", line)
            if match:
                models[match[1]] = match[2]
        sizes = json.loads((ROOT / "design" / sizes_file).read_text())[cell]
        assert set(sizes) == set(models), cell
        devices += [(f"{cell}.{name}", models[name], round(size["w"] * 1000), round(size["l"] * 1000))
                    for name, size in sizes.items()]
    return devices


# the committed table

def test_weak_hvt_keeper_is_refused():
    with pytest.raises(ValueError, match=r"pfet_01v8_hvt W 0\.420 um L 0\.500 um is in a model window .* at ss"):
        tech.check_model_window("pfet_01v8_hvt", 420, 500)


def test_refusal_names_the_device():
    with pytest.raises(ValueError, match=r"^XK: pfet_01v8_hvt W 0\.420 um L 0\.500 um .*ss.*Pclm"):
        Cell("c").add_device("XK", "pfet_01v8_hvt", 420, 500, "D", "G", "VDD", "VDD")


def test_window_edges_of_the_hvt_keeper():
    row = next(r for r in tech.model_windows() if r.kind == "window" and r.model == "pfet_01v8_hvt"
               and r.holds(420, 500))
    with pytest.raises(ValueError, match="model window"):
        tech.check_model_window("pfet_01v8_hvt", 420, row.l_to - tech.GRID)
    tech.check_model_window("pfet_01v8_hvt", 420, row.l_to)


@pytest.mark.parametrize("name, model, w, l", design_devices())
def test_design_sizes_are_accepted(name, model, w, l):
    tech.check_model_window(model, w, l, name)


def test_every_recipe_was_scanned():
    scanned = {r.model for r in tech.model_windows() if r.kind == "scanned"}
    assert scanned == set(tech.RECIPES)


def test_unknown_model_is_refused():
    with pytest.raises(ValueError, match="nokit was not scanned"):
        tech.check_model_window("nokit", 420, 150)


# edges and bad tables

def test_window_edges_are_half_open(tmp_path):
    path = table(tmp_path, SCANNED, WINDOW)
    for w, l in [(500, 400), (545, 595)]:
        with pytest.raises(ValueError, match=r"nfet_01v8 W .* is in a model window .* at ss: BSIM4 check"):
            tech.check_model_window("nfet_01v8", w, l, path=path)
    for w, l in [(495, 400), (550, 400), (500, 395), (500, 600)]:
        tech.check_model_window("nfet_01v8", w, l, path=path)


def test_sizes_past_the_scan_are_refused(tmp_path):
    path = table(tmp_path, SCANNED)
    tech.check_model_window("nfet_01v8", 2995, 1995, path=path)
    with pytest.raises(ValueError, match="outside the scanned sizes"):
        tech.check_model_window("nfet_01v8", 3000, 150, path=path)
    with pytest.raises(ValueError, match="outside the scanned sizes"):
        tech.check_model_window("nfet_01v8", 420, 2000, path=path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError, match="missing; run design/model_scan.py"):
        tech.check_model_window("nfet_01v8", 420, 150, path=tmp_path / "nokit.tsv")


@pytest.mark.parametrize("row, problem", [
    ("window\tnfet_01v8\t0.500\t0.550\t0.400\tss\tPclm", "7 fields"),
    ("window\tnfet_01v8\t0.500\twide\t0.400\t0.600\tss\tPclm", "not a number"),
    ("window\tnfet_01v8\t0.500\t0.552\t0.400\t0.600\tss\tPclm", "off the 5 nm grid"),
    ("window\tnfet_01v8\t0.550\t0.500\t0.400\t0.600\tss\tPclm", "empty or reversed"),
    ("gap\tnfet_01v8\t0.500\t0.550\t0.400\t0.600\tss\tPclm", "unknown kind"),
    ("window\tnfet_01v8\t0.500\t0.550\t0.400\t0.600\t\tPclm", "empty field"),
])
def test_garbled_row_fails(tmp_path, row, problem):
    path = table(tmp_path, SCANNED, row)
    with pytest.raises(ValueError, match=rf"windows.tsv line 4: .*{problem}"):
        tech.check_model_window("nfet_01v8", 420, 150, path=path)


def test_table_without_header_or_scan_fails(tmp_path):
    with pytest.raises(ValueError, match="must name the columns"):
        tech.model_windows(table(tmp_path, SCANNED, header="kind model"))
    with pytest.raises(ValueError, match="no scanned rows"):
        tech.model_windows(table(tmp_path, WINDOW))


# the scan's own parts

def test_log_with_currents_is_read():
    scan = load_scan()
    log = "Circuit: * test\ni(vd1) = 2.0e-05\ni(vd2) = -3.5e-05\n"
    outcomes = scan.read_outcomes(log, 0, [], 2)
    assert [o.current for o in outcomes] == [2.0e-05, 3.5e-05]


@pytest.mark.parametrize("log, status, checks", [
    ("i(vd1) = 2.0e-05\n", 0, []),                                   # second current missing
    ("i(vd1) = 2.0e-05\ni(vd2) = nan\n", 0, []),                     # not finite
    ("i(vd1) = 2.0e-05\ni(vd2) = 0.0e+00\n", 0, []),                 # no current
    ("i(vd1) = 2.0e-05\ni(vd2) = 3.0e-05x\n", 0, []),                # garbled number
    ("i(vd1) = 2.0e-05\ni(vd2) = 3.0e-05\n", 1, []),                 # exit status
    ("i(vd1) = 2.0e-05\ni(vd2) = 3.0e-05\n", 0, ["Fatal: Pclm = -0.1 is not positive."]),
    ("Error on line 9: could not find a valid modelname\n", 0, []),
])
def test_bad_log_fails(log, status, checks):
    outcomes = load_scan().read_outcomes(log, status, checks, 2)
    assert all(o.error for o in outcomes[1:])


def test_order_just_past_the_limit():
    scan = load_scan()
    def outcomes(ss, tt, ff):
        found = {c.name: scan.Outcome(current=tt) for c in scan.CORNERS}
        found.update(ss=scan.Outcome(current=ss), ff=scan.Outcome(current=ff))
        return found
    assert scan.judge(outcomes(0.99e-5, 1e-5, 1.01e-5)) == {}
    assert set(scan.judge(outcomes(1e-5, 1e-5, 1.01e-5))) == {"ss"}
    assert set(scan.judge(outcomes(0.99e-5, 1e-5, 1e-5))) == {"ff"}
    missing = outcomes(0.99e-5, 1e-5, 1.01e-5)
    del missing["tt_mm2"]
    assert scan.judge(missing) == {"tt_mm2": {"not run": None}}


def test_bins_are_read_and_a_bad_card_fails():
    scan = load_scan()
    text = (".subckt sky130_fd_pr__nfet_01v8 d g s b\nMsky130_fd_pr__nfet_01v8 d g s b nshort_model l=1\n"
            ".model nshort_model.1 nmos\n+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7\n+ wmax = 5.5E-7\n.ends\n")
    assert scan.read_bins("nfet_01v8", text) == [scan.Bin("nshort_model.1", 150, 180, 420, 550)]
    with pytest.raises(scan.ScanError, match="lacks one of"):
        scan.read_bins("nfet_01v8", text.replace("+ wmax = 5.5E-7\n", ""))
    with pytest.raises(scan.ScanError, match="no subcircuit"):
        scan.read_bins("nokit", text)


def test_sizes_outside_every_bin_are_found():
    scan = load_scan()
    bins = [scan.Bin("b.1", 150, 180, 420, 550), scan.Bin("b.2", 180, 250, 420, 550)]
    assert scan.unbinned(bins, 360, 545, 150, 245) == [(360, 420, 150, 250, None)]
    assert scan.unbinned(bins, 420, 545, 150, 245) == []


def test_garbled_sizes_file_fails(tmp_path):
    scan = load_scan()
    path = tmp_path / "sizes.json"
    path.write_text('{"sram8t": {"XPU1": {"w": 0.42}}}')
    with pytest.raises(scan.ScanError, match="can't read the device sizes"):
        scan.design_sizes(path)
    with pytest.raises(scan.ScanError, match="can't read the device sizes"):
        scan.design_sizes(tmp_path / "nokit.json")


def test_cover_holds_exactly_the_failing_sizes():
    scan = load_scan()
    points = {(w, l): ("ss",) for w in (420, 425) for l in (450, 455, 460)}
    points[(430, 455)] = ("ss",)
    points[(420, 500)] = ("ff",)
    rows = scan.cover(points)
    covered = {(w, l): key for w1, w2, l1, l2, key in rows for w in range(w1, w2, 5) for l in range(l1, l2, 5)}
    assert covered == points


def test_written_table_reads_back(tmp_path):
    scan = load_scan()
    rows = [tech.Window("scanned", "nfet_01v8", 360, 3000, 150, 2000, ("tt", "ss"), "-"),
            tech.Window("window", "nfet_01v8", 360, 420, 150, 2000, ("tt", "ss"), "no model bin")]
    path = tmp_path / "windows.tsv"
    scan.write_table(path, rows, ["a note"], "0" * 16)
    assert path.read_text().startswith("# Generated by design/model_scan.py")
    with pytest.raises(ValueError, match="W 0.415 um L 0.150 um is in a model window .* at tt, ss: no model bin"):
        tech.check_model_window("nfet_01v8", 415, 150, path=path)
    tech.check_model_window("nfet_01v8", 420, 150, path=path)
