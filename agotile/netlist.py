# SPICE netlister for drawn cells

import os
from pathlib import Path

from . import tech


def um(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


def _cells(cell, order, seen):
    seen.add(cell.name)
    for placement in cell.placements:
        if placement.cell.name not in seen:
            _cells(placement.cell, order, seen)
    order.append(cell)


def subckt(cell):
    """The .subckt of one cell, from its device and placement records."""
    lines = [f".subckt {cell.name} {' '.join(cell.ports)}"]
    for device in cell.devices:
        recipe = tech.recipe(device.model)
        lines.append(f"X{device.name.removeprefix('X')} {device.d} {device.g} {device.s} {device.b} "
                     f"{recipe.spice_name} w={um(device.w)} l={um(device.l)}")
    for placement in cell.placements:
        nets = " ".join(placement.nets[port] for port in placement.cell.ports)
        lines.append(f"X{placement.name} {nets} {placement.cell.name}")
    lines.append(".ends")
    return "\n".join(lines)


def spice(cell):
    """Every cell under and including cell, the leaves first."""
    cell.check()
    order = []
    _cells(cell, order, set())
    head = f"* {cell.name}: written by the agotile netlister from the drawn device records\n"
    return head + "\n\n".join(subckt(c) for c in order) + "\n"


def write_spice(cell, path):
    text = spice(cell)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def write_gds_and_spice(cell, gds_path, spice_path):
    """Write both files beside their targets and rename them into place only once both are whole."""
    text = spice(cell)
    targets = [Path(gds_path), Path(spice_path)]
    partial = [path.with_name(f".{os.getpid()}.{path.name}") for path in targets]
    try:
        for path in targets:
            path.parent.mkdir(parents=True, exist_ok=True)
        cell.write_gds(partial[0])
        partial[1].write_text(text)

        # rename the netlist first, so that a run stopped between the renames leaves the GDS,
        # whose time make goes by, as it was
        os.replace(partial[1], targets[1])
        os.replace(partial[0], targets[0])
    finally:
        for path in partial:
            path.unlink(missing_ok=True)
    return targets
