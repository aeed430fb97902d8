# Netlist comparison in netgen

import os
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

SETUP = "libs.tech/netgen/sky130A_setup.tcl"


class CompareError(RuntimeError):
    """The comparison could not run or its report could not be read."""


@dataclass
class Result:
    matched: bool
    verdict: str
    report: Path


def setup_file():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / os.environ.get("PDK", "sky130A") / SETUP
    if not path.is_file():
        raise CompareError(f"netgen setup {path} is missing")
    return path


def compare(first, second, cell, workdir, timeout=120):
    """Compare cell in two SPICE files with netgen, in a folder of its own.

    The result matches only when netgen reports a unique match with equal pins and no property
    errors. A missing tool or file, a time-out or a report without a final result raises."""
    netgen = shutil.which("netgen")
    if netgen is None:
        raise CompareError("netgen is not on PATH")
    for path in (first, second):
        if not Path(path).is_file():
            raise CompareError(f"netlist {path} is missing")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / "netgen.out"
    report.unlink(missing_ok=True)
    command = [netgen, "-batch", "lvs", f"{Path(first).resolve()} {cell}", f"{Path(second).resolve()} {cell}",
               str(setup_file()), str(report.resolve())]
    try:
        run = subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CompareError(f"netgen did not finish within {timeout} s") from None
    (workdir / "netgen.stdout").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise CompareError(f"netgen exited with {run.returncode}")
    return read_report(report)


def read_report(report):
    """Verdict of a netgen report: the text after its last 'Final result:'."""
    report = Path(report)
    if not report.is_file():
        raise CompareError(f"netgen wrote no report at {report}")
    text = report.read_text()
    marker = "Final result:"
    if marker not in text:
        raise CompareError(f"{report} has no final result")
    verdict = text.rsplit(marker, 1)[1].strip()
    if not verdict:
        raise CompareError(f"{report} has an empty final result")
    matched = verdict.startswith("Circuits match uniquely.") and "Property errors" not in verdict
    return Result(matched, " ".join(verdict.split()), report)
