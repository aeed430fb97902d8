# The GDS reading that the project's two layout checks share (tools/layout_read.py): a missing,
# garbled or wrong-cell input fails each check with its own label

import subprocess
import sys
from pathlib import Path

import pytest

from agotile.cell import Cell

TOOLS = Path(__file__).resolve().parents[1] / "tools"
CHECKS = [("guard_ring_check.py", "guard ring"), ("implant_check.py", "implant")]


def run_check(script, path, name="drawn"):
    return subprocess.run([sys.executable, str(TOOLS / script), str(path), name], capture_output=True, text=True,
                          timeout=60)


def fails(result, label, message):
    assert result.returncode != 0
    # KLayout's reader may print its warnings first
    verdicts = [line for line in result.stderr.splitlines() if line.startswith(f"{label} FAIL: ")]
    assert len(verdicts) == 1 and message in verdicts[0], result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("script, label", CHECKS)
def test_missing_file(tmp_path, script, label):
    fails(run_check(script, tmp_path / "none.gds"), label, "none.gds: no such GDS file")


@pytest.mark.parametrize("script, label", CHECKS)
def test_garbled_file(tmp_path, script, label):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    fails(run_check(script, path), label, "garbled.gds: can't be read as GDS")


@pytest.mark.parametrize("script, label", CHECKS)
def test_cell_not_in_the_gds(tmp_path, script, label):
    cell = Cell("drawn")
    cell.rect("met1", 0, 0, 1000, 1000)
    cell.set_size(2000, 2000)
    path = cell.write_gds(tmp_path / "drawn.gds")
    fails(run_check(script, path, "nokit_cell"), label, "no cell nokit_cell (cells: drawn)")
