# Long-hold post: Q of every data column holding a read of 1 in DC

import os
import sys

from benches.curves import MeasureError
from benches.report import main, read_groups, supply_of
from benches.rf8x8.decks import COLUMNS, FAR_ROW, LONG_HOLD_SAVED, REPLICA, ROWS, groups, node

def operating_point(folder):
    table = read_groups(folder, "long_hold", groups(LONG_HOLD_SAVED))
    for name, values in table.items():
        if len(values) != 1:
            raise MeasureError(f"{name} holds {len(values)} points, not one operating point")
    return {name: float(values[0]) for name, values in table.items()}


def judge(values, supply):
    """Least Q of the data columns, once every latch is shown to hold the value it was set to."""
    for column in range(COLUMNS):
        for row in range(ROWS):
            level = values[f"v({node(column, f'xr{row}_q')})"]
            one = row == FAR_ROW or column == REPLICA
            if (level < 0.75 * supply) if one else (level > 0.25 * supply):
                raise MeasureError(f"the latch of row {row}, column {column} should hold {int(one)} but has "
                                   f"Q = {level:.3f} V: the operating point is not the pattern asked for")
    return min(values[f"v(q{k})"] for k in range(ROWS))


def measure(folder, environment=None):
    supply = supply_of(os.environ if environment is None else environment)
    values = operating_point(folder)
    least = judge(values, supply)
    rbl = min(values[f"v({node(c, 'rbl')})"] for c in range(COLUMNS) if c != REPLICA)
    return [("q_v", least), ("rbl_least_v", rbl)]


if __name__ == "__main__":
    sys.exit(main(measure))
