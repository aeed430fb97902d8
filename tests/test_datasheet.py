# Datasheet checks: the run, the rows and the bench tables

import hashlib
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from benches.report import write_table

ROOT = Path(__file__).parents[1]
RUN = "sram8t-2026-12-24"
VDD = 1.8

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)


def step_inverter(trip, points=901):
    x = np.linspace(0, VDD, points)
    return x, np.where(x < trip, VDD, 0.0)


def write_butterfly(folder, wbl, trip_q, trip_qb):
    """The hold butterfly of two ideal inverters that switch at trip_q and trip_qb."""
    folder.mkdir(parents=True, exist_ok=True)
    x, qb = step_inverter(trip_q)
    write_table(folder / f"butterfly_rwl0_wbl{wbl}_q.txt", {"v(force)": x, "v(xdut.q)": x, "v(xdut.qb)": qb})
    y, q = step_inverter(trip_qb)
    write_table(folder / f"butterfly_rwl0_wbl{wbl}_qb.txt", {"v(force)": y, "v(xdut.q)": q, "v(xdut.qb)": y})


CONFIG = """include = "signoff/sram8t.limits.toml"

[[cell]]
name = "sram8t"
ports = "WBL RBL WWL RWL W0 VDD VSS"

[[bench]]
name = "butterfly"

[[bench]]
name = "write_trip"

[[bench]]
name = "read_current"

[[spec]]
name = "write_methods"
figure = "write_trip.write_gap_mv"
max = 10
unit = "mV"

[[spec]]
name = "wmargin_cold"
figure = "write_trip.write_margin_v"
min = 0.25
unit = "V"
corners = ["sf"]
at = {temp = [-40]}

[[spec]]
name = "read_current"
figure = "read_current.iread_ua"
unit = "uA"
stretch = true

[[spec]]
name = "read_current_ss"
figure = "read_current.iread_ua"
unit = "uA"
stretch = true
corners = ["sf"]

[[goal]]
figure = "spec.read_current_ss"
min = 53.87
"""

LIMITS = """[[corner]]
name = "tt"

[[corner]]
name = "sf"

[[spec]]
name = "hnm"
figure = "butterfly.hnm_v"
min = 0.25
unit = "V"

[[spec]]
name = "wmargin"
figure = "write_trip.write_margin_v"
min = 0.25
unit = "V"
"""

VALUES = """row,where,value,unit,netlist
hnm,tt,0.72094,V,layout
hnm,sf,0.624222,V,layout
wmargin,tt,0.613002,V,layout
wmargin,sf,0.593171,V,layout
write_methods,tt,2.23272,mV,layout
write_methods,sf,2.18204,mV,layout
wmargin_cold,sf temp=-40,0.597973,V,layout
read_current,tt,80.1,uA,layout
read_current,sf,58.2,uA,layout
read_current_ss,sf,58.2,uA,layout
"""


# the build that the run was made from
BUILD = {
    "design/sizes.json": '{"sram8t": {"XRA": {"w": 0.42, "l": 0.15}}}\n',
    "cells/sram8t/sram8t.spice": ".subckt sram8t WBL RBL WWL RWL W0 VDD VSS\n.ends\n",
    "build/gds/sram8t.gds": "the run's drawing",
}


@pytest.fixture
def tree(tmp_path):
    """A project tree whose sign-off folder holds the figures of the recorded run and no bench output."""
    files = {
        "signoff/sram8t.toml": CONFIG,
        "signoff/sram8t.limits.toml": LIMITS,
        f"doc/runs/{RUN}.csv": f"# {RUN}: spec/values.csv of signoff run signoff/sram8t.toml\n" + VALUES,
        str(datasheet.SPEC / "values.csv"): VALUES,
        **BUILD,
    }
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    (tmp_path / "doc" / "runs" / f"{RUN}.sha256").write_text(
        f"# {RUN}: the build of the run\n"
        + "".join(f"{hashlib.sha256(text.encode()).hexdigest()}  {name}\n" for name, text in BUILD.items()))
    (tmp_path / "doc" / "runs" / f"{RUN}.verdict").write_text(f"# {RUN}: the verdict of the run\nSIGNOFF PASS\n")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def edit_run(tree, old, new):
    for path in (tree / "doc" / "runs" / f"{RUN}.csv", tree / datasheet.SPEC / "values.csv"):
        edit(path, old, new)


def refusal(tree, capsys):
    assert datasheet.main([RUN], root=tree) == 1
    message = capsys.readouterr().err
    print(message)
    return message


def own_rows(tree):
    """The configuration's own rows as the datasheet prints them, keyed by name."""
    config = datasheet.read_config(tree)
    figures = datasheet.read_figures(tree / "doc" / "runs" / f"{RUN}.csv")
    datasheet.check_rows(config, figures)
    return {cells[0]: cells for cells in datasheet.own_table(config, figures)}, datasheet.verdict_text(config, figures)


# worst picks

@pytest.mark.parametrize("values, least, expected", [
    ({"tt": 0.62, "sf": 0.71}, True, "tt"),
    ({"tt": 0.71, "sf": 0.62}, True, "sf"),
    ({"tt": 0.62, "sf": 0.71}, False, "sf"),
    ({"tt": 0.71, "sf": 0.62}, False, "tt"),
])
def test_worst_corner_in_both_orders(values, least, expected):
    print(f"worst of {values}, least first: {least}")
    assert datasheet.worst(values, least)[0] == expected


@pytest.mark.parametrize("trips, expected", [(((0.7, 0.9), (0.9, 0.9)), 0), (((0.9, 0.9), (0.7, 0.9)), 1)])
def test_worse_wbl_level_in_both_orders(tmp_path, trips, expected):
    for wbl, (trip_q, trip_qb) in enumerate(trips):
        write_butterfly(tmp_path, wbl, trip_q, trip_qb)
    worse, other = datasheet.worse_butterfly(tmp_path)
    assert (worse.wbl, other.wbl) == (expected, 1 - expected)
    assert worse.lobes.smaller == pytest.approx(0.7, abs=3e-3)


# rows of new kinds

def test_row_without_bound_shows_none_and_its_goal(tree):
    rows, verdict = own_rows(tree)
    print(rows["read_current"], rows["read_current_ss"], verdict, sep="\n")
    assert rows["read_current"][3:] == ["none", "80.1", "58.2"]
    assert rows["read_current_ss"][3:] == ["none, goal at least 53.87", "", "58.2"]
    assert "goal" not in verdict

    edit_run(tree, "read_current_ss,sf,58.2", "read_current_ss,sf,50.1")
    assert "The goal on read_current_ss is missed." in own_rows(tree)[1]


@pytest.mark.parametrize("where", ["sf temp=-40", "sf temp=-40.0"])
def test_row_at_a_temperature_is_shown_at_its_corner(tree, where):
    edit_run(tree, "sf temp=-40,", f"{where},")
    rows, _ = own_rows(tree)
    print(rows["wmargin_cold"])
    assert rows["wmargin_cold"][3:] == ["at least 0.25", "", "0.598 at -40 degC"]


# refusals

def test_mismatched_run_is_refused(tree, capsys):
    edit(tree / datasheet.SPEC / "values.csv", "hnm,sf,0.624222", "hnm,sf,0.63")
    message = refusal(tree, capsys)
    assert "not from run" in message and "hnm at sf" in message


def test_missing_table_names_the_command_to_run_first(tree, capsys):
    message = refusal(tree, capsys)
    assert "butterfly/sf/butterfly_rwl0_wbl0_q.txt is missing: the document reads the sign-off folder" in message
    assert "run make signoff (or signoff run signoff/sram8t.toml) on this build first" in message


def test_missing_figures_name_the_command_to_run_first(tree, capsys):
    (tree / datasheet.SPEC / "values.csv").unlink()
    assert "values.csv is missing: the document reads the sign-off folder of run" in refusal(tree, capsys)


def test_an_unrecorded_run_is_said_to_be_unrecorded(tree, capsys):
    assert datasheet.main(["sram8t-tset"], root=tree) == 1
    assert "run sram8t-tset is not recorded" in capsys.readouterr().err


def test_a_run_without_its_verdict_is_refused(tree, capsys):
    (tree / "doc" / "runs" / f"{RUN}.verdict").unlink()
    assert "keeps no verdict" in refusal(tree, capsys)


def test_an_open_run_is_named_at_the_top_with_its_open_items():
    notice = datasheet.verdict_notice("sram8t-x", "OPEN", ["spec:hnm", "goals:spec.read_current_hand"])
    print(notice)
    assert notice.startswith(".. warning::\n\n   Run sram8t-x ended SIGNOFF OPEN, so this datasheet is not")
    assert "spec:hnm and goals:spec.read_current_hand." in " ".join(notice.split())


def test_a_passed_run_needs_no_notice():
    assert datasheet.verdict_notice("sram8t-x", "PASS", []) is None


def test_the_committed_datasheet_gives_its_run_and_verdict():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    run = re.match(r"\.\. generated by doc/datasheet.py from run (\S+);", text)[1]
    verdict = (ROOT / "doc" / "runs" / f"{run}.verdict").read_text().splitlines()[1]
    print(f"doc/datasheet.rst is made from run {run}, which ended {verdict}")
    assert f"Run {run} ended {verdict}." in " ".join(text.split())
    assert (verdict == "SIGNOFF PASS") != (".. warning::" in text)


def test_tables_of_another_run_are_refused(tree, capsys):
    for wbl in (0, 1):
        write_butterfly(tree / datasheet.SPEC / "butterfly" / "sf", wbl, 0.7, 0.7)
    message = refusal(tree, capsys)
    assert "butterfly tables at sf" in message and "not from run" in message


@pytest.mark.parametrize("old, new, expected", [
    ("wmargin,tt,0.613002,V,layout\nwmargin,sf,0.593171,V,layout\n", "", "no figures of row wmargin,"),
    ("read_current,tt,80.1,uA,layout\nread_current,sf,58.2,uA,layout\n", "", "no figures of row read_current,"),
    ("write_methods,sf,2.18204,mV,layout\n", "", "row write_methods has no figure at sf"),
    ("wmargin_cold,sf temp=-40,", "wmargin_cold,sf,", "row wmargin_cold has no figure at sf temp=-40"),
])
def test_row_without_figure_is_refused(tree, capsys, old, new, expected):
    edit_run(tree, old, new)
    assert expected in refusal(tree, capsys)


def test_goal_on_no_row_is_refused(tree, capsys):
    edit(tree / "signoff" / "sram8t.toml", '"spec.read_current_ss"', '"spec.read_current_tt"')
    assert "goal on spec.read_current_tt bounds no row" in refusal(tree, capsys)


def test_garbled_run_is_refused(tree, capsys):
    edit(tree / "doc" / "runs" / f"{RUN}.csv", "wmargin,sf,0.593171", "wmargin,sf,0.5931x1")
    message = refusal(tree, capsys)
    assert "wmargin at sf" in message and "not a finite number" in message


# the build of the run

def test_a_changed_size_is_refused_before_anything_is_written(tree, capsys):
    edit(tree / "design" / "sizes.json", '"w": 0.42', '"w": 0.5')
    message = refusal(tree, capsys)
    assert f"this build differs from that of run {RUN} in design/sizes.json:" in message
    assert not (tree / "doc" / "datasheet.rst").exists() and not (tree / "doc" / "img").exists()


def test_a_redrawn_cell_is_refused(tree, capsys):
    (tree / "build" / "gds" / "sram8t.gds").write_text("a wider drawing")
    assert f"differs from that of run {RUN} in build/gds/sram8t.gds:" in refusal(tree, capsys)


def test_a_run_without_a_digest_is_refused(tree, capsys):
    (tree / "doc" / "runs" / f"{RUN}.sha256").unlink()
    assert "keeps no digest of its build" in refusal(tree, capsys)


def test_a_run_of_another_configuration_is_refused(tree, capsys):
    for suffix in ("csv", "sha256"):
        (tree / "doc" / "runs" / f"{RUN}.{suffix}").rename(tree / "doc" / "runs" / f"rf8x8-x.{suffix}")
    assert datasheet.main(["rf8x8-x"], root=tree) == 1
    assert "run rf8x8-x is not a run of sram8t" in capsys.readouterr().err
