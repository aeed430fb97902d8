#!/usr/bin/env python3
# GDS and SPICE generation benchmark

import argparse
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TIMEOUT = 600


class BenchError(Exception):
    pass


@dataclass
class Run:
    name: str
    arguments: list
    gds: Path
    spice: Path
    budget: float = None


def runs(folder):
    """The rf8x8 macro and the two sram8t tilings whose ratio shows the growth."""
    out = []
    for name, script, extra, budget in (
            ("rf8x8", "cells/rf8x8/layout.py", [], 2.0),
            ("sram8t 8x8", "tools/tile_array.py", ["--rows", "8", "--columns", "8"], None),
            ("sram8t 64x64", "tools/tile_array.py", ["--rows", "64", "--columns", "64"], 10.0)):
        stem = name.replace(" ", "_")
        gds, spice = folder / f"{stem}.gds", folder / f"{stem}.spice"
        arguments = [str(ROOT / script), *extra, "--gds", str(gds), "--spice", str(spice)]
        out.append(Run(name, arguments, gds, spice, budget))
    return out


def measure(run):
    """Run one generator as its own process and return its wall time in seconds."""
    command = [sys.executable, *run.arguments]
    start = time.perf_counter()
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{run.name}: no result after {TIMEOUT} s") from None
    seconds = time.perf_counter() - start
    if result.returncode != 0:
        output = (result.stderr or result.stdout).strip().splitlines()
        detail = "\n".join(output[-15:]) or "(no output)"
        raise BenchError(f"{run.name}: {' '.join(command)} exited with status {result.returncode}:\n{detail}")
    if not run.gds.is_file() or run.gds.stat().st_size == 0:
        raise BenchError(f"{run.name}: wrote no GDS at {run.gds}")
    return seconds


def statements(path, text):
    """The deck's lines with continuations joined, comments and blank lines dropped."""
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise BenchError(f"{path}:{number}: a continuation with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out


def read_counts(path):
    """(instances, transistors) of a SPICE deck: the X lines that place a subcircuit of the deck,
    and the transistors of the top cell counted through the hierarchy."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such SPICE file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: can't be read: {error}") from None

    # gather each subcircuit's calls and devices
    cells, current = {}, None
    for number, line in statements(path, text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"{path}:{number}: a .subckt inside another or without a name")
            current = cells.setdefault(words[1], {"calls": [], "devices": 0, "line": number})
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{path}:{number}: .ends without a .subckt")
            current = None
        elif keyword[0] in "xm":
            if current is None:
                raise BenchError(f"{path}:{number}: {words[0]} stands outside any .subckt")
            names = [word for word in words[1:] if "=" not in word]
            parameters = {word.split("=", 1)[0].lower() for word in words[1:] if "=" in word}
            if not names:
                raise BenchError(f"{path}:{number}: {words[0]} names no cell or model")
            if "m" in parameters:
                raise BenchError(f"{path}:{number}: {words[0]} carries a multiplier (m=), which is not counted")
            current["calls"].append((number, words[0], names[-1], parameters))
        elif not keyword.startswith("."):
            raise BenchError(f"{path}:{number}: can't read {line[:60]!r}")
    if current is not None:
        raise BenchError(f"{path}: the deck ends inside a .subckt")
    if not cells:
        raise BenchError(f"{path}: no .subckt in the deck")

    # split the calls into placements and transistors
    instances = 0
    for name, cell in cells.items():
        children = []
        for number, word, target, parameters in cell["calls"]:
            if target in cells:
                children.append(target)
                instances += 1
            elif {"w", "l"} <= parameters:
                cell["devices"] += 1
            else:
                raise BenchError(f"{path}:{number}: {word} calls {target}, which is neither a .subckt of the "
                                 f"deck nor a transistor with w= and l=")
        cell["children"] = children

    # find the one cell that nothing places
    placed = {child for cell in cells.values() for child in cell["children"]}
    tops = [name for name in cells if name not in placed]
    if len(tops) != 1:
        raise BenchError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'a loop'}), not one")

    # count the transistors through the hierarchy
    totals = {}

    def transistors(name, path_names=()):
        if name in path_names:
            raise BenchError(f"{path}: {name} places itself")
        if name not in totals:
            cell = cells[name]
            totals[name] = cell["devices"] + sum(transistors(child, path_names + (name,)) for child in cell["children"])
        return totals[name]

    total = transistors(tops[0])
    if instances == 0 or total == 0:
        raise BenchError(f"{path}: {instances} instances and {total} transistors, so nothing was counted")
    return instances, total


def table(rows):
    lines = [f"{'run':<14}{'instances':>11}{'transistors':>13}{'time s':>9}{'budget s':>10}"]
    for run, seconds, instances, transistors in rows:
        budget = f"{run.budget:.1f}" if run.budget else "-"
        lines.append(f"{run.name:<14}{instances:>11}{transistors:>13}{seconds:>9.2f}{budget:>10}")
    return "\n".join(lines)


def bench(folder):
    rows = []
    for run in runs(folder):
        print(f"bench: timing {run.name}", flush=True)
        seconds = measure(run)
        instances, transistors = read_counts(run.spice)
        rows.append((run, seconds, instances, transistors))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time the GDS and SPICE generation of rf8x8 and of sram8t tilings.")
    parser.parse_args(argv)
    try:
        with tempfile.TemporaryDirectory(prefix="agotile-bench-") as folder:
            rows = bench(Path(folder))
    except BenchError as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1

    print()
    print(table(rows))

    # set the 64x64 against the 8x8
    small, large = rows[1], rows[2]
    print(f"\n{large[0].name} / {small[0].name}: {large[2] / small[2]:.0f} x the instances, "
          f"{large[3] / small[3]:.0f} x the transistors, {large[1] / small[1]:.2f} x the time")
    print("times are whole processes, python start-up and imports included; the budgets are not checked")
    return 0


if __name__ == "__main__":
    from agotile.command import quiet_interrupt
    quiet_interrupt(__name__, "generation bench")
    sys.exit(main())
