# Retention-voltage bench: butterfly bisection and continuation sweep

import math
import os
import re
import sys
from pathlib import Path

from benches.curves import MeasureError, bisect, last_held
from benches.report import main, study_value, write_table
from benches.session import Session, forced_butterfly, signoff_circuit

DECK = Path(__file__).with_suffix(".sp")
LOWEST = 0.05           # V, where no latch holds; one mismatch sample at tt holds at 0.1 V
RESOLUTION = 0.005      # V, of the bisection and of the continuation step

# supplies above the bisection's figure at which the butterfly must still be open
ABOVE_FIRST = 0.005     # V over the figure
ABOVE_STEP = 0.025      # V
ABOVE_SPAN = 0.2        # V over the figure, the last one checked

GMIN = re.compile(r"(?im)^\.option gmin=\S+$")

HELD_POINTS = 3         # continuation points with each copy held at its value
FLAT_POINTS = 5         # continuation points at the full supply

# Two copies for the continuation, on their own supply, which falls by RESOLUTION a point after
# FLAT_POINTS. Released from a nodeset, or after a single held point, the copies jump to the
# metastable point on the next step (design review R12); held for three points first, they don't.
CONTINUATION = f"""
Vstep step 0 0
Bvddc vddc 0 V = {{vdd}} - {RESOLUTION} * max(V(step) - {FLAT_POINTS}, 0)
Ewblc wblc 0 vddc 0 0
Vrblc rblc vddc 0
Vw0c w0c vddc 0
Xzero wblc rblc wwl rwl w0c vddc 0 sram8t
Xone wblc rblc wwl rwl w0c vddc 0 sram8t
Szero xzero.q 0 0 step hold
Sone xone.q vddc 0 step hold
.model hold sw vt=-{HELD_POINTS - 0.5} vh=0 ron=1 roff=1e18
"""


def with_gmin(circuit, gmin):
    """The circuit with its one gmin option set to gmin, in S."""
    circuit, count = GMIN.subn(f".option gmin={gmin:g}", circuit)
    if count != 1:
        raise MeasureError(f"the circuit has {count} gmin options, not one")
    return circuit


def with_study_gmin(circuit, environment):
    """The circuit with gmin from SIGNOFF_GMIN (set with --at gmin=VALUE for a study), if it is set."""
    gmin = study_value(environment, "SIGNOFF_GMIN", "a conductance")
    return circuit if gmin is None else with_gmin(circuit, gmin)


def bisection_steps(supply):
    """Halvings of the span from LOWEST to the supply that bring it within RESOLUTION."""
    return math.ceil(math.log2((supply - LOWEST) / RESOLUTION))


def levels_above(figure, supply):
    """Supplies above a retention figure that the check visits, lowest first, and the full supply."""
    count = math.floor((ABOVE_SPAN - ABOVE_FIRST) / ABOVE_STEP + 1e-9) + 1
    levels = [figure + ABOVE_FIRST + k * ABOVE_STEP for k in range(count)]
    return [level for level in levels if level < supply] + [supply]


def retention_voltage(holds, supply):
    """Lowest supply at which holds(vdd) is true, by bisection, then checked above.

    At cold corners the smaller lobe is not monotonic in VDD, so a bisection can settle on a
    supply below one at which the cell loses a value. Every level of levels_above() must hold
    too, or the figure is refused."""
    figure = bisect(holds, LOWEST, supply, bisection_steps(supply))
    for level in levels_above(figure, supply):
        if not holds(level):
            raise MeasureError(f"the butterfly is closed at {level:.4f} V, above the retention voltage of "
                               f"{figure:.4f} V that the bisection found")
    return figure


class Retention:
    def __init__(self, folder, continuation, circuit=None):
        self.folder = folder
        self.session = Session(log=folder / "ngspice.log")
        circuit = circuit or signoff_circuit(DECK)
        if continuation:
            circuit = circuit.replace("\n.end\n", CONTINUATION + ".end\n")
        self.session.load(circuit)
        # One step of the continuation at sf, 125 degC and 1.62 V took Newton past the default
        # limit, and ngspice restarted the point from scratch.
        self.session.command("option itl2=5000")
        self.session.command("op")
        self.supply = float(self.session.vector("v(vdd)")[0])

    def set_supply(self, vdd, wbl):
        self.session.command(f"alter vdd dc = {vdd:.9g}")
        self.session.command(f"alter ewbl gain = {wbl}")

    def butterfly(self, vdd, wbl):
        """Lobes of the hold butterfly at one supply, WBL at 0 (wbl 0) or at VDD (wbl 1)."""
        self.set_supply(vdd, wbl)
        return forced_butterfly(self.session, vdd)

    def bisection(self, wbl):
        record = []

        def holds(vdd):
            lobe = self.butterfly(vdd, wbl)
            record.append((vdd, lobe.q0, lobe.q1))
            print(f"drv: WBL {'at VDD' if wbl else 'at 0'}, {vdd:.4f} V: lobes {lobe.q0:.4f} V and {lobe.q1:.4f} V")
            return lobe.smaller > 0

        try:
            return retention_voltage(holds, self.supply)
        finally:
            write_table(self.folder / f"drv_bisection_wbl{wbl}.txt",
                        {"vdd": [r[0] for r in record], "lobe_q0": [r[1] for r in record],
                         "lobe_q1": [r[2] for r in record]})

    def continuation(self, wbl):
        """Last supply at which both copies still hold their values, sweeping VDD down."""
        self.session.command(f"alter ewblc gain = {wbl}")
        points = FLAT_POINTS + math.ceil((self.supply - LOWEST) / RESOLUTION)
        names = ["v(vddc)", "v(xzero.q)", "v(xzero.qb)", "v(xone.q)", "v(xone.qb)"]
        sweep = self.session.sweep("vstep", 0, points, 1, names)
        write_table(self.folder / f"drv_continuation_wbl{wbl}.txt", sweep)
        # from the last held point, so a jump on release is judged like any other
        start = HELD_POINTS - 1
        vdd = sweep["v(vddc)"][start:]
        is_open = lambda level: self.butterfly(level, wbl).smaller > 0
        ends = [last_held(vdd, sweep[f"v(x{copy}.q)"][start:], sweep[f"v(x{copy}.qb)"][start:], stored, is_open)
                for stored, copy in ((0, "zero"), (1, "one"))]
        print(f"drv: continuation, WBL {'at VDD' if wbl else 'at 0'}: 0 held to {ends[0]:.3f} V, 1 held to {ends[1]:.3f} V")
        return max(ends)


def figures(drv, swept=None):
    """Figures from the bisection at each WBL level, and from the continuation where it ran."""
    result = [("drv_wbl0_v", drv[0]), ("drv_wbl1_v", drv[1]), ("drv_v", max(drv.values()))]
    if swept:
        gap = max(abs(swept[wbl] - drv[wbl]) for wbl in (0, 1))
        result += [("drv_cont_wbl0_v", swept[0]), ("drv_cont_wbl1_v", swept[1]),
                   ("drv_cont_v", max(swept.values())), ("drv_gap_mv", gap * 1000)]
    return result


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    # The second method runs at every corner on the nominal cell, so that the row drv_methods is
    # judged wherever the bench runs. It is left out where gmin is set for a study, because the
    # continuation at sf and -40 degC stops on a restart at 1e-16 S.
    continuation = not os.environ.get("SIGNOFF_SEED") and not os.environ.get("SIGNOFF_GMIN")
    # set gmin a decade lower with --at gmin=1e-16, to show that the figure does not move
    circuit = with_study_gmin(signoff_circuit(DECK), os.environ)
    retention = Retention(folder, continuation, circuit)
    drv = {wbl: retention.bisection(wbl) for wbl in (0, 1)}
    swept = {wbl: retention.continuation(wbl) for wbl in (0, 1)} if continuation else None
    return figures(drv, swept)


if __name__ == "__main__":
    sys.exit(main(bench))
