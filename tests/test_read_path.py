# rf8x8 read path: delay measurement, hand estimate, long hold and read disturb

import hashlib
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from benches.rf8x8 import long_hold, read_delay, read_disturb, sense_hand
from benches.curves import MeasureError, crossing, edge_delay
from benches.report import write_table
from benches.rf8x8 import decks
from conftest import recorded

ROOT = Path(__file__).resolve().parents[1]
SUPPLY = 1.8
ENVIRONMENT = {"SIGNOFF_VDD": "1.8"}
# the run whose read delay at ss the hand estimate is held against
RUN = "rf8x8-2026-12-24c"
# the run whose recovery at ss the discharge estimate is held against
RECOVERY_RUN = "rf8x8-2026-12-25d"


def ramp(time, start, duration, low, high):
    """low until start, then a straight line to high over duration."""
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


# edges

def test_two_ramps_with_a_known_offset_give_that_offset():
    time = np.linspace(0, 4e-9, 801)
    trigger = ramp(time, 1.0e-9, 0.1e-9, 0, SUPPLY)
    target = ramp(time, 1.7e-9, 0.2e-9, SUPPLY, 0)
    # 50 % points at 1.05 ns and 1.8 ns
    assert edge_delay(time, trigger, target, 0.9, 0.9, True, False) == pytest.approx(0.75e-9, abs=1e-14)


def test_the_offset_holds_between_samples():
    time = np.linspace(0, 4e-9, 41)
    trigger = ramp(time, 1.0e-9, 0.4e-9, 0, SUPPLY)
    target = ramp(time, 2.13e-9, 0.4e-9, SUPPLY, 0)
    assert edge_delay(time, trigger, target, 0.9, 0.9, True, False) == pytest.approx(1.13e-9, abs=1e-14)


def test_a_target_that_never_crosses_fails():
    time = np.linspace(0, 4e-9, 801)
    trigger = ramp(time, 1.0e-9, 0.1e-9, 0, SUPPLY)
    target = ramp(time, 1.7e-9, 0.2e-9, SUPPLY, 1.0)
    with pytest.raises(MeasureError, match="never falls through 0.9"):
        edge_delay(time, trigger, target, 0.9, 0.9, True, False)


def test_a_rising_target_where_a_fall_is_expected_fails():
    time = np.linspace(0, 4e-9, 801)
    trigger = ramp(time, 1.0e-9, 0.1e-9, 0, SUPPLY)
    target = ramp(time, 1.7e-9, 0.2e-9, 0, SUPPLY)
    with pytest.raises(MeasureError, match="does not fall from there"):
        edge_delay(time, trigger, target, 0.9, 0.9, True, False)


def test_a_falling_trigger_where_a_rise_is_expected_fails():
    time = np.linspace(0, 4e-9, 801)
    trigger = ramp(time, 1.0e-9, 0.1e-9, SUPPLY, 0)
    target = ramp(time, 1.7e-9, 0.2e-9, SUPPLY, 0)
    with pytest.raises(MeasureError, match="never rises"):
        edge_delay(time, trigger, target, 0.9, 0.9, True, False)


def test_a_target_already_past_its_level_at_the_trigger_fails():
    time = np.linspace(0, 4e-9, 801)
    trigger = ramp(time, 1.0e-9, 0.1e-9, 0, SUPPLY)
    target = ramp(time, 0.5e-9, 0.2e-9, SUPPLY, 0)
    with pytest.raises(MeasureError, match="at the trigger"):
        edge_delay(time, trigger, target, 0.9, 0.9, True, False)


def test_a_time_axis_that_does_not_rise_fails():
    time = np.array([0.0, 1e-9, 1e-9, 2e-9])
    with pytest.raises(MeasureError, match="does not rise"):
        crossing(time, np.array([0.0, 0.5, 1.0, 1.5]), 0.9, True)


# the read bench's output

PRE_FALL = 3.75e-9      # s, PRE_N's 50 % point in the recovery
DISCHARGE = 2.0e-9      # s, SENSE_N's ramp from the supply to 0, from RBL at 90 %


def read_waves(delay=0.95e-9, sense_at_pre=0.01, q_rises=False, sense_floor=0.0, q_top=SUPPLY, pre_fall=PRE_FALL):
    """A read of 0 with RWL at 50 % at 1.05 ns and Q at 50 % delay later; then RWL falls at 3.5 ns
    and PRE_N at pre_fall (50 %), RBL rises in 0.4 ns, SENSE_N falls from the supply towards
    sense_floor on a DISCHARGE ramp from RBL at 90 %, and Q rises to q_top in 0.5 ns from 4.5 ns."""
    time = np.linspace(0, 11e-9, 2201)
    q_mid = 1.05e-9 + delay
    q = ramp(time, q_mid - 0.1e-9, 0.2e-9, 0, SUPPLY) if q_rises else ramp(time, q_mid - 0.1e-9, 0.2e-9, SUPPLY, 0)
    q = q + ramp(time, 4.5e-9, 0.5e-9, 0, q_top)
    sense = np.where(time < 0.8e-9, sense_at_pre, ramp(time, q_mid - 0.5e-9, 0.4e-9, sense_at_pre, SUPPLY))
    rbl_up = pre_fall + 0.36e-9
    sense = sense - ramp(time, rbl_up, DISCHARGE, 0, SUPPLY - sense_floor)
    pre = ramp(time, 0.5e-9, 0.1e-9, 0, SUPPLY) - ramp(time, pre_fall - 0.05e-9, 0.1e-9, 0, SUPPLY)
    return {"time": time,
            "v(pre_n)": pre,
            "v(rwl7)": ramp(time, 1.0e-9, 0.1e-9, 0, SUPPLY) - ramp(time, 3.5e-9, 0.1e-9, 0, SUPPLY),
            "v(xrf.xc8_rbl)": ramp(time, 1.1e-9, 1.0e-9, SUPPLY, 0) + ramp(time, pre_fall, 0.4e-9, 0, SUPPLY),
            "v(xrf.xc8_sense_n)": sense,
            "v(q7)": q,
            "v(srbl)": ramp(time, 0.5e-9, 1.0e-9, SUPPLY, 0),
            "v(ssense_n)": ramp(time, 1.0e-9, 0.4e-9, 0, SUPPLY),
            "v(sq)": ramp(time, 1.3e-9, 0.2e-9, SUPPLY, 0)}


LOG = """Circuit: * read
rbl_cap_ff = 28.9
sense_n_cap_ff = 31.2
q_cap_ff = 12.3
read_stack_ua = 63.2
keeper_code3_ua = 9.2
sense_trip_v = 0.99
"""
# the recovery's hand estimate: a pull-down of 30 uA and 20 fF at every level
PULL_UA, CAP_FF = 30.0, 20.0
HAND_LOG = "Circuit: * sense_hand\n" + "".join(f"sense_pull_{level}_ua = {PULL_UA}\nsense_cap_{level}_ff = {CAP_FF}\n"
                                               for level in decks.PULL_LEVELS)


def write_read_run(folder, code3=None, code0=None, heavy=None, log=LOG):
    write_table(folder / "read_code3.txt", code3 or read_waves())
    write_table(folder / "read_code0.txt", code0 or read_waves(delay=0.9e-9))
    write_table(folder / "read_q50.txt", heavy or read_waves(delay=1.2e-9))
    (folder / "run.log").write_text(log)


def test_the_read_bench_prints_the_three_delays(tmp_path):
    write_read_run(tmp_path)
    figures = dict(read_delay.measure(tmp_path, ENVIRONMENT))
    assert figures["read_delay_ns"] == pytest.approx(0.95, abs=1e-6)
    assert figures["read_delay_code0_ns"] == pytest.approx(0.90, abs=1e-6)
    assert figures["read_delay_q50_ns"] == pytest.approx(1.20, abs=1e-6)


def test_the_heavy_load_delay_is_read_from_its_own_file(tmp_path):
    # the files hold unequal delays in both orders, so a swapped file shows
    write_read_run(tmp_path, code3=read_waves(delay=1.2e-9), heavy=read_waves(delay=0.95e-9))
    figures = dict(read_delay.measure(tmp_path, ENVIRONMENT))
    assert figures["read_delay_ns"] == pytest.approx(1.20, abs=1e-6)
    assert figures["read_delay_q50_ns"] == pytest.approx(0.95, abs=1e-6)


def test_a_missing_heavy_load_transient_fails(tmp_path):
    write_read_run(tmp_path)
    (tmp_path / "read_q50.txt").unlink()
    with pytest.raises(MeasureError, match="read_q50.txt is missing"):
        read_delay.measure(tmp_path, ENVIRONMENT)


def test_the_read_deck_puts_50_ff_on_every_q_and_rep_before_its_third_transient():
    lines = decks.read_deck()
    third = lines.index("wrdata read_q50.txt " + " ".join(decks.READ_SAVED))
    before = lines[lines.index("wrdata read_code0.txt " + " ".join(decks.READ_SAVED)):third]
    loads = {line.split()[1] for line in before if line.startswith("alter c") and line.endswith("capacitance = 5e-14")}
    assert loads == {f"cq{k}" for k in range(decks.ROWS)} | {"crep"}
    assert "alter vkt0 dc = $supply" in before and "alter vkt1 dc = $supply" in before


def test_rbl_is_read_where_sense_n_crosses_half_the_supply(tmp_path):
    write_read_run(tmp_path)
    figures = dict(read_delay.measure(tmp_path, ENVIRONMENT))
    # SENSE_N reaches 0.9 V at 1.5 ns + 0.4 ns * (0.89 / 1.79); RBL falls 1.8 V per ns from 1.1 ns
    at = 1.5e-9 + 0.4e-9 * (0.9 - 0.01) / (SUPPLY - 0.01)
    assert figures["rbl_at_trip_v"] == pytest.approx(SUPPLY - 1.8e9 * (at - 1.1e-9), abs=1e-4)


def test_a_read_whose_q_rises_fails(tmp_path, capsys):
    write_read_run(tmp_path, code3=read_waves(q_rises=True))
    assert read_delay.main(lambda folder: read_delay.measure(folder, ENVIRONMENT), ["post", str(tmp_path)]) == 1
    assert "does not fall" in capsys.readouterr().err


@pytest.mark.parametrize("level, fails", [(0.1 * SUPPLY - 0.002, False), (0.1 * SUPPLY + 0.002, True)])
def test_sense_n_at_the_end_of_the_precharge_just_inside_and_just_past_a_tenth(tmp_path, level, fails):
    write_read_run(tmp_path, code0=read_waves(sense_at_pre=level))
    if fails:
        with pytest.raises(MeasureError, match="precharge is too short"):
            read_delay.measure(tmp_path, ENVIRONMENT)
    else:
        figures = dict(read_delay.measure(tmp_path, ENVIRONMENT))
        assert figures["sense_n_at_pre_v"] == pytest.approx(level, abs=1e-6)


@pytest.mark.parametrize("damage, message", [
    ("missing", "read_code0.txt is missing"),
    ("empty", "read_code0.txt is empty"),
    ("garbled", "is not numeric"),
    ("no log figure", "prints no keeper_code3_ua"),
    ("garbled log", "sense_trip_v is not a number")])
def test_a_damaged_read_output_fails_with_a_clear_message(tmp_path, capsys, damage, message):
    write_read_run(tmp_path)
    path = tmp_path / "read_code0.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        lines = path.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    elif damage == "no log figure":
        (tmp_path / "run.log").write_text(LOG.replace("keeper_code3_ua = 9.2\n", ""))
    else:
        (tmp_path / "run.log").write_text(LOG.replace("sense_trip_v = 0.99", "sense_trip_v = 0.9.9"))
    assert read_delay.main(lambda folder: read_delay.measure(folder, ENVIRONMENT), ["post", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("environment", [{}, {"SIGNOFF_VDD": "high"}, {"SIGNOFF_VDD": "0"}])
def test_an_unknown_supply_fails(tmp_path, environment):
    write_read_run(tmp_path)
    with pytest.raises(MeasureError, match="SIGNOFF_VDD"):
        read_delay.measure(tmp_path, environment)


# the recovery after the read of 0

def test_the_recovery_times_by_hand(tmp_path):
    write_read_run(tmp_path)
    figures = dict(read_delay.measure(tmp_path, ENVIRONMENT))
    # PRE_N at 50 % at 3.75 ns; RBL at 90 % 0.36 ns later; SENSE_N at 10 % after 90 % of its 2 ns ramp;
    # Q at 90 % at 4.95 ns
    assert figures["sense_recovery_ns"] == pytest.approx(0.36 + 0.9 * 2.0, abs=1e-6)
    assert figures["sense_discharge_ns"] == pytest.approx(0.9 * 2.0, abs=1e-6)
    assert figures["q_recovery_ns"] == pytest.approx(1.2, abs=1e-6)
    assert figures["sense_discharge_start_v"] == pytest.approx(SUPPLY, abs=1e-6)


def test_the_discharge_estimate_of_the_hand_bench_by_hand(tmp_path):
    (tmp_path / "run.log").write_text(HAND_LOG)
    figures = dict(sense_hand.measure(tmp_path, ENVIRONMENT))
    # 20 fF over 1.62 V, from the supply to a tenth of it, at 30 uA
    assert figures["sense_discharge_hand_ns"] == pytest.approx(20e-15 * 1.62 / 30e-6 * 1e9, rel=1e-9)


def test_the_recovery_is_timed_on_the_code_3_read(tmp_path):
    # the code-0 and 50 fF transients stop before PRE_N falls, as the deck runs them
    short = {name: values[:701] for name, values in read_waves(delay=0.9e-9).items()}
    write_read_run(tmp_path, code3=read_waves(pre_fall=4.25e-9), code0=short, heavy=short)
    figures = dict(read_delay.measure(tmp_path, ENVIRONMENT))
    assert figures["sense_recovery_ns"] == pytest.approx(0.36 + 1.8, abs=1e-6)
    assert figures["q_recovery_ns"] == pytest.approx(0.7, abs=1e-6)


@pytest.mark.parametrize("floor, fails", [(0.1 * SUPPLY - 0.002, False), (0.1 * SUPPLY + 0.002, True)])
def test_sense_n_recovering_just_inside_and_just_past_a_tenth_of_the_supply(tmp_path, floor, fails):
    write_read_run(tmp_path, code3=read_waves(sense_floor=floor))
    if fails:
        with pytest.raises(MeasureError, match="never falls through 0.18"):
            read_delay.measure(tmp_path, ENVIRONMENT)
    else:
        assert dict(read_delay.measure(tmp_path, ENVIRONMENT))["sense_recovery_ns"] > 2


@pytest.mark.parametrize("top, fails", [(0.9 * SUPPLY + 0.002, False), (0.9 * SUPPLY - 0.002, True)])
def test_q_recovering_just_inside_and_just_past_nine_tenths_of_the_supply(tmp_path, top, fails):
    write_read_run(tmp_path, code3=read_waves(q_top=top))
    if fails:
        with pytest.raises(MeasureError, match="never rises through 1.62"):
            read_delay.measure(tmp_path, ENVIRONMENT)
    else:
        assert dict(read_delay.measure(tmp_path, ENVIRONMENT))["q_recovery_ns"] > 1


@pytest.mark.parametrize("early, fails", [(0.15e-9, False), (0.25e-9, True)])
def test_sense_n_must_still_be_high_when_rbl_comes_back(tmp_path, early, fails):
    # SENSE_N's 2 ns ramp starting 0.15 ns before RBL passes 90 % is at 92.5 % of the supply there,
    # and starting 0.25 ns before at 87.5 %
    waves = read_waves()
    time = waves["time"]
    rbl_up = PRE_FALL + 0.36e-9
    high = np.where(time < 3.0e-9, waves["v(xrf.xc8_sense_n)"], SUPPLY)
    waves["v(xrf.xc8_sense_n)"] = high - ramp(time, rbl_up - early, DISCHARGE, 0, SUPPLY) * (time >= 3.0e-9)
    write_read_run(tmp_path, code3=waves)
    if fails:
        with pytest.raises(MeasureError, match="already at 1.575 V when RBL passes 90 %"):
            read_delay.measure(tmp_path, ENVIRONMENT)
    else:
        assert dict(read_delay.measure(tmp_path, ENVIRONMENT))["sense_discharge_start_v"] == pytest.approx(1.665)


def test_a_precharge_before_the_read_of_0_has_finished_gives_no_recovery(tmp_path):
    write_read_run(tmp_path, code3=read_waves(pre_fall=1.9e-9))
    with pytest.raises(MeasureError, match="the read of 0 has not finished"):
        read_delay.measure(tmp_path, ENVIRONMENT)


LEVELS = [level / 100 * SUPPLY for level in decks.PULL_LEVELS]


def test_the_discharge_estimate_by_hand():
    # 20 fF and 30 uA at every level, from 1.8 V to 0.18 V: 1.08 ns
    estimate = sense_hand.discharge_estimate(LEVELS, [20.0] * len(LEVELS), [30.0] * len(LEVELS), SUPPLY, SUPPLY)
    assert estimate == pytest.approx(1.08, rel=1e-9)


def test_the_discharge_estimate_follows_the_capacitance_and_the_current_level_by_level():
    # twice the capacitance from 55 % of the supply up adds that part's time once more, and half of
    # it between 50 % and 55 %, where the trapezoids take the mean of 20 and 40 fF
    caps = [40.0 if level >= 55 else 20.0 for level in decks.PULL_LEVELS]
    base = sense_hand.discharge_estimate(LEVELS, [20.0] * len(LEVELS), [30.0] * len(LEVELS), SUPPLY, SUPPLY)
    doubled = sense_hand.discharge_estimate(LEVELS, caps, [30.0] * len(LEVELS), SUPPLY, SUPPLY)
    upper = (20e-15 * 0.45 * SUPPLY + 10e-15 * 0.05 * SUPPLY) / 30e-6 * 1e9
    assert doubled == pytest.approx(base + upper, rel=1e-9)
    half_current = sense_hand.discharge_estimate(LEVELS, [20.0] * len(LEVELS), [15.0] * len(LEVELS), SUPPLY, SUPPLY)
    assert half_current == pytest.approx(2 * base)


@pytest.mark.parametrize("damage, message", [
    ("negative current", "does not pull SENSE_N down"),
    ("zero capacitance", "capacitance is not positive"),
    ("start over the levels", "not inside the printed levels"),
    ("one level short", "unequal in number"),
])
def test_a_garbled_discharge_estimate_input_fails(damage, message):
    caps, currents, start = [20.0] * len(LEVELS), [30.0] * len(LEVELS), SUPPLY
    levels = LEVELS
    if damage == "negative current":
        currents[3] = -0.5
    elif damage == "zero capacitance":
        caps[5] = 0.0
    elif damage == "start over the levels":
        start = LEVELS[-1] + 0.01
    else:
        levels = LEVELS[:-1]
    with pytest.raises(MeasureError, match=message):
        sense_hand.discharge_estimate(levels, caps, currents, start, SUPPLY)


@pytest.mark.parametrize("damage, message", [
    (f"sense_cap_55_ff = {CAP_FF}\n", "prints no sense_cap_55_ff"),
    (f"sense_pull_100_ua = {PULL_UA}\n", "prints no sense_pull_100_ua"),
])
def test_a_hand_log_without_a_capacitance_or_a_current_fails(tmp_path, damage, message):
    (tmp_path / "run.log").write_text(HAND_LOG.replace(damage, ""))
    with pytest.raises(MeasureError, match=message):
        sense_hand.measure(tmp_path, ENVIRONMENT)


def test_the_hand_deck_holds_sense_n_at_every_level_with_rbl_at_the_supply():
    lines = decks.sense_hand_deck()
    assert "Xpull vdd pull_sense pull_q vdd 0 col_sense" in lines
    assert "Xpload vdd vdd pull_sense vdd vdd 0 col_keeper" in lines
    for level in decks.PULL_LEVELS:
        assert f"let level = {level / 100:g} * $supply" in lines
        assert f'echo "sense_pull_{level}_ua = $&current"' in lines and f'echo "sense_cap_{level}_ff = $&cap"' in lines


def test_the_read_deck_holds_the_recovery_in_its_first_transient_only():
    lines = decks.read_deck()
    t = decks.READ_TIMES
    assert f"tran 5p {t['recovered']:g}n 0 5p" in lines
    assert lines.count(f"tran 5p {t['stop']:g}n 0 5p") == 2
    assert t["rwl_fall"] >= t["stop"] and t["pre_fall"] > t["rwl_fall"] + decks.EDGE


# hand estimate

def test_the_hand_estimate_by_hand():
    # 30 fF from 1.8 V to 0.8 V at 60 - 10 uA is 0.6 ns; then 0.3 ns and 0.1 ns
    assert read_delay.hand_estimate(30, 60, 10, 1.8, 0.8, 0.3, 0.1) == pytest.approx(1.0, abs=1e-12)


def test_the_hand_estimate_scales_with_the_capacitance_and_the_net_current():
    base = read_delay.hand_estimate(30, 60, 10, 1.8, 0.8, 0.0, 0.0)
    assert read_delay.hand_estimate(60, 60, 10, 1.8, 0.8, 0.0, 0.0) == pytest.approx(2 * base)
    assert read_delay.hand_estimate(30, 110, 10, 1.8, 0.8, 0.0, 0.0) == pytest.approx(base / 2)


@pytest.mark.parametrize("arguments", [(30, 10, 10, 1.8, 0.8), (30, 10, 60, 1.8, 0.8), (30, 60, 10, 1.8, 1.8),
                                       (0, 60, 10, 1.8, 0.8)])
def test_a_hand_estimate_without_a_discharge_fails(arguments):
    with pytest.raises(MeasureError):
        read_delay.hand_estimate(*arguments, 0.3, 0.1)


def test_the_hand_estimate_agrees_with_the_bench_at_ss():
    # within a third either way, so a bench off by a factor of 2 or measuring the wrong edge fails
    bench = recorded(RUN, "read_delay", "ss")
    hand = recorded(RUN, "read_estimate", "ss")
    print(f"{RUN} at ss: bench {bench:.3f} ns, hand {hand:.3f} ns, ratio {bench / hand:.3f}")
    assert 0.75 < bench / hand < 1.33


def test_the_discharge_estimate_agrees_with_the_bench_at_ss():
    # within a third either way, so a bench off by a factor of 2 or timing the wrong edge fails
    bench = recorded(RECOVERY_RUN, "sense_discharge", "ss")
    hand = recorded(RECOVERY_RUN, "sense_discharge_estimate", "ss")
    print(f"{RECOVERY_RUN} at ss: bench {bench:.3f} ns, hand {hand:.3f} ns, ratio {bench / hand:.3f}")
    assert 0.75 < bench / hand < 1.33


# long hold

def hold_values(q=1.8, pattern=None):
    values = {f"v(q{k})": q for k in range(decks.ROWS)}
    values["v(rep)"] = 1.8
    for column in range(decks.COLUMNS):
        values[f"v({decks.node(column, 'rbl')})"] = 1.8
        for row in range(decks.ROWS):
            one = row == decks.FAR_ROW or column == decks.REPLICA
            values[f"v({decks.node(column, f'xr{row}_q')})"] = 1.8 if one else 0.0
    values.update(pattern or {})
    return values


def write_hold_run(folder, values):
    for k, names in enumerate(decks.groups(decks.LONG_HOLD_SAVED)):
        write_table(folder / f"long_hold_{k}.txt", {name: [values[name]] for name in names})


@pytest.mark.parametrize("low, high", [(0, 5), (5, 0)])
def test_long_hold_takes_the_least_q_in_both_orders(tmp_path, low, high):
    values = hold_values(pattern={f"v(q{low})": 1.61, f"v(q{high})": 1.70})
    write_hold_run(tmp_path, values)
    assert dict(long_hold.measure(tmp_path, ENVIRONMENT))["q_v"] == pytest.approx(1.61)


@pytest.mark.parametrize("level, fails", [(0.75 * SUPPLY + 0.01, False), (0.75 * SUPPLY - 0.01, True)])
def test_long_hold_refuses_a_read_cell_that_lost_its_1(tmp_path, level, fails):
    values = hold_values(pattern={f"v({decks.node(2, f'xr{decks.FAR_ROW}_q')})": level})
    write_hold_run(tmp_path, values)
    if fails:
        with pytest.raises(MeasureError, match="should hold 1"):
            long_hold.measure(tmp_path, ENVIRONMENT)
    else:
        long_hold.measure(tmp_path, ENVIRONMENT)


@pytest.mark.parametrize("level, fails", [(0.25 * SUPPLY - 0.01, False), (0.25 * SUPPLY + 0.01, True)])
def test_long_hold_refuses_a_leaking_cell_that_lost_its_0(tmp_path, level, fails):
    values = hold_values(pattern={f"v({decks.node(7, 'xr3_q')})": level})
    write_hold_run(tmp_path, values)
    if fails:
        with pytest.raises(MeasureError, match="should hold 0"):
            long_hold.measure(tmp_path, ENVIRONMENT)
    else:
        long_hold.measure(tmp_path, ENVIRONMENT)


@pytest.mark.parametrize("damage, message", [("missing", "long_hold_1.txt is missing"),
                                             ("empty", "long_hold_1.txt is empty"),
                                             ("garbled", "is not numeric"),
                                             ("two points", "not one operating point")])
def test_a_damaged_long_hold_output_fails(tmp_path, damage, message):
    write_hold_run(tmp_path, hold_values())
    path = tmp_path / "long_hold_1.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "garbled":
        header, row = path.read_text().splitlines()
        path.write_text(header + "\n" + row.replace("e", "#", 1) + "\n")
    else:
        header, row = path.read_text().splitlines()
        path.write_text(header + "\n" + row + "\n" + row + "\n")
    with pytest.raises(MeasureError, match=message):
        long_hold.measure(tmp_path, ENVIRONMENT)


# read disturb

def disturb_waves(dips=None, write_happens=True, hold_after=50.5e-9, d_fall_2=63.5e-9, rbl_dips=None,
                  step=50e-12):
    """The deck's sequence with Q and RBL high throughout, RWL with the deck's edges, Q dips given
    as {(column bit, time): level} and RBL dips as {time: level}."""
    stop = d_fall_2 + hold_after
    time = np.arange(0, stop + 1e-12, step)
    t = decks.DISTURB
    edge = decks.EDGE

    def steps(points):
        levels = np.zeros_like(time)
        for at, level in points:
            levels = np.where(time >= at * 1e-9, level, levels)
        return levels

    waves = {"v(pre_n)": steps([(t["pre_rise_1"], SUPPLY), (t["pre_fall"], 0), (t["pre_rise_2"], SUPPLY)]),
             f"v(rwl{decks.FAR_ROW})": np.interp(time * 1e9, [0, t["rwl_rise_1"], t["rwl_rise_1"] + edge,
                                                               t["rwl_fall_1"], t["rwl_fall_1"] + edge,
                                                               t["rwl_rise_2"], t["rwl_rise_2"] + edge],
                                                 [0, 0, SUPPLY, SUPPLY, 0, 0, SUPPLY]),
             f"v(wwl{decks.WRITE_ROW})": steps([(t["write1"][0], SUPPLY), (t["write1"][1], 0),
                                                (t["write0"][0], SUPPLY), (t["write0"][1], 0)]),
             "v(d0)": steps([(0, SUPPLY), (t["d_fall_1"], 0), (t["d_rise"], SUPPLY), (d_fall_2 * 1e9, 0)])}
    for k in range(decks.ROWS):
        waves[f"v(q{k})"] = np.full_like(time, SUPPLY)
    for column in decks.DATA:
        after = 0.0 if write_happens else SUPPLY
        waves[f"v({decks.node(column, f'xr{decks.WRITE_ROW}_q')})"] = steps(
            [(0, 0.0), (t["write1"][0] + 0.5, SUPPLY), (d_fall_2 * 1e9 + 0.5, after)])
        waves[f"v({decks.node(column, f'xr{decks.FAR_ROW}_q')})"] = np.full_like(time, SUPPLY)
    waves[f"v({decks.node(decks.FAR_COLUMN, 'rbl')})"] = np.full_like(time, SUPPLY)
    for (bit, at), level in (dips or {}).items():
        k = int(np.argmin(abs(time - at)))
        waves[f"v(q{bit})"][k] = level
    for at, level in (rbl_dips or {}).items():
        k = int(np.argmin(abs(time - at)))
        waves[decks.RBL][k] = level
    return time, waves


def write_disturb_run(folder, time, waves):
    for k, names in enumerate(decks.groups(decks.DISTURB_SAVED)):
        write_table(folder / f"read_disturb_{k}.txt", {"time": time, **{name: waves[name] for name in names}})


@pytest.mark.parametrize("first, second", [(1.65, 1.70), (1.70, 1.65)])
def test_read_disturb_keeps_each_case_and_the_least_in_both_orders(tmp_path, first, second):
    time, waves = disturb_waves({(3, 20e-9): first, (6, 80e-9): second})
    write_disturb_run(tmp_path, time, waves)
    figures = dict(read_disturb.measure(tmp_path, ENVIRONMENT))
    assert figures["q_least_alone_v"] == pytest.approx(first)
    assert figures["q_least_write_v"] == pytest.approx(second)
    assert figures["q_least_v"] == pytest.approx(1.65)


@pytest.mark.parametrize("first, second", [(1.75, 1.78), (1.78, 1.75)])
def test_read_disturb_takes_the_least_rbl_of_both_reads_in_both_orders(tmp_path, first, second):
    time, waves = disturb_waves(rbl_dips={20e-9: first, 80e-9: second})
    write_disturb_run(tmp_path, time, waves)
    assert dict(read_disturb.measure(tmp_path, ENVIRONMENT))["rbl_least_v"] == pytest.approx(1.75)


# RWL rises at rwl_rise_1 and falls at rwl_fall_1, each in one edge, so it is above 90 % of the
# supply from nine tenths of the rise to a tenth of the fall: a dip 5 ps inside either point is in
# the held read and one 5 ps outside is not
@pytest.mark.parametrize("at_ns, offset, counted", [
    (decks.DISTURB["rwl_fall_1"] + 0.1 * decks.EDGE, -5e-12, True),
    (decks.DISTURB["rwl_fall_1"] + 0.1 * decks.EDGE, 5e-12, False),
    (decks.DISTURB["rwl_rise_1"] + 0.9 * decks.EDGE, 5e-12, True),
    (decks.DISTURB["rwl_rise_1"] + 0.9 * decks.EDGE, -5e-12, False)])
def test_a_dip_on_an_rwl_edge_counts_only_above_90_percent_of_rwl(tmp_path, at_ns, offset, counted):
    at = at_ns * 1e-9 + offset
    time, waves = disturb_waves(dips={(2, at): 1.7}, rbl_dips={at: 1.75}, step=5e-12)
    write_disturb_run(tmp_path, time, waves)
    figures = dict(read_disturb.measure(tmp_path, ENVIRONMENT))
    assert figures["q_least_alone_v"] == pytest.approx(1.7 if counted else SUPPLY)
    assert figures["rbl_least_v"] == pytest.approx(1.75 if counted else SUPPLY)


@pytest.mark.parametrize("points, fails", [(3, False), (2, True)])
def test_a_window_of_fewer_than_three_points_fails_for_q_and_rbl(points, fails):
    time = np.arange(10) * 1e-9
    waves = {"v(q0)": np.full(10, SUPPLY), decks.RBL: np.full(10, SUPPLY)}
    for names in (["v(q0)"], [decks.RBL]):
        if fails:
            with pytest.raises(MeasureError, match="fewer than three points"):
                read_disturb.least(time, waves, names, 2e-9, (1 + points) * 1e-9)
        else:
            assert read_disturb.least(time, waves, names, 2e-9, (1 + points) * 1e-9) == SUPPLY


@pytest.mark.parametrize("hold, fails", [(50.2e-9, False), (49.8e-9, True)])
def test_a_hold_just_inside_and_just_past_50_ns_after_d_falls(tmp_path, hold, fails):
    time, waves = disturb_waves(hold_after=hold)
    write_disturb_run(tmp_path, time, waves)
    if fails:
        with pytest.raises(MeasureError, match="under 50 ns"):
            read_disturb.measure(tmp_path, ENVIRONMENT)
    else:
        read_disturb.measure(tmp_path, ENVIRONMENT)


def test_a_write_that_does_not_happen_fails(tmp_path):
    time, waves = disturb_waves(write_happens=False)
    write_disturb_run(tmp_path, time, waves)
    with pytest.raises(MeasureError, match="did not happen"):
        read_disturb.measure(tmp_path, ENVIRONMENT)


def test_d_falling_after_the_write_fails(tmp_path):
    time, waves = disturb_waves(d_fall_2=66e-9)
    write_disturb_run(tmp_path, time, waves)
    with pytest.raises(MeasureError, match="outside the write"):
        read_disturb.measure(tmp_path, ENVIRONMENT)


@pytest.mark.parametrize("damage, message", [("missing", "read_disturb_1.txt is missing"),
                                             ("empty", "read_disturb_1.txt is empty"),
                                             ("garbled", "is not numeric")])
def test_a_damaged_read_disturb_output_fails(tmp_path, damage, message):
    time, waves = disturb_waves()
    write_disturb_run(tmp_path, time, waves)
    path = tmp_path / "read_disturb_1.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        lines[7] = lines[7].replace("e", "?", 1)
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        read_disturb.measure(tmp_path, ENVIRONMENT)


# decks

@pytest.mark.parametrize("name", sorted(decks.DECKS))
def test_committed_deck_is_what_its_writer_types(name):
    committed = (ROOT / "benches" / "rf8x8" / f"{name}.sp").read_text()
    assert committed == decks.text(name)
    assert committed.splitlines()[0] == f"* {name}: generated by benches/rf8x8/decks.py; edit that script, not this deck"


@pytest.mark.parametrize("name", sorted(decks.DECKS))
def test_deck_nets_carry_no_brackets(name):
    text = decks.text(name)
    assert "[" not in text.split(".control")[0]


def test_the_read_deck_steps_5_ps_and_the_others_50_ps():
    assert "tran 5p 3.5n 0 5p" in decks.text("read")
    assert "tran 50p 114n 0 50p" in decks.text("read_disturb")
    assert "tran" not in decks.text("long_hold")


def test_the_write_row_is_not_the_read_row():
    assert decks.WRITE_ROW != decks.FAR_ROW
    assert decks.bit_of(decks.FAR_COLUMN) == decks.FAR_BIT


def test_the_decks_module_loads_as_a_script():
    spec = importlib.util.spec_from_file_location("decks_script", ROOT / "benches" / "rf8x8" / "decks.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.text("read") == decks.text("read")


# the read plot

def plot_root(tmp_path, figure_ns):
    spec = tmp_path / "build" / "signoff" / "rf8x8" / "spec" / "read" / "ss"
    spec.mkdir(parents=True)
    write_table(spec / "read_code3.txt", read_waves())
    (tmp_path / "doc" / "runs").mkdir(parents=True)
    (tmp_path / "doc" / "runs" / "rf8x8-test.csv").write_text(
        "# rf8x8-test: spec/values.csv\nrow,where,value,unit,netlist\n"
        f"read_delay,ss,{figure_ns},ns,layout\n")
    (tmp_path / "build" / "gds" / "rf8x8.gds").parent.mkdir(parents=True)
    (tmp_path / "build" / "gds" / "rf8x8.gds").write_text("the run's drawing")
    digest = hashlib.sha256(b"the run's drawing").hexdigest()
    (tmp_path / "doc" / "runs" / "rf8x8-test.sha256").write_text(
        f"# rf8x8-test: the build of the run\n{digest}  build/gds/rf8x8.gds\n")
    (tmp_path / "doc" / "runs" / "rf8x8-test.verdict").write_text(
        "# rf8x8-test: the verdict of the run\nSIGNOFF OPEN\nopen spec:pattern_errors\nopen spec:cal_match\n")
    return tmp_path


def load_plot():
    spec = importlib.util.spec_from_file_location("read_plot", ROOT / "doc" / "read_plot.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_read_plot_draws_the_waveforms_of_its_run(tmp_path):
    root = plot_root(tmp_path, 0.95)
    assert load_plot().main(["rf8x8-test"], root) == 0
    assert (root / "doc" / "img" / "rf8x8_read_ss.png").stat().st_size > 10000


def test_the_read_plot_of_an_open_run_says_so(tmp_path, capsys):
    root = plot_root(tmp_path, 0.95)
    assert load_plot().main(["rf8x8-test"], root) == 0
    assert "which ended SIGNOFF OPEN" in capsys.readouterr().out
    from PIL import Image
    description = Image.open(root / "doc" / "img" / "rf8x8_read_ss.png").info["Description"]
    assert description.endswith("which ended SIGNOFF OPEN")


def test_the_read_plot_names_the_command_to_run_first(tmp_path, capsys):
    root = plot_root(tmp_path, 0.95)
    (root / "build" / "signoff" / "rf8x8" / "spec" / "read" / "ss" / "read_code3.txt").unlink()
    assert load_plot().main(["rf8x8-test"], root) == 1
    message = capsys.readouterr().err
    assert "read_code3.txt is missing: the document reads the sign-off folder of run rf8x8-test in build/" in message
    assert "run make signoff (or signoff run signoff/rf8x8.toml) on this build first" in message


def test_the_read_plot_refuses_waveforms_of_another_run(tmp_path, capsys):
    root = plot_root(tmp_path, 0.99)
    assert load_plot().main(["rf8x8-test"], root) == 1
    assert "not from that run" in capsys.readouterr().err


def test_the_read_plot_refuses_an_unrecorded_run(tmp_path, capsys):
    root = plot_root(tmp_path, 0.95)
    assert load_plot().main(["rf8x8-other"], root) == 1
    assert "not recorded" in capsys.readouterr().err


def test_the_read_plot_refuses_another_build(tmp_path, capsys):
    root = plot_root(tmp_path, 0.95)
    (root / "build" / "gds" / "rf8x8.gds").write_text("a redrawn macro")
    assert load_plot().main(["rf8x8-test"], root) == 1
    assert "differs from that of run rf8x8-test in build/gds/rf8x8.gds" in capsys.readouterr().err
    assert not (root / "doc" / "img").exists()


def test_files_of_one_transient_with_other_time_axes_fail(tmp_path):
    time, waves = disturb_waves()
    write_disturb_run(tmp_path, time, waves)
    names = decks.groups(decks.DISTURB_SAVED)[1]
    write_table(tmp_path / "read_disturb_1.txt", {"time": time * 1.001, **{name: waves[name] for name in names}})
    with pytest.raises(MeasureError, match="another time axis"):
        read_disturb.measure(tmp_path, ENVIRONMENT)
