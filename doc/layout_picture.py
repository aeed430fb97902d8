#!/usr/bin/env python3
# rf8x8 layout picture

import argparse
import sys
from pathlib import Path

DOC = Path(__file__).resolve().parent
ROOT = DOC.parent
for folder in (ROOT, DOC, ROOT / "cells"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from agotile.command import quiet_interrupt  # noqa: E402

quiet_interrupt(__name__, "layout picture")

import datasheet  # noqa: E402
import periphery  # noqa: E402
from agotile.tech import LABELS, LAYERS, PINS  # noqa: E402

GDS = Path("build/gds/rf8x8.gds")
IMAGE = Path("doc/img/rf8x8_layout.png")
MACRO = periphery.generator("rf8x8")
PIXELS = 660
LEFT, RIGHT, BOTTOM, TOP = 110, 230, 62, 86


class PictureError(Exception):
    """The GDS is missing or does not hold the cells that the picture marks."""


# layout

def read_top(gds):
    import klayout.db as db

    if not gds.is_file():
        default = gds.resolve() == (ROOT / GDS).resolve()
        raise PictureError(f"{shown(gds)} is missing" + (": run make gds" if default else ""))
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{shown(gds)} has {len(tops)} top cells, not one")
    return layout, tops[0]


def edge_pins(top):
    """(name, side, position along that side) of each pin that meets the edge of the cell."""
    import klayout.db as db

    layout, frame = top.layout(), top.dbbox()
    pins = []
    for metal, (layer, datatype) in LABELS.items():
        texts, shapes = layout.find_layer(layer, datatype), layout.find_layer(*PINS[metal])
        if texts is None or shapes is None:
            continue
        boxes = [shape.dbbox() for shape in top.shapes(shapes).each() if not shape.is_text()]
        for text in top.shapes(texts).each():
            if not text.is_text():
                continue
            point = db.DPoint(text.dtext.x, text.dtext.y)
            for box in (box for box in boxes if box.contains(point)):
                # Name a pin that reaches the right edge there, so that a bus along a whole edge is named
                # at its right end, clear of the pins along that edge.
                if box.right >= frame.right:
                    pins.append((text.text_string, "right", box.center().y))
                elif box.left <= frame.left:
                    pins.append((text.text_string, "left", box.center().y))
                elif box.bottom <= frame.bottom:
                    pins.append((text.text_string, "bottom", box.center().x))
                elif box.top >= frame.top:
                    pins.append((text.text_string, "top", box.center().x))
    return pins


def blocks(top, pins):
    """Boxes of the row_w0 drivers and of the columns from the left, and the y span of each cell
    in a column."""
    drivers = [inst.dbbox() for inst in top.each_inst() if inst.cell.name == "row_w0"]
    placed = sorted((inst for inst in top.each_inst() if inst.cell.name == "rf8x8_col"), key=lambda i: i.dbbox().left)
    columns = [inst.dbbox() for inst in placed]
    if (columns or top.name == "rf8x8") and (len(columns), len(drivers)) != (MACRO.COLUMNS, MACRO.ROWS):
        raise PictureError(f"{top.name} holds {len(columns)} columns and {len(drivers)} drivers, "
                           f"not {MACRO.COLUMNS} and {MACRO.ROWS}")

    # check the replica against the column that drives REP
    if columns:
        replica = columns[MACRO.REPLICA]
        rep = [position for name, side, position in pins if name == "REP" and side == "bottom"]
        if len(rep) != 1 or not replica.left < rep[0] < replica.right:
            raise PictureError(f"REP does not leave column {MACRO.REPLICA}, which the picture marks as the replica")

    # stack the parts of one column, joining the bitcells
    parts = {}
    for inst in placed[0].cell.each_inst() if placed else []:
        box = inst.dbbox().transformed(placed[0].dcplx_trans)
        low, high, count = parts.get(inst.cell.name, (box.bottom, box.top, 0))
        parts[inst.cell.name] = (min(low, box.bottom), max(high, box.top), count + 1)
    return drivers, columns, parts


def guard_ring(top):
    """Outer box of the tap drawn in the top cell itself, which is the guard ring, or None."""
    index = top.layout().find_layer(*LAYERS["tap"])
    boxes = [] if index is None else [shape.dbbox() for shape in top.shapes(index).each()]
    return boxes[0] if len(boxes) == 1 else None


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# picture

def draw(gds, path):
    from matplotlib.lines import Line2D
    from matplotlib.patches import Rectangle
    from matplotlib.transforms import ScaledTranslation, blended_transform_factory

    # keep the layout, which owns the cell
    layout, top = read_top(gds)
    frame = top.dbbox()
    width, height = frame.width(), frame.height()
    pins = edge_pins(top)
    drivers, columns, parts = blocks(top, pins)
    ring = guard_ring(top)
    print(f"layout picture: {top.name} is {width:g} um by {height:g} um, with {len(pins)} pins at its edges, "
          f"{len(columns)} columns and {len(drivers)} drivers")
    plt, figure, axes = datasheet.draw_layout(gds, width, height, f"{top.name}, {width:g} um x {height:g} um",
                                              columns=PIXELS, labels=False)

    # widen the margins for the pin names and the marks
    rows = axes.images[0].get_array().shape[0]
    across, up = PIXELS + LEFT + RIGHT, rows + BOTTOM + TOP
    figure.set_size_inches(across / 100, up / 100)
    axes.set_position((LEFT / across, BOTTOM / up, PIXELS / across, rows / up))
    axes.get_legend().set_bbox_to_anchor((1 + 120 / PIXELS, 0.5))
    axes.tick_params(axis="x", pad=13)
    axes.tick_params(axis="y", pad=25)
    axes.set_title(axes.get_title(), pad=34)

    def place(side, offset):
        """A transform to data along the side and to points out from it."""
        along = (axes.transData, axes.transAxes) if side in ("top", "bottom") else (axes.transAxes, axes.transData)
        shift = {"left": (-offset, 0), "right": (offset, 0), "bottom": (0, -offset), "top": (0, offset)}[side]
        return blended_transform_factory(*along) + ScaledTranslation(shift[0] / 72, shift[1] / 72,
                                                                     figure.dpi_scale_trans)

    # name the pins at the edges
    aligns = {"left": ("right", "center"), "right": ("left", "center"), "bottom": ("center", "top"),
              "top": ("center", "bottom")}
    for name, side, position in pins:
        x, y = {"left": (0, position), "right": (1, position), "bottom": (position, 0), "top": (position, 1)}[side]
        horizontal, vertical = aligns[side]
        axes.text(x, y, name, transform=place(side, 4), ha=horizontal, va=vertical, fontsize=6)

    # bracket the drivers and the columns along the top, and the parts of a column at the right
    spans = []
    if drivers:
        spans.append((min(box.left for box in drivers), max(box.right for box in drivers), "row_w0", "black"))
    for k, box in enumerate(columns):
        replica = k == MACRO.REPLICA
        spans.append((box.left, box.right, f"{k}\nreplica" if replica else str(k), "tab:red" if replica else "black"))
    for low, high, name, colour in spans:
        gap = 0.08 * (high - low)
        axes.add_line(Line2D([low + gap, high - gap], [1, 1], transform=place("top", 14), color=colour, linewidth=1,
                             clip_on=False))
        axes.text((low + high) / 2, 1, name, transform=place("top", 16), ha="center", va="bottom", fontsize=7,
                  color=colour, linespacing=1.0)
    for name, (low, high, count) in parts.items():
        gap = 0.08 * min(high - low, 3)
        axes.add_line(Line2D([1, 1], [low + gap, high - gap], transform=place("right", 22), color="black",
                             linewidth=1, clip_on=False))
        label = f"{name} x {count}" if count > 1 else name
        axes.text(1, (low + high) / 2, label, transform=place("right", 25), ha="left", va="center", fontsize=7)

    # outline the replica column, and point at the ring's corner
    if columns:
        box = columns[MACRO.REPLICA]
        axes.add_patch(Rectangle((box.left, box.bottom), box.width(), box.height(), fill=False,
                                 edgecolor="tab:red", linewidth=1.5, linestyle=(0, (4, 2))))
    if ring:
        axes.annotate("guard ring", (ring.right - 0.1, ring.top - 0.1), xytext=(frame.right + 0.5, 1),
                      textcoords=place("top", 16), ha="left", va="bottom", fontsize=7,
                      arrowprops={"arrowstyle": "-", "linewidth": 0.8})

    # write the picture, naming its generator and source in a text chunk
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": "doc/layout_picture.py",
                                             "Description": f"made by doc/layout_picture.py from {shown(gds)}"})
    plt.close(figure)
    print(f"layout picture: wrote {shown(path)} ({path.stat().st_size // 1024} kB, {across} x {up} pixels)")


# command

def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the picture of the rf8x8 layout for the README.")
    parser.add_argument("--gds", type=Path, default=ROOT / GDS)
    parser.add_argument("--out", type=Path, default=ROOT / IMAGE)
    args = parser.parse_args(argv)
    try:
        draw(args.gds, args.out)
    except (PictureError, datasheet.DatasheetError) as error:
        print(f"layout picture: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
