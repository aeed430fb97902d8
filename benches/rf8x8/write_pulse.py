# rf8x8 write pulse by bisection, in the back-to-back sequence on every cell of the written row and
# in the quiet condition on the far cell

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.curves import MeasureError, crossing, narrow
from benches.report import main, study_value, supply_of, write_table
from benches.rf8x8.decks import (COLUMNS, FAR_COLUMN, NEXT_ROW, NEXT_WIDTH, QB_FROM, QB_TO, REPLICA, ROWS,
                                 WRITE_CELLS, WRITE_D, WRITE_EDGE, WRITE_FAR_ROW, WRITE_NEXT, WRITE_QB,
                                 WRITE_START, WRITE_W0)
from benches.session import Session, signoff_circuit

DECK = Path(__file__).with_name("write.sp")
WWL = f"v(wwl{WRITE_FAR_ROW})"
SOURCE = f"vwwl{WRITE_FAR_ROW}"
NEXT_SOURCE = f"vwwl{NEXT_ROW}"
# the cells judged: every cell of the written row in the sequence, the far cell in the quiet condition
SEQUENCE_COLUMNS = list(range(COLUMNS))
QUIET_COLUMNS = [FAR_COLUMN]

HIGH = 0.9              # of the supply, a 1 on Q or QB
LOW = 0.1               # of the supply, a 0
# The latch is judged this long after WWL falls through half the supply, once row_w0 has let W0 rise
# and the write assist holds the latch again.
JUDGE = 2.5             # ns
SHORTEST = WRITE_EDGE   # ns at 50 %, a triangle: the shortest pulse that the edges allow
LONGEST = 1.0           # ns, the first upper end of the search
WIDEN = 4               # doublings of the upper end before a write counts as never made
STEPS = 8               # halvings of the span between the ends
WIDTH_TOLERANCE = 1e-3  # ns between the pulse asked for and the one simulated
MAX_STEP = 10.0         # ps; set with --at step_ps=VALUE for a study
# In the sequence, D's edge and the next WWL's rise start this much before WWL's fall does (ns):
# two pulse corners at the same instant stopped ngspice with "timestep too small" at tt, and an
# earlier change leaves D a shorter hold, so the lead errs on the pessimistic side.
LEAD = 0.5e-3
TIE = 1e-3              # V, cells within this of the least margin when judged count as equal


@dataclass
class Trial:
    value: int          # the value written into the data cells
    width: float        # ns at 50 %
    verdict: str        # "written" once every cell judged holds its value, else "held" or "between"
    q: float            # V at the judging time, of the worst cell
    qb: float
    worst: int = FAR_COLUMN     # the column of the cell with the least margin towards its value


def judge_latch(value, q, qb, supply):
    """The latch after a write of value: "written" with Q and QB at the written value's levels,
    "held" at the old value's levels, and "between" otherwise, which is never a write."""
    if value not in (0, 1):
        raise MeasureError(f"a write is of 0 or 1, not {value!r}")
    if not (math.isfinite(q) and math.isfinite(qb)):
        raise MeasureError(f"the latch has a level that is not finite: Q = {q}, QB = {qb}")
    one = q >= HIGH * supply and qb <= LOW * supply
    zero = q <= LOW * supply and qb >= HIGH * supply
    if (one and value == 1) or (zero and value == 0):
        return "written"
    if one or zero:
        return "held"
    return "between"


def written_value(column, value):
    """The value that a write of value puts into the cell of column: the replica's D is tied to 1."""
    return 1 if column == REPLICA else value


def margin(value, q, qb):
    """How far the latch leans towards value, in V: Q less QB for a 1, QB less Q for a 0."""
    return q - qb if value == 1 else qb - q


def pulse_width(time, wwl, supply):
    """WWL's width at half the supply, in ns, and the time it falls through half the supply, in s."""
    rise = crossing(time, wwl, supply / 2, rising=True)
    fall = crossing(time, wwl, supply / 2, rising=False, after=rise)
    return (fall - rise) * 1e9, fall


def check_sequence(value, supply, time, fall, judged, d, wwl_next, sequence):
    """In the sequence, every D goes from value to the other one and the next row's WWL rises, each
    through half the supply as WWL falls through it, every D is within LOW of the other rail by the
    judging time, and that WWL stays high at least NEXT_WIDTH; in the quiet condition every D holds
    value and the next row's WWL stays low. d holds one vector for each D pin."""
    half = supply / 2
    if len(d) != ROWS:
        raise MeasureError(f"the trial holds the vectors of {len(d)} D pins, not of all {ROWS}")
    if not sequence:
        for k, pin in enumerate(d):
            if np.any(np.abs(pin - value * supply) > LOW * supply):
                raise MeasureError(f"D{k} leaves {value * supply:.3f} V in a quiet trial")
        if np.any(wwl_next > LOW * supply):
            raise MeasureError(f"WWL{NEXT_ROW} rises in a quiet trial")
        return
    other = (1 - value) * supply
    for k, pin in enumerate(d):
        try:
            change = crossing(time, pin, half, rising=value == 0)
        except MeasureError:
            raise MeasureError(f"D{k} never goes from {value} to {1 - value} in a trial of the sequence") from None
        if abs(change - fall) * 1e9 > WIDTH_TOLERANCE:
            raise MeasureError(f"D{k} passes half the supply {(change - fall) * 1e9:+.4f} ns from WWL{WRITE_FAR_ROW}'s "
                               "fall, not with it")
        level = float(np.interp(judged, time, pin))
        if abs(level - other) > LOW * supply:
            raise MeasureError(f"D{k} is at {level:.3f} V when the latch is judged, not within {LOW * 100:.0f} % of the "
                               f"supply of {other:.3f} V")
    try:
        rise = crossing(time, wwl_next, half, rising=True)
    except MeasureError:
        raise MeasureError(f"WWL{NEXT_ROW} never rises in a trial of the sequence") from None
    if abs(rise - fall) * 1e9 > WIDTH_TOLERANCE:
        raise MeasureError(f"WWL{NEXT_ROW} rises {(rise - fall) * 1e9:+.4f} ns from WWL{WRITE_FAR_ROW}'s fall, not with it")
    try:
        end = crossing(time, wwl_next, half, rising=False, after=rise)
    except MeasureError:
        end = time[-1]
    if (end - rise) * 1e9 < NEXT_WIDTH - WIDTH_TOLERANCE:
        raise MeasureError(f"WWL{NEXT_ROW} is high for {(end - rise) * 1e9:.4f} ns, under {NEXT_WIDTH:g} ns")


def worst_cell(columns, value, judged_levels, at_fall):
    """The column whose cell leans least towards its value when judged. Cells within TIE of the
    least margin (all still at the old rails, say) are told apart by how far each got when WWL
    fell, and an exact tie there goes to the lowest column, whatever the order of columns."""
    def lean(levels, column):
        return margin(written_value(column, value), *levels[column])
    least = min(lean(judged_levels, column) for column in columns)
    near = [column for column in columns if lean(judged_levels, column) <= least + TIE]
    return min(near, key=lambda column: (lean(at_fall, column), column))


def judge_row(value, width, supply, time, wwl, w0, cells, columns, d=None, wwl_next=None, sequence=False):
    """The trial of a pulse of width ns from the transient's vectors: cells maps each column to its
    Q and QB, and every column of columns is judged. The trial writes once every one of them holds
    its value. With d and wwl_next, the sequence (or, without sequence, the quiet condition) is
    checked too."""
    missing = [column for column in columns if column not in cells]
    if not columns or missing:
        raise MeasureError(f"no vectors of column {', '.join(map(str, missing))}" if missing else "no column to judge")
    if sequence and (d is None or wwl_next is None):
        raise MeasureError("a trial of the sequence needs the vectors of D and of the next row's WWL")
    vectors = [time, wwl, w0] + [v for column in columns for v in cells[column]]
    if d is not None:
        vectors += list(d) + [wwl_next]
    vectors = [np.asarray(v, dtype=float) for v in vectors]
    time, wwl, w0 = vectors[:3]
    if len(time) < 2 or any(len(v) != len(time) for v in vectors):
        raise MeasureError("the transient's vectors are empty or of unequal length")
    if not all(np.all(np.isfinite(v)) for v in vectors):
        raise MeasureError("the transient holds values that are not finite")
    levels = {column: (vectors[3 + 2 * k], vectors[4 + 2 * k]) for k, column in enumerate(columns)}
    for column, (q, qb) in levels.items():
        if judge_latch(1 - value, q[0], qb[0], supply) != "written":
            raise MeasureError(f"the cell of column {column} starts with Q = {q[0]:.3f} V, QB = {qb[0]:.3f} V, "
                               f"not holding {1 - value}")
    simulated, fall = pulse_width(time, wwl, supply)
    if abs(simulated - width) > WIDTH_TOLERANCE:
        raise MeasureError(f"WWL is {simulated:.4f} ns wide at half the supply, not the {width:.4f} ns asked for")
    judged = fall + JUDGE * 1e-9
    if d is not None:
        check_sequence(value, supply, time, fall, judged, vectors[3 + 2 * len(columns):-1], vectors[-1], sequence)
    if time[-1] < judged * (1 - 1e-9):
        raise MeasureError(f"the transient stopped at {time[-1] * 1e9:.3f} ns, before the judging time "
                           f"{judged * 1e9:.3f} ns")
    w0_level = float(np.interp(judged, time, w0))
    if w0_level < HIGH * supply:
        raise MeasureError(f"W0 is at {w0_level:.3f} V when the latch is judged, {JUDGE:g} ns after WWL falls: "
                           "row_w0 has not let it rise yet")
    judged_levels = {column: (float(np.interp(judged, time, q)), float(np.interp(judged, time, qb)))
                     for column, (q, qb) in levels.items()}
    verdicts = {column: judge_latch(written_value(column, value), q, qb, supply)
                for column, (q, qb) in judged_levels.items()}
    at_fall = {column: (float(np.interp(fall, time, q)), float(np.interp(fall, time, qb)))
               for column, (q, qb) in levels.items()}
    worst = worst_cell(columns, value, judged_levels, at_fall)
    if all(verdict == "written" for verdict in verdicts.values()):
        verdict = "written"
    elif "between" in verdicts.values():
        verdict = "between"
    else:
        verdict = "held"
    q_level, qb_level = judged_levels[worst]
    trial = Trial(value, width, verdict, q_level, qb_level, worst)
    condition = "in sequence" if sequence else "quiet"
    unwritten = [str(column) for column in columns if verdicts[column] != "written"]
    print(f"write_pulse: write of {value} {condition}, {width:.4f} ns: {verdict} (worst column {worst}: "
          f"Q = {q_level:.3f} V, QB = {qb_level:.3f} V" + (f"; not written: {' '.join(unwritten)}" if unwritten and
                                                           len(columns) > 1 else "") + ")", flush=True)
    return trial


def judge_trial(value, width, supply, time, wwl, q, qb, w0):
    """The trial of a pulse of width ns on the far cell alone."""
    return judge_row(value, width, supply, time, wwl, w0, {FAR_COLUMN: (q, qb)}, [FAR_COLUMN])


def shortest_pulse(writes, low=SHORTEST, high=LONGEST, widen=WIDEN, steps=STEPS):
    """Least pulse width in ns at which writes(width) is true, and the width of the last interval.

    The shortest pulse must not write. The upper end doubles until it writes, at most widen
    times, and a failed upper end becomes the lower end. Then steps halvings."""
    if writes(low):
        raise MeasureError(f"a pulse of {low:g} ns, the shortest that the edges allow, already writes")
    for _ in range(widen + 1):
        if writes(high):
            break
        low, high = high, 2 * high
    else:
        raise MeasureError(f"no pulse of up to {high / 2:g} ns writes")
    low, high = narrow(writes, low, high, steps)
    return high, high - low


def least_writing(record):
    """The shortest width that wrote, once every longer trial is shown to have written too."""
    if not record:
        raise MeasureError("no trial was run")
    written = [trial.width for trial in record if trial.verdict == "written"]
    if not written:
        raise MeasureError("no trial wrote")
    figure = min(written)
    lost = sorted(trial.width for trial in record if trial.verdict != "written" and trial.width > figure)
    if lost:
        raise MeasureError(f"a pulse of {figure:.4f} ns writes but one of {lost[0]:.4f} ns does not")
    return figure


def worst_column(record):
    """The column of the worst cell in the longest trial that did not write."""
    lost = [trial for trial in record if trial.verdict != "written"]
    if not lost:
        raise MeasureError("every trial wrote, so no cell is shown to be the last written")
    return max(lost, key=lambda trial: trial.width).worst


def worse(first, second):
    """The longer of two pulse widths, each a positive number of ns."""
    for value in (first, second):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasureError(f"a pulse width is a positive number of ns, not {value!r}")
    return max(first, second)


def bench_fall(time, qb, supply):
    """QB's fall from QB_FROM to QB_TO of the supply in ns."""
    start = crossing(time, qb, QB_FROM * supply, rising=False)
    end = crossing(time, qb, QB_TO * supply, rising=False, after=start)
    return (end - start) * 1e9


def w0_release(time, wwl, w0, supply):
    """From WWL falling through half the supply to W0 rising through it, in ns."""
    _, fall = pulse_width(time, wwl, supply)
    return (crossing(time, w0, supply / 2, rising=True, after=fall) - fall) * 1e9


def max_step(environment):
    """The transient's maximum step in ps, from SIGNOFF_STEP_PS (--at step_ps=VALUE) if it is set."""
    step = study_value(environment, "SIGNOFF_STEP_PS", "a number of ps")
    if step is None:
        return MAX_STEP
    if not step > 0:
        raise MeasureError(f"SIGNOFF_STEP_PS = {step:g} is not positive")
    return step


class WriteBench:
    def __init__(self, folder, circuit, supply, step_ps):
        self.folder = folder
        self.circuit = circuit
        self.supply = supply
        self.step = step_ps * 1e-12
        self.session = Session(log=folder / "ngspice.log")
        self.session.load(circuit)
        self.waves = {}

    def store(self, value):
        """Set every data cell to value before the next trials."""
        self.session.command(f"alterparam stored = {value}")
        self.session.command("reset")

    def set_pulse(self, source, low, high, delay, flat, period):
        edge = WRITE_EDGE * 1e-9
        self.session.command(f"alter @{source}[pulse] = [ {low:.6g} {high:.6g} {delay:.9g} {edge:.6g} {edge:.6g} "
                             f"{flat:.9g} {period:.6g} ]")

    def trial(self, value, width, sequence=True):
        """Write value with a WWL pulse width ns wide at half the supply, and judge the latch: in the
        back-to-back sequence every cell of the row, in the quiet condition the far cell."""
        start = WRITE_START * 1e-9
        self.set_pulse(SOURCE, 0, self.supply, start, max(width - WRITE_EDGE, 1e-6) * 1e-9, 1e-7)
        # D's edge and the next WWL's rise are centred on WWL's fall through half the supply, LEAD before
        turn = start + (width - LEAD) * 1e-9
        other = (1 - value) * self.supply if sequence else value * self.supply
        for k in range(ROWS):
            self.set_pulse(f"vd{k}", value * self.supply, other, turn, 1e-7, 2e-7)
        self.set_pulse(NEXT_SOURCE, 0, self.supply if sequence else 0, turn, (NEXT_WIDTH - WRITE_EDGE) * 1e-9, 1e-7)
        stop = (WRITE_START + WRITE_EDGE + width + JUDGE) * 1e-9 + 10 * self.step
        self.session.command(f"tran {self.step:.6g} {stop:.9g} 0 {self.step:.6g}")
        names = ["time", WWL, WRITE_W0, WRITE_NEXT] + WRITE_D + [name for cell in WRITE_CELLS.values() for name in cell]
        self.waves = {name: self.session.vector(name) for name in names}
        self.session.command("destroy all")
        cells = {column: (self.waves[q], self.waves[qb]) for column, (q, qb) in WRITE_CELLS.items()}
        return judge_row(value, width, self.supply, self.waves["time"], self.waves[WWL], self.waves[WRITE_W0], cells,
                         SEQUENCE_COLUMNS if sequence else QUIET_COLUMNS, [self.waves[name] for name in WRITE_D],
                         self.waves[WRITE_NEXT], sequence)

    def search(self, value, sequence=True):
        """The shortest pulse that writes value, the bisection's last interval and the worst column."""
        record = []

        def writes(width):
            record.append(self.trial(value, width, sequence))
            return record[-1].verdict == "written"

        name = f"write{value}_trials.txt" if sequence else f"write{value}_quiet_trials.txt"
        try:
            found, interval = shortest_pulse(writes)
        finally:
            write_table(self.folder / name,
                        {"width_ns": [t.width for t in record], "written": [float(t.verdict == "written") for t in record],
                         "worst_column": [float(t.worst) for t in record],
                         "q_v": [t.q for t in record], "qb_v": [t.qb for t in record]})
        figure = least_writing(record)
        if figure != found:
            raise MeasureError(f"the bisection ended at {found:.4f} ns, but the shortest write is {figure:.4f} ns")
        return figure, interval, worst_column(record)


def bench(folder, environment=None):
    environment = os.environ if environment is None else environment
    folder.mkdir(parents=True, exist_ok=True)
    supply = supply_of(environment)
    step = max_step(environment)
    writer = WriteBench(folder, signoff_circuit(DECK), supply, step)

    # the write of 1 into a column of zeros: quiet, then the QB fall and W0's release from a quiet
    # pulse that writes with room to spare (twice the shortest, and at least LONGEST), then in the
    # back-to-back sequence
    writer.store(0)
    quiet_one, interval_quiet_one, _ = writer.search(1, sequence=False)
    if writer.trial(1, max(LONGEST, 2 * quiet_one), sequence=False).verdict != "written":
        raise MeasureError(f"a pulse of {max(LONGEST, 2 * quiet_one):.4f} ns does not write 1")
    waves = writer.waves
    fall = bench_fall(waves["time"], waves[WRITE_QB], supply)
    release = w0_release(waves["time"], waves[WWL], waves[WRITE_W0], supply)
    one, interval_one, worst_one = writer.search(1)

    # the write of 0 into a column of ones
    writer.store(1)
    quiet_zero, interval_quiet_zero, _ = writer.search(0, sequence=False)
    zero, interval_zero, worst_zero = writer.search(0)

    intervals = (interval_one, interval_zero, interval_quiet_one, interval_quiet_zero)
    return [("write_pulse_ns", worse(one, zero)), ("write1_pulse_ns", one), ("write0_pulse_ns", zero),
            ("write1_worst_column", worst_one), ("write0_worst_column", worst_zero),
            ("write_pulse_quiet_ns", worse(quiet_one, quiet_zero)), ("write1_quiet_ns", quiet_one),
            ("write0_quiet_ns", quiet_zero), ("write_interval_ps", max(intervals) * 1000),
            ("w0_release_ns", release), ("qb_fall_ns", fall), ("write_step_ps", step)]


if __name__ == "__main__":
    sys.exit(main(bench))
