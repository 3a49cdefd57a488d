"""Drawing helpers of the layout primitives and cells: a cell's rules and layers looked up by role, contacts,
vias, gate rows, implants, and the netlist lines of what was drawn.

Coordinates are integer nanometres on the database grid.
"""

from dataclasses import dataclass, field

import klayout.db as db

from bandspread import kits
from bandspread.kits import conductor, cut


class LayoutError(ValueError):
    pass


def nm(value):
    return int(round(value * 1000))


def snap(value, grid=5):
    return (int(value) // grid) * grid


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit.DBU
    return layout


_HELD = []


class Drawing:
    """One cell being drawn, with the kit's rules in nanometres, both looked up by role."""

    def __init__(self, kit, name, layout=None):
        self.kit = kit
        self.layout = layout or new_layout(kit)
        self.cell = self.layout.create_cell(name)
        self.netlist = []
        self.rows = []
        self._rules = {}
        self._layers = {}

    def r(self, role):
        if role not in self._rules:
            self._rules[role] = nm(kits.rule(self.kit, role))
        return self._rules[role]

    def um(self, role):
        return kits.rule(self.kit, role)

    def area(self, role):
        """A minimum area in square nanometres."""
        return round(kits.rule(self.kit, role) * 1e6)

    def rule_name(self, role):
        return kits.rule_name(self.kit, role)

    def level(self, role):
        return kits.level(self.kit, role)

    def layer(self, role):
        """Layer index of a role, or None where the kit lacks the layer."""
        if role not in self._layers:
            numbers = kits.layer(self.kit, role)
            self._layers[role] = None if numbers is None else self.layout.layer(*numbers)
        return self._layers[role]

    def box(self, role, x1, y1, x2, y2):
        if x1 == x2 or y1 == y2:
            raise LayoutError(f"empty {role} box at ({x1}, {y1})")
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        index = self.layer(role)
        if index is not None:
            self.cell.shapes(index).insert(shape)
        return shape

    def region(self, role, region):
        index = self.layer(role)
        if index is not None:
            self.cell.shapes(index).insert(region)

    def label(self, role, text, x, y, half=70):
        name = kits.layer_name(self.kit, role)
        if name not in self.kit.PINS or name not in self.kit.LABELS:
            raise LayoutError(f"kit {self.kit.NAME} states no pin or label purpose for {name}, the {role} layer")
        pin = self.layout.layer(*self.kit.PINS[name])
        self.cell.shapes(pin).insert(db.Box(x - half, y - half, x + half, y + half))
        self.cell.shapes(pin).insert(db.Text(text, db.Trans(x, y)))
        self.cell.shapes(self.layout.layer(*self.kit.LABELS[name])).insert(db.Text(text, db.Trans(x, y)))

    def column_grow(self):
        """Local beyond each side of a contact, so that a column or strip holds a cut1 across it."""
        size, cut1 = self.r("contact.size"), self.r("cut1.size")
        grow = max(0, cut1 + 2 * self.r("cut1.enclosure_below") - size)
        return (grow + 1) // 2 + -((grow + 1) // 2) % 5

    def column_width(self):
        return self.r("contact.size") + 2 * self.column_grow()

    def cut1_inset(self, width=None):
        """Offset of a cut1 centred across a local of `width`, a contact's unless given."""
        width = self.r("contact.size") if width is None else width
        return (width - self.r("cut1.size")) // 2

    def cut2_inset(self):
        """Offset of a cut2 centred over a cut1 that is centred on a contact column."""
        return self.cut1_inset() + (self.r("cut1.size") - self.r("cut2.size")) // 2

    def pad_grow(self):
        """Local beyond a gate pad's contact at its sides and ends: room for a cut1 and the local's minimum area."""
        if "pad_grow" not in self._rules:
            size, cut1 = self.r("contact.size"), self.r("cut1.size")
            across = self.column_grow()
            along = max(self.r("contact.enclosure_above_end"),
                        (cut1 + 2 * self.r("cut1.enclosure_below_end") - size + 1) // 2)
            along += -along % 5
            while (size + 2 * across) * (size + 2 * along) < self.area("local.area"):
                if across <= along:
                    across += 5
                else:
                    along += 5
            self._rules["pad_grow"] = (across, along)
        return self._rules["pad_grow"]

    def column_end(self):
        """Local past the end contacts of a column, enough for a cut1 centred on either of them."""
        end = (self.r("cut1.size") - self.r("contact.size") + 1) // 2 + self.r("cut1.enclosure_below_end")
        end = max(self.r("contact.enclosure_above_end"), end)
        return end + -end % 5

    def column_height(self):
        """Shortest local strap over a contact column; it takes the local's minimum area."""
        width = self.r("contact.size")
        height = max(2 * self.r("contact.size"), -(-self.area("local.area") // width))
        return height + -height % 5

    def write(self, path):
        self.layout.write(str(path))

    def result(self):
        """The cell and netlist for a caller; the layout is held here, since a cell dies with its layout."""
        _HELD.append(self.layout)
        return self.cell, self.netlist


# contacts and vias, placed by their lower left corner

def contact(d, x, y):
    size = d.r("contact.size")
    d.box("contact", x, y, x + size, y + size)


def route1_via(d, x, y, long="y"):
    """A cut from the local conductor up to route1 with its landing, which takes the end enclosure along `long`."""
    size = d.r("cut1.size")
    cut1_landing(d, x, y, long)
    near, far = d.r("cut1.enclosure_above"), d.r("cut1.enclosure_above_end")
    ex, ey = (near, far) if long == "y" else (far, near)
    return d.box("route1", x - ex, y - ey, x + size + ex, y + size + ey)


def cut1_landing(d, x, y, long="y"):
    """A cut1 with its lower left corner at (x, y) and the local that encloses it, the end enclosure along `long`.

    Contact columns are a contact wide, so a cut1 wider than a contact takes its own local round it.
    """
    size = d.r("cut1.size")
    d.box("cut1", x, y, x + size, y + size)
    near, far = d.r("cut1.enclosure_below"), d.r("cut1.enclosure_below_end")
    ex, ey = (near, far) if long == "y" else (far, near)
    d.box("local", x - ex, y - ey, x + size + ex, y + size + ey)


def route2_via(d, x, y, grow=None):
    """A cut between route1 and route2, with both landings; (x, y) is the cut's lower left corner.

    A route1 landing that stands alone takes route1's minimum area by running on "up" or "down" as `grow` says;
    with no `grow` it is the caller's to join it to more route1.
    """
    size = d.r("cut2.size")
    d.box("cut2", x, y, x + size, y + size)
    e1, f1 = d.r("cut2.enclosure_below"), d.r("cut2.enclosure_below_end")
    e2, f2 = d.r("cut2.enclosure_above"), d.r("cut2.enclosure_above_end")
    low, high = y - f1, y + size + f1
    while grow and (size + 2 * e1) * (high - low) < d.area("route1.area"):
        if grow == "up":
            high += 5
        else:
            low -= 5
    d.box("route1", x - e1, low, x + size + e1, high)
    return d.box("route2", x - e2, y - f2, x + size + e2, y + size + f2)


def stack_to_route2(d, x, y, grow):
    """Cuts up to route2 with their landings over a local column whose left edge is x, centred on the contact at y.

    The route1 landing runs on "up" or "down" to its minimum area, as `grow` says.
    """
    inset = d.cut1_inset()
    route1_via(d, x + inset, y + inset)
    offset = d.cut2_inset()
    return route2_via(d, x + offset, y + offset, grow)


def climb(d, x, y, lower, upper):
    """Cuts centred on (x, y) from the conductor of role `lower` up to that of `upper`, walking the kit's stack.

    Every level in between takes a square landing with the larger of its two cuts' enclosures all round,
    grown to the level's minimum width and area. The landings on `lower` and `upper` are the caller's.
    Returns the landings drawn, by conductor role.
    """
    x, y = snap(x), snap(y)
    low, high = d.level(lower), d.level(upper)
    if low >= high:
        raise LayoutError(f"{lower} does not lie under {upper} in the stack of kit {d.kit.NAME}")
    landings = {}
    for level in range(low + 1, high + 1):
        size = d.r(f"{cut(level)}.size")
        d.box(cut(level), x - size // 2, y - size // 2, x - size // 2 + size, y - size // 2 + size)
        if level == high:
            break
        above = cut(level + 1)
        half = max(size // 2 + max(d.r(f"{cut(level)}.enclosure_above"), d.r(f"{cut(level)}.enclosure_above_end")),
                   d.r(f"{above}.size") // 2 + max(d.r(f"{above}.enclosure_below"),
                                                   d.r(f"{above}.enclosure_below_end")),
                   d.r(f"{conductor(level)}.width") // 2)
        half += -half % 5
        while (2 * half) ** 2 < d.area(f"{conductor(level)}.area"):
            half += 5
        landings[conductor(level)] = d.box(conductor(level), x - half, y - half, x + half, y + half)
    return landings


def poly_pad(d, x, y):
    """A poly contact at (x, y) with its poly, local and poly block; returns the poly, local and poly block boxes."""
    size = d.r("contact.size")
    contact(d, x, y)
    ex, ey = d.r("contact.poly_enclosure"), d.r("contact.poly_enclosure_end")
    poly = d.box("poly", x - ex, y - ey, x + size + ex, y + size + ey)
    across, along = d.pad_grow()
    li = d.box("local", x - across, y - along, x + size + across, y + size + along)
    grow = d.r("poly_block.contact_enclosure")
    block = db.Box(x - grow, y - grow, x + size + grow, y + size + grow)
    return poly, li, block


def merge_poly_block(d, boxes):
    """Draws poly block boxes, bridging gaps under their spacing along a row so no narrow spaces remain."""
    boxes = sorted(boxes, key=lambda b: (b.bottom, b.left))
    space = d.r("poly_block.space")
    region = db.Region()
    for box in boxes:
        region.insert(box)
    for first, second in zip(boxes, boxes[1:]):
        if first.bottom == second.bottom and first.top == second.top and 0 < second.left - first.right < space:
            region.insert(db.Box(first.right, first.bottom, second.left, first.top))
    d.region("poly_block", region.merged())


# rows of gate fingers

@dataclass
class Finger:
    gate: str
    left: str
    right: str
    w: float
    l: float
    device: str = None
    kind: str = "nch"
    pad: str = None
    brk: bool = False

    @property
    def dummy(self):
        return self.device is None


@dataclass
class Terminal:
    net: str
    x1: int
    x2: int
    y1: int
    y2: int
    cuts: list
    island: int


@dataclass
class Gate:
    finger: Finger
    x1: int
    x2: int
    y1: int
    y2: int


@dataclass
class Row:
    kind: str
    gates: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    islands: list = field(default_factory=list)

    def bbox(self):
        box = db.Box()
        for island in self.islands:
            box += island
        return box


def split_islands(fingers):
    islands = []
    for finger in fingers:
        if islands:
            last = islands[-1][-1]
            if not finger.brk and last.right == finger.left and last.w == finger.w and last.kind == finger.kind:
                islands[-1].append(finger)
                continue
        islands.append([finger])
    return islands


def diffusion_end(d):
    """Diffusion from an island's end to its outer gate."""
    return max(d.r("diffusion.beyond_gate"),
               d.r("contact.diffusion_enclosure") + d.r("contact.size") + d.r("contact.gate_space"))


def island_width(d, fingers):
    end = diffusion_end(d)
    width = 2 * end + sum(nm(f.l) for f in fingers)
    for first, second in zip(fingers, fingers[1:]):
        width += terminal_width(d, first, second)
    return width


def terminal_width(d, first, second):
    """Diffusion between two gates of one island: a contact column, widened where both gates take a pad on the same side."""
    width = d.r("contact.size") + 2 * d.r("contact.gate_space")
    if first.pad and first.pad == second.pad and first.gate != second.gate:
        pad = d.r("contact.size") + 2 * d.r("contact.poly_enclosure")
        needed = pad + d.r("poly.space") - (nm(first.l) + nm(second.l)) // 2
        width = max(width, needed + needed % 5)
    return width


def contact_column(d, y_bottom, width):
    size, space, edge = d.r("contact.size"), d.r("contact.space"), d.r("contact.diffusion_enclosure_end")
    count = max(1, (width - 2 * edge + space) // (size + space))
    span = count * size + (count - 1) * space
    start = y_bottom + snap((width - span) // 2)
    return [start + k * (size + space) for k in range(count)]


def draw_row(d, kind, islands, starts, edges, align, extend="up"):
    """Draws diffusion, gates, contacts and local columns of one row.

    islands: lists of Finger, each a diffusion island; starts: x of each island's left edge;
    edges: the bottom (align "bottom") or top (align "top") edge of every island, or one for all.
    A column too short for the local's minimum area runs on up; with extend "down" it runs up no further than
    it would past a contact at the island's top, and on down from there.
    """
    row = Row(kind)
    end = diffusion_end(d)
    size = d.r("contact.size")
    if isinstance(edges, int):
        edges = [edges] * len(islands)
    for index, (fingers, x0, edge) in enumerate(zip(islands, starts, edges)):
        width = nm(fingers[0].w)
        y1 = edge if align == "bottom" else edge - width
        y2 = y1 + width
        x2 = x0 + island_width(d, fingers)
        row.islands.append(db.Box(x0, y1, x2, y2))
        d.box("diffusion", x0, y1, x2, y2)
        cuts = contact_column(d, y1, width)
        edge = d.column_end()
        li_y1, li_y2 = cuts[0] - edge, cuts[-1] + size + edge
        need = d.column_height()
        if li_y2 - li_y1 < need:
            limit = y2 - d.r("contact.diffusion_enclosure_end") + edge if extend == "down" else li_y1 + need
            li_y2 = min(li_y1 + need, max(li_y2, limit))
            li_y1 = min(li_y1, li_y2 - need)

        def column(net, cx):
            for cy in cuts:
                contact(d, cx, cy)
            row.terminals.append(Terminal(net, cx, cx + size, li_y1, li_y2, cuts, index))

        x = x0
        column(fingers[0].left, x + d.r("contact.diffusion_enclosure"))
        x += end
        for k, finger in enumerate(fingers):
            gl = nm(finger.l)
            row.gates.append(Gate(finger, x, x + gl, y1, y2))
            x += gl
            if k + 1 < len(fingers):
                gap = terminal_width(d, finger, fingers[k + 1])
                column(finger.right, x + (gap - size) // 2)
                x += gap
        column(fingers[-1].right, x + end - d.r("contact.diffusion_enclosure") - size)
    return row


def draw_straps(d, row):
    for terminal in row.terminals:
        d.box("local", terminal.x1, terminal.y1, terminal.x2, terminal.y2)


def gate_poly(d, gate, y_low, y_high):
    endcap = d.r("poly.endcap")
    d.box("poly", gate.x1, min(y_low, gate.y1 - endcap), gate.x2, max(y_high, gate.y2 + endcap))


def pad_offset(d):
    """Distance from a row's diffusion edge to the near edge of a gate pad's contact."""
    return max(d.r("contact.pad_implant_space") + d.r("pplus.diffusion_enclosure"),
               d.r("contact.pad_diffusion_space"),
               d.r("local.space") + d.column_end() + d.pad_grow()[1] - d.r("contact.diffusion_enclosure_end"))


def pad_x(d, gate):
    """x of a pad's contact centred on a gate."""
    return snap(gate.x1 + (gate.x2 - gate.x1 - d.r("contact.size")) // 2)


def implant_grow(d, role):
    """Implant beyond the diffusion it covers; a p implant also keeps its enclosure of the pfet gates."""
    grow = d.r(f"{role}.diffusion_enclosure")
    return max(grow, d.r("pplus.gate_enclosure")) if role == "pplus" else grow


def implant(d, row, role):
    grow = implant_grow(d, role)
    box = row.bbox().enlarged(grow, grow)
    d.box(role, box.left, box.bottom, box.right, box.top)
    return box


def device_line(kit, name, drain, gate, source, body, kind, w, l, fingers):
    """Netlist line of a transistor of `fingers` fingers, each w um wide, in the kit's unit and finger name."""
    scale = kit.UNIT_SCALE
    return (f"X{name} {drain} {gate} {source} {body} {kit.DEVICES[kind]} "
            f"w={w * fingers * scale:g} l={l * scale:g} {kit.FINGERS}={fingers}")


def drawn_devices(kit, rows, bodies=(("nch", "vss"), ("pch", "vdd"))):
    """Netlist lines of the transistors that the rows' gates form, dummies left out.

    Drain and source are written in name order, since the two are the same terminal to LVS.
    """
    body = dict(bodies)
    found = {}
    for row in rows:
        for gate in row.gates:
            finger = gate.finger
            if finger.dummy:
                continue
            key = (finger.kind, finger.gate, frozenset((finger.left, finger.right)), finger.w, finger.l)
            entry = found.setdefault(finger.device, [key, 0])
            if entry[0] != key:
                raise LayoutError(f"the fingers of {finger.device} differ in nets or size")
            if finger.left == finger.right:
                raise LayoutError(f"a finger of {finger.device} has {finger.left} on both sides")
            entry[1] += 1
    lines = []
    for device, ((kind, gate, nets, w, l), count) in found.items():
        drain, source = sorted(nets)
        lines.append(device_line(kit, device, drain, gate, source, body[kind], kind, w, l, count))
    return lines
