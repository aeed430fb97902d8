# Shared-diffusion MOS stacks and the cross-coupled pair

from dataclasses import dataclass, field

from . import tech
from .tech import rule


@dataclass
class Gate:
    name: str
    net: str
    w: int
    l: int
    model: str


@dataclass
class Node:
    net: str
    contact: bool = True
    length: int | None = None   # along the channel; None takes the least legal length


@dataclass
class Stack:
    """Where a drawn stack put its gates, nodes and diffusion."""
    gates: dict = field(default_factory=dict)     # gate name -> (x1, y1, x2, y2) of the gate
    nodes: list = field(default_factory=list)     # (net, y centre, contacted) from the top
    diff: tuple = ()
    polarity: str = ""


def _least_length(items, index):
    """Least length of the node at index, from the gates beside it."""
    node = items[index]
    end = index in (0, len(items) - 1)
    if end:
        contacted = rule("licon.11") + rule("licon.1") + rule("licon.5a")
        return max(rule("poly.7"), contacted) if node.contact else rule("poly.7"), "poly.7"
    least, name = (2 * rule("licon.11") + rule("licon.1"), "licon.11") if node.contact else (rule("poly.2"), "poly.2")
    above, below = items[index - 1], items[index + 1]
    thresholds = {tech.recipe(g.model).threshold for g in (above, below)}
    if len(thresholds) > 1 and "lvtn" in thresholds:
        lvt = rule("lvtn.4b") + rule("lvtn.3b")
        if lvt > least:
            least, name = lvt, "lvtn.3b"
    # a change of width needs poly.7 past the wider gate and poly.4 before the narrower one
    if above.w != below.w and rule("poly.7") + rule("poly.4") > least:
        least, name = rule("poly.7") + rule("poly.4"), "poly.7"
    return least, name


def stack(cell, x, y_top, items, bulk, li="x"):
    """Draw a vertical stack of MOS devices sharing diffusion, from y_top downwards.

    items alternate Node, Gate, Node, ... and start and end on a Node. The diffusion is centred
    on x; each gate is a horizontal poly bar with its end caps, and each contacted node gets a
    licon and an li pad that is long in the direction li names."""
    if len(items) < 3 or len(items) % 2 == 0:
        raise ValueError("a stack alternates nodes and gates, and starts and ends on a node")
    for i, item in enumerate(items):
        if isinstance(item, Gate) != (i % 2 == 1):
            raise ValueError(f"item {i} of the stack should be a {'gate' if i % 2 else 'node'}")
    gates = items[1::2]
    polarities = {tech.recipe(g.model).polarity for g in gates}
    if len(polarities) > 1:
        raise ValueError("a stack can't mix n and p devices")
    polarity = polarities.pop()

    # devices first, because a generator that centres on a width passes an x off the grid for an odd one
    names = [gate.name for gate in gates]
    for k, gate in enumerate(gates):
        if gate.name in names[:k]:
            raise ValueError(f"device {gate.name} appears twice in the stack")
        cell.check_device(gate.name, gate.model, gate.w, gate.l, (items[2 * k].net, gate.net, items[2 * k + 2].net, bulk))
        tech.at_least(gate.w, "difftap.1", f"{gate.name} width")
        if gate.w % (2 * tech.GRID):
            raise ValueError(f"{gate.name}: width {gate.w} nm can't be centred on the {tech.GRID} nm grid")
        if gate.w < rule("licon.1") + 2 * rule("licon.5c"):
            raise ValueError(f"{gate.name}: width {gate.w} nm leaves no room for licon.5c")

    x = tech.on_grid(x, "stack x")
    y = tech.on_grid(y_top, "stack top")

    # lengths, checked before anything is drawn
    lengths = []
    for i in range(0, len(items), 2):
        least, name = _least_length(items, i)
        length = items[i].length
        if length is None:
            length = least
        length = tech.on_grid(length, f"node {items[i].net} length")
        if length < least:
            raise ValueError(f"node {items[i].net}: length {length} nm is under {name} ({least} nm)")
        lengths.append(length)

    # records, which also check the models and sizes
    result = Stack(polarity=polarity)
    for k, gate in enumerate(gates):
        cell.add_device(gate.name, gate.model, gate.w, gate.l, items[2 * k].net, gate.net, items[2 * k + 2].net, bulk)

    # positions from the top
    edges = []   # (node top, node bottom) for each node
    top = y
    for k, length in enumerate(lengths):
        edges.append((top, top - length))
        top -= length
        if k < len(gates):
            top -= gates[k].l
    bottom = top

    # diffusion: each gate's width runs to the middle of the nodes beside it, or poly.7 past
    # the wider gate where the width changes
    def boundary(k):
        n_top, n_bottom = edges[k]
        above, below = gates[k - 1], gates[k]
        if above.w > below.w:
            return n_top - rule("poly.7")
        if below.w > above.w:
            return n_bottom + rule("poly.7")
        return (n_top + n_bottom) // 2 // tech.GRID * tech.GRID

    widest = max(g.w for g in gates)
    for k, gate in enumerate(gates):
        y1 = edges[k][0] if k == 0 else boundary(k)
        y2 = edges[k + 1][1] if k == len(gates) - 1 else boundary(k + 1)
        cell.rect("diff", x - gate.w // 2, y1, x + gate.w // 2, y2)
    result.diff = (x - widest // 2, bottom, x + widest // 2, y)

    # gates and their threshold layers
    cap = rule("poly.8")
    for k, gate in enumerate(gates):
        g_top = edges[k][1]
        box = cell.rect("poly", x - gate.w // 2 - cap, g_top - gate.l, x + gate.w // 2 + cap, g_top)
        result.gates[gate.name] = (x - gate.w // 2, g_top - gate.l, x + gate.w // 2, g_top)
        threshold = tech.recipe(gate.model).threshold
        if threshold:
            enclosure = rule("lvtn.4b" if threshold == "lvtn" else "hvtp.3")
            cell.rect(threshold, box[0] + cap - enclosure, box[1] - enclosure, box[2] - cap + enclosure, box[3] + enclosure)

    # contacts
    for k, (n_top, n_bottom) in enumerate(edges):
        node = items[2 * k]
        if k == 0:
            cy = n_top - rule("licon.5a") - rule("licon.1") // 2
        elif k == len(edges) - 1:
            cy = n_bottom + rule("licon.5a") + rule("licon.1") // 2
        else:
            cy = (n_top + n_bottom) // 2 // tech.GRID * tech.GRID
        result.nodes.append((node.net, cy, node.contact))
        if node.contact:
            size = rule("licon.1")
            cell.box("licon", x, cy, size, size)
            long_x, long_y = (size + 2 * rule("li.5"), size) if li == "x" else (size, size + 2 * rule("li.5"))
            cell.box("li", x, cy, long_x, long_y)

    # implant, and the well of a p stack
    recipe = tech.recipe(gates[0].model)
    grow = rule("nsd.5a")
    d = result.diff
    cell.rect(recipe.implant, d[0] - grow, d[1] - grow, d[2] + grow, d[3] + grow)
    if recipe.well:
        grow = rule("difftap.8")
        cell.rect(recipe.well, d[0] - grow, d[1] - grow, d[2] + grow, d[3] + grow)
    return result


def cross_pair(cell, x, y_top, model, names, a, b, common, w, l, bulk, common_length=None, li="x"):
    """Two devices on one diffusion that share the common node, each gated by the other's drain.

    The order from the top is a, the gate b, common, the gate a, then b, so the devices form the
    one side of a latch whose outputs are a and b."""
    first, second = names
    items = [Node(a), Gate(first, b, w, l, model), Node(common, length=common_length),
             Gate(second, a, w, l, model), Node(b)]
    return stack(cell, x, y_top, items, bulk, li=li)
