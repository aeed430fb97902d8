# Long-hold post: Q of every data column holding a read of 1 in DC

import os
import sys
from pathlib import Path

from benches.curves import MeasureError
from benches.report import main, read_table, supply_of
from benches.rf8x8.decks import COLUMNS, FAR_ROW, REPLICA, ROWS, node

SAVED = ([f"v(q{k})" for k in range(ROWS)] + ["v(rep)"]
         + [f"v({node(c, f'xr{r}_q')})" for c in range(COLUMNS) for r in range(ROWS)]
         + [f"v({node(c, 'rbl')})" for c in range(COLUMNS)])
FILES = (len(SAVED) + 19) // 20


def operating_point(folder):
    values = {}
    for k in range(FILES):
        names = SAVED[k * 20:(k + 1) * 20]
        table = read_table(Path(folder) / f"long_hold_{k}.txt", names)
        for name in names:
            if len(table[name]) != 1:
                raise MeasureError(f"long_hold_{k}.txt holds {len(table[name])} points, not one operating point")
            values[name] = float(table[name][0])
    return values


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
