# Leakage post: hold leakage from the power of every source

import sys
from dataclasses import dataclass
from pathlib import Path

from benches.curves import MeasureError
from benches.report import main

BALANCE = 0.01          # delivered at VDD against sunk at 0
RAIL = 1e-6             # a source within this of a rail sits on it, in V
BRANCH = "#branch"


@dataclass
class Copy:
    leakage: float      # power delivered by every source over VDD, in A
    delivered: float    # current out of the sources at VDD
    sunk: float         # current into the sources at 0


def read_operating_point(path):
    """Names and values of a one-point table that wrdata wrote with 'all'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing; the simulation did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path.name} holds no operating point")
    if len(lines) > 2:
        raise MeasureError(f"{path.name} holds {len(lines) - 1} points, not one operating point")
    header, row = lines
    if len(header) != len(row):
        raise MeasureError(f"{path.name} has {len(header)} names and {len(row)} values")
    values = {}
    for name, text in zip(header, row):
        try:
            values.setdefault(name, float(text))
        except ValueError:
            raise MeasureError(f"{path.name}: {name} = {text!r} is not a number") from None
    return values


def copy_leakage(values, copy):
    """Leakage of one copy, whose sources are named V<copy>_<pin> on nodes <copy>_<pin>."""
    supply_node = f"{copy}_vdd"
    if supply_node not in values:
        raise MeasureError(f"copy {copy} has no supply node {supply_node}")
    supply = values[supply_node]
    if supply <= 0:
        raise MeasureError(f"copy {copy}: the supply is {supply} V")
    power = delivered = sunk = 0.0
    sources = 0
    for name, current in values.items():
        if not (name.startswith(f"v{copy}_") and name.endswith(BRANCH)):
            continue
        node = name[1:-len(BRANCH)]
        if node not in values:
            raise MeasureError(f"source {name[:-len(BRANCH)]} has no node {node} in the table")
        voltage = values[node]
        # ngspice's current flows into the source's positive node, so a source delivers -V I
        power += -voltage * current
        if abs(voltage - supply) < RAIL:
            delivered += -current
        elif abs(voltage) < RAIL:
            sunk += current
        else:
            raise MeasureError(f"source {name[:-len(BRANCH)]} sits at {voltage} V, on neither rail")
        sources += 1
    if sources == 0:
        raise MeasureError(f"copy {copy} has no sources in the table")
    scale = max(abs(delivered), abs(sunk))
    if scale == 0 or abs(delivered - sunk) > BALANCE * scale:
        raise MeasureError(f"copy {copy}: {delivered:.4g} A delivered at VDD against {sunk:.4g} A sunk at 0, "
                           f"more than {BALANCE:.0%} apart")
    return Copy(power / supply, delivered, sunk)


def measure(folder):
    values = read_operating_point(Path(folder) / "leakage.txt")
    figures = []
    for stored in (0, 1):
        worst = None
        for wbl in (0, 1):
            copy = f"q{stored}w{wbl}"
            q, qb = values.get(f"x{copy}.q"), values.get(f"x{copy}.qb")
            if q is None or qb is None:
                raise MeasureError(f"copy {copy}: Q or QB is missing from the table")
            if (q > qb) != bool(stored):
                raise MeasureError(f"copy {copy} should hold {stored} but has Q = {q:.3f} V, QB = {qb:.3f} V")
            leakage = copy_leakage(values, copy).leakage * 1e9
            figures.append((f"leak_q{stored}_wbl{wbl}_na", leakage))
            worst = leakage if worst is None else max(worst, leakage)
        figures.append((f"leak_q{stored}_na", worst))
    return figures


if __name__ == "__main__":
    sys.exit(main(measure))
