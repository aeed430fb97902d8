# rf8x8's read at ss and write at ss and fs on the macro extracted with capacitance only, as CI
# runs them, and with wire and contact resistance too

import argparse
import csv
import hashlib
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from agotile.command import quiet_interrupt  # noqa: E402

quiet_interrupt(__name__, "rc_margin")

CONFIG = "signoff/rf8x8.toml"
RUNS = [("read", "ss"), ("write", "ss"), ("write", "fs")]
PARASITICS = ["c", "rc"]
# the rows compared, each bench's in the order of the table
ROWS = {"read": ["read_delay", "read_delay_code0", "read_delay_q50", "sense_recovery", "q_recovery"],
        "write": ["write_pulse", "write1_pulse", "write0_pulse", "write_pulse_quiet"]}
# what the run's figures were made from
BUILD = ["build/gds/rf8x8.gds", "cells/rf8x8/rf8x8.spice", "cells/sram8t/sram8t.spice", "design/sizes.json",
         "design/periphery.json"]


class MarginError(RuntimeError):
    """A run gave no figure."""



def folder(run_name, bench, corner, parasitics):
    return ROOT / "build" / "rc_margin" / run_name / f"{bench}_{corner}_{parasitics}"


def sim(run_name, bench, corner, parasitics):
    """One signoff sim of bench at corner with the macro extracted with parasitics; its wall time in
    s, its exit status and what it printed. The run's folder is removed first, so that no figure of
    an earlier run is read."""
    out = folder(run_name, bench, corner, parasitics)
    shutil.rmtree(out, ignore_errors=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-D", f"parasitics={parasitics}",
               "--out", str(out)]
    print("rc_margin: " + " ".join(command), flush=True)
    start = time.monotonic()
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{out.name}.out").write_text(run.stdout + run.stderr)
    return time.monotonic() - start, run.returncode, run.stdout + run.stderr


def check_exit(key, status, output):
    """signoff sim exits 1 when a row misses its limit and its figure is still printed; any other
    failure, or a row that it could not measure, stops the run."""
    name = " ".join(key)
    unmeasured = [line for line in output.splitlines() if line.startswith("row ") and ", not measured:" in line]
    if unmeasured:
        raise MarginError(f"{name}: {unmeasured[0]}")
    missed = any(line.startswith("row ") and ", missed:" in line for line in output.splitlines())
    if status != 0 and not (status == 1 and missed):
        raise MarginError(f"{name}: signoff sim exited with {status} and no row missed its limit")


def values(path, rows, corner):
    """{row: (value, unit)} at corner from a values.csv of signoff sim; every row must be there once."""
    path = Path(path)
    if not path.is_file():
        raise MarginError(f"{path} is missing: the run gave no figures")
    try:
        with path.open() as file:
            records = list(csv.DictReader(file))
        found = {}
        for record in records:
            if record["row"] in rows and record["where"] == corner:
                if record["row"] in found:
                    raise MarginError(f"{path} holds {record['row']} at {corner} twice")
                found[record["row"]] = (float(record["value"]), record["unit"])
    except (KeyError, TypeError, ValueError) as error:
        raise MarginError(f"{path} is garbled ({error})") from None
    missing = [row for row in rows if row not in found]
    if missing:
        raise MarginError(f"{path} gives no {', '.join(missing)} at {corner}")
    return found


def table(figures):
    """The rows of the run's file: bench, corner, row, C, RC, unit and RC over C."""
    lines = []
    for bench, corner in RUNS:
        for row in ROWS[bench]:
            (c, unit), (rc, rc_unit) = figures[(bench, corner, "c")][row], figures[(bench, corner, "rc")][row]
            if unit != rc_unit:
                raise MarginError(f"{row} at {corner} is in {unit} with C and in {rc_unit} with RC")
            for name, value in (("C", c), ("RC", rc)):
                if not (math.isfinite(value) and value > 0):
                    raise MarginError(f"{row} at {corner} is {value:g} {unit} with {name}, not a positive figure, "
                                      "so no ratio can be taken")
            lines.append([bench, corner, row, f"{c:.6g}", f"{rc:.6g}", unit, f"{rc / c:.4f}"])
    return lines


def digest(paths):
    lines = []
    for name in paths:
        path = ROOT / name
        if not path.is_file():
            raise MarginError(f"{name} is missing: run make gds first")
        lines.append(f"{hashlib.sha256(path.read_bytes()).hexdigest()}  {name}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run rf8x8's read at ss and write at ss and fs with C and RC extraction.")
    parser.add_argument("run", help="the name of this run, such as rc-margin-2026-12-25")
    parser.add_argument("--workers", type=int, default=min(6, os.cpu_count() or 1))
    args = parser.parse_args(argv)
    runs = [(bench, corner, parasitics) for bench, corner in RUNS for parasitics in PARASITICS]
    try:
        build = digest(BUILD)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            results = dict(zip(runs, pool.map(lambda key: sim(args.run, *key), runs)))
        for key, (_, status, output) in results.items():
            check_exit(key, status, output)
        seconds = {key: result[0] for key, result in results.items()}
        figures = {(bench, corner, parasitics): values(folder(args.run, bench, corner, parasitics) / "spec" / "values.csv",
                                                       ROWS[bench], corner)
                   for bench, corner, parasitics in runs}
        lines = table(figures)
    except MarginError as error:
        print(f"rc_margin: {error}", file=sys.stderr)
        return 1
    runs_folder = ROOT / "doc" / "runs"
    timing = "; ".join(f"{bench} {corner} {parasitics} {seconds[(bench, corner, parasitics)]:.0f} s"
                       for bench, corner, parasitics in runs)
    header = (f"# {args.run}: generated by design/rc_margin.py (make rc-margin RUN={args.run}): rows of signoff sim "
              f"{CONFIG} with -D parasitics=c and -D parasitics=rc on one build, {args.workers} at a time; wall time of "
              f"each, extraction included: {timing}")
    with (runs_folder / f"{args.run}.csv").open("w", newline="") as file:
        file.write(header + "\n")
        writer = csv.writer(file, lineterminator="\n")
        writer.writerow(["bench", "corner", "row", "c", "rc", "unit", "rc_over_c"])
        writer.writerows(lines)
    (runs_folder / f"{args.run}.sha256").write_text(f"# {args.run}: generated by design/rc_margin.py: the build of "
                                                    "the run\n" + "\n".join(build) + "\n")
    for line in lines:
        print("rc_margin: " + " ".join(line))
    print(f"rc_margin: wrote doc/runs/{args.run}.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
