# Butterfly post: hold and read noise margins

import sys

from benches.curves import lobes
from benches.report import main, read_table

COLUMNS = ["v(force)", "v(xdut.q)", "v(xdut.qb)"]


def butterfly(folder, rwl, wbl):
    """Lobes of one butterfly from the pair of sweeps the deck wrote."""
    stem = f"butterfly_rwl{rwl}_wbl{wbl}"
    q_sweep = read_table(folder / f"{stem}_q.txt", COLUMNS)
    qb_sweep = read_table(folder / f"{stem}_qb.txt", COLUMNS)
    return lobes(q_sweep["v(force)"], q_sweep["v(xdut.qb)"], qb_sweep["v(force)"], qb_sweep["v(xdut.q)"])


def measure(folder):
    figures = []
    for rwl, name in ((0, "hnm"), (1, "rnm")):
        # WBL rests at either rail in hold, so each lobe takes the worse of the two
        both = [butterfly(folder, rwl, wbl) for wbl in (0, 1)]
        q0 = min(lobe.q0 for lobe in both)
        q1 = min(lobe.q1 for lobe in both)
        figures += [(f"{name}_q0_v", q0), (f"{name}_q1_v", q1), (f"{name}_v", min(q0, q1))]
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
