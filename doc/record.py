#!/usr/bin/env python3
# Recorded sign-off runs

import hashlib
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = Path("doc/runs")
BITCELL_SIZES = "design/sizes.json"
PERIPHERY_SIZES = "design/periphery.json"
NAME = re.compile(r"[\w.-]+")
RECORDED = ("PASS", "OPEN")


class RecordError(Exception):
    """A run can't be recorded, or the build is not the one a recorded run was made from."""


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_report(root, config):
    """The report.json of the last sign-off run of the configuration."""
    path = root / "build" / "signoff" / config / "report.json"
    if not path.is_file():
        raise RecordError(f"{path.relative_to(root)} is missing: run make signoff (or signoff run "
                          f"signoff/{config}.toml) first")
    try:
        report = json.loads(path.read_text())
        name = report["name"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{path.relative_to(root)} is garbled ({error}), so the run is unknown") from None
    if name != config:
        raise RecordError(f"{path.relative_to(root)} is the report of {name}, not of {config}")
    return report


def report_inputs(root, config, report):
    """{path: sha256} of the schematics and GDS that the sign-off run read."""
    path = Path("build") / "signoff" / config / "report.json"
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise RecordError(f"{path} is garbled (it lists no inputs), so the run's inputs are unknown")
    made_from = {file: value for file, value in inputs.items() if file.startswith(("build/gds/", "cells/"))}
    if not any(file.startswith("build/gds/") for file in made_from):
        raise RecordError(f"{path} names no GDS among the run's inputs")
    return made_from


def report_verdict(config, report):
    """(verdict, open items) of a sign-off run that may be recorded: one that ended PASS, or OPEN
    with every failing item listed in signoff/pending."""
    path = Path("build") / "signoff" / config / "report.json"
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise RecordError(f"{path} holds no verdict, so the run can't be recorded")
    if verdict in ("FAIL", "ERROR"):
        raise RecordError(f"the sign-off run of {config} ended SIGNOFF {verdict}, and a failed run is never "
                          "recorded: mend what failed and sign off again")
    if verdict not in RECORDED:
        raise RecordError(f"the sign-off run of {config} ended SIGNOFF {verdict}: only a whole run that ended "
                          f"SIGNOFF PASS or SIGNOFF OPEN is recorded")
    try:
        failed = [f"{check}:{item['name']}" for check, result in report["checks"].items()
                  for item in result["items"] if item["status"] == "fail"]
    except (KeyError, TypeError, AttributeError) as error:
        raise RecordError(f"{path} is garbled ({error}), so the run's open items are unknown") from None
    if verdict == "OPEN" and not failed:
        raise RecordError(f"{path} ended SIGNOFF OPEN but names no open item")
    if verdict == "PASS" and failed:
        raise RecordError(f"{path} ended SIGNOFF PASS with failed items ({', '.join(failed)})")
    return verdict, failed


def build_digest(root, config, report):
    """{path: sha256} of what the sign-off run was made from: its GDS and schematics, which must
    still be those of the build, and the sizes files that the cells are drawn from."""
    inputs = report_inputs(root, config, report)
    changed = [file for file, value in sorted(inputs.items())
               if not (root / file).is_file() or digest(root / file) != value]
    if changed:
        raise RecordError(f"the build has changed since the sign-off run of {config} ({', '.join(changed)}): "
                          "run signoff again before you record it")
    sizes = [BITCELL_SIZES]
    if any(file.startswith("build/gds/") and file != "build/gds/sram8t.gds" for file in inputs):
        sizes.append(PERIPHERY_SIZES)
    for file in sizes:
        inputs[file] = digest(root / file)
    return dict(sorted(inputs.items()))


def record(root, config, run):
    """Copy the run's figures to doc/runs/RUN.csv and its build digest to doc/runs/RUN.sha256."""
    if not NAME.fullmatch(run) or not run.startswith(f"{config}-"):
        raise RecordError(f"a run of {config} is named {config}-SOMETHING (letters, digits, '.', '-', '_'), "
                          f"not {run!r}")
    figures, sums, verdicts = (root / RUNS / f"{run}.{kind}" for kind in ("csv", "sha256", "verdict"))
    for path in (figures, sums, verdicts):
        if path.exists():
            raise RecordError(f"{path.relative_to(root)} exists: a recorded run is kept, so choose a new name")
    report = read_report(root, config)
    verdict, open_items = report_verdict(config, report)
    values = root / "build" / "signoff" / config / "spec" / "values.csv"
    if not values.is_file() or not values.read_text().strip():
        raise RecordError(f"{values.relative_to(root)} is missing or empty: no sign-off run of {config} to record")
    made_from = build_digest(root, config, report)

    # write the files only after every check has passed
    figures.parent.mkdir(parents=True, exist_ok=True)
    figures.write_bytes(f"# {run}: spec/values.csv of signoff run signoff/{config}.toml, copied by make record\n"
                        .encode() + values.read_bytes())
    sums.write_text(f"# {run}: generated by doc/record.py (make record), the sha256 of the sizes, schematics "
                    "and GDS that the run was made from\n"
                    + "".join(f"{value}  {file}\n" for file, value in made_from.items()))
    verdicts.write_text(f"# {run}: generated by doc/record.py (make record), the verdict of signoff run "
                        f"signoff/{config}.toml and the items that it left open\n"
                        f"SIGNOFF {verdict}\n" + "".join(f"open {item}\n" for item in open_items))
    print(f"record: run {run} ended SIGNOFF {verdict}"
          + (f" with {len(open_items)} open item{'s' * (len(open_items) > 1)}" if open_items else ""))
    print(f"record: wrote {figures.relative_to(root)}, {sums.relative_to(root)} and {verdicts.relative_to(root)}")


def check_recorded(root, run):
    """Refuse a name that doc/runs does not hold."""
    path = Path(root) / RUNS / f"{run}.csv"
    if not path.is_file():
        raise RecordError(f"run {run} is not recorded ({RUNS / f'{run}.csv'} is missing): a run is recorded by "
                          f"make record RUN={run} after make signoff")


def read_verdict(root, run):
    """(verdict, open items) that make record kept for the run."""
    path = Path(root) / RUNS / f"{run}.verdict"
    shown = RUNS / path.name
    if not path.is_file():
        raise RecordError(f"run {run} keeps no verdict ({shown} is missing), so a document can't say whether it "
                          "was signed off: sign off and record a new run")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or not re.fullmatch(r"SIGNOFF (PASS|OPEN)", lines[0][1]):
        where = f"line {lines[0][0]} is {lines[0][1]!r}" if lines else "it is empty"
        raise RecordError(f"{shown} is garbled: {where}, not SIGNOFF PASS or SIGNOFF OPEN")
    verdict = lines[0][1].split()[1]
    open_items = []
    for number, line in lines[1:]:
        match = re.fullmatch(r"open (\S+)", line)
        if not match:
            raise RecordError(f"{shown} line {number} is garbled: {line!r}")
        open_items.append(match[1])
    if (verdict == "OPEN") != bool(open_items):
        raise RecordError(f"{shown} says SIGNOFF {verdict} with {len(open_items)} open items")
    return verdict, open_items


def signoff_file(root, config, path, run):
    """A file of the sign-off folder in build/ that a document reads, which must be there."""
    if not (Path(root) / path).is_file():
        raise RecordError(f"{path} is missing: the document reads the sign-off folder of run {run} in build/, so "
                          f"run make signoff (or signoff run signoff/{config}.toml) on this build first")
    return Path(root) / path


def read_digest(root, run):
    path = root / RUNS / f"{run}.sha256"
    if not path.is_file():
        raise RecordError(f"run {run} keeps no digest of its build ({path.relative_to(root)} is missing), so the "
                          "document can't be tied to the build: run signoff and record a new run")
    sums = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"([0-9a-f]{64})  (\S+)", line)
        if not match or match[2] in sums:
            raise RecordError(f"{path.relative_to(root)} line {number} is garbled: {line!r}")
        sums[match[2]] = match[1]
    if not sums:
        raise RecordError(f"{path.relative_to(root)} holds no digest")
    return sums


def check_build(root, run):
    """Refuse a name that is not recorded, a build that differs from the one that the recorded run
    was made from, and a run without its verdict. Gives the verdict and the open items."""
    root = Path(root)
    check_recorded(root, run)
    sums = read_digest(root, run)
    missing = [file for file in sums if not (root / file).is_file()]
    if missing:
        raise RecordError(f"this build has no {', '.join(missing)}: run make first, and make signoff before a "
                          "document that reads the sign-off folder")
    differ = [file for file, value in sums.items() if digest(root / file) != value]
    if differ:
        raise RecordError(f"this build differs from that of run {run} in {', '.join(differ)}: make the document "
                          "from a run of this build, or rebuild the run's sources")
    return read_verdict(root, run)


def main(argv=None, root=ROOT):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 doc/record.py CONFIG RUN (make record CONFIG=sram8t RUN=sram8t-YYYY-MM-DD)",
              file=sys.stderr)
        return 2
    try:
        record(Path(root), *argv)
    except (RecordError, OSError) as error:
        print(f"record: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    from agotile.command import quiet_interrupt
    quiet_interrupt(__name__, "record")
    sys.exit(main())
