# Layout picture script

import subprocess
import sys
from pathlib import Path

from agotile.cell import Cell

ROOT = Path(__file__).parents[1]
SCRIPT = ROOT / "doc" / "layout_picture.py"


def picture(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="")
    return result


def test_missing_gds_is_refused(tmp_path):
    result = picture("--gds", tmp_path / "rf8x8.gds", "--out", tmp_path / "rf8x8.png")
    assert result.returncode == 1
    assert "layout picture: error:" in result.stderr and "rf8x8.gds is missing" in result.stderr
    assert not (tmp_path / "rf8x8.png").exists()


def test_small_cell_is_drawn(tmp_path):
    # write a tile with one shape and two edge pins
    cell = Cell("tile", ["A", "VSS"])
    cell.add_device("XN", "nfet_01v8", 420, 150, "A", "A", "VSS", "VSS")
    cell.rect("poly", 400, 300, 550, 900)
    cell.pin("A", "met1", 0, 400, 300, 600)
    cell.pin("VSS", "met2", 0, 0, 1000, 200)
    cell.set_size(1000, 1000)
    gds = cell.write_gds(tmp_path / "tile.gds")

    # draw it and read the picture's header and text chunk
    out = tmp_path / "img" / "tile.png"
    result = picture("--gds", gds, "--out", out)
    assert result.returncode == 0
    assert "tile is 1 um by 1 um, with 2 pins at its edges" in result.stdout
    data = out.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert b"Description\x00made by doc/layout_picture.py from " + str(gds.resolve()).encode() in data
