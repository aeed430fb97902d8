# Mirrored tiling and stacking

import klayout.db as db
import pytest

from agotile import netlist
from agotile.cell import Cell
from agotile.tiling import Tile, grid, meet, placed_box, stack

EDGES = {
    "inside": lambda width, height: (100, 100, 200, 200),
    "centre": lambda width, height: (300, 200, 400, 300),
    "left": lambda width, height: (0, 100, 100, 200),
    "right": lambda width, height: (width - 100, 100, width, 200),
    "bottom": lambda width, height: (100, 0, 200, 100),
    "top": lambda width, height: (100, height - 100, 200, height),
}


def leaf(name="bit", width=600, height=400, **pins):
    """A one-transistor cell with one met1 pin per port, placed as EDGES names it."""
    pins = pins or {"A": "inside"}
    cell = Cell(name, list(pins))
    drain, gate, source, bulk = (list(pins) * 4)[:4]
    cell.add_device("XN", "nfet_01v8", 420, 150, drain, gate, source, bulk)
    for net, edge in pins.items():
        cell.pin(net, "met1", *EDGES[edge](width, height))
    cell.set_size(width, height)
    return cell


def abut(parent, first, second, across, ends=()):
    """One copy of second above (across y) or right of (across x) one copy of first."""
    if across == "y":
        return stack(parent, [Tile(first), Tile(second)], ends=ends)
    return meet(parent, grid(parent, first), grid(parent, second, x=first.width), ends)


# bad inputs

@pytest.mark.parametrize("what, value", [("rows", 0), ("columns", 0), ("rows", -2), ("columns", 1.5)])
def test_bad_count_is_named(what, value):
    with pytest.raises(ValueError, match=rf"bit {what} = {value}\b"):
        grid(Cell("array"), leaf(), **{what: value})


def test_cell_without_a_size():
    cell = Cell("bare", ["A"])
    with pytest.raises(ValueError, match="bare has no size"):
        grid(Cell("array"), cell)


def test_frame_off_the_grid():
    cell = leaf()
    cell.width = 1002
    with pytest.raises(ValueError, match="bit frame width = 1002 nm is off the 5 nm grid"):
        grid(Cell("array"), cell, columns=2)


@pytest.mark.parametrize("origin, what", [({"x": 3}, "x = 3"), ({"y": 1207}, "y = 1207")])
def test_origin_off_the_grid(origin, what):
    with pytest.raises(ValueError, match=f"bit grid {what} nm is off the 5 nm grid"):
        grid(Cell("array"), leaf(), **origin)


@pytest.mark.parametrize("below, above, message", [
    (600, 400, "narrow is 400 nm wide and wide 600 nm"),
    (400, 600, "wide is 600 nm wide and narrow 400 nm"),
])
def test_stacked_cells_of_unequal_width(below, above, message):
    cells = {width: leaf("wide" if width == 600 else "narrow", width) for width in (below, above)}
    with pytest.raises(ValueError, match=f"column: {message}, so they can't be stacked"):
        stack(Cell("column"), [Tile(cells[below]), Tile(cells[above])])


def test_tiles_of_equal_total_width_stack():
    blocks = stack(Cell("column"), [Tile(leaf("wide", 600)), Tile(leaf("narrow", 300), rows=2, columns=2)])
    assert [(block.y, block.width, block.height) for block in blocks] == [(0, 600, 400), (400, 600, 800)]


@pytest.mark.parametrize("across, first_pin, second_pin, pin, other, seam", [
    ("y", "top", "inside", "first_0_0", "second_0_0", "y = 400"),
    ("y", "inside", "bottom", "second_0_0", "first_0_0", "y = 400"),
    ("x", "right", "inside", "first_0_0", "second_0_0", "x = 600"),
    ("x", "inside", "left", "second_0_0", "first_0_0", "x = 600"),
])
def test_pin_that_no_neighbour_meets(across, first_pin, second_pin, pin, other, seam):
    first, second = leaf("first", A=first_pin), leaf("second", A=second_pin)
    message = f"pair: pin A of {pin} on met1 meets no pin of {other} across their seam at {seam} nm"
    with pytest.raises(ValueError, match=message):
        abut(Cell("pair"), first, second, across)


def test_short_across_a_grid_seam():
    nets = lambda row, column: {"A": f"A{column}"}  # noqa: E731
    with pytest.raises(ValueError, match=r"pin A of bit_0_0 \(A0\) on met1 meets pin A of bit_0_1 \(A1\), a short"):
        grid(Cell("array"), leaf(A="right"), columns=2, nets=nets)


def test_short_across_a_stack_seam():
    first, second = leaf("first", A="top"), leaf("second", B="bottom")
    with pytest.raises(ValueError, match=r"pin A of first_0_0 \(A\) on met1 meets pin B of second_0_0 \(B\), a short"):
        abut(Cell("pair"), first, second, "y")


@pytest.mark.parametrize("x, y, message", [(1200, 0, "do not abut"), (600, 400, "share no seam")])
def test_meet_on_blocks_that_do_not_abut(x, y, message):
    parent = Cell("pair")
    first, second = grid(parent, leaf("first")), grid(parent, leaf("second"), x=x, y=y)
    with pytest.raises(ValueError, match=f"pair: first and second {message}"):
        meet(parent, first, second)


# just passing

@pytest.mark.parametrize("across", ["x", "y"])
def test_unmet_pin_on_a_net_in_ends(across):
    first, second = leaf("first", A="right" if across == "x" else "top"), leaf("second")
    abut(Cell("pair"), first, second, across, ends=("A",))
    with pytest.raises(ValueError, match="meets no pin"):
        abut(Cell("pair"), first, second, across, ends=("B",))


@pytest.mark.parametrize("layer, box, covered", [
    ("met1", (100, 350, 200, 450), True),
    ("met1", (100, 400, 200, 500), True),
    ("met1", (100, 300, 200, 395), False),
    ("met2", (100, 350, 200, 450), False),
])
def test_unmet_pin_under_a_parent_shape(layer, box, covered):
    parent = Cell("pair")
    parent.rect(layer, *box)
    if covered:
        abut(parent, leaf("first", A="top"), leaf("second"), "y")
    else:
        with pytest.raises(ValueError, match="pin A of first_0_0 on met1 meets no pin"):
            abut(parent, leaf("first", A="top"), leaf("second"), "y")


def test_parent_shape_that_stops_at_the_seam_does_not_cover_it():
    parent = Cell("pair")
    parent.rect("met1", 100, 300, 200, 400)
    with pytest.raises(ValueError, match="pin A of first_0_0 on met1 meets no pin"):
        abut(parent, leaf("first", A="top"), leaf("second"), "y")


# positions and mirroring

def test_grid_positions_and_mirrors():
    parent = Cell("array")
    block = grid(parent, leaf(), 2, 3, x=1000, y=2000)
    placed = [(p.name, p.x, p.y, p.mirror_x, p.mirror_y) for p in parent.placements]
    print(*placed, sep="\n")
    assert placed == [
        ("bit_0_0", 1000, 2000, False, False), ("bit_0_1", 2200, 2000, False, True),
        ("bit_0_2", 2200, 2000, False, False), ("bit_1_0", 1000, 2800, True, False),
        ("bit_1_1", 2200, 2800, True, True), ("bit_1_2", 2200, 2800, True, False),
    ]
    assert (block.x, block.y, block.width, block.height) == (1000, 2000, 1800, 800)


@pytest.mark.parametrize("row, column, box", [
    (0, 1, (1600, 2100, 1800, 2300)),
    (1, 0, (1400, 2500, 1600, 2700)),
    (1, 1, (1600, 2500, 1800, 2700)),
])
def test_placed_box_of_a_mirrored_copy(row, column, box):
    block = grid(Cell("array"), leaf(), 2, 3, x=1000, y=2000)
    assert placed_box(block.placements[row][column], (400, 100, 600, 300)) == box


# netlist

def test_netlist_has_one_line_per_copy_and_no_multiplier():
    parent = Cell("array")
    nets = lambda row, column: {"A": f"BL{column}", "B": f"WL{row}"}  # noqa: E731
    block = grid(parent, leaf(A="inside", B="centre"), 2, 3, nets=nets)
    parent.set_size(block.width, block.height)
    text = netlist.spice(parent)
    lines = [line for line in text.splitlines() if line.startswith("Xbit_")]
    print(*lines, sep="\n")
    assert sorted(lines) == sorted(f"Xbit_{r}_{c} BL{c} WL{r} bit" for r in range(2) for c in range(3))
    assert text.count(".subckt bit ") == 1
    assert "m=" not in text


# GDS

def write_grid(tmp_path, rows, columns):
    parent = Cell("array")
    cell = leaf(A="right")
    block = grid(parent, cell, rows, columns)
    parent.set_size(block.width, block.height)
    layout = db.Layout()
    layout.read(str(parent.write_gds(tmp_path / "array.gds")))
    return parent, cell, layout


def test_gds_of_a_2x2_grid(tmp_path):
    _, _, layout = write_grid(tmp_path, 2, 2)
    top = layout.top_cell()
    instances = list(top.each_inst())
    print(f"{top.name}: {len(instances)} instances, bbox {top.bbox()}")
    assert [instance.cell.name for instance in instances] == ["bit"] * 4
    outline = db.Box()
    for instance in instances:
        outline += instance.bbox()
    assert outline == top.bbox() == db.Box(0, 0, 1200, 800)


def test_placed_box_agrees_with_the_gds(tmp_path):
    parent, cell, layout = write_grid(tmp_path, 2, 2)
    top = layout.top_cell()
    box = cell.pins[0].box
    written = {(instance.trans * db.Box(*box)).to_s() for instance in top.each_inst()}
    assert written == {db.Box(*placed_box(p, box)).to_s() for p in parent.placements}
    assert len(written) == 4


# names

def test_two_cells_of_one_name_are_refused():
    parent = Cell("array")
    grid(parent, leaf())
    grid(parent, leaf(), x=600, name="B{row}_{column}")
    parent.set_size(1200, 400)
    with pytest.raises(ValueError, match="array: two different cells are named bit"):
        parent.check()


def test_one_cell_placed_twice_passes():
    parent, cell = Cell("array"), leaf()
    grid(parent, cell)
    grid(parent, cell, x=600, name="B{row}_{column}")
    parent.set_size(1200, 400)
    parent.check()


def test_cell_stacked_twice_gives_distinct_instance_names():
    parent, cell = Cell("column"), leaf()
    stack(parent, [Tile(cell), Tile(leaf("spacer")), Tile(cell)])
    names = [placement.name for placement in parent.placements]
    assert len(set(names)) == len(names)


def test_instance_name_used_twice_is_refused():
    parent, cell = Cell("pair"), leaf()
    parent.place(cell, "one", 0, 0)
    with pytest.raises(ValueError, match="instance name one is used twice"):
        parent.place(cell, "one", 600, 0)
