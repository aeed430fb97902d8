# rf8x8 write pulse by bisection

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches.curves import MeasureError, crossing, narrow
from benches.report import main, study_value, supply_of, write_table
from benches.rf8x8.decks import QB_FROM, QB_TO, WRITE_EDGE, WRITE_FAR_ROW, WRITE_Q, WRITE_QB, WRITE_START, WRITE_W0
from benches.session import Session, signoff_circuit

DECK = Path(__file__).with_name("write.sp")
WWL = f"v(wwl{WRITE_FAR_ROW})"
SOURCE = f"vwwl{WRITE_FAR_ROW}"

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


@dataclass
class Trial:
    value: int          # the value written
    width: float        # ns at 50 %
    verdict: str        # "written", "held" or "between"
    q: float            # V at the judging time
    qb: float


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


def pulse_width(time, wwl, supply):
    """WWL's width at half the supply, in ns, and the time it falls through half the supply, in s."""
    rise = crossing(time, wwl, supply / 2, rising=True)
    fall = crossing(time, wwl, supply / 2, rising=False, after=rise)
    return (fall - rise) * 1e9, fall


def judge_trial(value, width, supply, time, wwl, q, qb, w0):
    """The trial of a pulse of width ns from the transient's vectors."""
    vectors = [np.asarray(v, dtype=float) for v in (time, wwl, q, qb, w0)]
    time, wwl, q, qb, w0 = vectors
    if len(time) < 2 or any(len(v) != len(time) for v in vectors):
        raise MeasureError("the transient's vectors are empty or of unequal length")
    if not all(np.all(np.isfinite(v)) for v in vectors):
        raise MeasureError("the transient holds values that are not finite")
    if judge_latch(1 - value, q[0], qb[0], supply) != "written":
        raise MeasureError(f"the far cell starts with Q = {q[0]:.3f} V, QB = {qb[0]:.3f} V, not holding {1 - value}")
    simulated, fall = pulse_width(time, wwl, supply)
    if abs(simulated - width) > WIDTH_TOLERANCE:
        raise MeasureError(f"WWL is {simulated:.4f} ns wide at half the supply, not the {width:.4f} ns asked for")
    judged = fall + JUDGE * 1e-9
    if time[-1] < judged * (1 - 1e-9):
        raise MeasureError(f"the transient stopped at {time[-1] * 1e9:.3f} ns, before the judging time "
                           f"{judged * 1e9:.3f} ns")
    w0_level = float(np.interp(judged, time, w0))
    if w0_level < HIGH * supply:
        raise MeasureError(f"W0 is at {w0_level:.3f} V when the latch is judged, {JUDGE:g} ns after WWL falls: "
                           "row_w0 has not let it rise yet")
    q_level, qb_level = float(np.interp(judged, time, q)), float(np.interp(judged, time, qb))
    trial = Trial(value, width, judge_latch(value, q_level, qb_level, supply), q_level, qb_level)
    print(f"write_pulse: write of {value}, {width:.4f} ns: {trial.verdict} (Q = {q_level:.3f} V, "
          f"QB = {qb_level:.3f} V)", flush=True)
    return trial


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

    def trial(self, value, width):
        """Write value with a WWL pulse width ns wide at half the supply, and judge the latch."""
        flat = max(width - WRITE_EDGE, 1e-6) * 1e-9
        edge = WRITE_EDGE * 1e-9
        self.session.command(f"alter @{SOURCE}[pulse] = [ 0 {self.supply:.6g} {WRITE_START * 1e-9:.6g} {edge:.6g} "
                             f"{edge:.6g} {flat:.9g} 1e-7 ]")
        stop = (WRITE_START + WRITE_EDGE + width + JUDGE) * 1e-9 + 10 * self.step
        self.session.command(f"tran {self.step:.6g} {stop:.9g} 0 {self.step:.6g}")
        names = ["time", WWL, WRITE_Q, WRITE_QB, WRITE_W0]
        self.waves = {name: self.session.vector(name) for name in names}
        self.session.command("destroy all")
        return judge_trial(value, width, self.supply, *(self.waves[name] for name in names))

    def search(self, value):
        """The shortest pulse that writes value, the bisection's last interval and every trial."""
        record = []

        def writes(width):
            record.append(self.trial(value, width))
            return record[-1].verdict == "written"

        try:
            found, interval = shortest_pulse(writes)
        finally:
            write_table(self.folder / f"write{value}_trials.txt",
                        {"width_ns": [t.width for t in record], "written": [float(t.verdict == "written") for t in record],
                         "q_v": [t.q for t in record], "qb_v": [t.qb for t in record]})
        figure = least_writing(record)
        if figure != found:
            raise MeasureError(f"the bisection ended at {found:.4f} ns, but the shortest write is {figure:.4f} ns")
        return figure, interval


def bench(folder, environment=None):
    environment = os.environ if environment is None else environment
    folder.mkdir(parents=True, exist_ok=True)
    supply = supply_of(environment)
    step = max_step(environment)
    writer = WriteBench(folder, signoff_circuit(DECK), supply, step)

    # the write of 1 into a column of zeros, then the QB fall and W0's release from a pulse that
    # writes with room to spare: twice the shortest, and at least LONGEST
    writer.store(0)
    one, interval_one = writer.search(1)
    if writer.trial(1, max(LONGEST, 2 * one)).verdict != "written":
        raise MeasureError(f"a pulse of {max(LONGEST, 2 * one):.4f} ns does not write 1")
    waves = writer.waves
    fall = bench_fall(waves["time"], waves[WRITE_QB], supply)
    release = w0_release(waves["time"], waves[WWL], waves[WRITE_W0], supply)

    # the write of 0 into a column of ones
    writer.store(1)
    zero, interval_zero = writer.search(0)

    return [("write_pulse_ns", worse(one, zero)), ("write1_pulse_ns", one), ("write0_pulse_ns", zero),
            ("write_interval_ps", max(interval_one, interval_zero) * 1000), ("w0_release_ns", release),
            ("qb_fall_ns", fall), ("write_step_ps", step)]


if __name__ == "__main__":
    sys.exit(main(bench))
