# Shared test helpers

import csv
import json
from pathlib import Path

from agotile import tech

ROOT = Path(__file__).resolve().parents[1]


def pin_ports(cell, layer="met1", height=200):
    """Give each port of cell a pin, side by side along the bottom edge."""
    for k, net in enumerate(cell.ports):
        cell.pin(net, layer, k * 400, 0, k * 400 + 200, height)
    return cell


def recorded(run, row, where):
    """The one value of row at where (a corner) in the recorded run doc/runs/RUN.csv."""
    path = ROOT / "doc" / "runs" / f"{run}.csv"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    values = [float(r["value"]) for r in csv.DictReader(lines) if r["row"] == row and r["where"] == where]
    assert len(values) == 1, f"{run} holds {len(values)} values of {row} at {where}"
    return values[0]


def bitcell_size(device, path=ROOT / "design" / "sizes.json"):
    """(w, l) in um of one bitcell device in a sizes file, the current design/sizes.json by default."""
    size = json.loads(Path(path).read_text())["sram8t"][device]
    return size["w"], size["l"]


def sizes_with(tmp_path, device, w=None, l=None):
    """A copy of design/sizes.json in tmp_path with one bitcell device at w by l um; a size not
    given keeps its current value."""
    sizes = json.loads((ROOT / "design" / "sizes.json").read_text())
    size = sizes["sram8t"][device]
    sizes["sram8t"][device] = {"w": size["w"] if w is None else w, "l": size["l"] if l is None else l}
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    return path


def um_steps(value, steps):
    """A size in um moved by a number of grid steps."""
    return (round(value * 1000) + tech.GRID * steps) / 1000
