# Reading ngspice tables and printing figures

import os
import re
import sys
from pathlib import Path

import numpy as np

from benches.curves import MeasureError
from benches.session import SimulationError


def run_dir(argv):
    """The run folder: the first argument, or the one signoff names."""
    if len(argv) > 1:
        return Path(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give one or set SIGNOFF_DIR")
    return Path(folder)


def supply_of(environment, above=0.0):
    """The supply that signoff sets for the run, which must be above `above` volts."""
    text = environment.get("SIGNOFF_VDD")
    if text is None:
        raise MeasureError("SIGNOFF_VDD is not set; run the bench through signoff")
    try:
        supply = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a voltage") from None
    if not supply > above:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not above {above:g} V")
    return supply


def read_table(path, columns):
    """Columns of a table written by wrdata with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing; the simulation did not write it")
    lines = [line for line in path.read_text(errors="replace").splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path.name} is empty")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path.name} has no column {', '.join(missing)} (header: {' '.join(header)})")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path.name} line {number} is not numeric: {line.strip()[:60]}") from None
    if not rows:
        raise MeasureError(f"{path.name} has a header but no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds values that are not finite")
    return {name: data[:, header.index(name)] for name in columns}


def read_groups(folder, stem, groups, scale=None):
    """One table from the files STEM_0.txt, STEM_1.txt, ... that wrdata wrote, one file a group of
    vectors. With a scale, every file must carry the same one."""
    values = {}
    for k, names in enumerate(groups):
        columns = ([scale] if scale else []) + list(names)
        table = read_table(Path(folder) / f"{stem}_{k}.txt", columns)
        if scale and scale in values and (len(table[scale]) != len(values[scale])
                                          or np.any(table[scale] != values[scale])):
            raise MeasureError(f"{stem}_{k}.txt has another {scale} axis than {stem}_0.txt")
        values.update(table)
    return values


def main(measure, argv=None):
    """Run measure(folder) -> [(name, value)], print the figures, or fail printing none."""
    argv = sys.argv if argv is None else argv
    try:
        figures = measure(run_dir(argv))
    except (MeasureError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


# a figure that a deck prints with echo, NAME = VALUE
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def printed(path, names):
    """The last value printed under each name in an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} is missing")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2).rstrip(","))
            except ValueError:
                raise MeasureError(f"{path.name}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"{path.name} prints no {', '.join(missing)}")
    bad = [name for name in names if not np.isfinite(values[name])]
    if bad:
        raise MeasureError(f"{path.name}: {', '.join(bad)} not finite")
    return values


def study_value(environment, variable, what):
    """The number that a study sets in environment[variable] (signoff sim --at), or None."""
    text = environment.get(variable)
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{variable} = {text!r} is not {what}") from None


def format_table(columns):
    """Columns in the layout that read_table reads: a header of names, then one row a point."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in data]
    return "\n".join(lines) + "\n"


def write_table(path, columns):
    Path(path).write_text(format_table(columns))
