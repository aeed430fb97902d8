# make figures on a bitcell that misses a row at tt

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
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tmp_path))
    print(f"applying {PATCH.name}")
    applied = subprocess.run(["git", "apply", "--verbose", str(PATCH)], cwd=copy, env=environment,
                             capture_output=True, text=True)
    print(applied.stdout + applied.stderr, end="")
    assert applied.returncode == 0, f"{PATCH.name} does not apply to the working tree"

    # run the write-trip figures in this interpreter's environment
    # The patch leaves design/sizes.json newer than design/sizing.py, so make draws the patched
    # sizes and does not generate them again.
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
