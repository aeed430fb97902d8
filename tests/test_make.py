# make on a bitcell that misses a row at tt, a missing kit and the verdict lines

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "cases" / "make_fails_at_tt.patch"
MISSED = re.compile(r"^row wmargin, missed: [-+.\deE]+ V \(at least 0\.25\) at tt$", re.MULTILINE)


def outer_make_removed(environment):
    """The environment without the variables that an outer make (make test) passes down, which would
    carry its command-line variables into this make and add the "Entering directory" lines."""
    return {name: value for name, value in environment.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}


def tracked_files():
    """Paths of the checkout's tracked files."""
    try:
        listing = subprocess.run(["git", "-C", str(ROOT), "ls-files", "-z"], capture_output=True, text=True)
    except FileNotFoundError:
        pytest.fail("git is not installed, so the checkout's tracked files can't be listed")
    if listing.returncode != 0:
        pytest.fail(f"git ls-files failed in {ROOT}: {listing.stderr.strip()}")
    paths = [path for path in listing.stdout.split("\0") if path]
    if not paths:
        pytest.fail(f"git ls-files lists no tracked files in {ROOT}")
    return paths


def copy_checkout(target):
    """Copy the tracked files as they stand in the working tree, with their times."""
    copied = 0
    for path in tracked_files():
        source = ROOT / path
        # skip a tracked file deleted from the working tree
        if not source.exists():
            continue
        (target / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target / path)
        copied += 1
    return copied


def test_a_row_missed_at_tt_fails_make(tmp_path):
    copy = tmp_path / "checkout"
    copy.mkdir()

    # copy the working tree
    print(f"copying the tracked files of {ROOT} to {copy}")
    print(f"copied {copy_checkout(copy)} files")

    # apply the deliberate bug
    # Stop git at the copy, so that it never takes a repository above tmp_path for the copy's own.
    environment = dict(outer_make_removed(os.environ), GIT_CEILING_DIRECTORIES=str(tmp_path))
    print(f"applying {PATCH.name}")
    applied = subprocess.run(["git", "apply", "--verbose", str(PATCH)], cwd=copy, env=environment,
                             capture_output=True, text=True)
    print(applied.stdout + applied.stderr, end="")
    assert applied.returncode == 0, (
        f"{PATCH.name} does not apply to the working tree. It changes load_sizes in cells/sram8t/layout.py and "
        f"needs the lines around it unchanged. git apply said: {' '.join(applied.stderr.split())}")

    # run the write-trip figures in this interpreter's environment
    environment["VIRTUAL_ENV"] = sys.prefix
    environment["PATH"] = os.pathsep.join([str(Path(sys.prefix) / "bin"), os.environ.get("PATH", "")])
    print(f"running make figures BENCHES=write_trip with VIRTUAL_ENV={sys.prefix}")
    start = time.monotonic()
    run = subprocess.run(["make", "figures", "BENCHES=write_trip"], cwd=copy, env=environment,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print(f"make exited with {run.returncode} after {time.monotonic() - start:.1f} s")

    # check the exit status and the missed row
    rows = [line for line in run.stdout.splitlines() if line.startswith(("write_trip ", "row "))]
    print("\n".join(rows))
    assert run.returncode != 0, "make figures passed on the patched copy\n" + run.stdout
    assert MISSED.search(run.stdout), "make failed without missing the wmargin row at tt\n" + run.stdout


# a missing kit

@pytest.mark.parametrize("goal", [[], ["test"], ["sizing"], ["crossings", "RUN=crossings-test"]])
def test_a_pdk_root_without_sky130a_stops_make_before_any_tool(goal, tmp_path):
    nokit = tmp_path / "nokit"
    (nokit / "sky130B").mkdir(parents=True)
    print(f"running make {' '.join(goal)} with PDK_ROOT={nokit}")
    environment = dict(outer_make_removed(os.environ), PDK_ROOT=str(nokit))
    run = subprocess.run(["make", *goal], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.count("\n") == 1
    assert f"PDK_ROOT={nokit} holds no sky130A kit" in run.stderr


# the verdict lines of make signoff

FAKE_SIGNOFF = """#!/usr/bin/env bash
config=$(basename "$2" .toml)
echo "signoff: checking $config"
case "$config" in
    pass*) echo "SIGNOFF PASS $config: 7 passed" ;;
    open*) echo "SIGNOFF OPEN $config (not signed off): 5 passed; open: spec"; echo "        note: a note after the verdict" ;;
    fail*) echo "SIGNOFF FAIL"; exit 1 ;;
    crash*) echo "Traceback"; exit 3 ;;
esac
"""


def signoff_all(tmp_path, configs):
    fake = tmp_path / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    work = tmp_path / "work"
    work.mkdir(exist_ok=True)
    run = subprocess.run(["bash", str(ROOT / "tools" / "signoff_all.sh"), *[f"signoff/{name}.toml" for name in configs]],
                         cwd=work, env=dict(os.environ, SIGNOFF=str(fake)), capture_output=True, text=True)
    print(run.stdout + run.stderr)
    return run.returncode, run.stdout.splitlines()


@pytest.mark.parametrize("configs", [["open", "pass"], ["pass", "open"]])
def test_every_configuration_ends_with_its_verdict_line(tmp_path, configs):
    status, lines = signoff_all(tmp_path, configs)
    assert status == 0
    verdicts = {"open": "SIGNOFF OPEN, not signed off, every failing item is listed in signoff/pending",
                "pass": "SIGNOFF PASS, signed off"}
    assert lines[-3:] == ["== verdicts"] + [f"verdict of signoff/{name}.toml: {verdicts[name]}" for name in configs]
    assert sum(line.startswith("time signoff/") for line in lines) == 2


@pytest.mark.parametrize("configs, verdict", [(["fail", "pass"], "SIGNOFF FAIL, not signed off, signoff exited with "
                                                                 "status 1"),
                                              (["pass", "crash"], "no verdict, signoff exited with status 3")])
def test_a_failed_configuration_fails_after_every_verdict(tmp_path, configs, verdict):
    status, lines = signoff_all(tmp_path, configs)
    assert status == 1
    bad = next(name for name in configs if name != "pass")
    assert f"verdict of signoff/{bad}.toml: {verdict}" in lines[-2:]
    assert "verdict of signoff/pass.toml: SIGNOFF PASS, signed off" in lines[-2:]


# the committed sizes

def test_newer_sizing_inputs_never_rerun_the_sizing():
    inputs = ["design/sizing.py", "design/model_scan.py", "signoff/sram8t.limits.toml", "agotile/model_windows.tsv"]
    print(f"make -n with {', '.join(inputs)} taken as new")
    run = subprocess.run(["make", "-n", *[f"-W{path}" for path in inputs], "all", "gds"], cwd=ROOT,
                         env=outer_make_removed(os.environ), capture_output=True, text=True)
    print(run.stdout[-2000:] + run.stderr)
    assert run.returncode == 0
    assert "design/sizing.py" not in run.stdout
    assert "cells/sram8t/layout.py" in run.stdout, "make -n planned no drawing, so it tested nothing"


def test_make_sizing_is_the_one_target_that_sizes():
    run = subprocess.run(["make", "-n", "sizing", "KEEP=XRA XRWA"], cwd=ROOT, env=outer_make_removed(os.environ),
                         capture_output=True, text=True)
    print(run.stdout + run.stderr)
    assert run.returncode == 0
    assert "design/sizing.py --keep XRA --keep XRWA" in run.stdout
