# Generation benchmark and array tiling

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TILE = ROOT / "tools" / "tile_array.py"


def load_bench():
    spec = importlib.util.spec_from_file_location("generation_bench", ROOT / "tools" / "generation_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()

DECK = """* hand-written two-level deck
.subckt leaf A B VSS
XN1 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 B A VSS VSS sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
.ends

.subckt pair A B VSS
XL0 A B VSS leaf
XL1 B A VSS leaf
XP1 A B VSS B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
.ends

.subckt top A B VSS
XU0 A B VSS pair
XU1 A B VSS pair
XU2 B A VSS pair
.ends
"""


def write_deck(tmp_path, text, name="deck.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_tiling_writes_one_line_per_copy(tmp_path):
    print("tiling sram8t 2 x 3")
    gds, spice = tmp_path / "array.gds", tmp_path / "array.spice"
    result = subprocess.run([sys.executable, str(TILE), "--rows", "2", "--columns", "3", "--gds", str(gds),
                             "--spice", str(spice)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert gds.stat().st_size > 0
    text = spice.read_text()
    lines = [line for line in text.splitlines() if line.startswith("X") and line.endswith(" sram8t")]
    assert len(lines) == 6
    assert "m=" not in text
    assert bench.read_counts(spice) == (6, 48)
    assert "6 instances, 48 transistors" in result.stdout


def test_counts_through_the_hierarchy(tmp_path):
    print("counting a hand-written deck")
    # 5 placements; 3 pairs of 2 leaves of 2 transistors and 1 of their own
    assert bench.read_counts(write_deck(tmp_path, DECK)) == (5, 15)


@pytest.mark.parametrize("text, message", [
    ("", "no .subckt"),
    (DECK.replace(".ends\n\n.subckt top", ".subckt top"), "inside another"),
    (DECK.replace("XU2 B A VSS pair", "XU2 B A VSS pear"), "neither a .subckt"),
    (DECK.replace("w=0.84 l=0.15", "w=0.84 l=0.15 m=2"), "multiplier"),
    (DECK + "XU3 A B VSS pair\n", "outside any .subckt"),
    (DECK + ".subckt spare A\nXS A A A A sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "2 top cells"),
    (DECK.rstrip().removesuffix(".ends"), "ends inside"),
    ("garbage\n", "can't read"),
])
def test_garbled_deck_fails(tmp_path, text, message):
    print(f"reading a garbled deck: {message}")
    with pytest.raises(bench.BenchError, match=message):
        bench.read_counts(write_deck(tmp_path, text))


def test_missing_deck_fails(tmp_path):
    print("reading a missing deck")
    with pytest.raises(bench.BenchError, match="no such SPICE file"):
        bench.read_counts(tmp_path / "absent.spice")


@pytest.mark.parametrize("name, script, messages", [
    ("broken", "import sys\nprint('broken: no layout', file=sys.stderr)\nsys.exit(3)\n",
     ["exited with status 3", "broken: no layout"]),
    ("silent", "", ["wrote no GDS"]),
])
def test_failing_or_silent_run_fails_the_bench(tmp_path, monkeypatch, capsys, name, script, messages):
    print(f"running a generator that is {name}")
    path = tmp_path / f"{name}.py"
    path.write_text(script)
    monkeypatch.setattr(bench, "runs", lambda folder: [bench.Run(name, [str(path)], folder / f"{name}.gds",
                                                                 folder / f"{name}.spice")])
    assert bench.main([]) != 0
    error = capsys.readouterr().err
    for message in messages:
        assert message in error
