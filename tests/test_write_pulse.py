# rf8x8 write pulse: the latch's judgement, the bisection, the worse of two writes and the hand estimate

from pathlib import Path

import numpy as np
import pytest

from benches.curves import MeasureError
from benches.report import read_table
from benches.rf8x8 import decks, write_hand, write_pulse
from benches.rf8x8.write_pulse import (Trial, judge_latch, judge_row, judge_trial, least_writing, shortest_pulse, worse,
                                       worst_column)
from conftest import bitcell_size, recorded

CASES = Path(__file__).resolve().parent / "cases"
SUPPLY = 1.8
ENVIRONMENT = {"SIGNOFF_VDD": "1.8"}
# the run whose QB fall at ss the hand estimate is held against
RUN = "rf8x8-2026-12-24e"


def ramp(time, start, duration, low, high):
    """low until start, then a straight line to high over duration."""
    return low + (high - low) * np.clip((time - start) / duration, 0, 1)


# the latch

@pytest.mark.parametrize("q, qb, verdict", [
    (0.9 * SUPPLY + 0.002, 0.1 * SUPPLY - 0.002, "written"),
    (0.9 * SUPPLY - 0.002, 0.1 * SUPPLY - 0.002, "between"),
    (0.9 * SUPPLY + 0.002, 0.1 * SUPPLY + 0.002, "between"),
    (0.1 * SUPPLY - 0.002, 0.9 * SUPPLY + 0.002, "held"),
    (0.1 * SUPPLY + 0.002, 0.9 * SUPPLY + 0.002, "between"),
    (0.9, 0.9, "between"),
])
def test_a_write_of_1_is_judged_on_both_nodes_just_inside_and_just_past_each_level(q, qb, verdict):
    assert judge_latch(1, q, qb, SUPPLY) == verdict


@pytest.mark.parametrize("q, qb, verdict", [
    (0.1 * SUPPLY - 0.002, 0.9 * SUPPLY + 0.002, "written"),
    (0.1 * SUPPLY + 0.002, 0.9 * SUPPLY + 0.002, "between"),
    (0.1 * SUPPLY - 0.002, 0.9 * SUPPLY - 0.002, "between"),
    (0.9 * SUPPLY + 0.002, 0.1 * SUPPLY - 0.002, "held"),
])
def test_a_write_of_0_is_judged_the_other_way_round(q, qb, verdict):
    assert judge_latch(0, q, qb, SUPPLY) == verdict


def test_the_levels_are_fractions_of_the_supply():
    # 1.5 V is a 1 at a 1.62 V supply (above 1.458 V) and not at 1.8 V (below 1.62 V)
    assert judge_latch(1, 1.5, 0.1, 1.62) == "written"
    assert judge_latch(1, 1.5, 0.1, 1.8) == "between"


@pytest.mark.parametrize("value, q, qb", [(2, 1.8, 0.0), (1, float("nan"), 0.0), (1, 1.8, float("inf"))])
def test_a_garbled_value_or_level_fails(value, q, qb):
    with pytest.raises(MeasureError):
        judge_latch(value, q, qb, SUPPLY)


# one trial

def trial_waves(width=0.3, written=True, value=1, judge=write_pulse.JUDGE, w0_late=False, stop=None):
    """A write of value: WWL from 0.1 ns with 50 ps edges, the latch flipping at 0.2 ns if written,
    and W0 rising 0.8 ns after WWL falls (later than the judging time if w0_late)."""
    edge = decks.WRITE_EDGE * 1e-9
    start = decks.WRITE_START * 1e-9
    fall = start + edge / 2 + width * 1e-9
    end = stop if stop is not None else fall + (judge + 0.3) * 1e-9
    time = np.linspace(0, end, 4001)
    wwl = ramp(time, start, edge, 0, SUPPLY) - ramp(time, fall - edge / 2, edge, 0, SUPPLY)
    old, new = (0.0, SUPPLY) if value == 1 else (SUPPLY, 0.0)
    flip = 0.2e-9 if written else 1e3
    q = ramp(time, flip, 0.1e-9, old, new)
    qb = ramp(time, flip, 0.1e-9, new, old)
    w0_rise = fall + ((judge + 0.2) if w0_late else 0.8) * 1e-9
    w0 = SUPPLY - ramp(time, start, edge, 0, SUPPLY) + ramp(time, w0_rise, 0.1e-9, 0, SUPPLY)
    return time, wwl, q, qb, w0


def test_a_trial_that_writes_is_written():
    trial = judge_trial(1, 0.3, SUPPLY, *trial_waves())
    assert (trial.verdict, trial.width) == ("written", 0.3)
    assert trial.q == pytest.approx(SUPPLY) and trial.qb == pytest.approx(0.0)


def test_a_trial_that_does_not_write_is_held():
    assert judge_trial(0, 0.3, SUPPLY, *trial_waves(written=False, value=0)).verdict == "held"


def test_a_trial_of_the_wrong_width_fails():
    with pytest.raises(MeasureError, match="not the 0.3100 ns asked for"):
        judge_trial(1, 0.31, SUPPLY, *trial_waves(width=0.3))


def test_a_trial_that_stops_before_the_judging_time_fails():
    fall = (decks.WRITE_START + decks.WRITE_EDGE / 2 + 0.3) * 1e-9
    with pytest.raises(MeasureError, match="before the judging time"):
        judge_trial(1, 0.3, SUPPLY, *trial_waves(stop=fall + (write_pulse.JUDGE - 0.01) * 1e-9))


def test_a_latch_judged_while_w0_is_still_low_fails():
    with pytest.raises(MeasureError, match="has not let it rise yet"):
        judge_trial(1, 0.3, SUPPLY, *trial_waves(w0_late=True))


def test_a_cell_that_starts_with_the_value_written_fails():
    time, wwl, q, qb, w0 = trial_waves()
    with pytest.raises(MeasureError, match="not holding 0"):
        judge_trial(1, 0.3, SUPPLY, time, wwl, np.full_like(q, SUPPLY), np.zeros_like(qb), w0)


@pytest.mark.parametrize("damage", ["empty", "short", "nan"])
def test_garbled_vectors_fail(damage):
    vectors = list(trial_waves())
    if damage == "empty":
        vectors = [v[:0] for v in vectors]
    elif damage == "short":
        vectors[2] = vectors[2][:-1]
    else:
        vectors[3] = vectors[3].copy()
        vectors[3][100] = np.nan
    with pytest.raises(MeasureError):
        judge_trial(1, 0.3, SUPPLY, *vectors)


# a trial of the back-to-back sequence on every cell of the row

def row_waves(width=0.3, value=1, unwritten=(), between=(), lean=None, d_offset=0.0, next_rises=True, sequence=True):
    """Every cell of the row writing as in trial_waves, but the cells of unwritten staying at the old
    value and those of between left at Q = QB = half the supply; lean maps a column to the level
    that its Q reaches (towards the new value) at WWL's fall before it falls back. D changes and the
    next WWL rises as WWL falls (d_offset ns late), or, without sequence, both hold still."""
    time, wwl, _, _, w0 = trial_waves(width=width, value=value)
    edge = decks.WRITE_EDGE * 1e-9
    fall = decks.WRITE_START * 1e-9 + edge / 2 + width * 1e-9
    cells = {}
    for column in range(decks.COLUMNS):
        new = 1 if column == decks.REPLICA else value
        old_q, new_q = (SUPPLY, 0.0) if value == 0 else (0.0, SUPPLY)
        if column in between:
            q = ramp(time, 0.2e-9, 0.1e-9, old_q, SUPPLY / 2)
            qb = ramp(time, 0.2e-9, 0.1e-9, SUPPLY - old_q, SUPPLY / 2)
        elif column in unwritten:
            peak = (lean or {}).get(column, old_q)
            q = ramp(time, 0.15e-9, 0.05e-9, old_q, peak) - ramp(time, fall + 0.1e-9, 0.1e-9, 0, peak - old_q)
            qb = SUPPLY - ramp(time, 0, 1e-12, 0, old_q)
        else:
            target = SUPPLY if new == 1 else 0.0
            q = ramp(time, 0.2e-9, 0.1e-9, old_q, target)
            qb = ramp(time, 0.2e-9, 0.1e-9, SUPPLY - old_q, SUPPLY - target)
        cells[column] = (q, qb)
    other = (1 - value) * SUPPLY if sequence else value * SUPPLY
    turn = fall - edge / 2 + d_offset * 1e-9
    pin = value * SUPPLY + ramp(time, turn, edge, 0, other - value * SUPPLY)
    high = SUPPLY if sequence and next_rises else 0.0
    wwl_next = ramp(time, fall - edge / 2, edge, 0, high) - ramp(time, fall - edge / 2 + decks.NEXT_WIDTH * 1e-9, edge, 0, high)
    return time, wwl, w0, cells, [pin] * decks.ROWS, wwl_next


def judge_row_waves(width=0.3, value=1, columns=write_pulse.SEQUENCE_COLUMNS, sequence=True, **options):
    time, wwl, w0, cells, d, wwl_next = row_waves(width=width, value=value, sequence=sequence, **options)
    return judge_row(value, width, SUPPLY, time, wwl, w0, cells, columns, d, wwl_next, sequence)


def test_a_row_whose_nine_cells_are_written_is_written():
    assert judge_row_waves().verdict == "written"
    assert judge_row_waves(value=0).verdict == "written"


def test_the_replica_is_judged_on_a_1_in_a_write_of_0():
    # the replica's D is tied to 1: in a write of 0 it must end at 1, and at 0 it is not written
    time, wwl, w0, cells, d, wwl_next = row_waves(value=0)
    assert judge_row(0, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d, wwl_next, True).verdict == \
        "written"
    cells[decks.REPLICA] = cells[0]
    trial = judge_row(0, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d, wwl_next, True)
    assert (trial.verdict, trial.worst) == ("held", decks.REPLICA)


@pytest.mark.parametrize("column", [0, decks.REPLICA, decks.FAR_COLUMN])
def test_one_column_unresolved_among_written_ones_is_no_write_and_is_the_worst(column):
    trial = judge_row_waves(between=(column,))
    assert (trial.verdict, trial.worst) == ("between", column)
    assert trial.q == pytest.approx(SUPPLY / 2) and trial.qb == pytest.approx(SUPPLY / 2)


def test_one_column_held_among_written_ones_is_no_write():
    trial = judge_row_waves(unwritten=(3,))
    assert (trial.verdict, trial.worst) == ("held", 3)


@pytest.mark.parametrize("first, second", [(0, 8), (8, 0)])
def test_the_worst_of_two_held_cells_is_the_one_that_got_less_far_in_both_orders(first, second):
    # both end at the old value; the first got to 0.8 V when WWL fell and the second to 0.5 V
    trial = judge_row_waves(unwritten=(first, second), lean={first: 0.8, second: 0.5})
    assert (trial.verdict, trial.worst) == ("held", second)


@pytest.mark.parametrize("order", [[0, 8], [8, 0]])
def test_the_worst_of_a_held_and_an_unresolved_cell_is_the_held_one_in_both_orders(order):
    columns = order + [c for c in range(decks.COLUMNS) if c not in order]
    trial = judge_row_waves(unwritten=(order[0],), between=(order[1],), columns=columns)
    assert (trial.verdict, trial.worst) == ("between", order[0])


def test_a_missing_columns_vectors_fail():
    time, wwl, w0, cells, d, wwl_next = row_waves()
    del cells[decks.REPLICA]
    with pytest.raises(MeasureError, match=f"no vectors of column {decks.REPLICA}"):
        judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d, wwl_next, True)


def test_the_deck_saves_every_cell_of_the_row_and_every_d_pin():
    # the bench reads these from the deck's saved vectors
    assert set(decks.WRITE_CELLS) == set(range(decks.COLUMNS))
    for q, qb in decks.WRITE_CELLS.values():
        assert q in decks.WRITE_SAVED and qb in decks.WRITE_SAVED
    assert all(pin in decks.WRITE_SAVED for pin in decks.WRITE_D) and len(decks.WRITE_D) == decks.ROWS


def test_a_cell_of_the_row_that_starts_wrong_fails():
    time, wwl, w0, cells, d, wwl_next = row_waves()
    q, qb = cells[2]
    cells[2] = (np.full_like(q, SUPPLY), np.zeros_like(qb))
    with pytest.raises(MeasureError, match="column 2 starts"):
        judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d, wwl_next, True)


@pytest.mark.parametrize("offset, fails", [(0.0, False), (-write_pulse.LEAD, False), (0.0009, False),
                                           (0.0011, True), (-0.0011, True), (0.05, True)])
def test_d_changes_as_wwl_falls_within_the_tolerance(offset, fails):
    if fails:
        with pytest.raises(MeasureError, match="D0 passes half the supply"):
            judge_row_waves(d_offset=offset)
    else:
        assert judge_row_waves(d_offset=offset).verdict == "written"


def test_a_sequence_without_the_next_rows_write_fails():
    with pytest.raises(MeasureError, match=f"WWL{decks.NEXT_ROW} never rises"):
        judge_row_waves(next_rises=False)


def test_a_sequence_whose_last_d_holds_still_fails():
    time, wwl, w0, cells, d, wwl_next = row_waves()
    d = d[:-1] + [np.full_like(time, SUPPLY)]
    with pytest.raises(MeasureError, match=f"D{decks.ROWS - 1} never goes from 1 to 0"):
        judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d, wwl_next, True)


@pytest.mark.parametrize("level, fails", [(0.1 * SUPPLY - 0.002, False), (0.1 * SUPPLY + 0.002, True)])
def test_a_d_that_stops_short_of_its_rail_just_inside_and_just_past_a_tenth(level, fails):
    time, wwl, w0, cells, d, wwl_next = row_waves()
    # D3 falls through half the supply with the others but stops at level
    d = list(d)
    d[3] = np.maximum(d[3], level)
    judge = lambda: judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d, wwl_next,  # noqa: E731
                              True)
    if fails:
        with pytest.raises(MeasureError, match="D3 is at 0.182 V when the latch is judged"):
            judge()
    else:
        assert judge().verdict == "written"


def test_a_sequence_trial_without_the_vectors_of_d_fails():
    time, wwl, w0, cells, _, wwl_next = row_waves()
    with pytest.raises(MeasureError, match="needs the vectors of D"):
        judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, None, None, True)


def test_a_trial_without_every_d_pin_fails():
    time, wwl, w0, cells, d, wwl_next = row_waves()
    with pytest.raises(MeasureError, match=f"vectors of {decks.ROWS - 1} D pins"):
        judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d[1:], wwl_next, True)


def test_a_quiet_trial_holds_d_and_the_next_word_line():
    assert judge_row_waves(columns=write_pulse.QUIET_COLUMNS, sequence=False).verdict == "written"
    time, wwl, w0, cells, d, wwl_next = row_waves(sequence=True)
    with pytest.raises(MeasureError, match="D0 leaves"):
        judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, write_pulse.QUIET_COLUMNS, d, wwl_next, False)


@pytest.mark.parametrize("thresholds", [{0: 0.30, 8: 0.35}, {0: 0.35, 8: 0.30}])
def test_the_bisection_over_the_row_finds_the_worst_cell_in_both_orders(thresholds):
    # each column writes from its own threshold on, judged by judge_row; the figure is the larger
    # threshold and the worst column the one that has it
    record = []

    def writes(width):
        unwritten = tuple(column for column, edge in thresholds.items() if width < edge)
        time, wwl, w0, cells, d, wwl_next = row_waves(width=width, unwritten=unwritten)
        record.append(judge_row(1, width, SUPPLY, time, wwl, w0, cells, write_pulse.SEQUENCE_COLUMNS, d, wwl_next, True))
        return record[-1].verdict == "written"

    found, interval = shortest_pulse(writes)
    worst = max(thresholds, key=thresholds.get)
    assert found >= thresholds[worst] and found - interval < thresholds[worst]
    assert least_writing(record) == found
    assert worst_column(record) == worst


@pytest.mark.parametrize("order", [[0, 8], [8, 0]])
def test_an_exact_tie_goes_to_the_lowest_column_in_both_orders(order):
    # both held at the rails and both at the same level when WWL fell
    columns = order + [c for c in range(decks.COLUMNS) if c not in order]
    trial = judge_row_waves(unwritten=tuple(order), columns=columns)
    assert (trial.verdict, trial.worst) == ("held", 0)


@pytest.mark.parametrize("order", [[2, 6], [6, 2]])
def test_cells_within_the_tie_are_told_apart_by_the_level_at_the_fall_in_both_orders(order):
    # column 6 ends 0.5 mV nearer its value than column 2, within the tie, but got less far at the fall
    columns = order + [c for c in range(decks.COLUMNS) if c not in order]
    time, wwl, w0, cells, d, wwl_next = row_waves(unwritten=(2, 6), lean={2: 0.8, 6: 0.5})
    q, qb = cells[6]
    cells[6] = (q + 0.0005, qb)
    trial = judge_row(1, 0.3, SUPPLY, time, wwl, w0, cells, columns, d, wwl_next, True)
    assert (trial.verdict, trial.worst) == ("held", 6)


@pytest.mark.parametrize("record", [
    [Trial(1, 0.3, "written", 1.8, 0, 8), Trial(1, 0.2, "held", 0, 1.8, 3), Trial(1, 0.25, "held", 0, 1.8, 0)],
    [Trial(1, 0.25, "held", 0, 1.8, 0), Trial(1, 0.2, "held", 0, 1.8, 3), Trial(1, 0.3, "written", 1.8, 0, 8)],
])
def test_the_worst_column_is_that_of_the_longest_trial_that_did_not_write(record):
    assert worst_column(record) == 0


def test_a_record_in_which_every_trial_wrote_names_no_worst_column():
    with pytest.raises(MeasureError, match="no cell is shown"):
        worst_column([Trial(1, 0.3, "written", 1.8, 0, 8)])


def test_the_write_deck_holds_d_and_the_next_word_line_as_pulses_and_starts_the_replicas_row_0_at_stored():
    lines = decks.write_deck()
    edge = f"{decks.WRITE_EDGE:g}n"
    for k in range(decks.ROWS):
        assert f"Vd{k} d{k} 0 pulse({{vdd*(1-stored)}} {{vdd*(1-stored)}} 0 {edge} {edge} 100n 200n)" in lines
    flat = f"{decks.NEXT_WIDTH - decks.WRITE_EDGE:g}n"
    assert f"Vwwl{decks.NEXT_ROW} wwl{decks.NEXT_ROW} 0 pulse(0 0 0 {edge} {edge} {flat} 100n)" in lines
    text = "\n".join(lines)
    assert f"v({decks.node(decks.REPLICA, 'xr0_q')})={{vdd*stored}}" in text
    assert f"v({decks.node(decks.REPLICA, 'xr1_q')})={{vdd}}" in text


# recorded trials at tt on either side of the shortest writing pulse (0.1539 ns)

def recorded_trial(name):
    table = read_table(CASES / name, ["time", write_pulse.WWL, decks.WRITE_Q, decks.WRITE_QB, decks.WRITE_W0])
    return [table[key] for key in ("time", write_pulse.WWL, decks.WRITE_Q, decks.WRITE_QB, decks.WRITE_W0)]


def test_the_recorded_pulse_under_the_edge_leaves_the_latch_at_0():
    assert judge_trial(1, 0.150, SUPPLY, *recorded_trial("write1_tt_150ps.txt")).verdict == "held"


def test_the_recorded_pulse_over_the_edge_writes_1():
    assert judge_trial(1, 0.158, SUPPLY, *recorded_trial("write1_tt_158ps.txt")).verdict == "written"


def test_the_recorded_q_rises_to_about_the_supply_less_the_access_threshold_before_it_falls_back():
    # the failure of the issue: Q comes up through the access, and falls back once WWL has gone
    time, _, q, _, _ = recorded_trial("write1_tt_150ps.txt")
    assert 0.8 < float(np.max(q)) < 1.2
    assert q[-1] < 0.1 * SUPPLY


def test_the_recorded_w0_release_comes_from_the_slow_pfet_of_row_w0():
    time, wwl, _, _, w0 = recorded_trial("write1_tt_158ps.txt")
    release = write_pulse.w0_release(time, wwl, w0, SUPPLY)
    assert 0.5 < release < 1.5


# the bisection

def edge_at(edge):
    calls = []

    def writes(width):
        calls.append(width)
        return width >= edge
    return writes, calls


@pytest.mark.parametrize("edge", [0.1539, 0.3, 0.999, 1.7, 6.2])
def test_the_bisection_finds_a_known_edge_within_its_last_interval(edge):
    writes, calls = edge_at(edge)
    found, interval = shortest_pulse(writes)
    assert found >= edge and found - interval < edge
    assert interval <= 1.0 / 2 ** write_pulse.STEPS * 2 ** 3 + 1e-12


def test_the_bisection_takes_a_fixed_count_of_trials_for_an_edge_under_the_first_upper_end():
    for edge in (0.06, 0.2, 0.9):
        writes, calls = edge_at(edge)
        shortest_pulse(writes)
        assert len(calls) == 2 + write_pulse.STEPS


def test_a_pulse_that_never_writes_fails():
    with pytest.raises(MeasureError, match="no pulse of up to 16 ns writes"):
        shortest_pulse(lambda width: False)


def test_a_shortest_pulse_that_already_writes_fails():
    with pytest.raises(MeasureError, match="already writes"):
        shortest_pulse(lambda width: True)


def test_the_least_writing_trial_is_the_figure():
    record = [Trial(1, 0.05, "held", 0, 1.8), Trial(1, 1.0, "written", 1.8, 0), Trial(1, 0.5, "written", 1.8, 0),
              Trial(1, 0.25, "between", 0.9, 0.9)]
    assert least_writing(record) == 0.5


def test_a_longer_pulse_that_does_not_write_after_a_shorter_one_that_does_fails():
    record = [Trial(1, 0.3, "written", 1.8, 0), Trial(1, 0.6, "held", 0, 1.8)]
    with pytest.raises(MeasureError, match="writes but one of 0.6000 ns does not"):
        least_writing(record)


@pytest.mark.parametrize("record", [[], [Trial(1, 0.3, "between", 0.9, 0.9)]])
def test_a_record_without_a_write_fails(record):
    with pytest.raises(MeasureError):
        least_writing(record)


# the worse of the two writes

def test_the_worse_of_two_pulses_is_the_longer_in_both_orders():
    assert worse(0.39, 0.09) == 0.39
    assert worse(0.09, 0.39) == 0.39


@pytest.mark.parametrize("value", [0.0, -0.1, float("nan"), None, "0.3"])
def test_a_missing_or_garbled_pulse_width_fails(value):
    with pytest.raises(MeasureError):
        worse(0.2, value)
    with pytest.raises(MeasureError):
        worse(value, 0.2)


# the QB fall and the step study

def test_the_qb_fall_runs_from_90_to_50_percent():
    time = np.linspace(0, 2e-9, 2001)
    qb = ramp(time, 0.5e-9, 0.8e-9, SUPPLY, 0)
    # 90 % at 0.5 + 0.08 ns, 50 % at 0.5 + 0.4 ns
    assert write_pulse.bench_fall(time, qb, SUPPLY) == pytest.approx(0.32, abs=1e-3)


@pytest.mark.parametrize("study, step", [(None, write_pulse.MAX_STEP), ("1", 1.0), ("0.5", 0.5)])
def test_the_step_comes_from_the_study_or_the_default(study, step):
    environment = {} if study is None else {"SIGNOFF_STEP_PS": study}
    assert write_pulse.max_step(environment) == step


@pytest.mark.parametrize("study", ["fast", "0", "-1"])
def test_a_garbled_step_fails(study):
    with pytest.raises(MeasureError):
        write_pulse.max_step({"SIGNOFF_STEP_PS": study})


# the hand estimate

def test_the_hand_fall_by_hand():
    # 4 fF over 0.72 V (0.9 to 0.5 of 1.8 V) at 20 uA: 4e-15 * 0.72 / 20e-6 = 0.144 ns
    assert write_hand.hand_fall(4.0, 20.0, 1.8) == pytest.approx(0.144, abs=1e-12)


def test_the_hand_fall_scales_with_the_capacitance_and_the_current():
    base = write_hand.hand_fall(4.0, 20.0, 1.8)
    assert write_hand.hand_fall(8.0, 20.0, 1.8) == pytest.approx(2 * base)
    assert write_hand.hand_fall(4.0, 40.0, 1.8) == pytest.approx(base / 2)


@pytest.mark.parametrize("cap, current", [(4.0, 0.0), (4.0, -3.0), (0.0, 20.0)])
def test_a_hand_fall_without_a_pull_down_or_a_capacitance_fails(cap, current):
    with pytest.raises(MeasureError):
        write_hand.hand_fall(cap, current, 1.8)


HAND_LOG = """Circuit: * write_hand
access_vt_v = 0.776
access_level_v = 1.024
qb_current_ua = 18.9
qb_cap_ff = 3.82
"""


def test_the_hand_post_reads_the_log(tmp_path):
    (tmp_path / "run.log").write_text(HAND_LOG)
    figures = dict(write_hand.measure(tmp_path, ENVIRONMENT))
    assert figures["qb_fall_hand_ns"] == pytest.approx(3.82e-15 * 0.72 / 18.9e-6 * 1e9)


@pytest.mark.parametrize("damage, message", [
    ("access_vt_v = 0.776", "do not add up to the supply"),
    ("access_level_v = 1.024", "prints no access_level_v"),
    ("qb_cap_ff = 3.82", "qb_cap_ff is not a number"),
])
def test_a_hand_log_missing_a_figure_or_unsettled_fails(tmp_path, damage, message):
    replacement = {"access_vt_v = 0.776": "access_vt_v = 0.700", "access_level_v = 1.024": "",
                   "qb_cap_ff = 3.82": "qb_cap_ff = lots"}[damage]
    (tmp_path / "run.log").write_text(HAND_LOG.replace(damage, replacement))
    with pytest.raises(MeasureError, match=message):
        write_hand.measure(tmp_path, ENVIRONMENT)


def test_a_hand_log_whose_pull_up_wins_fails_and_names_the_level(tmp_path):
    (tmp_path / "run.log").write_text(HAND_LOG.replace("qb_current_ua = 18.9", "qb_current_ua = -0.629"))
    with pytest.raises(MeasureError, match="-0.629 uA with Q at 1.024 V"):
        write_hand.measure(tmp_path, ENVIRONMENT)


def test_the_hand_deck_takes_the_access_from_the_bitcell_schematic():
    model, width, length = decks.access_device()
    assert (model, float(width), float(length)) == ("sky130_fd_pr__nfet_01v8_lvt", *bitcell_size("XAX"))
    assert f"Xacc vdd vdd acc_q 0 {model} w={width} l={length}" in decks.write_hand_deck()


def test_a_schematic_without_the_access_fails(tmp_path):
    (tmp_path / "cell.spice").write_text(".subckt sram8t A B\nXPD1 a b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n")
    with pytest.raises(ValueError, match="has no XAX"):
        decks.access_device(tmp_path / "cell.spice")


def test_the_hand_estimate_agrees_with_the_bench_at_ss():
    # within a third either way, so a bench off by a factor of 2 or timing the wrong edge fails
    bench = recorded(RUN, "qb_fall", "ss")
    hand = recorded(RUN, "write_estimate", "ss")
    print(f"{RUN} at ss: bench {bench:.3f} ns, hand {hand:.3f} ns, ratio {bench / hand:.3f}")
    assert 0.75 < bench / hand < 1.33
