# Hand estimate of SENSE_N's discharge after a read of 0

import os
import sys
from pathlib import Path

import numpy as np

from benches.curves import MeasureError
from benches.report import main, printed, supply_of
from benches.rf8x8.decks import PULL_LEVELS
from benches.rf8x8.read_delay import PRECHARGED

PULLS = [f"sense_pull_{level}_ua" for level in PULL_LEVELS]
CAPS = [f"sense_cap_{level}_ff" for level in PULL_LEVELS]


def discharge_estimate(levels, caps_ff, currents_ua, start, supply):
    """SENSE_N's fall from start to PRECHARGED of the supply by hand, in ns: the integral of C dV / I
    over the printed levels, with C SENSE_N's capacitance and I the current that col_sense sinks from
    it at each level with RBL at the supply (trapezoids in C / I, interpolated between levels)."""
    levels, caps, currents = (np.asarray(v, dtype=float) for v in (levels, caps_ff, currents_ua))
    if len(levels) < 2 or len(caps) != len(levels) or len(currents) != len(levels) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the sense pull-down's levels are fewer than two, unequal in number to its "
                           "capacitances or currents, or not rising")
    if np.any(caps <= 0):
        raise MeasureError(f"SENSE_N's capacitance is not positive at {levels[np.argmin(caps)]:.3f} V "
                           f"({caps.min():.3g} fF)")
    end = PRECHARGED * supply
    if not levels[0] <= end < start <= levels[-1]:
        raise MeasureError(f"SENSE_N's fall from {start:.3f} V to {end:.3f} V is not inside the printed levels "
                           f"{levels[0]:.3f} to {levels[-1]:.3f} V")
    if np.any(currents <= 0):
        low = levels[np.argmin(currents)]
        raise MeasureError(f"col_sense does not pull SENSE_N down at {low:.3f} V ({currents.min():.3g} uA)")
    grid = np.concatenate(([end], levels[(levels > end) & (levels < start)], [start]))
    ratio = np.interp(grid, levels, caps) / np.interp(grid, levels, currents)      # fF / uA = ns / V
    return float(np.sum(np.diff(grid) * (ratio[1:] + ratio[:-1]) / 2))


def measure(folder, environment=None):
    """SENSE_N's fall from the supply, where it stands when RBL has come back, to PRECHARGED of it."""
    environment = os.environ if environment is None else environment
    supply = supply_of(environment)
    values = printed(Path(folder) / "run.log", PULLS + CAPS)
    levels = [level / 100 * supply for level in PULL_LEVELS]
    estimate = discharge_estimate(levels, [values[name] for name in CAPS], [values[name] for name in PULLS], supply,
                                  supply)
    return [("sense_discharge_hand_ns", estimate)]


if __name__ == "__main__":
    sys.exit(main(measure))
