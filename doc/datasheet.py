#!/usr/bin/env python3
# sram8t datasheet

import csv
import io
import itertools
import re
import sys
import textwrap
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

from agotile.command import quiet_interrupt  # noqa: E402

quiet_interrupt(__name__, "datasheet")

from agotile.taps import EDGE_GAP  # noqa: E402
from benches.curves import MeasureError, lobes, write_trip  # noqa: E402
from benches.report import read_table  # noqa: E402
from doc.record import RecordError, check_build, signoff_file  # noqa: E402

CELL = "sram8t"
CONFIG = Path("signoff/sram8t.toml")
SPEC = Path("build/signoff/sram8t/spec")
GDS = Path("build/gds/sram8t.gds")
SCHEMATIC = Path("cells/sram8t/sram8t.spice")
HEADER = ["row", "where", "value", "unit", "netlist"]
COLUMNS = {"butterfly": ["v(force)", "v(xdut.q)", "v(xdut.qb)"], "write": ["v(wbl)", "v(xdut.q)", "v(xdut.qb)"]}
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
NUMBERS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}
CONDITION_UNITS = {"temp": "degC", "vdd": "V"}
IMAGES = {"butterfly": "img/sram8t_hold_butterfly.png", "write": "img/sram8t_write_sweeps.png",
          "layout": "img/sram8t_layout.png"}

ROW_NAMES = {
    "hnm": "hold noise margin",
    "rnm": "read noise margin",
    "wmargin": "write margin",
    "drv": "data retention voltage",
    "drv_mc": "data retention voltage, 40 mismatch samples",
    "leak_q0": "hold leakage, stored 0",
    "leak_q1": "hold leakage, stored 1",
    "area": "cell area",
}

PORTS = {
    "WBL": "write bit line, driven to the value being written",
    "RBL": "read bit line, precharged to VDD before a read",
    "WWL": "write word line, high during a write",
    "RWL": "read word line, high during a read",
    "W0": "write-assist gate, high in hold and read, low in the row being written",
    "VDD": "supply",
    "VSS": "ground",
}

ROLES = {
    "XPU1": "pull-up of the Q inverter",
    "XPD1": "pull-down of the Q inverter",
    "XTWA": "write assist, off during a write",
    "XPU2": "pull-up of the QB inverter",
    "XPD2": "pull-down of the QB inverter",
    "XAX": "write access",
    "XRA": "read access",
    "XRWA": "read assist",
}

# GDS layer, legend name, colour, KLayout stipple (1 is hollow), and a matplotlib hatch or, for a
# hollow layer, its line style
LAYOUT_STYLES = [
    ("64/20", "nwell", 0x40a040, 1, "-"),
    ("78/44", "hvtp", 0xe040e0, 1, "--"),
    ("125/44", "lvtn", 0x905020, 1, "--"),
    ("65/20", "diff", 0x20b020, 9, "\\\\\\"),
    ("65/44", "tap", 0x707070, 9, "\\\\\\"),
    ("66/20", "poly", 0xe02020, 5, "///"),
    ("66/44", "licon", 0x202020, 0, ""),
    ("67/20", "li", 0xa050e0, 13, "xx"),
    ("68/20", "met1", 0x3070f0, 2, ".."),
    ("69/20", "met2", 0xf09000, 1, "-"),
    ("70/20", "met3", 0x00a0a0, 1, "-"),
]

Config = namedtuple("Config", "corners benches rows goals ports condition")
Butterfly = namedtuple("Butterfly", "wbl q_forced qb_read qb_forced q_read lobes")


class DatasheetError(Exception):
    """An input is missing, garbled or not from the named run."""


# figures of a run

def read_figures(path):
    """(value, unit, netlist) of a values.csv or of a recorded run, keyed by (row, where)."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    records = list(csv.reader(line for line in path.read_text(errors="replace").splitlines()
                              if line.strip() and not line.startswith("#")))
    if not records or records[0] != HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(HEADER)}")
    figures = {}
    for number, fields in enumerate(records[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path} record {number} has {len(fields)} fields, not {len(HEADER)}")
        row, where, value, unit, netlist = fields
        if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", value.strip()) or (row, where) in figures:
            problem = "comes twice" if (row, where) in figures else f"is not a finite number: {value!r}"
            raise DatasheetError(f"{path} record {number} ({row} at {where}) {problem}")
        figures[(row, where)] = (float(value), unit, netlist)
    if not figures:
        raise DatasheetError(f"{path} holds no figures")
    return figures


def compare_runs(run, recorded, current, path):
    """Refuse unless the sign-off folder holds exactly the figures of the named run."""
    differences = [f"{row} at {where}" for row, where in sorted(set(recorded) | set(current))
                   if recorded.get((row, where)) != current.get((row, where))]
    if differences:
        more = f" and {len(differences) - 3} more" if len(differences) > 3 else ""
        raise DatasheetError(f"{path} is not from run {run}, so its bench outputs are not either (they differ on "
                             f"{', '.join(differences[:3])}{more}). Run signoff again and record it, or name the "
                             "run that it holds.")


def row_figures(row, figures):
    return {where: value for (name, where), (value, _, _) in figures.items() if name == row["name"]}


# rows of the specification

def limit(row):
    return row.get("min", row.get("max"))


def meets(row, value):
    return limit(row) is None or (value >= row["min"] if "min" in row else value <= row["max"])


def bound(row):
    """The limit in words, or none for a row that is only printed."""
    if limit(row) is None:
        return "none"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def read_config(root):
    """Corners, benches, rows, goals and ports of the configuration and of the limits that it includes."""
    try:
        config = tomllib.loads((root / CONFIG).read_text())
        limits = tomllib.loads((root / config["include"]).read_text()) if "include" in config else {}
    except (tomllib.TOMLDecodeError, OSError) as error:
        raise DatasheetError(f"{CONFIG} or the limits it includes can't be read: {error}") from None
    rows = [spec | {"own": False} for spec in limits.get("spec", [])]
    rows += [spec | {"own": True} for spec in config.get("spec", [])]
    if any("name" not in row for row in rows):
        raise DatasheetError(f"a row of {CONFIG} or its limits has no name")

    # read each goal as a bound beside the row whose figure it bounds
    goals = {}
    for goal in limits.get("goal", []) + config.get("goal", []):
        name = str(goal.get("figure", "")).removeprefix("spec.")
        if "value" in goal or not any(row["name"] == name for row in rows):
            raise DatasheetError(f"the goal on {goal.get('figure')} bounds no row of the specification, so the "
                                 "datasheet can't show it")
        goals[name] = goal | {"name": name}
    for row in rows + list(goals.values()):
        if "min" in row and "max" in row:
            raise DatasheetError(f"row {row['name']} has both a min and a max")

    corners = limits.get("corner", []) + config.get("corner", [])
    ports = next((cell.get("ports", "").split() for cell in config.get("cell", []) if cell.get("name") == CELL), [])
    if not corners or not ports:
        raise DatasheetError(f"{CONFIG} and its limits name no {'corner' if not corners else f'ports of {CELL}'}")
    return Config([corner["name"] for corner in corners], {bench["name"] for bench in config.get("bench", [])},
                  rows, goals, ports, corners[0])


def place(where):
    """A place in one spelling, since a run writes temp=-40 where signoff sim writes temp=-40.0."""
    words = []
    for word in where.split(" "):
        name, equals, value = word.partition("=")
        try:
            words.append(f"{name.lower()}={float(value):g}" if equals else word)
        except ValueError:
            words.append(word)
    return " ".join(words)


def expected_places(row, config):
    """The places at which a row must have a figure, or none where any one place will do."""
    if "samples" in row or row.get("figure", "").split(".")[0] not in config.benches:
        return []
    at = sorted(row.get("at", {}).items())
    levels = itertools.product(*[values if isinstance(values, list) else [values] for _, values in at])
    return [place(" ".join([corner] + [f"{name}={value}" for (name, _), value in zip(at, level)]))
            for level in levels for corner in row.get("corners", config.corners)]


def check_rows(config, figures):
    """Refuse a run in which a row has no figure where it is judged."""
    absent = [row["name"] for row in config.rows if not row_figures(row, figures)]
    if absent:
        raise DatasheetError(f"the run has no figures of row{'s' * (len(absent) > 1)} {join(absent)}, so it is "
                             f"older than {CONFIG} or its limits: sign off again and record a new run")
    for row in config.rows:
        found = {place(where) for where in row_figures(row, figures)}
        missing = [where for where in expected_places(row, config) if where not in found]
        if missing:
            raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}")


def worst(values, least_is_worst):
    """(place, value) of the worst figure: the least when the limit is a minimum, else the greatest."""
    if not values:
        raise DatasheetError("no figures to pick the worst from")
    return (min if least_is_worst else max)(values.items(), key=lambda item: item[1])


def corner_figures(config, name, figures):
    """A row's figures at the plain corners, for picking its worst corner."""
    row = next((row for row in config.rows if row["name"] == name), None)
    if row is None:
        raise DatasheetError(f"the limits have no row {name}")
    return {where: value for where, value in row_figures(row, figures).items() if where in config.corners}


# bench outputs

def read_butterfly(folder, wbl, need=Path):
    """The hold butterfly at one WBL level; need(path) gives the path of each file read, or refuses it."""
    stem = f"butterfly_rwl0_wbl{wbl}"
    first = read_table(need(folder / f"{stem}_q.txt"), COLUMNS["butterfly"])
    second = read_table(need(folder / f"{stem}_qb.txt"), COLUMNS["butterfly"])
    curves = (first["v(force)"], first["v(xdut.qb)"], second["v(force)"], second["v(xdut.q)"])
    return Butterfly(wbl, *curves, lobes(*curves))


def worse_butterfly(folder, need=Path):
    """The hold butterflies at the two WBL levels, the one whose smaller lobe is the least first."""
    both = [read_butterfly(folder, wbl, need) for wbl in (0, 1)]
    worse = min(both, key=lambda b: b.lobes.smaller)
    return worse, both[1 - worse.wbl]


def squares(butterfly, resolution=1e-4):
    """Lower-left corner and side of the largest square in each lobe, stored 0 first, as in benches.curves.lobes."""
    import numpy as np

    x_a, y_a = np.asarray(butterfly.q_forced), np.asarray(butterfly.qb_read)
    y_b, x_b = np.asarray(butterfly.qb_forced), np.asarray(butterfly.q_read)
    d_a, d_b = x_a - y_a, x_b - y_b
    order = np.argsort(d_b)
    d_b, x_b = d_b[order], x_b[order]
    d = np.arange(max(d_a[0], d_b[0]), min(d_a[-1], d_b[-1]), resolution)
    first, second = np.interp(d, d_a, x_a), np.interp(d, d_b, x_b)
    side = first - second
    found = []
    for k, expected in ((int(np.argmax(side)), butterfly.lobes.q0), (int(np.argmin(side)), butterfly.lobes.q1)):
        left = min(first[k], second[k])
        found.append((left, left - d[k], abs(side[k])))
        if abs(abs(side[k]) - expected) > 2e-3:
            raise DatasheetError(f"the butterfly with WBL {'at VDD' if butterfly.wbl else 'at 0'} has more than "
                                 "two lobes, so its squares can't be drawn")
    return found


def read_write_sweeps(folder, need=Path):
    sweeps, trips = {}, {}
    for writing in (0, 1):
        sweep = sweeps[writing] = read_table(need(folder / f"write_trip_{writing}.txt"), COLUMNS["write"])
        trips[writing] = write_trip(sweep["v(wbl)"], sweep["v(xdut.q)"], sweep["v(xdut.qb)"], writing)
    return sweeps, trips


# schematic and layout

def read_devices(root):
    if not (root / SCHEMATIC).is_file():
        raise DatasheetError(f"{SCHEMATIC} is missing")
    devices = []
    for line in (root / SCHEMATIC).read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        if fields[0] not in ROLES:
            raise DatasheetError(f"the datasheet has no role for device {fields[0]}")
        try:
            devices.append({"name": fields[0], "model": fields[5].split("__")[-1], "drain": fields[1],
                            "gate": fields[2], "source": fields[3], "w": float(params["w"]), "l": float(params["l"])})
        except (IndexError, KeyError, ValueError):
            raise DatasheetError(f"{SCHEMATIC}: device line is garbled: {line.strip()}") from None
    if not devices:
        raise DatasheetError(f"{SCHEMATIC} holds no devices")
    return devices


def read_layout(root, ports):
    """Tile width and height in um, and the metal of each port's label."""
    import klayout.db as db

    from agotile.tech import LABELS

    if not (root / GDS).is_file():
        raise DatasheetError(f"{GDS} is missing: run make gds")
    layout = db.Layout()
    layout.read(str(root / GDS))
    top = layout.cell(CELL)
    if top is None:
        raise DatasheetError(f"{GDS} has no cell {CELL}")
    metals = {}
    for metal, (layer, datatype) in LABELS.items():
        index = layout.find_layer(layer, datatype)
        for shape in [] if index is None else top.shapes(index).each():
            if shape.is_text():
                metals[shape.text_string] = metal
    missing = [port for port in ports if port not in metals]
    if missing:
        raise DatasheetError(f"{GDS} has no label for port {', '.join(missing)}")
    box = top.dbbox()
    return box.width(), box.height(), {port: metals[port] for port in ports}


# plots

def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is needed for the plots: pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "lines.linewidth": 1.2})
    return plt


def save(plt, figure, path, run):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, metadata={"Software": "doc/datasheet.py",
                                             "Description": f"generated by doc/datasheet.py from run {run}"})
    plt.close(figure)
    print(f"datasheet: wrote doc/img/{path.name} ({path.stat().st_size // 1024} kB)")


def plot_butterfly(butterfly, corner, supply, run, path):
    plt = pyplot()
    from matplotlib.patches import Rectangle

    figure, axes = plt.subplots(figsize=(3.6, 3.6))
    axes.plot(butterfly.q_forced, butterfly.qb_read, color="tab:blue", label="QB, Q forced")
    axes.plot(butterfly.q_read, butterfly.qb_forced, color="tab:red", label="Q, QB forced")
    for (x, y, side), name in zip(squares(butterfly), ("stored 0", "stored 1")):
        axes.add_patch(Rectangle((x, y), side, side, fill=False, color="black", linewidth=0.8))
        axes.annotate(f"{name}\n{side:.3f} V", (x + side / 2, y + side / 2), ha="center", va="center", fontsize=7)
    axes.set_title(f"Hold butterfly, {corner}, WBL at {'VDD' if butterfly.wbl else '0'}\nrun {run}")
    axes.set(xlabel="Q (V)", ylabel="QB (V)", xlim=(0, supply), ylim=(0, supply), aspect="equal")
    axes.grid(linewidth=0.3)
    axes.legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    save(plt, figure, path, run)


def plot_write(sweeps, trips, corner, run, path):
    plt = pyplot()
    supply = trips[0].start
    figure, panels = plt.subplots(1, 2, figsize=(6.4, 2.8), sharey=True)
    for writing, axes in zip((0, 1), panels):
        sweep, level = sweeps[writing], trips[writing].level
        axes.plot(sweep["v(wbl)"], sweep["v(xdut.q)"], color="tab:blue", label="Q")
        axes.plot(sweep["v(wbl)"], sweep["v(xdut.qb)"], color="tab:red", label="QB")
        axes.axvline(level, color="black", linestyle="--", linewidth=0.8)
        axes.annotate(f"V{writing} = {level:.3f} V", (level, supply / 2), xytext=(4, 0),
                      textcoords="offset points", fontsize=7)
        axes.set_title(f"Write of {writing}, WBL {'rises from 0' if writing else 'falls from VDD'}")
        axes.set(xlabel="WBL (V)", xlim=(0, supply))
        axes.grid(linewidth=0.3)
    panels[0].set_ylabel("node voltage (V)")
    panels[0].legend(loc="center left", fontsize=7)
    figure.suptitle(f"Write sweeps at {corner}, run {run}", fontsize=9)
    figure.tight_layout()
    save(plt, figure, path, run)


def plot_layout(root, width, height, run, path):
    plt, figure, _ = draw_layout(root / GDS, width, height, f"sram8t tile, run {run}")
    save(plt, figure, path, run)


def draw_layout(gds, width, height, title, columns=380, labels=True):
    """Figure and axes of a layout picture, drawn columns pixels wide, with the legend at its right."""
    plt = pyplot()
    import klayout.db as db
    import klayout.lay as lay
    import matplotlib.image as image
    from matplotlib.patches import Patch

    # draw the layout with KLayout's layout view in the picture's styles
    view = lay.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("default-text-size", "0.12")):
        view.set_config(key, value)
    view.load_layout(str(gds), False)
    dashed = view.add_line_style("dashed", 0b111111000000, 12)
    view.clear_layers()
    texts = [(source, "", 0x000000, None, "") for source in ("68/5", "69/5", "70/5") if labels]
    for source, _, colour, stipple, pattern in LAYOUT_STYLES + texts:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = node.frame_color = colour
        if stipple is not None:
            node.dither_pattern = stipple
        if stipple == 1:
            node.width = 2
            if pattern == "--":
                node.line_style = dashed
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Place the axes at the rendered size, so that the stipples are not resampled.
    rows = round(columns * height / width)
    box = db.DBox(0, 0, width, height)
    view.zoom_box(box)
    png = view.get_pixels_with_options(columns, rows, 0, 1, 0, box).to_png_data()
    figure = plt.figure(figsize=((columns + 220) / 100, (rows + 80) / 100), dpi=100)
    axes = figure.add_axes((55 / (columns + 220), 45 / (rows + 80), columns / (columns + 220), rows / (rows + 80)))
    axes.imshow(image.imread(io.BytesIO(png), format="png"), extent=(0, width, 0, height), interpolation="none")
    axes.set(xlabel="x (um)", ylabel="y (um)", title=title)
    legend = []
    for _, name, colour, stipple, hatch in LAYOUT_STYLES:
        rgb = f"#{colour:06x}"
        if stipple == 1:
            legend.append(Patch(facecolor="none", edgecolor=rgb, linewidth=1.5, linestyle=hatch, label=name))
        else:
            legend.append(Patch(facecolor="white" if hatch else rgb, edgecolor=rgb, hatch=hatch, label=name))
    axes.legend(handles=legend, loc="center left", bbox_to_anchor=(1.03, 0.5), fontsize=7, frameon=False)
    return plt, figure, axes


# document

def cell_text(value):
    return f"{value:#.3g}".rstrip(".")


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(map(str, widths)), ""]
    for row in [header] + rows:
        lines += [("   * -" if k == 0 else "     -") + (f" {cell}" if cell else "") for k, cell in enumerate(row)]
    return "\n".join(lines) + "\n"


def paragraph(text):
    # keep an inline literal on one line
    text = re.sub(r"``[^`]+``", lambda m: m.group(0).replace(" ", "\0"), text)
    return textwrap.fill(text, 100, break_on_hyphens=False).replace("\0", " ") + "\n"


def heading(title, underline):
    return f"{title}\n{underline * len(title)}\n"


def join(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def result_tables(config, figures):
    """The binding rows by corner, the rows judged at one place, and the sampled corner."""
    stretch = {row["name"].removesuffix("_goal"): row for row in config.rows
               if row.get("stretch") and row["name"].endswith("_goal")}
    by_corner, single, sampled = [], [], None
    for row in config.rows:
        if row["own"] or row.get("stretch"):
            continue
        values = row_figures(row, figures)
        goal = bound(stretch[row["name"]]) if row["name"] in stretch else ""
        first = [ROW_NAMES.get(row["name"], row.get("about", row["name"])), row.get("unit", ""), bound(row), goal]
        if set(values) == set(config.corners):
            by_corner.append(first + [cell_text(values[corner]) for corner in config.corners])
        elif "samples" in row:
            worst_place, worst_value = worst(values, "min" in row)
            other_place, other_value = worst(values, "min" not in row)
            sampled, worst_sample = SAMPLE.match(worst_place).groups()
            single.append(first + [f"worst {cell_text(worst_value)} (sample {worst_sample}), "
                                   f"{'greatest' if 'min' in row else 'least'} {cell_text(other_value)} "
                                   f"(sample {SAMPLE.match(other_place)[2]})"])
        else:
            where, value = worst(values, "min" in row)
            single.append(first + [f"{cell_text(value)} ({where if where in config.corners else 'the tile'})"])
    return by_corner, single, sampled


def own_table(config, figures):
    """The configuration's own rows by corner, with the conditions that a row adds to its corners."""
    table = []
    for row in config.rows:
        if not row["own"]:
            continue
        goal = config.goals.get(row["name"])
        cells = [row["name"], row.get("about", ""), row.get("unit", ""),
                 bound(row) + (f", goal {bound(goal)}" if goal else "")]
        for corner in config.corners:
            cells.append(", ".join(" ".join([cell_text(value)] + [condition_text(word) for word in where.split()[1:]])
                                   for where, value in row_figures(row, figures).items() if where.split()[0] == corner))
        table.append(cells)
    return table


def condition_text(word):
    """A condition as the datasheet writes it, "at -40 degC" for temp=-40.0."""
    name, equals, value = word.partition("=")
    try:
        return f"at {float(value):g} {CONDITION_UNITS[name.lower()]}"
    except (KeyError, ValueError):
        return f"at {name} {value}" if equals else word


def verdict_text(config, figures):
    """A sentence on the limits, and one on each kind of missed goal."""
    def misses(row):
        return not all(meets(row, value) for value in row_figures(row, figures).values())

    failed = [ROW_NAMES.get(row["name"], row["name"]) for row in config.rows if not row.get("stretch") and misses(row)]
    missed = [ROW_NAMES.get(row["name"].removesuffix("_goal"), row["name"]) for row in config.rows
              if row.get("stretch") and misses(row)]
    text = f"The run misses the limit of the {join(failed)}." if failed else \
        "Every row meets its limit wherever it is judged."
    if missed:
        text += f" The stretch goals of the {join(missed)} are missed."
    missed = [name for name, goal in config.goals.items() if misses(goal)]
    if missed:
        text += f" The goal{'s' * (len(missed) > 1)} on {join(missed)} {'are' if len(missed) > 1 else 'is'} missed."
    return text


def verdict_notice(run, verdict, open_items):
    """A warning at the top of a datasheet whose run is not signed off."""
    if verdict == "PASS":
        return None
    return (".. warning::\n\n"
            + textwrap.fill(f"Run {run} ended SIGNOFF {verdict}, so this datasheet is not that of a signed-off "
                            f"cell. The open items, each listed in signoff/pending with its reason, are "
                            f"{join(open_items)}.", 96, initial_indent="   ", subsequent_indent="   ") + "\n")


def write_document(path, run, verdict, config, figures, devices, layout, butterflies, corners):
    width, height, metals = layout
    butterfly, other = butterflies
    hnm_corner, write_corner = corners
    model = {device["name"]: device["model"] for device in devices}
    read_assist = next(device for device in devices if device["name"] == "XRWA")
    level = "VDD" if butterfly.wbl else "0"
    by_corner, single, sampled = result_tables(config, figures)
    own = own_table(config, figures)

    out = [f".. generated by doc/datasheet.py from run {run}; do not edit\n", heading("sram8t datasheet", "=")]
    notice = verdict_notice(run, *verdict)
    if notice:
        out.append(notice)
    out.append(paragraph(
        "sram8t is a read-decoupled dual-port 8T SRAM bitcell for SKY130 with a series write-assist device, "
        "after section II of \"Design and Analysis of an 8T Read Decoupled Dual Port SRAM Cell for Low Power "
        "High Speed Applications\". A cross-coupled latch holds the stored value at Q. The write port is one "
        "access device from WBL to Q, and the read port is a two-device stack from RBL to VSS whose lower gate "
        "is QB, so a read never loads the storage nodes. A third device in series with the Q pull-down, gated "
        "by W0, weakens the latch while a 1 is written."))
    out.append(paragraph(
        f"The tile measures {width:g} um by {height:g} um, including its well and substrate taps. "
        "An array repeats it mirrored, so word-line contacts and bit lines are shared on its edges, and the "
        "substrate taps of two mirrored rows face each other across their shared edge."))

    out.append(heading("Ports", "-"))
    out.append(paragraph("Q and QB are labelled on met1, so that a testbench can reach them after extraction."))
    out.append(list_table(["port", "layer", "function"],
                          [[port, metals[port], PORTS.get(port, "")] for port in metals], [10, 10, 80]))

    out.append(heading("Operation", "-"))
    out.append(paragraph(
        "In hold, W0 is high and both word lines are low. WBL can rest at either rail. To read, you precharge "
        "RBL to VDD and raise RWL. A stored 0 leaves QB high, so the read stack discharges RBL, and a stored 1 "
        "leaves RBL high. To write, you drive WBL to the value, raise WWL and lower W0 in that row. W0 low "
        "turns off the write assist, which opens the pull-down path of Q, so the access device can raise Q "
        "against the latch when a 1 is written. A read and a write can run in the same cycle on two different "
        "rows."))
    out.append(list_table(["mode", "WWL", "RWL", "W0", "bit lines"], [
        ["hold", "low", "low", "high", "RBL at VDD, WBL at 0 or VDD"],
        ["read", "low", "high", "high", "RBL precharged to VDD, falls for a stored 0"],
        ["write", "high", "low", "low", "WBL at the value to write"],
    ], [12, 10, 10, 10, 58]))

    out.append(heading("Devices", "-"))
    out.append(paragraph("Widths and lengths are those of the design's size table (design/sizes.json) and are "
                         "in um."))
    out.append(list_table(["device", "model", "W", "L", "gate", "drain, source", "role"], [
        [d["name"], d["model"], f"{d['w']:g}", f"{d['l']:g}", d["gate"], f"{d['drain']}, {d['source']}",
         ROLES[d["name"]]] for d in devices
    ], [9, 18, 7, 7, 8, 14, 37]))

    out.append(heading("Threshold choices", "~"))
    out.append(paragraph(
        "The paper gives the latch and both assist devices a high threshold to cut standby leakage, and both "
        "access devices a low threshold for speed. SKY130 offers a high-threshold pfet, so the pull-ups keep "
        f"the paper's choice as {model['XPU1']}, and the write access keeps its low threshold as {model['XAX']}. "
        "The low threshold also helps a write of 1, because Q then rises only to about VDD less the threshold "
        "of the access device and must still pass the trip point of the QB inverter. The other devices differ "
        "from the paper as below. The paper's widths and its 90 nm figures are not carried over."))
    out.append(list_table(["device", "paper", "sram8t", "reason"], [
        ["XPD1, XPD2, XTWA", "high Vt", model["XPD1"],
         "SKY130 has no high-threshold nfet, so the standard device is used."],
        ["XRWA", "high Vt", f"{read_assist['model']}, L = {read_assist['l']:g} um",
         "SKY130 has no high-threshold nfet. The longer channel cuts the leakage that would otherwise pull "
         "down the precharged RBL while a 1 is read."],
        ["XRA", "low Vt", model["XRA"],
         "SKY130 has no model of nfet_01v8_lvt narrower than 0.42 um. A low-threshold read access would also "
         "add its subthreshold leakage to RBL from every unselected cell of the column, and the keeper must hold "
         "the precharged RBL against that current."],
    ], [16, 10, 26, 48]))

    out.append(heading("Results", "-"))
    out.append(paragraph(
        f"The figures are those of the sign-off run {run}, made by ``signoff run {CONFIG}`` on the netlist "
        f"extracted from the layout at {config.condition['vdd']:g} V and {config.condition['temp']:g} degC. "
        "Where WBL can rest at either rail, each figure is the worse of the two. The read noise margin equals "
        "the hold noise margin because the read port does not load the storage nodes."))
    out.append(list_table(["row", "unit", "limit", "stretch goal"] + config.corners, by_corner,
                          [26, 6, 12, 12] + [8] * len(config.corners)))
    out.append(paragraph("The rows below are judged at one place each."
                         + (f" The mismatch samples are taken at {sampled}." if sampled else "")))
    out.append(list_table(["row", "unit", "limit", "stretch goal", "figure"], single, [30, 6, 12, 12, 40]))
    out.append(paragraph(verdict_text(config, figures) + f" Run {run} ended SIGNOFF {verdict[0]}."))
    text = f"The sign-off configuration adds {NUMBERS.get(len(own), len(own))} row{'s' * (len(own) != 1)} of its own."
    if any(limit(row) is None for row in config.rows if row["own"]):
        text += " A row without a limit is printed and gates nothing."
    out.append(paragraph(text))
    out.append(list_table(["row", "what it gives", "unit", "limit"] + config.corners, own,
                          [12, 38, 6, 9] + [7] * len(config.corners)))

    out.append(heading("Hold butterfly", "~"))
    out.append(paragraph(
        f"The hold noise margin is least at {hnm_corner}. The two WBL levels give margins there that are "
        f"{(other.lobes.smaller - butterfly.lobes.smaller) * 1e6:.2g} uV apart, and the plot shows the worse, "
        f"WBL at {level}. Each curve is one node read while the other is forced, and the margin is the side of "
        "the largest square in the smaller lobe."))
    out.append(f".. figure:: {IMAGES['butterfly']}\n\n"
               f"   Hold butterfly at {hnm_corner} with WBL at {level}, from run {run}.\n")

    out.append(heading("Write sweeps", "~"))
    out.append(paragraph(
        f"The write margin is least at {write_corner}. With WWL high and W0 low, WBL is swept from the rail "
        "that holds the opposite value. A held 1 is written to 0 at V0 and a held 0 to 1 at V1, and the margin "
        "is the smaller of V0 and VDD less V1."))
    out.append(f".. figure:: {IMAGES['write']}\n\n   Write sweeps at {write_corner}, from run {run}.\n")

    out.append(heading("Layout", "-"))
    out.append(paragraph(
        "The tile holds three vertical diffusions: the write port with the Q pull-down and its write assist, "
        "the read port with the QB pull-down, and the two pull-ups in the nwell on the right. A substrate tap "
        f"runs along the bottom edge, {EDGE_GAP / 1000:g} um inside it, and a well tap sits above the pull-ups. The word lines run on met3 and the "
        "bit lines and supplies on met2."))
    signed = "signed off in" if verdict[0] == "PASS" else "of"
    out.append(f".. figure:: {IMAGES['layout']}\n\n"
               f"   The sram8t tile {signed} run {run}. The implant, npc, mcon and via layers are not\n"
               "   shown.\n")
    path.write_text("\n".join(out))
    print(f"datasheet: wrote doc/{path.name}")


# command

def check_tables(tables, corner, computed, figure, run):
    # a recomputed figure must agree with the six digits that values.csv keeps
    if abs(computed - figure) > 1e-5 * max(abs(figure), 1.0):
        raise DatasheetError(f"the {tables} at {corner} give {computed:.6g} V, the run's figure there is {figure:g} V, "
                             f"so they are not from run {run}")


def build(run, root=ROOT):
    root = Path(root)
    print(f"datasheet: run {run}")

    # tie the build to the named run
    if not run.startswith(f"{CELL}-"):
        raise DatasheetError(f"run {run} is not a run of {CELL}: its name must start with {CELL}-")
    verdict = check_build(root, run)
    print(f"datasheet: the sizes, schematic and GDS are those of run {run}, which ended SIGNOFF {verdict[0]}")

    # tie the sign-off folder to the named run
    recorded = read_figures(root / "doc" / "runs" / f"{run}.csv")
    compare_runs(run, recorded, read_figures(signoff_file(root, CELL, SPEC / "values.csv", run)), SPEC / "values.csv")
    print(f"datasheet: {SPEC / 'values.csv'} holds the figures of run {run}")

    # check that every row has its figures
    config = read_config(root)
    check_rows(config, recorded)
    print(f"datasheet: every one of {len(config.rows)} rows has its figures")

    # pick the worst corners, and tie the bench tables there to the run by the margin that they give
    def need(path):
        return signoff_file(root, CELL, path.relative_to(root), run)

    hnm_corner, hnm = worst(corner_figures(config, "hnm", recorded), True)
    butterfly, other = worse_butterfly(root / SPEC / "butterfly" / hnm_corner, need)
    check_tables("butterfly tables", hnm_corner, butterfly.lobes.smaller, hnm, run)
    print(f"datasheet: least hold noise margin at {hnm_corner}, WBL at {'VDD' if butterfly.wbl else '0'}")
    write_corner, margin = worst(corner_figures(config, "wmargin", recorded), True)
    sweeps, trips = read_write_sweeps(root / SPEC / "write_trip" / write_corner, need)
    check_tables("write sweeps", write_corner, min(trips[0].level, trips[0].start - trips[1].level), margin, run)
    print(f"datasheet: least write margin at {write_corner}")

    # draw the plots and write the document
    devices = read_devices(root)
    width, height, metals = read_layout(root, config.ports)
    doc = root / "doc"
    plot_butterfly(butterfly, hnm_corner, trips[0].start, run, doc / IMAGES["butterfly"])
    plot_write(sweeps, trips, write_corner, run, doc / IMAGES["write"])
    plot_layout(root, width, height, run, doc / IMAGES["layout"])
    write_document(doc / "datasheet.rst", run, verdict, config, recorded, devices, (width, height, metals),
                   (butterfly, other), (hnm_corner, write_corner))


def main(argv=None, root=ROOT):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or not re.fullmatch(r"[\w.-]+", argv[0]):
        print("usage: python3 doc/datasheet.py RUN (a run recorded in doc/runs, e.g. sram8t-2026-12-24)",
              file=sys.stderr)
        return 2
    try:
        build(argv[0], root)
    except (DatasheetError, MeasureError, RecordError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
