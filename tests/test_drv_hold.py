# Retention by hold transient: the judgement of a trial and the bisection

import re

import numpy as np
import pytest

from benches import drv, drv_hold
from benches.curves import MeasureError
from benches.drv_hold import (COPIES, RESOLVED, HoldBench, Trial, judge_copy, judge_trial,
                              lowest_survivor, steps_within, supply_of, supply_source)

SUPPLY = 1.8
LEVEL = 0.34


# one copy

@pytest.mark.parametrize("stored, held, restored", [
    (1, (0.30, 0.02), (1.8, 0.0)), (0, (0.02, 0.30), (0.0, 1.8))])
def test_a_copy_that_keeps_its_value_is_kept(stored, held, restored):
    assert judge_copy(stored, held, restored, LEVEL, SUPPLY) == ""


@pytest.mark.parametrize("gap, kept", [(LEVEL / 4 + 1e-4, True), (LEVEL / 4 - 1e-4, False)])
def test_the_hold_needs_a_quarter_of_the_reduced_supply(gap, kept):
    print(f"stored 1 with Q - QB = {gap:.4f} V at {LEVEL} V")
    assert (judge_copy(1, (0.1 + gap, 0.1), (1.8, 0.0), LEVEL, SUPPLY) == "") == kept
    assert (judge_copy(0, (0.1, 0.1 + gap), (0.0, 1.8), LEVEL, SUPPLY) == "") == kept


def test_a_value_lost_in_the_hold_fails_although_the_restore_brings_it_back():
    # at ss and -40 degC, 0.34 V for 100 s leaves a stored 1 crossed, and the restore returns it to 1
    assert judge_copy(1, (0.0967, 0.1767), (1.8, 0.0), LEVEL, SUPPLY).startswith("lost in the hold")


@pytest.mark.parametrize("gap, kept", [(SUPPLY / 4 + 1e-4, True), (SUPPLY / 4 - 1e-4, False)])
def test_the_restore_needs_a_quarter_of_the_full_supply(gap, kept):
    assert (judge_copy(1, (0.3, 0.0), (0.6 + gap, 0.6), LEVEL, SUPPLY) == "") == kept


def test_a_restore_that_ends_between_the_values_is_a_failure_never_a_hold():
    reason = judge_copy(1, (0.3, 0.0), (0.769, 0.769), LEVEL, SUPPLY)
    assert reason.startswith("the restore ended between the values")


@pytest.mark.parametrize("stored, restored", [(1, (0.0, 1.8)), (0, (1.8, 0.0))])
def test_a_flipped_value_fails(stored, restored):
    held = (0.3, 0.0) if stored else (0.0, 0.3)
    assert judge_copy(stored, held, restored, LEVEL, SUPPLY).startswith("flipped on the restore")


@pytest.mark.parametrize("stored, held", [(2, (0.3, 0.0)), (1, (float("nan"), 0.0))])
def test_a_garbled_copy_fails(stored, held):
    with pytest.raises(MeasureError):
        judge_copy(stored, held, (1.8, 0.0), LEVEL, SUPPLY)


# one transient

def transient(hold=10.0, step=drv_hold.MAX_STEP, level=LEVEL, lose=None):
    """Vectors of a trial in which every copy keeps its value, or the copy lose ends flipped."""
    end = drv_hold.end_time(hold)
    time = np.unique(np.concatenate([np.arange(0, end, step), [drv_hold.START, drv_hold.START + drv_hold.RAMP,
                                                               drv_hold.START + drv_hold.RAMP + hold, end]]))
    corners = [0, drv_hold.START, drv_hold.START + drv_hold.RAMP, drv_hold.START + drv_hold.RAMP + hold,
               drv_hold.START + 2 * drv_hold.RAMP + hold, end]
    vdd = np.interp(time, corners, [SUPPLY, SUPPLY, level, level, SUPPLY, SUPPLY])
    levels = {}
    for name, stored, _ in COPIES:
        high, low = vdd, np.zeros_like(vdd)
        q, qb = (high, low) if stored else (low, high)
        if name == lose:
            q, qb = q.copy(), qb.copy()
            q[-1], qb[-1] = qb[-1], q[-1]
        levels[name] = (q, qb)
    return time, vdd, levels


def test_a_trial_in_which_every_copy_keeps_its_value_survives():
    trial = judge_trial(LEVEL, 10.0, SUPPLY, *transient())
    assert trial == Trial(LEVEL, 10.0, True, "")


@pytest.mark.parametrize("name", [name for name, _, _ in COPIES])
def test_one_flipped_copy_fails_the_trial(name):
    trial = judge_trial(LEVEL, 10.0, SUPPLY, *transient(lose=name))
    print(trial.reason)
    assert not trial.survived and "flipped" in trial.reason


def test_a_restore_of_fewer_than_the_least_steps_fails():
    time, vdd, levels = transient()
    restore = drv_hold.START + drv_hold.RAMP + 10.0
    inside = np.nonzero((time > restore) & (time <= restore + drv_hold.RAMP))[0]
    assert len(inside) == RESOLVED
    keep = np.ones(len(time), dtype=bool)
    keep[inside[0]] = False
    with pytest.raises(MeasureError, match="restore took 99 time steps"):
        judge_trial(LEVEL, 10.0, SUPPLY, time[keep], vdd[keep],
                    {name: (q[keep], qb[keep]) for name, (q, qb) in levels.items()})


def test_a_supply_that_misses_the_level_fails():
    time, vdd, levels = transient(level=LEVEL + 0.01)
    with pytest.raises(MeasureError, match="at the end of the hold"):
        judge_trial(LEVEL, 10.0, SUPPLY, time, vdd, levels)


def test_a_transient_that_stops_early_fails():
    time, vdd, levels = transient()
    cut = len(time) - 3
    with pytest.raises(MeasureError, match="stopped"):
        judge_trial(LEVEL, 10.0, SUPPLY, time[:cut], vdd[:cut], {n: (q[:cut], qb[:cut]) for n, (q, qb) in levels.items()})


def test_a_copy_that_starts_without_its_value_fails():
    time, vdd, levels = transient()
    q, qb = levels["xone0"]
    levels["xone0"] = (qb, q)
    with pytest.raises(MeasureError, match="starts with"):
        judge_trial(LEVEL, 10.0, SUPPLY, time, vdd, levels)


@pytest.mark.parametrize("damage", ["missing copy", "short vector", "empty"])
def test_missing_or_garbled_vectors_fail(damage):
    time, vdd, levels = transient()
    if damage == "missing copy":
        del levels["xzero1"]
    elif damage == "short vector":
        levels["xzero1"] = (levels["xzero1"][0][:-1], levels["xzero1"][1])
    else:
        time, vdd = time[:0], vdd[:0]
    with pytest.raises(MeasureError):
        judge_trial(LEVEL, 10.0, SUPPLY, time, vdd, levels)


def test_steps_within_counts_the_steps_that_end_inside():
    assert steps_within([0, 1, 2, 3, 4], 1, 3) == 2


def test_the_supply_is_held_for_the_hold_and_restored():
    line = supply_source(0.3, 1000.0, 1.8)
    print(line)
    assert line == "Vdd vdd 0 PWL(0 1.8 0.001 1.8 100.001 0.3 1100.001 0.3 1200.001 1.8 1250.001 1.8)"


def test_the_gmin_constant_is_the_decks_own():
    options = re.findall(r"(?im)^\.option\s+gmin\s*=\s*(\S+)", drv_hold.DECK.read_text())
    assert [float(value) for value in options] == [drv_hold.GMIN]


# the figure

@pytest.mark.parametrize("order", [1, -1])
def test_the_lowest_of_two_surviving_supplies_is_the_figure_in_either_order(order):
    record = [Trial(0.35, 100, True), Trial(0.30, 100, True), Trial(0.28, 100, False)][::order]
    assert lowest_survivor(record) == 0.30


@pytest.mark.parametrize("order", [1, -1])
def test_a_loss_above_a_survivor_fails_in_either_order(order):
    record = [Trial(0.40, 100, False), Trial(0.30, 100, True)][::order]
    with pytest.raises(MeasureError, match="not 0.4000 V above it"):
        lowest_survivor(record)


@pytest.mark.parametrize("record", [[], [Trial(0.3, 100, False)]])
def test_no_survivor_fails(record):
    with pytest.raises(MeasureError):
        lowest_survivor(record)


class FakeBench(HoldBench):
    """HoldBench without ngspice: a copy survives above threshold, or at a finer step above fine."""

    def __init__(self, folder, threshold, fine=None):
        self.folder, self.supply, self.threshold, self.fine = folder, SUPPLY, threshold, fine
        self.calls = []

    def trial(self, level, hold, step=drv_hold.MAX_STEP):
        self.calls.append((level, hold, step))
        threshold = self.fine if (self.fine is not None and step < drv_hold.MAX_STEP) else self.threshold
        return Trial(level, hold, level >= threshold)


def test_the_bisection_takes_a_fixed_count_of_trials_to_its_resolution(tmp_path):
    fake = FakeBench(tmp_path, 0.3508)
    figure, below = fake.bisection(100.0)
    print(f"figure {figure:.5f} V, below {below:.5f} V in {len(fake.calls)} trials")
    assert len(fake.calls) == 11
    assert 0.3508 <= figure < 0.3508 + drv.RESOLUTION
    assert figure - below <= drv.RESOLUTION
    assert (tmp_path / "drv_hold_100s.txt").is_file()


@pytest.mark.parametrize("shift, moved", [(0, 0), (1, 1), (-1, -1)])
def test_a_finer_step_may_move_the_figure_by_one_bisection_step_either_way(tmp_path, shift, moved):
    figure, below = FakeBench(tmp_path, 0.3508).bisection(100.0)
    step = figure - below
    fine = FakeBench(tmp_path, 0.3508, fine=0.3508 + shift * step)
    result = fine.step_check(figure, below, 100.0)
    print(f"coarse {figure:.5f} V, fine {result:.5f} V in {len(fine.calls)} trials")
    assert result == pytest.approx(figure + moved * step)
    assert all(call[2] == drv_hold.FINE_STEP for call in fine.calls)


@pytest.mark.parametrize("shift", [2, -2])
def test_a_figure_that_moves_two_steps_with_a_finer_step_fails(tmp_path, shift):
    figure, below = FakeBench(tmp_path, 0.3508).bisection(100.0)
    fine = FakeBench(tmp_path, 0.3508, fine=0.3508 + shift * (figure - below))
    with pytest.raises(MeasureError, match="more than one bisection step"):
        fine.step_check(figure, below, 100.0)


@pytest.mark.parametrize("environment, message", [({}, "not set"), ({"SIGNOFF_VDD": "high"}, "not a voltage"),
                                                  ({"SIGNOFF_VDD": "0.01"}, "not above")])
def test_a_missing_or_garbled_supply_fails(environment, message):
    with pytest.raises(MeasureError, match=message):
        supply_of(environment)


def test_the_short_hold_is_ten_times_shorter_and_the_long_one_at_least_100_s():
    assert drv_hold.HOLD >= 100 and drv_hold.SHORT_HOLD * 10 == drv_hold.HOLD
    assert drv_hold.RAMP / drv_hold.MAX_STEP >= RESOLVED
