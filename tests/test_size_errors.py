# Hand-edited sizes files and failed generator runs

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from agotile import tech

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "design" / "sizes.json"
PERIPHERY = ROOT / "design" / "periphery.json"


@pytest.fixture(autouse=True)
def in_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def changed(source, tmp_path, cell, device, key, value):
    """A copy of a sizes file with one entry changed; a key of None replaces the device entry."""
    sizes = json.loads(source.read_text())
    if key is None:
        sizes[cell][device] = value
    else:
        sizes[cell][device][key] = value
    path = tmp_path / source.name
    path.write_text(json.dumps(sizes, indent=1))
    return path


def dropped(source, tmp_path, cell, device, key):
    sizes = json.loads(source.read_text())
    del sizes[cell][device][key]
    path = tmp_path / source.name
    path.write_text(json.dumps(sizes, indent=1))
    return path


def garbled(source, tmp_path, device):
    """A copy with the comma after one device's entry taken out, and where the parser stops."""
    lines = source.read_text().splitlines()
    n = next(k for k, line in enumerate(lines) if f'"{device}"' in line)
    assert lines[n].endswith(","), f"{device} is the last entry of its cell"
    lines[n] = lines[n][:-1]
    after = lines[n + 1]
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path, n + 2, len(after) - len(after.lstrip()) + 1


def in_window(source, tmp_path, cell, device, model):
    """A copy of a sizes file with one device at the least width and length of the model's first
    window, and that size in um."""
    window = next(row for row in tech.model_windows() if row.kind == "window" and row.model == model)
    sizes = json.loads(source.read_text())
    sizes[cell][device] = {"w": window.w_from / 1000, "l": window.l_from / 1000}
    path = tmp_path / source.name
    path.write_text(json.dumps(sizes, indent=1))
    return path, (window.w_from / 1000, window.l_from / 1000)


def refused(path, cell):
    with pytest.raises(ValueError) as caught:
        tech.read_sizes(path, cell)
    message = str(caught.value)
    print(f"refused: {message}")
    assert "\n" not in message
    return message


# read_sizes

def test_garbled_file_names_the_file_line_and_column(tmp_path):
    path, line, column = garbled(SIZES, tmp_path, "XRA")
    message = refused(path, "sram8t")
    assert message == f"{path}: bad JSON at line {line} column {column}: Expecting ',' delimiter"


def test_garbled_periphery_file(tmp_path):
    path, line, column = garbled(PERIPHERY, tmp_path, "XKWA")
    message = refused(path, "col_pre")
    assert message.startswith(f"{path}: bad JSON at line {line} column {column}: ")


def test_file_that_is_not_an_object(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text("[]\n")
    assert refused(path, "sram8t") == f"{path} is not a JSON object of cells"


def test_file_that_is_not_text(tmp_path):
    path = tmp_path / "sizes.json"
    data = b'{"sram8t": {"XRA": {"w": 0.42\xff}}}'
    path.write_bytes(data)
    assert refused(path, "sram8t") == f"{path}: not UTF-8 text at byte {data.index(0xff)}"


@pytest.mark.parametrize("key, value, reason", [
    ("w", "0.5", "'0.5', not a number of um"),
    ("l", "0.15", "'0.15', not a number of um"),
    ("w", True, "True, not a number of um"),
    ("w", None, "None, not a number of um"),
    ("w", [0.42], "[0.42], not a number of um"),
    ("w", float("nan"), "nan, not a finite number of um"),
    ("l", float("inf"), "inf, not a finite number of um"),
    ("w", 0, "0, not a positive number of um"),
    ("l", -0.15, "-0.15, not a positive number of um"),
])
def test_bad_size_names_the_file_and_the_key(tmp_path, key, value, reason):
    path = changed(SIZES, tmp_path, "sram8t", "XRA", key, value)
    assert refused(path, "sram8t") == f"{path}: sram8t XRA {key} is {reason}"


def test_a_size_too_large_for_a_float_is_named(tmp_path):
    path = changed(SIZES, tmp_path, "sram8t", "XRA", "w", 10 ** 400)
    assert refused(path, "sram8t") == f"{path}: sram8t XRA w has 401 digits, not a size in um"


def test_string_size_in_the_periphery_file(tmp_path):
    path = changed(PERIPHERY, tmp_path, "col_pre", "XPRE", "w", "0.84")
    assert refused(path, "col_pre") == f"{path}: col_pre XPRE w is '0.84', not a number of um"


@pytest.mark.parametrize("key", ["w", "l"])
def test_missing_size(tmp_path, key):
    path = dropped(SIZES, tmp_path, "sram8t", "XPD1", key)
    assert refused(path, "sram8t") == f"{path}: sram8t XPD1 has no {key}"


@pytest.mark.parametrize("entry", [0.42, [0.42, 0.15], "w=0.42 l=0.15"])
def test_device_entry_that_is_not_an_object(tmp_path, entry):
    path = changed(SIZES, tmp_path, "sram8t", "XAX", None, entry)
    assert refused(path, "sram8t") == f"{path}: sram8t XAX is {entry!r}, not an object with w and l"


def test_cell_section_that_is_not_an_object(tmp_path):
    sizes = json.loads(PERIPHERY.read_text())
    sizes["col_pre"] = ["XPRE", 0.84, 0.15]
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(sizes))
    message = refused(path, "col_pre")
    assert message == f"{path}: col_pre is ['XPRE', 0.84, 0.15], not an object of devices"


def test_missing_cell_and_off_grid_keep_their_messages(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps({"note": "none"}))
    assert refused(path, "sram8t") == f"{path} has no sizes for sram8t"
    width = round(json.loads(SIZES.read_text())["sram8t"]["XRA"]["w"] * 1000) + tech.GRID / 2
    path = changed(SIZES, tmp_path, "sram8t", "XRA", "w", width / 1000)
    assert refused(path, "sram8t") == f"{path}: sram8t XRA width = {width:g} nm is off the 5 nm grid"


def test_file_in_the_working_folder_is_named_from_it(tmp_path, monkeypatch):
    path = changed(SIZES, tmp_path, "sram8t", "XRA", "w", "0.5")
    monkeypatch.chdir(tmp_path)
    assert refused(path, "sram8t") == "sizes.json: sram8t XRA w is '0.5', not a number of um"


def test_good_files_still_read():
    for source, cell in ((SIZES, "sram8t"), (PERIPHERY, "col_pre")):
        sizes = tech.read_sizes(source, cell)
        print(f"{cell} sizes: {sizes}")
        table = json.loads(source.read_text())[cell]
        assert sizes == {device: (round(size["w"] * 1000), round(size["l"] * 1000)) for device, size in table.items()}


# generator runs

def generate(name, tmp_path, *options):
    """Run cells/NAME/layout.py with its outputs in tmp_path."""
    gds, spice = tmp_path / "out" / f"{name}.gds", tmp_path / "out" / f"{name}.spice"
    command = [sys.executable, f"cells/{name}/layout.py", *options, "--gds", str(gds), "--spice", str(spice)]
    result = subprocess.run(command, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)},
                            capture_output=True, text=True, timeout=120)
    print(f"{name} {' '.join(options)}: status {result.returncode}")
    print(result.stdout + result.stderr, end="")
    return result, gds, spice


def wrote(result, gds, spice):
    """The netlist of a run that passed, after checking that it wrote both outputs."""
    assert result.returncode == 0 and gds.stat().st_size > 0 and spice.stat().st_size > 0
    return spice.read_text()


def failed(result, name, *outputs):
    """The one error line of a failed run, after checking that it wrote nothing."""
    assert result.returncode == 1
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{name}: error: ")
    assert "Traceback" not in result.stdout + result.stderr
    for path in outputs:
        assert not path.exists(), f"{path} was written"
    return lines[0]


def test_sram8t_size_in_a_model_window(tmp_path):
    bad, (width, length) = in_window(SIZES, tmp_path, "sram8t", "XRA", "nfet_01v8")
    result, gds, spice = generate("sram8t", tmp_path, "--sizes", str(bad))
    line = failed(result, "sram8t", gds, spice)
    assert line.startswith(f"sram8t: error: XRA: nfet_01v8 W {width:.3f} um L {length:.3f} um is in a model window")


@pytest.mark.parametrize("steps, passes", [(0, True), (-1, False)])
def test_sram8t_at_and_one_step_under_the_least_width(tmp_path, steps, passes):
    least = tech.RECIPES["nfet_01v8_lvt"].min_w
    width = least + steps * tech.GRID
    sizes = changed(SIZES, tmp_path, "sram8t", "XAX", "w", width / 1000)
    result, gds, spice = generate("sram8t", tmp_path, "--sizes", str(sizes))
    if passes:
        assert f"XAX WBL WWL Q VSS sky130_fd_pr__nfet_01v8_lvt w={width / 1000:g} l=" in wrote(result, gds, spice)
    else:
        line = failed(result, "sram8t", gds, spice)
        assert line == f"sram8t: error: XAX: width {width} nm is under the least width of nfet_01v8_lvt ({least} nm)"


def test_sram8t_garbled_file(tmp_path):
    bad, line, column = garbled(SIZES, tmp_path, "XRA")
    result, gds, spice = generate("sram8t", tmp_path, "--sizes", str(bad))
    assert failed(result, "sram8t", gds, spice) == (
        f"sram8t: error: {bad}: bad JSON at line {line} column {column}: Expecting ',' delimiter")


def test_sram8t_string_size(tmp_path):
    bad = changed(SIZES, tmp_path, "sram8t", "XRA", "w", "0.5")
    result, gds, spice = generate("sram8t", tmp_path, "--sizes", str(bad))
    assert failed(result, "sram8t", gds, spice) == f"sram8t: error: {bad}: sram8t XRA w is '0.5', not a number of um"


def test_sram8t_missing_sizes_file(tmp_path):
    missing = tmp_path / "none.json"
    result, gds, spice = generate("sram8t", tmp_path, "--sizes", str(missing))
    assert str(missing) in failed(result, "sram8t", gds, spice)


@pytest.mark.parametrize("steps, passes", [(0, True), (-1, False)])
def test_col_pre_at_and_one_step_under_the_least_length(tmp_path, steps, passes):
    least = tech.rule("poly.1a")
    length = least + steps * tech.GRID
    sizes = changed(PERIPHERY, tmp_path, "col_pre", "XPRE", "l", length / 1000)
    result, gds, spice = generate("col_pre", tmp_path, "--sizes", str(sizes))
    if passes:
        line = next(line for line in wrote(result, gds, spice).splitlines() if line.startswith("XPRE "))
        assert line.endswith(f" l={length / 1000:g}")
    else:
        line = failed(result, "col_pre", gds, spice)
        assert line == f"col_pre: error: XPRE: length {length} nm is under poly.1a ({least} nm)"


@pytest.mark.parametrize("steps", [1, 2])
def test_col_pre_under_the_least_width(tmp_path, steps):
    least = tech.RECIPES["pfet_01v8"].min_w
    sizes = changed(PERIPHERY, tmp_path, "col_pre", "XPRE", "w", (least - steps * tech.GRID) / 1000)
    result, gds, spice = generate("col_pre", tmp_path, "--sizes", str(sizes))
    line = failed(result, "col_pre", gds, spice)
    assert line == (f"col_pre: error: XPRE: width {least - steps * tech.GRID} nm is under the least width of "
                    f"pfet_01v8 ({least} nm)")


def test_col_pre_garbled_file(tmp_path):
    bad, line, column = garbled(PERIPHERY, tmp_path, "XKWA")
    result, gds, spice = generate("col_pre", tmp_path, "--sizes", str(bad))
    assert failed(result, "col_pre", gds, spice).startswith(
        f"col_pre: error: {bad}: bad JSON at line {line} column {column}: ")


def test_good_files_write_both_outputs(tmp_path):
    for name, sizes in (("sram8t", SIZES), ("col_pre", PERIPHERY)):
        result, gds, spice = generate(name, tmp_path, "--sizes", str(sizes))
        assert wrote(result, gds, spice).startswith(f"* {name}: written by") and result.stderr == ""
    assert sorted(path.name for path in (tmp_path / "out").iterdir()) == [
        "col_pre.gds", "col_pre.spice", "sram8t.gds", "sram8t.spice"]


def test_failed_run_leaves_earlier_outputs_alone(tmp_path):
    gds, spice = tmp_path / "out" / "sram8t.gds", tmp_path / "out" / "sram8t.spice"
    gds.parent.mkdir()
    gds.write_text("earlier gds")
    spice.write_text("earlier netlist")
    os.utime(gds, ns=(10**18, 10**18))
    bad, _ = in_window(SIZES, tmp_path, "sram8t", "XRA", "nfet_01v8")
    result, _, _ = generate("sram8t", tmp_path, "--sizes", str(bad))
    failed(result, "sram8t")
    assert gds.read_text() == "earlier gds" and gds.stat().st_mtime_ns == 10**18
    assert spice.read_text() == "earlier netlist"
    assert sorted(path.name for path in gds.parent.iterdir()) == ["sram8t.gds", "sram8t.spice"]


def test_netlist_that_cannot_be_written_leaves_no_gds(tmp_path):
    blocked = tmp_path / "out" / "sram8t.spice"
    blocked.mkdir(parents=True)
    result, gds, _ = generate("sram8t", tmp_path, "--sizes", str(SIZES))
    assert str(blocked) in failed(result, "sram8t", gds)
    assert [path.name for path in blocked.parent.iterdir()] == ["sram8t.spice"]
    assert not any(blocked.iterdir())


# device names against the cell's

def test_a_missing_bitcell_device_is_named(tmp_path):
    sizes = json.loads(SIZES.read_text())
    del sizes["sram8t"]["XAX"]
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    sys.path.insert(0, str(ROOT))
    from cells.periphery import generator
    with pytest.raises(ValueError, match=f"^{path}: sram8t has no size for XAX$"):
        generator("sram8t").load_sizes(path)


def test_a_renamed_periphery_device_is_named(tmp_path):
    sizes = json.loads(PERIPHERY.read_text())
    sizes["col_pre"] = {"XPRE2": sizes["col_pre"]["XPRE"]}
    path = tmp_path / "periphery.json"
    path.write_text(json.dumps(sizes))
    from cells import periphery
    with pytest.raises(ValueError, match=f"^{path}: col_pre has no size for XPRE$"):
        periphery.load_sizes("col_pre", path)
    sizes["col_pre"]["XPRE"] = sizes["col_pre"]["XPRE2"]
    path.write_text(json.dumps(sizes))
    with pytest.raises(ValueError, match=r"col_pre has no device XPRE2 \(it has XPRE\)$"):
        periphery.load_sizes("col_pre", path)


def test_an_odd_periphery_width_is_named_before_the_stack_position(tmp_path):
    width = round(json.loads(PERIPHERY.read_text())["col_pre"]["XPRE"]["w"] * 1000)
    odd = width + tech.GRID * (1 if width // tech.GRID % 2 == 0 else 2)
    path = changed(PERIPHERY, tmp_path, "col_pre", "XPRE", "w", odd / 1000)
    from cells import periphery
    frame = periphery.bitcell_frame()
    with pytest.raises(ValueError, match=f"^XPRE: width {odd} nm can't be centred on the 5 nm grid$"):
        periphery.generator("col_pre").draw(periphery.load_sizes("col_pre", path), frame)
