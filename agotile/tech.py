# SKY130 technology table
#
# Coordinates are integers in a 1 nm database unit. Rule values are in nm (areas in nm2) and carry
# their names from the SKY130 periphery rules.

from dataclasses import dataclass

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


def at_least(value, rule_name, what):
    if value < rule(rule_name):
        raise ValueError(f"{what} = {value} nm is under {rule_name} ({rule(rule_name)} nm)")
    return value
