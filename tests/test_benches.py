# Bench post scripts, the bisection and the retention sweep

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import butterfly, drv, leakage, read_current, write_trip
from benches.curves import ConvergenceFailure, MeasureError, bisect, last_held, lobes
from benches.report import main, read_table, write_table
from benches.session import ConvergenceError, Session, signoff_circuit
from design import sizing

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parents[1]
VDD = 1.8


def step_inverter(trip, points=1801):
    """Transfer curve of an ideal inverter that switches at trip."""
    x = np.linspace(0, VDD, points)
    return x, np.where(x < trip, VDD, 0.0)


def write_butterfly(folder, rwl, wbl, trip_q, trip_qb):
    """The two sweeps of one butterfly, from ideal inverters: QB switches as Q passes trip_q, and
    Q as QB passes trip_qb."""
    x, qb = step_inverter(trip_q)
    write_table(folder / f"butterfly_rwl{rwl}_wbl{wbl}_q.txt", {"v(force)": x, "v(xdut.q)": x, "v(xdut.qb)": qb})
    y, q = step_inverter(trip_qb)
    write_table(folder / f"butterfly_rwl{rwl}_wbl{wbl}_qb.txt", {"v(force)": y, "v(xdut.q)": q, "v(xdut.qb)": y})


# butterfly

def test_ideal_step_inverters_give_half_the_supply():
    x, f = step_inverter(VDD / 2)
    result = lobes(x, f, x, f)
    assert result.q0 == pytest.approx(VDD / 2, abs=2e-3)
    assert result.q1 == pytest.approx(VDD / 2, abs=2e-3)


@pytest.mark.parametrize("trips, expected", [((0.7, 1.0), (0.7, 1.0)), ((1.1, 0.8), (1.0, 0.7))])
def test_unequal_lobes_in_both_orders(trips, expected):
    # the stored-0 lobe spans Q from 0 to the QB inverter's trip and QB from the Q inverter's
    # trip to VDD; the stored-1 lobe takes the rest
    x, a = step_inverter(trips[0])
    y, b = step_inverter(trips[1])
    result = lobes(x, a, y, b)
    assert (result.q0, result.q1) == pytest.approx(expected, abs=2e-3)
    assert result.smaller == pytest.approx(0.7, abs=2e-3)


def test_one_crossing_leaves_no_second_lobe():
    x = np.linspace(0, VDD, 901)
    # a weak second inverter, whose curve crosses the first once only
    first = np.where(x < 0.9, VDD, 0.0)
    second = 0.5 + 0.1 * (VDD - x)
    result = lobes(x, first, x, second)
    assert result.smaller == 0


def piecewise(points, count=2001, supply=1.0):
    x = np.linspace(0, supply, count)
    return x, np.interp(x, *zip(*points))


def test_a_third_stable_point_between_the_values_is_not_a_stored_value():
    # a shallow middle segment through (0.5, 0.5) makes the middle a stable point, with two
    # metastable points beside it; each stored value's square is 0.2 V by hand (corner at Q = 0,
    # QB = 0.8 on the second curve, and Q = 0.2, QB = 1 on the first), and the middle eyes are smaller
    x, f = piecewise([(0, 1), (0.2, 1), (0.35, 0.6), (0.65, 0.4), (0.8, 0), (1, 0)])
    result = lobes(x, f, x, f)
    assert (result.q0, result.q1) == pytest.approx((0.2, 0.2), abs=1e-3)


def test_a_middle_state_without_a_stored_1_holds_no_1():
    # the second curve never lifts Q above 0.45 V, so the cell rests at 0 or in the middle
    x, first = piecewise([(0, 1), (0.2, 1), (0.35, 0.6), (0.65, 0.4), (0.8, 0), (1, 0)])
    _, second = piecewise([(0, 0.45), (0.2, 0.45), (0.35, 0.44), (0.65, 0.35), (0.8, 0), (1, 0)])
    result = lobes(x, first, x, second)
    assert result.q0 == pytest.approx(0.2, abs=1e-3)
    assert result.q1 == 0


def test_a_rising_curve_is_refused():
    x = np.linspace(0, VDD, 101)
    with pytest.raises(MeasureError, match="not an inverter"):
        lobes(x, x, x, VDD - x)


@pytest.mark.parametrize("hold_worse", [0, 1])
def test_butterfly_takes_the_worse_bitline_level_in_both_orders(tmp_path, hold_worse):
    for rwl in (0, 1):
        for wbl in (0, 1):
            trips = (0.6, 0.9) if wbl == hold_worse else (0.9, 0.9)
            write_butterfly(tmp_path, rwl, wbl, *trips)
    figures = dict(butterfly.measure(tmp_path))
    assert figures["hnm_v"] == pytest.approx(0.6, abs=2e-3)
    assert figures["hnm_q0_v"] == pytest.approx(0.6, abs=2e-3)
    assert figures["hnm_q1_v"] == pytest.approx(0.9, abs=2e-3)
    assert figures["rnm_v"] == pytest.approx(0.6, abs=2e-3)


# missing, empty and garbled output

def complete_butterfly(folder):
    for rwl in (0, 1):
        for wbl in (0, 1):
            write_butterfly(folder, rwl, wbl, 0.9, 0.9)


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "is missing"),
    (lambda path: path.write_text(""), "is empty"),
    (lambda path: path.write_text("v(force) v(xdut.q) v(xdut.qb)\n0.0 1.8 nan?\n"), "not numeric"),
    (lambda path: path.write_text("v(force) v(xdut.q) v(xdut.qb)\n0.0 1.8\n"), "has 2 fields"),
    (lambda path: path.write_text("v(force) v(xdut.q)\n0.0 1.8\n"), "no column v\\(xdut.qb\\)"),
])
def test_damaged_butterfly_output_fails_and_prints_no_figure(tmp_path, capsys, damage, message):
    complete_butterfly(tmp_path)
    damage(tmp_path / "butterfly_rwl1_wbl0_qb.txt")
    assert main(butterfly.measure, ["butterfly", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("error:")
    assert re.search(message, err)


def test_complete_butterfly_output_prints_every_figure(tmp_path, capsys):
    complete_butterfly(tmp_path)
    assert main(butterfly.measure, ["butterfly", str(tmp_path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["hnm_q0_v", "hnm_q1_v", "hnm_v", "rnm_q0_v", "rnm_q1_v", "rnm_v"]


def test_no_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(butterfly.measure, ["butterfly"]) == 1
    assert "no run folder" in capsys.readouterr().err


# bisection

def test_bisection_finds_the_threshold_in_a_fixed_number_of_calls():
    calls = []

    def holds(vdd):
        calls.append(vdd)
        return vdd >= 0.4221

    result = bisect(holds, 0.1, 1.8, 9)
    assert len(calls) == 11
    assert 0.4221 <= result <= 0.4221 + 1.7 / 2**9


def test_bisection_refuses_a_range_that_does_not_bracket():
    with pytest.raises(MeasureError, match="does not hold at the upper end"):
        bisect(lambda vdd: False, 0.1, 1.8, 9)
    with pytest.raises(MeasureError, match="still holds at the lower end"):
        bisect(lambda vdd: True, 0.1, 1.8, 9)


@pytest.mark.parametrize("levels, worst", [((0.42, 0.33), 0.42), ((0.33, 0.42), 0.42)])
def test_retention_takes_the_higher_bitline_level_in_both_orders(levels, worst):
    result = dict(drv.figures({0: levels[0], 1: levels[1]}, {0: levels[0] + 0.003, 1: levels[1] - 0.001}))
    assert result["drv_v"] == worst
    assert result["drv_cont_v"] == pytest.approx(worst + (0.003 if levels[0] == worst else -0.001))
    assert result["drv_gap_mv"] == pytest.approx(3.0)


# retention check above the bisection

def opened(closed=()):
    """holds(vdd) of a cell that keeps both values from 0.4 V up, except in the closed windows."""
    calls = []

    def holds(vdd):
        calls.append(vdd)
        return vdd >= 0.4 and not any(low <= vdd <= high for low, high in closed)

    return holds, calls


def test_the_check_visits_every_25_mv_to_200_mv_above_and_the_supply():
    levels = drv.levels_above(0.4, VDD)
    assert levels[:-1] == pytest.approx([0.405 + 0.025 * k for k in range(8)])
    assert levels[-1] == VDD
    assert drv.levels_above(1.7, VDD) == pytest.approx([1.705, 1.73, 1.755, 1.78, VDD])


def test_an_open_butterfly_above_keeps_the_figure():
    holds, calls = opened()
    assert drv.retention_voltage(holds, VDD) == pytest.approx(0.4, abs=drv.RESOLUTION)
    assert len(calls) == 2 + 9 + 9


@pytest.mark.parametrize("offset", [0.005, 0.105, 0.18])
def test_a_butterfly_closed_at_one_supply_above_fails_naming_it(offset):
    figure = drv.retention_voltage(opened()[0], VDD)
    holds, _ = opened([(figure + offset - 0.0002, figure + offset + 0.0002)])
    with pytest.raises(MeasureError, match=f"closed at {figure + offset:.4f} V, above"):
        drv.retention_voltage(holds, VDD)


@pytest.mark.parametrize("offset, fails", [(0.004, False), (0.005, True), (0.19, False), (0.2, True)])
def test_closed_just_inside_and_just_past_the_checked_levels(offset, fails):
    # a window 1 mV wide at figure + offset; the levels lie at +5, +30, ... +180 mV and the supply
    figure = drv.retention_voltage(opened()[0], VDD)
    level = figure + offset if offset != 0.2 else VDD
    holds, _ = opened([(level - 0.0005, level + 0.0005)])
    if fails:
        with pytest.raises(MeasureError):
            drv.retention_voltage(holds, VDD)
    else:
        assert drv.retention_voltage(holds, VDD) == figure


def recorded_cold_bisection(wbl):
    """holds(vdd) that replays the recorded lobes of one WBL level, and the recorded points."""
    table = read_table(CASES / "drv_cold_bisection_gmin_default.txt", ["wbl", "vdd", "lobe_q0", "lobe_q1"])
    rows = [(vdd, min(q0, q1)) for level, vdd, q0, q1 in zip(table["wbl"], table["vdd"], table["lobe_q0"], table["lobe_q1"])
            if level == wbl]

    def holds(vdd):
        for recorded, smaller in rows:
            if abs(recorded - vdd) < 1e-9:
                return smaller > 0
        raise MeasureError(f"{vdd:.6f} V was not recorded")

    return holds, rows


def test_the_recorded_cold_bisection_replays():
    holds, rows = recorded_cold_bisection(0)
    figure = drv.retention_voltage(holds, rows[0][0])
    header = (CASES / "drv_cold_bisection_gmin_default.txt").read_text().splitlines()[1]
    assert f"{figure:.4f} V" in header


@pytest.mark.xfail(strict=True, reason="listed miss in tests/misses.md: at ss and -40 degC with gmin at "
                   "1e-12 S the butterfly stays open above the bisection's figure")
def test_the_recorded_cold_bisection_at_default_gmin_fails_the_check():
    holds, rows = recorded_cold_bisection(0)
    with pytest.raises(MeasureError, match="closed at"):
        drv.retention_voltage(holds, rows[0][0])


def test_a_garbled_recorded_bisection_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("wbl vdd lobe_q0 lobe_q1\n0 1.8 0.74\n")
    with pytest.raises(MeasureError, match="fields"):
        read_table(path, ["wbl", "vdd", "lobe_q0", "lobe_q1"])


# gmin

DC_DECKS = ["butterfly.sp", "write_trip.sp", "drv.sp", "leakage.sp", "read_current.sp", "rf8x8/keeper.sp",
            "rf8x8/long_hold.sp"]


def gmin_options(text):
    return re.findall(r"(?im)^\.option\s+gmin\s*=\s*(\S+)", text)


@pytest.mark.parametrize("deck", DC_DECKS)
def test_every_dc_bench_sets_gmin_to_1e_15(deck):
    assert [float(value) for value in gmin_options((ROOT / "benches" / deck).read_text())] == [1e-15]


@pytest.mark.parametrize("module", [drv, write_trip])
def test_the_circuit_each_command_loads_carries_gmin(tmp_path, monkeypatch, module):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist.write_text(".subckt sram8t WBL RBL WWL RWL W0 VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    circuit = signoff_circuit(module.DECK)
    assert [float(value) for value in gmin_options(circuit)] == [1e-15]
    lines = circuit.lower().splitlines()
    assert lines[-1] == ".end"
    assert lines.index(".option gmin=1e-15") < len(lines) - 1


@pytest.mark.parametrize("value", [" ", "nokit", "1e-16S"])
def test_a_garbled_study_gmin_fails_the_bench(tmp_path, monkeypatch, capsys, value):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")
    netlist.write_text(".subckt sram8t WBL RBL WWL RWL W0 VDD VSS\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_GMIN", value)
    assert main(drv.bench, ["drv", str(tmp_path / "run")]) == 1
    assert "is not a conductance" in capsys.readouterr().err


def test_a_gmin_study_sets_the_one_option():
    circuit = drv.with_gmin("* t\n.option gmin=1e-15\nR1 a 0 1\n.end\n", 1e-16)
    assert gmin_options(circuit) == ["1e-16"]


@pytest.mark.parametrize("environment, options", [({}, ["1e-15"]), ({"SIGNOFF_GMIN": ""}, ["1e-15"]),
                                                  ({"SIGNOFF_GMIN": "1e-19"}, ["1e-19"])])
def test_the_study_gmin_is_taken_only_where_it_is_set(environment, options):
    circuit = drv.with_study_gmin("* t\n.option gmin=1e-15\nR1 a 0 1\n.end\n", environment)
    assert gmin_options(circuit) == options


@pytest.mark.parametrize("text", ["* t\nR1 a 0 1\n.end\n", "* t\n.option gmin=1e-15\n.option gmin=1e-12\n.end\n"])
def test_a_circuit_without_exactly_one_gmin_option_is_refused(text):
    with pytest.raises(MeasureError, match="gmin options"):
        drv.with_gmin(text, 1e-16)


# continuation sweep

def recorded_jump():
    return read_table(CASES / "drv_metastable_jump.txt", ["v(vdd)", "v(xone.q)", "v(xone.qb)"])


def test_recorded_metastable_jump_is_a_convergence_failure():
    sweep = recorded_jump()
    with pytest.raises(ConvergenceFailure, match="metastable"):
        last_held(sweep["v(vdd)"], sweep["v(xone.q)"], sweep["v(xone.qb)"], 1, lambda vdd: True)


def test_a_closed_butterfly_ends_the_retention_instead():
    sweep = recorded_jump()
    end = last_held(sweep["v(vdd)"], sweep["v(xone.q)"], sweep["v(xone.qb)"], 1, lambda vdd: False)
    assert end == pytest.approx(1.8)


@pytest.mark.parametrize("apart, raises", [(0.1015, True), (0.1035, False)])
def test_quarter_supply_threshold(apart, raises):
    # at 0.41 V a quarter of the supply is 0.1025 V; the last point is a clean flip
    vdd = np.array([0.42, 0.415, 0.41, 0.405])
    q = np.array([0.42, 0.415, 0.2 + apart, 0.0])
    qb = np.array([0.0, 0.0, 0.2, 0.405])
    if raises:
        with pytest.raises(ConvergenceFailure):
            last_held(vdd, q, qb, 1, lambda level: True)
    else:
        assert last_held(vdd, q, qb, 1, lambda level: True) == pytest.approx(0.41)


def test_a_sweep_that_starts_in_the_other_state_fails():
    vdd = np.array([1.8, 1.795, 1.79])
    with pytest.raises(MeasureError, match="starts with"):
        last_held(vdd, np.zeros(3), vdd, 1, lambda level: True)


# write trip

def write_sweep(writing, trip, flips=True, start_wrong=False, back=False):
    step = 0.005
    if writing == 0:
        wbl = np.arange(VDD, -step / 2, -step)
        held = wbl > trip if flips else np.ones_like(wbl, bool)
    else:
        wbl = np.arange(0, VDD + step / 2, step)
        held = wbl < trip if flips else np.ones_like(wbl, bool)
    if start_wrong:
        held = ~held
    if back:
        held[-3:] = True
    opposite = 1 - writing
    q = np.where(held, opposite * VDD, writing * VDD)
    return wbl, q, VDD - q


@pytest.mark.parametrize("writing, trip", [(0, 0.6125), (1, 0.7725)])
def test_write_trip_lies_within_the_step_of_the_flip(writing, trip):
    result = write_trip.write_trip(*write_sweep(writing, trip), writing)
    assert abs(result.level - trip) <= 0.005


@pytest.mark.parametrize("kwargs, message", [
    ({"flips": False}, "never trips"),
    ({"start_wrong": True}, "already held"),
    ({"back": True}, "flips back"),
])
def test_bad_write_sweeps_fail(kwargs, message):
    with pytest.raises(MeasureError, match=message):
        write_trip.write_trip(*write_sweep(0, 0.6, **kwargs), 0)


@pytest.mark.parametrize("v0, v1, margin", [(0.6, 0.8, 0.6), (1.2, 1.5, 0.3)])
def test_write_margin_is_the_smaller_side_in_both_orders(tmp_path, v0, v1, margin):
    for writing, trip in ((0, v0), (1, v1)):
        wbl, q, qb = write_sweep(writing, trip)
        write_table(tmp_path / f"write_trip_{writing}.txt", {"v(wbl)": wbl, "v(xdut.q)": q, "v(xdut.qb)": qb})
    figures = dict(write_trip.measure(tmp_path))
    assert figures["v0_v"] == pytest.approx(v0, abs=0.005)
    assert figures["v1_v"] == pytest.approx(v1, abs=0.005)
    assert figures["write_margin_v"] == pytest.approx(margin, abs=0.005)


def test_missing_write_sweep_fails(tmp_path, capsys):
    assert main(write_trip.measure, ["write_trip", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "write_trip_0.txt is missing" in err


# leakage

def leakage_values(currents, supply=VDD):
    """An operating point of one copy named c, from the current of each source by pin."""
    values = {}
    for pin, (volts, amps) in currents.items():
        values[f"c_{pin}"] = volts
        values[f"vc_{pin}#branch"] = amps
    values.setdefault("c_vdd", supply)
    return values


def test_resistor_from_the_supply_into_a_bitline_reads_v_over_r(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "resistor.sp"
    deck.write_text("""* resistor from a VDD source into a 0 V bitline source
Vr_vdd r_vdd 0 1.8
Vr_wbl r_wbl 0 0
R1 r_vdd r_wbl 2e9
.control
set wr_singlescale
set wr_vecnames
op
wrdata leakage.txt all
.endc
.end
""")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, check=True, capture_output=True, timeout=60)
    copy = leakage.copy_leakage(leakage.read_operating_point(tmp_path / "leakage.txt"), "r")
    assert copy.leakage == pytest.approx(1.8 / 2e9, rel=1e-6)
    assert copy.delivered == pytest.approx(copy.sunk, rel=1e-9)


@pytest.mark.parametrize("sunk, passes", [(0.991e-12, True), (0.989e-12, False)])
def test_balance_just_inside_and_just_past_one_percent(sunk, passes):
    values = leakage_values({"vdd": (VDD, -1e-12), "vss": (0.0, sunk)})
    if passes:
        assert leakage.copy_leakage(values, "c").leakage == pytest.approx(1e-12)
    else:
        with pytest.raises(MeasureError, match="more than 1% apart"):
            leakage.copy_leakage(values, "c")


def test_a_bitline_at_0_that_sinks_the_access_leak_still_counts():
    # 3 pA from VDD: 1 pA into VSS and 2 pA into WBL at 0; a plain sum would miss the 2 pA
    values = leakage_values({"vdd": (VDD, -3e-12), "vss": (0.0, 1e-12), "wbl": (0.0, 2e-12)})
    assert leakage.copy_leakage(values, "c").leakage == pytest.approx(3e-12)


def test_a_source_off_the_rails_is_refused():
    values = leakage_values({"vdd": (VDD, -1e-12), "vss": (0.0, 1e-12), "w0": (0.9, 0.0)})
    with pytest.raises(MeasureError, match="neither rail"):
        leakage.copy_leakage(values, "c")


def write_leakage(folder, currents):
    """A table of the four copies; currents[(stored, wbl)] is the leak of each copy in A."""
    values = {}
    for (stored, wbl), amps in currents.items():
        copy = f"q{stored}w{wbl}"
        for pin, volts, current in (("vdd", VDD, -amps), ("vss", 0.0, amps), ("wbl", wbl * VDD, 0.0)):
            values[f"{copy}_{pin}"] = volts
            values[f"v{copy}_{pin}#branch"] = current
        values[f"x{copy}.q"] = stored * VDD
        values[f"x{copy}.qb"] = (1 - stored) * VDD
    (folder / "leakage.txt").write_text(" ".join(values) + "\n" + " ".join(f"{v:.6e}" for v in values.values()) + "\n")


@pytest.mark.parametrize("worse", [0, 1])
def test_leakage_takes_the_worse_bitline_level_in_both_orders(tmp_path, worse):
    currents = {(stored, wbl): (5e-12 if wbl == worse else 2e-12) for stored in (0, 1) for wbl in (0, 1)}
    write_leakage(tmp_path, currents)
    figures = dict(leakage.measure(tmp_path))
    assert figures["leak_q0_na"] == pytest.approx(0.005)
    assert figures["leak_q1_na"] == pytest.approx(0.005)


def test_a_copy_in_the_wrong_state_fails(tmp_path):
    write_leakage(tmp_path, {(stored, wbl): 1e-12 for stored in (0, 1) for wbl in (0, 1)})
    path = tmp_path / "leakage.txt"
    names, row = (line.split() for line in path.read_text().splitlines())
    row[names.index("xq1w0.q")] = "0"
    path.write_text(" ".join(names) + "\n" + " ".join(row) + "\n")
    with pytest.raises(MeasureError, match="should hold 1"):
        leakage.measure(tmp_path)


@pytest.mark.parametrize("text, message", [
    (None, "is missing"),
    ("", "holds no operating point"),
    ("a b\n1 2\n3 4\n", "not one operating point"),
    ("a b\n1 x\n", "is not a number"),
    ("a b c\n1 2\n", "3 names and 2 values"),
])
def test_damaged_leakage_output_fails_and_prints_no_figure(tmp_path, capsys, text, message):
    if text is not None:
        (tmp_path / "leakage.txt").write_text(text)
    assert main(leakage.measure, ["leakage", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and message in err


# ngspice session

class ScriptedSession(Session):
    """A session whose dc commands report the restarts that a script gives, without ngspice."""

    def __init__(self, full, first):
        self.restarts = 0
        self.script = {"full": full, "first": first}
        self.commands = []

    def command(self, line):
        self.commands.append(line)
        start, stop = line.split()[2:4]
        self.restarts += self.script["first" if start == stop else "full"]

    def vector(self, name):
        return np.zeros(3)


@pytest.mark.parametrize("full, first, refused", [(2, 1, True), (1, 1, False), (0, 0, False)])
def test_restarts_after_the_first_point_are_refused(full, first, refused):
    session = ScriptedSession(full, first)
    if refused:
        with pytest.raises(ConvergenceError, match="restarted a point"):
            session.sweep("v1", 0, 1, 0.1, ["v(x)"])
    else:
        session.sweep("v1", 0, 1, 0.1, ["v(x)"])
        assert len(session.commands) == (3 if full else 1)


def test_restarts_of_a_forced_sweep_are_allowed():
    session = ScriptedSession(2, 1)
    session.sweep("vforce", 0, 1, 0.1, ["v(x)"], forced=True)
    assert len(session.commands) == 1


def test_a_command_outside_signoff_fails(monkeypatch):
    env = {key: value for key, value in __import__("os").environ.items() if not key.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "benches.write_trip", "/tmp/nokit_run"], cwd=ROOT,
                         capture_output=True, text=True, timeout=120, env=env)
    assert run.returncode == 1
    assert "SIGNOFF_HEADER is not set" in run.stderr
    assert " = " not in run.stdout


@pytest.mark.parametrize("figures, forced, gap", [
    ([("v0_v", 0.6), ("v1_v", 0.8), ("write_margin_v", 0.6)], (0.603, 0.95), 3.0),
    ([("v0_v", 1.2), ("v1_v", 1.5), ("write_margin_v", 0.3)], (1.1, 1.504), 4.0),
])
def test_write_methods_compare_the_margins_in_both_orders(figures, forced, gap):
    # the first case has V0 set the margin, the second VDD - V1
    result = dict(write_trip.compare(figures, VDD, *forced))
    assert result["write_gap_mv"] == pytest.approx(gap)
    assert (result["v0_forced_v"], result["v1_forced_v"]) == forced


# read current

def write_read_point(folder, q, qb, current):
    write_table(folder / "read_current.txt", {"v(xdut.q)": [q], "v(xdut.qb)": [qb], "v(rbl)": [VDD], "i(vrbl)": [current]})


def test_read_current_is_what_the_rbl_source_delivers(tmp_path):
    write_read_point(tmp_path, 0.0, VDD, -69e-6)
    figures = dict(read_current.measure(tmp_path, {"SIGNOFF_PROCESS": "ss"}))
    hand = sizing.current_hand_figures()["read_current_ua"]["ss"]
    print(f"69.0 uA into the stack at ss against a hand value of {hand} uA")
    assert figures["iread_ua"] == pytest.approx(69.0)
    assert figures["iread_hand_ua"] == hand
    assert figures["iread_over_hand"] == pytest.approx(69.0 / hand)


@pytest.mark.parametrize("environment, message", [
    ({}, "SIGNOFF_PROCESS is not set"),
    ({"SIGNOFF_PROCESS": "nokit"}, "no hand read current at process 'nokit'"),
])
def test_read_current_without_its_process_fails(tmp_path, environment, message):
    write_read_point(tmp_path, 0.0, VDD, -69e-6)
    with pytest.raises(MeasureError, match=message):
        read_current.measure(tmp_path, environment)


def test_read_current_without_a_characterisation_fails(tmp_path):
    write_read_point(tmp_path, 0.0, VDD, -69e-6)
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"sram8t": json.loads(sizing.SIZES.read_text())["sram8t"]}))
    with pytest.raises(MeasureError, match="keeps no characterisation parameter 'parameters'"):
        read_current.measure(tmp_path, {"SIGNOFF_PROCESS": "ss"}, sizes)


@pytest.mark.parametrize("q, qb, message", [(VDD, 0.0, "should hold 0"), (0.8, 0.9, "should hold 0")])
def test_read_current_of_a_cell_not_holding_0_fails(tmp_path, q, qb, message):
    write_read_point(tmp_path, q, qb, -69e-6)
    with pytest.raises(MeasureError, match=message):
        read_current.measure(tmp_path, {"SIGNOFF_PROCESS": "ss"})


def test_missing_read_current_output_fails(tmp_path, capsys):
    assert main(read_current.measure, ["read_current", str(tmp_path)]) == 1
    assert "read_current.txt is missing" in capsys.readouterr().err
