# Read-current post: the current that a stored 0 draws from RBL, and the hand value of the sizes

import os
import sys
from pathlib import Path

from benches.curves import MeasureError
from benches.report import main, read_table
from design import sizing

COLUMNS = ["v(xdut.q)", "v(xdut.qb)", "v(rbl)", "i(vrbl)"]


def hand_current(environment, sizes=sizing.SIZES):
    """The hand read current in uA at the run's process, worked out from the sizes that the
    generators read now and the characterisation that make sizing kept."""
    process = environment.get("SIGNOFF_PROCESS")
    if not process:
        raise MeasureError("SIGNOFF_PROCESS is not set; run the bench through signoff")
    try:
        hand = sizing.current_hand_figures(sizes)["read_current_ua"]
    except (sizing.SizingError, ValueError) as error:
        raise MeasureError(f"no hand read current: {error}") from None
    if process not in hand:
        raise MeasureError(f"no hand read current at process {process!r} (the sizing has {', '.join(hand)})")
    return hand[process]


def measure(folder, environment=None, sizes=sizing.SIZES):
    point = read_table(Path(folder) / "read_current.txt", COLUMNS)
    if len(point["i(vrbl)"]) != 1:
        raise MeasureError(f"read_current.txt holds {len(point['i(vrbl)'])} points, not one operating point")
    q, qb = point["v(xdut.q)"][0], point["v(xdut.qb)"][0]
    if not qb - q > point["v(rbl)"][0] / 2:
        raise MeasureError(f"the cell should hold 0 but has Q = {q:.3f} V, QB = {qb:.3f} V")

    # ngspice's current flows into the source's positive node, so the RBL source delivers -I
    bench = -point["i(vrbl)"][0] * 1e6
    hand = hand_current(os.environ if environment is None else environment, sizes)
    return [("iread_ua", bench), ("iread_hand_ua", hand), ("iread_over_hand", bench / hand)]


if __name__ == "__main__":
    sys.exit(main(measure))
