# Hand estimate of QB's fall in a write of 1

import os
import sys
from pathlib import Path

from benches.curves import MeasureError
from benches.report import main, printed, supply_of
from benches.rf8x8.decks import QB_FROM, QB_TO

PRINTED = ["qb_cap_ff", "access_vt_v", "access_level_v", "qb_current_ua"]
# the access's level and its threshold add up to the supply once the repetition has settled
SETTLED = 1e-3  # V


def hand_fall(qb_cap_ff, net_ua, supply):
    """QB's fall from QB_FROM to QB_TO of the supply in ns, on its capacitance at the net current."""
    if not qb_cap_ff > 0:
        raise MeasureError(f"QB's capacitance of {qb_cap_ff:.3g} fF is not positive")
    if not net_ua > 0:
        raise MeasureError(f"the current from QB is {net_ua:.3g} uA: the pull-down does not win at the access's level")
    return qb_cap_ff * 1e-15 * (QB_FROM - QB_TO) * supply / (net_ua * 1e-6) * 1e9


def measure(folder, environment=None):
    environment = os.environ if environment is None else environment
    supply = supply_of(environment)
    values = printed(Path(folder) / "run.log", PRINTED)
    level = values["access_level_v"]
    if not 0 < level < supply:
        raise MeasureError(f"the access's level of {level:.3g} V is not between 0 and the supply")
    if abs(level + values["access_vt_v"] - supply) > SETTLED:
        raise MeasureError(f"Q's level of {level:.4f} V and the access's threshold of {values['access_vt_v']:.4f} V "
                           f"do not add up to the supply of {supply:g} V")
    current = values["qb_current_ua"]
    if not current > 0:
        raise MeasureError(f"the current from QB is {current:.3g} uA with Q at {level:.3f} V: the pull-down does not "
                           "win at the access's level")
    return [("qb_fall_hand_ns", hand_fall(values["qb_cap_ff"], current, supply))]


if __name__ == "__main__":
    sys.exit(main(measure))
