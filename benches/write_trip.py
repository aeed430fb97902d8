# Write-trip bench: write margin from two bit-line sweeps, checked by the write butterfly

import math
import sys
from pathlib import Path

from benches.curves import bisect, write_trip
from benches.report import main, read_table, write_table
from benches.session import Session, forced_butterfly, signoff_circuit

DECK = Path(__file__).with_suffix(".sp")
COLUMNS = ["v(wbl)", "v(xdut.q)", "v(xdut.qb)"]
STEP = 0.005


def simulate(folder):
    """Sweep WBL from the rail that holds the opposite value, once for each write."""
    session = Session(log=folder / "ngspice.log")
    session.load(signoff_circuit(DECK))
    # The step past the fold, where the cell trips, took Newton more than 500 iterations at ss
    # and -40 degC; with fewer, ngspice restarts the point from scratch.
    session.command("option itl2=5000")
    session.command("op")
    supply = float(session.vector("v(vdd)")[0])
    for writing, (start, stop) in ((0, (supply, 0.0)), (1, (0.0, supply))):
        print(f"write_trip: sweeping WBL from {start:.3f} V to {stop:.3f} V for a write of {writing}")
        step = STEP if stop > start else -STEP
        sweep = session.sweep("vwbl", start, stop, step, COLUMNS)
        write_table(folder / f"write_trip_{writing}.txt", sweep)
    return session, supply


def forced_trips(session, supply):
    """Trip levels from the butterfly in the write condition, as a second method.

    A held 1 survives while its lobe is open, so V0 is the least WBL with a stored-1 lobe; a
    held 0 survives up to V1, the greatest WBL with a stored-0 lobe. Each is found by bisection
    to STEP, and a solver that jumps branches can't move them, because every forced sweep has one
    solution."""
    steps = math.ceil(math.log2(supply / STEP))

    def lobes_at(level):
        session.command(f"alter vwbl dc = {level:.9g}")
        lobes = forced_butterfly(session, supply)
        print(f"write_trip: butterfly at WBL {level:.4f} V: lobes {lobes.q0:.4f} V and {lobes.q1:.4f} V")
        return lobes

    v0 = bisect(lambda level: lobes_at(level).q1 > 0, 0.0, supply, steps)
    v1 = supply - bisect(lambda drop: lobes_at(supply - drop).q0 > 0, 0.0, supply, steps)
    return v0, v1


def measure(folder):
    trips = {}
    for writing in (0, 1):
        sweep = read_table(folder / f"write_trip_{writing}.txt", COLUMNS)
        trips[writing] = write_trip(sweep["v(wbl)"], sweep["v(xdut.q)"], sweep["v(xdut.qb)"], writing)
    # the write of 0 starts at VDD, so its first level is the supply
    supply = trips[0].start
    v0, v1 = trips[0].level, trips[1].level
    return [("v0_v", v0), ("v1_v", v1), ("write_margin_v", min(v0, supply - v1))]


def compare(figures, supply, v0_forced, v1_forced):
    """The second method's trips, and how far its write margin lies from the sweeps'.

    The margins are compared rather than each trip. Near V1 at sf the two butterfly curves run
    almost together along the steep part of the QB inverter, so the second method loses the thin
    stored-0 lobe some tens of mV before the sweep's trip, while V0 sets the margin at every
    corner."""
    margin = min(v0_forced, supply - v1_forced)
    gap = abs(dict(figures)["write_margin_v"] - margin)
    return [("v0_forced_v", v0_forced), ("v1_forced_v", v1_forced), ("write_margin_forced_v", margin),
            ("write_gap_mv", gap * 1000)]


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    session, supply = simulate(folder)
    figures = measure(folder)
    return figures + compare(figures, supply, *forced_trips(session, supply))


if __name__ == "__main__":
    sys.exit(main(bench))
