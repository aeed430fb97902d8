# SKY130 technology table
#
# Coordinates are integers in a 1 nm database unit. Rule values are in nm (areas in nm2) and carry
# their names from the SKY130 periphery rules.

import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# text and pin purposes of the routing layers
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

RULES = {
    "difftap.1": 150,     # diff and tap width
    "difftap.3": 270,     # diff and tap spacing
    "difftap.8": 180,     # nwell enclosure of p+ diff
    "difftap.9": 340,     # n+ diff spacing to nwell
    "difftap.10": 180,    # nwell enclosure of n+ tap
    "difftap.11": 130,    # p+ tap spacing to nwell
    "nwell.1": 840,
    "nwell.2a": 1270,
    "poly.1a": 150,       # poly width, the least gate length
    "poly.2": 210,        # poly spacing
    "poly.4": 75,         # poly on field spacing to diff
    "poly.5": 55,         # poly on field spacing to tap
    "poly.7": 250,        # diff extension past a gate
    "poly.8": 130,        # poly extension past diff
    "licon.1": 170,       # licon size
    "licon.2": 170,       # licon spacing
    "licon.5a": 40,       # diff enclosure of licon
    "licon.5c": 60,       # diff enclosure of licon, one direction
    "licon.7": 120,       # tap enclosure of licon, one direction
    "licon.8": 50,        # poly enclosure of licon
    "licon.8a": 80,       # poly enclosure of licon, one direction
    "licon.9": 110,       # poly licon spacing to psdm
    "licon.11": 55,       # diff licon spacing to gate
    "licon.14": 190,      # poly licon spacing to diff and tap
    "licon.15": 100,      # npc enclosure of poly licon
    "npc.1": 270,
    "npc.2": 270,
    "nsd.1": 380,         # implant spacing
    "nsd.2": 380,         # implant width
    "nsd.5a": 125,        # implant enclosure of diff and tap
    "hvtp.1": 380,
    "hvtp.2": 380,
    "hvtp.3": 180,        # hvtp enclosure of its gate
    "lvtn.1a": 380,
    "lvtn.2": 380,
    "lvtn.3a": 180,       # lvtn spacing to another gate
    "lvtn.3b": 235,       # lvtn spacing to a gate along source and drain
    "lvtn.4b": 180,       # lvtn enclosure of its gate
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,           # li enclosure of licon, one direction
    "li.6": 56100,        # li area, nm2
    "ct.1": 170,          # mcon size
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,           # met1 enclosure of mcon
    "m1.5": 60,           # met1 enclosure of mcon, one direction
    "m1.6": 83000,
    "m1.7": 140000,       # met1 hole area, nm2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,         # met1 enclosure of via
    "via.5a": 85,         # met1 enclosure of via, one direction
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,           # met2 enclosure of via
    "m2.5": 85,           # met2 enclosure of via, one direction
    "m2.6": 67600,
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,         # met2 enclosure of via2
    "via2.4a": 85,        # met2 enclosure of via2, one direction
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,           # met3 enclosure of via2
    "m3.6": 240000,
}

# Least width, space and area of each routing layer, and its cut to the layer above.
ROUTING = {
    "poly": {"width": "poly.1a", "space": "poly.2"},
    "li": {"width": "li.1", "space": "li.3", "area": "li.6"},
    "met1": {"width": "m1.1", "space": "m1.2", "area": "m1.6"},
    "met2": {"width": "m2.1", "space": "m2.2", "area": "m2.6"},
    "met3": {"width": "m3.1", "space": "m3.2", "area": "m3.6"},
}
STACK = ["poly", "li", "met1", "met2", "met3"]

# Cut from each layer to the next: (cut layer, size, spacing, enclosure below, one-direction
# enclosure below, enclosure above, one-direction enclosure above).
CUTS = {
    ("poly", "li"): ("licon", "licon.1", "licon.2", "licon.8", "licon.8a", None, "li.5"),
    ("li", "met1"): ("mcon", "ct.1", "ct.2", None, None, "m1.4", "m1.5"),
    ("met1", "met2"): ("via", "via.1a", "via.2", "via.4a", "via.5a", "m2.4", "m2.5"),
    ("met2", "met3"): ("via2", "via2.1a", "via2.2", "via2.4", "via2.4a", "m3.4", None),
}


@dataclass(frozen=True)
class Recipe:
    """Layers that make one device model, and its least sizes."""
    model: str
    polarity: str          # "n" or "p"
    implant: str
    threshold: str | None  # lvtn or hvtp over the gate
    well: str | None
    min_w: int
    min_l: int

    @property
    def spice_name(self):
        return "sky130_fd_pr__" + self.model


RECIPES = {
    "nfet_01v8": Recipe("nfet_01v8", "n", "nsdm", None, None, 360, 150),
    # ngspice has no lvt model under 0.42 um
    "nfet_01v8_lvt": Recipe("nfet_01v8_lvt", "n", "nsdm", "lvtn", None, 420, 150),
    "pfet_01v8_hvt": Recipe("pfet_01v8_hvt", "p", "psdm", "hvtp", "nwell", 420, 150),
    "pfet_01v8": Recipe("pfet_01v8", "p", "psdm", None, "nwell", 420, 150),
}


def rule(name):
    try:
        return RULES[name]
    except KeyError:
        raise ValueError(f"unknown rule {name}") from None


def recipe(model):
    try:
        return RECIPES[model]
    except KeyError:
        raise ValueError(f"unknown model {model}; known: {', '.join(sorted(RECIPES))}") from None


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise ValueError(f"unknown layer {name}") from None


def on_grid(value, what):
    """Return value as an int, or raise when it is off the 5 nm grid."""
    if isinstance(value, float):
        if not value.is_integer():
            raise ValueError(f"{what} = {value} nm is off the {GRID} nm grid")
        value = int(value)
    if value % GRID:
        raise ValueError(f"{what} = {value} nm is off the {GRID} nm grid")
    return value


def snap(value):
    """Round up to the grid."""
    return -(-value // GRID) * GRID


def read_sizes(path, cell, devices=None):
    """Width and length in nm of each device of one cell in a sizes file, which gives them in um.
    With devices given, the file must size exactly those."""
    path = Path(path)
    shown = path.relative_to(Path.cwd()) if path.is_absolute() and path.is_relative_to(Path.cwd()) else path

    # parse the whole file
    try:
        sizes = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{shown}: bad JSON at line {error.lineno} column {error.colno}: {error.msg}") from None
    except UnicodeDecodeError as error:
        raise ValueError(f"{shown}: not UTF-8 text at byte {error.start}") from None
    if not isinstance(sizes, dict):
        raise ValueError(f"{shown} is not a JSON object of cells")
    if cell not in sizes:
        raise ValueError(f"{shown} has no sizes for {cell}")
    if not isinstance(sizes[cell], dict):
        raise ValueError(f"{shown}: {cell} is {sizes[cell]!r}, not an object of devices")

    # check the device names against the cell's
    if devices is not None:
        missing = [name for name in devices if name not in sizes[cell]]
        extra = [name for name in sizes[cell] if name not in devices]
        if missing:
            raise ValueError(f"{shown}: {cell} has no size for {', '.join(missing)}")
        if extra:
            raise ValueError(f"{shown}: {cell} has no device {', '.join(extra)} (it has {', '.join(devices)})")

    # check each size before it is scaled to nm
    out = {}
    for device, size in sizes[cell].items():
        where = f"{shown}: {cell} {device}"
        if not isinstance(size, dict):
            raise ValueError(f"{where} is {size!r}, not an object with w and l")
        nm = {}
        for key in ("w", "l"):
            if key not in size:
                raise ValueError(f"{where} has no {key}")
            value = size[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{where} {key} is {value!r}, not a number of um")
            try:
                finite = math.isfinite(value)
            except OverflowError:
                raise ValueError(f"{where} {key} has {len(str(value))} digits, not a size in um") from None
            if not finite:
                raise ValueError(f"{where} {key} is {value!r}, not a finite number of um")
            if value <= 0:
                raise ValueError(f"{where} {key} is {value!r}, not a positive number of um")
            nm[key] = round(value * 1000, 3)
        out[device] = (on_grid(nm["w"], f"{shown}: {cell} {device} width"),
                       on_grid(nm["l"], f"{shown}: {cell} {device} length"))
    return out


def at_least(value, rule_name, what):
    if value < rule(rule_name):
        raise ValueError(f"{what} = {value} nm is under {rule_name} ({rule(rule_name)} nm)")
    return value


# Sizes of each model that some corner fails, written by design/model_scan.py
WINDOW_TABLE = Path(__file__).with_name("model_windows.tsv")
WINDOW_COLUMNS = ("kind", "model", "w_from", "w_to", "l_from", "l_to", "corners", "reason")


@dataclass(frozen=True)
class Window:
    """Sizes of one model in nm, from <= size < to: the scanned sizes, or a window of failed corners."""
    kind: str
    model: str
    w_from: int
    w_to: int
    l_from: int
    l_to: int
    corners: tuple
    reason: str

    def holds(self, w, l):
        return self.w_from <= w < self.w_to and self.l_from <= l < self.l_to

    def span(self):
        return (f"W {self.w_from / 1000:.3f} to {self.w_to / 1000:.3f} um, "
                f"L {self.l_from / 1000:.3f} to {self.l_to / 1000:.3f} um")


def model_windows(path=WINDOW_TABLE):
    """Rows of the model window table; raise when it is missing or garbled."""
    path = Path(path)
    try:
        stamp = path.stat().st_mtime_ns
    except OSError:
        raise ValueError(f"model window table {path} is missing; run design/model_scan.py") from None
    return _read_windows(str(path), stamp)


@functools.lru_cache(maxsize=8)
def _read_windows(path, _stamp):
    name = Path(path).name
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"model window table {path} can't be read: {error}") from None
    rows = [(n, line) for n, line in enumerate(text.splitlines(), 1) if line.strip() and not line.startswith("#")]
    if not rows or tuple(rows[0][1].split("\t")) != WINDOW_COLUMNS:
        raise ValueError(f"{name}: the first row must name the columns {' '.join(WINDOW_COLUMNS)}")
    windows = []
    for n, line in rows[1:]:
        try:
            windows.append(_window(line.split("\t")))
        except ValueError as error:
            raise ValueError(f"{name} line {n}: {error}: {line!r}") from None
    scanned = {row.model for row in windows if row.kind == "scanned"}
    if not scanned:
        raise ValueError(f"{name}: no scanned rows")
    for row in windows:
        if row.model not in scanned:
            raise ValueError(f"{name}: {row.model} has windows but no scanned row")
    return tuple(windows)


def _window(fields):
    if len(fields) != len(WINDOW_COLUMNS):
        raise ValueError(f"{len(fields)} fields, not {len(WINDOW_COLUMNS)}")
    kind, model, *sizes, corners, reason = fields
    if kind not in ("scanned", "window"):
        raise ValueError(f"unknown kind {kind!r}")
    if not model.strip() or not corners.strip() or not reason.strip():
        raise ValueError("an empty field")
    nm = []
    for size in sizes:
        try:
            value = float(size) * 1000
        except ValueError:
            raise ValueError(f"size {size!r} is not a number") from None
        if not math.isfinite(value) or abs(value - round(value)) > 1e-6 or round(value) % GRID:
            raise ValueError(f"size {size!r} um is off the {GRID} nm grid")
        nm.append(round(value))
    w_from, w_to, l_from, l_to = nm
    if not (0 < w_from < w_to and 0 < l_from < l_to):
        raise ValueError("a size range that is empty or reversed")
    return Window(kind, model, w_from, w_to, l_from, l_to, tuple(corners.split(",")), reason)


def check_model_window(model, w, l, name=None, path=WINDOW_TABLE):
    """Raise unless the size (nm) lies in the scanned sizes of the model and outside its windows."""
    windows = model_windows(path)
    device = f"{name}: " if name else ""
    size = f"{model} W {w / 1000:.3f} um L {l / 1000:.3f} um"
    scanned = [row for row in windows if row.kind == "scanned" and row.model == model]
    if not scanned:
        raise ValueError(f"{device}{model} was not scanned for model windows; run design/model_scan.py")
    if not any(row.holds(w, l) for row in scanned):
        raise ValueError(f"{device}{size} is outside the scanned sizes ({scanned[0].span()}); "
                         "extend and run design/model_scan.py")
    for row in windows:
        if row.kind == "window" and row.model == model and row.holds(w, l):
            raise ValueError(f"{device}{size} is in a model window ({row.span()}) that fails at "
                             f"{', '.join(row.corners)}: {row.reason}")
