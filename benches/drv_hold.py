# Retention voltage by hold transient

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import report
from benches.curves import MeasureError, bisect
from benches.drv import LOWEST, bisection_steps, with_study_gmin
from benches.report import main, write_table
from benches.session import Session, signoff_circuit

DECK = Path(__file__).with_suffix(".sp")
GMIN = 1e-18            # S, the deck's own gmin option

# Near the retention voltage at -40 degC a value can take hours to be lost: at ss a 1 held at
# 0.34 V for 1 s was kept and for 100 s lost. The short hold shows whether HOLD is long enough.
HOLD = 10000.0          # s at the reduced supply
SHORT_HOLD = HOLD / 10  # s
START = 1e-3            # s at the full supply before the ramp down
RAMP = 100.0            # s, down to the reduced supply and back up
SETTLE = 50.0           # s at the full supply after the restore
MAX_STEP = RAMP / 100   # s
FINE_STEP = MAX_STEP / 10
RESOLVED = 100          # time steps that each ramp needs at least

# instance, stored value, WBL level
COPIES = [("xzero0", 0, 0), ("xone0", 1, 0), ("xzero1", 0, 1), ("xone1", 1, 1)]


@dataclass
class Trial:
    level: float        # reduced supply, V
    hold: float         # s
    survived: bool
    reason: str = ""    # the first copy that lost its value, and how


def apart(stored, q, qb):
    """Q - QB with the sign of the stored value: positive while the value is held."""
    return q - qb if stored else qb - q


def judge_copy(stored, held, restored, level, supply):
    """Why a copy lost its value, or "" when it kept it.

    held and restored are (Q, QB) at the end of the hold and after the restore. At the end of the
    hold Q and QB must be a quarter of the reduced supply apart with the stored value's sign. After
    the restore they must be a quarter of the full supply apart: a restore that ends between the
    values is a failure, never a hold."""
    if stored not in (0, 1):
        raise MeasureError(f"a stored value is 0 or 1, not {stored!r}")
    values = [*held, *restored]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"the stored {stored} has a level that is not finite: {values}")
    if apart(stored, *held) < level / 4:
        return f"lost in the hold (Q = {held[0]:.4f} V, QB = {held[1]:.4f} V at {level:.4f} V)"
    after = apart(stored, *restored)
    if after <= -supply / 4:
        return f"flipped on the restore (Q = {restored[0]:.4f} V, QB = {restored[1]:.4f} V)"
    if after < supply / 4:
        return f"the restore ended between the values (Q = {restored[0]:.4f} V, QB = {restored[1]:.4f} V)"
    return ""


def steps_within(time, start, end):
    """Time steps that end inside (start, end]."""
    time = np.asarray(time, dtype=float)
    return int(np.count_nonzero((time > start) & (time <= end)))


def lowest_survivor(record):
    """The lowest supply that survived, from trials in any order.

    Every trial above it must have survived too, or the cell is not monotonic in the supply and
    the bisection's figure means nothing."""
    if not record:
        raise MeasureError("no trial was run")
    kept = [trial.level for trial in record if trial.survived]
    if not kept:
        raise MeasureError("no trial kept both values")
    figure = min(kept)
    lost = sorted(trial.level for trial in record if not trial.survived and trial.level > figure)
    if lost:
        raise MeasureError(f"both values survive {figure:.4f} V but not {lost[0]:.4f} V above it")
    return figure


def supply_source(level, hold, supply):
    """The supply: full, ramped down to level, held, ramped back up and settled."""
    times = [0, START, START + RAMP, START + RAMP + hold, START + 2 * RAMP + hold, end_time(hold)]
    volts = [supply, supply, level, level, supply, supply]
    return "Vdd vdd 0 PWL(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in zip(times, volts)) + ")"


def end_time(hold):
    return START + 2 * RAMP + hold + SETTLE


def judge_trial(level, hold, supply, time, vdd, levels):
    """The trial at level from the transient's vectors: levels maps each copy to its (Q, QB)."""
    hold_end = START + RAMP + hold
    time, vdd = np.asarray(time, dtype=float), np.asarray(vdd, dtype=float)
    if len(time) < 2 or len(vdd) != len(time) or any(len(vector) != len(time) for pair in levels.values() for vector in pair):
        raise MeasureError("the transient's vectors are empty or of unequal length")
    missing = [name for name, _, _ in COPIES if name not in levels]
    if missing:
        raise MeasureError(f"no levels of the copies {', '.join(missing)}")
    if time[-1] < end_time(hold) * (1 - 1e-9):
        raise MeasureError(f"the transient stopped at {time[-1]:.6g} s, before {end_time(hold):.6g} s")
    for name, (start, end) in (("ramp down", (START, START + RAMP)), ("restore", (hold_end, hold_end + RAMP))):
        count = steps_within(time, start, end)
        if count < RESOLVED:
            raise MeasureError(f"the {name} took {count} time steps, fewer than {RESOLVED}")
    reached = float(np.interp(hold_end, time, vdd))
    if abs(reached - level) > 1e-6:
        raise MeasureError(f"the supply is {reached:.6f} V at the end of the hold, not {level:.6f} V")

    reason = ""
    for name, stored, wbl in COPIES:
        q, qb = levels[name]
        if apart(stored, q[0], qb[0]) < supply / 4:
            raise MeasureError(f"the copy storing {stored} with WBL at {'VDD' if wbl else '0'} starts "
                               f"with Q = {q[0]:.3f} V, QB = {qb[0]:.3f} V")
        held = (float(np.interp(hold_end, time, q)), float(np.interp(hold_end, time, qb)))
        lost = judge_copy(stored, held, (float(q[-1]), float(qb[-1])), level, supply)
        if lost and not reason:
            reason = f"stored {stored}, WBL at {'VDD' if wbl else '0'}: {lost}"
    trial = Trial(level, hold, not reason, reason)
    print(f"drv_hold: {hold:g} s at {level:.4f} V: " + (f"lost, {reason}" if reason else "both values kept"),
          flush=True)
    return trial


class HoldBench:
    def __init__(self, folder, circuit, supply):
        self.folder = folder
        self.circuit = circuit
        self.supply = supply
        self.session = Session(log=folder / "ngspice.log")

    def trial(self, level, hold, step=MAX_STEP):
        """Hold every copy at level for hold seconds, restore, and judge each."""
        text = self.circuit.replace("\n.end\n", "\n" + supply_source(level, hold, self.supply) + "\n.end\n")
        self.session.load(text)
        self.session.command(f"tran {step:.9g} {end_time(hold):.9g} 0 {step:.9g}")
        time = self.session.vector("time")
        vdd = self.session.vector("v(vdd)")
        levels = {name: (self.session.vector(f"v({name}.q)"), self.session.vector(f"v({name}.qb)"))
                  for name, _, _ in COPIES}
        self.session.command("destroy all")
        self.session.command("remcirc")
        return judge_trial(level, hold, self.supply, time, vdd, levels)

    def bisection(self, hold):
        """Lowest supply at which every copy keeps its value through a hold of hold seconds."""
        record = []

        def survives(level):
            record.append(self.trial(level, hold))
            return record[-1].survived

        try:
            found = bisect(survives, LOWEST, self.supply, bisection_steps(self.supply))
        finally:
            write_table(self.folder / f"drv_hold_{hold:g}s.txt",
                        {"level": [trial.level for trial in record],
                         "survived": [float(trial.survived) for trial in record]})
        figure = lowest_survivor(record)
        if figure != found:
            raise MeasureError(f"the bisection ended at {found:.4f} V, but the lowest survivor is {figure:.4f} V")
        below = max(trial.level for trial in record if trial.level < figure)
        return figure, below

    def step_check(self, figure, below, hold):
        """The figure again with a maximum step a decade smaller, which may move by one bisection step.

        The trials on each side of the figure run again at FINE_STEP. Where a verdict changes, the
        next level out must keep the new verdict, or the figure moves by more than one step."""
        step = figure - below
        kept = self.trial(figure, hold, FINE_STEP).survived
        if kept and not self.trial(below, hold, FINE_STEP).survived:
            return figure
        level = figure + step if not kept else below - step
        wanted = not kept
        if level <= LOWEST or level >= self.supply or self.trial(level, hold, FINE_STEP).survived != wanted:
            raise MeasureError(f"the figure of {figure:.4f} V moves by more than one bisection step with a "
                               f"maximum step of {FINE_STEP:g} s")
        return level if not kept else below


def bisection_step(supply):
    """The width of the bisection's last interval, in V."""
    return (supply - LOWEST) / 2 ** bisection_steps(supply)


def supply_of(environment):
    """The run's supply, above the lowest level that the bisection tries."""
    return report.supply_of(environment, above=LOWEST)


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    supply = supply_of(os.environ)
    # set gmin a decade lower with --at gmin=1e-19, to show that the figure does not move
    circuit = with_study_gmin(signoff_circuit(DECK), os.environ)

    hold_bench = HoldBench(folder, circuit, supply)
    figure, below = hold_bench.bisection(HOLD)
    fine = hold_bench.step_check(figure, below, HOLD)
    short, _ = hold_bench.bisection(SHORT_HOLD)
    return [("drv_hold_v", figure), ("drv_hold_fine_v", fine), ("drv_hold_short_v", short), ("drv_hold_s", HOLD),
            ("drv_hold_short_s", SHORT_HOLD), ("drv_hold_gap_mv", abs(figure - short) * 1000),
            ("drv_hold_step_mv", bisection_step(supply) * 1000)]


if __name__ == "__main__":
    sys.exit(main(bench))
