# Read-current post: the current that a stored 0 draws from RBL

import sys
from pathlib import Path

from benches.curves import MeasureError
from benches.report import main, read_table

COLUMNS = ["v(xdut.q)", "v(xdut.qb)", "v(rbl)", "i(vrbl)"]


def measure(folder):
    point = read_table(Path(folder) / "read_current.txt", COLUMNS)
    if len(point["i(vrbl)"]) != 1:
        raise MeasureError(f"read_current.txt holds {len(point['i(vrbl)'])} points, not one operating point")
    q, qb = point["v(xdut.q)"][0], point["v(xdut.qb)"][0]
    if not qb - q > point["v(rbl)"][0] / 2:
        raise MeasureError(f"the cell should hold 0 but has Q = {q:.3f} V, QB = {qb:.3f} V")
    # ngspice's current flows into the source's positive node, so the RBL source delivers -I
    return [("iread_ua", -point["i(vrbl)"][0] * 1e6)]


if __name__ == "__main__":
    sys.exit(main(measure))
