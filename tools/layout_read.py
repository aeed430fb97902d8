# GDS reading shared by the project's own layout checks (tools/guard_ring_check.py and
# tools/implant_check.py)

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell, index)).merged()


def texts(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Texts()
    return db.Texts(layout.begin_shapes(cell, index))


def um(value, dbu):
    return f"{value * dbu:.3f}"


def read(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such GDS file")
    layout = db.Layout()
    # KLayout's reader prints its warnings on standard output: send them to standard error,
    # so the output holds only the verdict
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: can't be read as GDS: {error}") from None
    finally:
        os.dup2(saved, 1)
        os.close(saved)
    cell = layout.cell(name)
    if cell is None:
        names = sorted(c.name for c in layout.each_cell())
        raise CheckError(f"{path}: no cell {name} (cells: {', '.join(names) or 'none'})")
    return layout, cell


def main(check, description, label, argv=None):
    """The command line of a check(gds, cell) that returns a line or raises CheckError: the line on
    standard output and exit 0, or 'LABEL FAIL: reason' on standard error and exit 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        print(check(args.gds, args.cell))
    except CheckError as error:
        print(f"{label} FAIL: {error}", file=sys.stderr)
        return 1
    return 0
