"""Transistor-level layout primitives, drawn with klayout.db by the layer and rule roles that each kit maps.

Coordinates inside this module are integer nanometres on the database grid. Every
public primitive returns its cell and the netlist lines of what it drew.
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


# guard ring

def draw_guard_ring(d, box, tap_width, metal=("bottom", "top", "left", "right")):
    """A closed p-tap ring whose inner edge is `box` (nanometres); local all round, route1 on the sides named."""
    tw = nm(tap_width) if isinstance(tap_width, float) else tap_width
    size, space = d.r("contact.size"), d.r("contact.space")
    if tw < size + 2 * d.r("contact.diffusion_enclosure"):
        raise LayoutError(f"tap width {tw} nm is under a contact and its enclosure")
    outer = box.enlarged(tw, tw)
    ring = db.Region(outer) - db.Region(box)
    d.region("tap", ring)
    grow = d.r("pplus.tap_enclosure")
    d.region("pplus", db.Region(outer.enlarged(grow, grow)) - db.Region(box.enlarged(-grow, -grow)))
    d.region("local", ring)
    offset = (tw - size) // 2
    pitch = size + space
    end = d.r("contact.tap_enclosure_end")
    sides = {
        "bottom": (outer.left + end, outer.right - end, outer.bottom + offset, "x"),
        "top": (outer.left + end, outer.right - end, box.top + offset, "x"),
        "left": (box.bottom + space, box.top - space, outer.left + offset, "y"),
        "right": (box.bottom + space, box.top - space, box.right + offset, "y"),
    }
    for side, (start, stop, across, axis) in sides.items():
        count = (stop - start + space) // pitch
        if count < 1:
            continue
        first = start + snap(((stop - start) - (count * pitch - space)) // 2)
        for k in range(count):
            along = first + k * pitch
            if axis == "x":
                contact(d, along, across)
            else:
                contact(d, across, along)
        if side in metal:
            csize, cspace = d.r("cut1.size"), d.r("cut1.space")
            inset = (size - csize) // 2
            mcount = (stop - start - 2 * d.r("cut1.enclosure_above_end") + cspace) // (csize + cspace)
            mfirst = start + snap(((stop - start) - (mcount * (csize + cspace) - cspace)) // 2)
            for k in range(mcount):
                along = mfirst + k * (csize + cspace)
                if axis == "x":
                    d.box("cut1", along, across + inset, along + csize, across + inset + csize)
                else:
                    d.box("cut1", across + inset, along, across + inset + csize, along + csize)
            if axis == "x":
                y1 = outer.bottom if side == "bottom" else box.top
                d.box("route1", outer.left, y1, outer.right, y1 + tw)
            else:
                x1 = outer.left if side == "left" else box.right
                d.box("route1", x1, outer.bottom, x1 + tw, outer.top)
    return outer


def guard_ring(kit, box, tap_width, isolation=False, name="guard_ring"):
    """A closed substrate tap ring whose inner edge is `box` (um: left, bottom, right, top)."""
    if isolation:
        raise NotImplementedError("an isolated ring (deep n-well with its n-well ring) is not drawn yet")
    d = Drawing(kit, name)
    left, bottom, right, top = (nm(v) for v in box)
    draw_guard_ring(d, db.Box(left, bottom, right, top), nm(tap_width))
    d.label("route1", "vss", left - nm(tap_width) // 2, bottom - nm(tap_width) // 2)
    return d.result()


# poly resistor

@dataclass
class Resistor:
    body: db.Box
    heads: tuple
    poly: db.Box


def draw_poly_resistor(d, x, y, w, l):
    """A straight high-resistance poly resistor along x; (x, y) is the lower left of its body.

    The body between the two contact slots is l long, which is what Magic extracts as l.
    """
    if kits.layer_name(d.kit, "resistor_body") is None or not hasattr(d.kit, "RESISTOR"):
        raise LayoutError(f"kit {d.kit.NAME} has no poly resistor to draw: it maps no resistor body layer")
    spec = d.kit.RESISTOR
    if round(w, 3) not in spec["widths"]:
        raise LayoutError(f"resistor width {w} um is not one of {spec['widths']}")
    wn, ln = nm(w), nm(l)
    slot_w, slot_l = d.r("contact.slot_width"), d.r("contact.slot_length")
    border = (wn - slot_w) // 2
    if border < d.r("contact.enclosure_above_end"):
        raise LayoutError(f"resistor width {w} um leaves no room round its contact slot")
    # the poly ends one border past each slot, the slots start where the body ends
    tail = slot_l + border
    poly = d.box("poly", x - tail, y, x + ln + tail, y + wn)
    body = d.box("resistor_body", x, y, x + ln, y + wn)
    count = spec["slots"][spec["widths"].index(round(w, 3))]
    pitch = snap((wn - 2 * border - slot_w) // (count - 1)) if count > 1 else 0
    heads = []
    for start in (x - slot_l, x + ln):
        for k in range(count):
            low = y + border + k * pitch
            d.box("contact", start, low, start + slot_l, low + slot_w)
        heads.append(d.box("local", start, y, start + slot_l, y + wn))
    for role in ("poly_block", "pplus"):
        grow = d.r(f"{role}.resistor_enclosure")
        d.box(role, poly.left - grow, poly.bottom - grow, poly.right + grow, poly.top + grow)
    grow = d.r("resistor_implant.poly_enclosure")
    height = max(wn + 2 * grow, d.r("resistor_implant.width"))
    low = y + wn // 2 - height // 2
    low -= low % 5
    d.box("resistor_implant", poly.left - grow, low, poly.right + grow, low + height + height % 5)
    return Resistor(body, tuple(heads), poly)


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


def resistor_line(kit, resistor, nets, name="floor_res"):
    """Netlist line of a drawn poly resistor, its w and l read off the body."""
    w = resistor.body.height() * kit.DBU
    l = resistor.body.width() * kit.DBU
    return f"X{name} {' '.join(nets)} {kit.DEVICES['rpoly']} w={w:g} l={l:g}"


def poly_resistor(kit, w, l, nets=("r0", "r1", "sub"), name="poly_resistor"):
    d = Drawing(kit, name)
    resistor = draw_poly_resistor(d, 0, 0, w, l)
    for head, net in zip(resistor.heads, nets):
        d.label("local", net, head.center().x, head.center().y)
    d.netlist.append(f"Xres {nets[0]} {nets[1]} {nets[2]} {kit.DEVICES['rpoly']} w={w:g} l={l:g}")
    return d.result()


# mim capacitor

MIM_ROLES = ("mim_bottom", "mim", "mim_cut", "mim_top", "mim.width", "mim.enclosure_below",
             "mim_cut.enclosure_below", "mim_cut.size", "mim_cut.space", "mim_cut.enclosure_above")


@dataclass
class Capacitor:
    bottom: db.Box
    top: db.Box
    mim: db.Box


def mim_cut_places(d, span):
    """Offsets of the columns (or rows) of MIM cuts across a MIM `span` long, centred and clear of its edge."""
    size, space, edge = d.r("mim_cut.size"), d.r("mim_cut.space"), d.r("mim_cut.enclosure_below")
    count = (span - 2 * edge + space) // (size + space)
    if count < 1:
        raise LayoutError(f"a MIM {span} nm across has no room for a cut")
    first = snap((span - (count * (size + space) - space)) // 2)
    return [first + k * (size + space) for k in range(count)]


def draw_mim_capacitor(d, x, y, w, l):
    """A MIM capacitor with its MIM layer's lower left corner at (x, y); w runs along x, l along y.

    The bottom plate is mim_bottom round the MIM. The top plate is reached from mim_top through an array of
    cuts on the MIM, and the mim_top covers only that array, so it adds no overlap with the bottom plate.
    """
    missing = []
    for role in MIM_ROLES:
        try:
            found = d.rule_name(role) if "." in role else kits.layer_name(d.kit, role)
        except kits.RoleError:
            found = None
        if found is None:
            missing.append(f"{role} ({d.kit.ROLES.get(role) or 'unmapped'})")
    if missing:
        raise LayoutError(f"kit {d.kit.NAME} has no MIM capacitor: {', '.join(missing)} missing")
    wn, ln = nm(w), nm(l)
    grid = nm(d.kit.GRID)
    for name, value, drawn in (("w", w, wn), ("l", l, ln)):
        if drawn < d.r("mim.width"):
            raise LayoutError(f"capacitor {name}={value:g} um is under {d.rule_name('mim.width')} "
                              f"({d.um('mim.width'):g} um)")
        if drawn % grid or abs(value * 1000 - drawn) > 1e-6:
            raise LayoutError(f"capacitor {name}={value:g} um is off the {grid} nm grid")

    mim = d.box("mim", x, y, x + wn, y + ln)
    grow = d.r("mim.enclosure_below")
    bottom = d.box("mim_bottom", x - grow, y - grow, x + wn + grow, y + ln + grow)
    size = d.r("mim_cut.size")
    columns, rows = mim_cut_places(d, wn), mim_cut_places(d, ln)
    for cx in columns:
        for cy in rows:
            d.box("mim_cut", x + cx, y + cy, x + cx + size, y + cy + size)
    edge = d.r("mim_cut.enclosure_above")
    top = db.Box(x + columns[0] - edge, y + rows[0] - edge, x + columns[-1] + size + edge, y + rows[-1] + size + edge)
    # a top metal wider than the array, such as TopMetal1, runs out past the MIM on both sides
    width = d.r(f"{conductor(d.level('mim_top'))}.width")
    grow = [max(0, (width - side + 1) // 2) for side in (top.width(), top.height())]
    top = top.enlarged(grow[0] + -grow[0] % 5, grow[1] + -grow[1] % 5)
    d.box("mim_top", top.left, top.bottom, top.right, top.top)
    return Capacitor(bottom, top, mim)


def capacitor_line(kit, capacitor, nets, name="load_cap"):
    """Netlist line of a drawn MIM capacitor, top plate first, its w and l read off the MIM layer."""
    w = capacitor.mim.width() * kit.DBU * kit.UNIT_SCALE
    l = capacitor.mim.height() * kit.DBU * kit.UNIT_SCALE
    return f"X{name} {' '.join(nets)} {kit.DEVICES['cmim']} w={w:g} l={l:g}"


def mim_capacitor(kit, w, l, nets=("top", "bottom"), name="mim_capacitor"):
    d = Drawing(kit, name)
    capacitor = draw_mim_capacitor(d, 0, 0, w, l)
    top = capacitor.top.center()
    d.label("mim_top", nets[0], top.x, top.y)
    ring = capacitor.mim.left - capacitor.bottom.left
    d.label("mim_bottom", nets[1], capacitor.bottom.left + ring // 2, capacitor.mim.center().y, half=ring // 2)
    d.netlist.append(capacitor_line(kit, capacitor, nets, name))
    return d.result()


# a transistor and device arrays with generic straps

def _strapped_row(d, kind, fingers, body):
    """Draws one row of fingers at the origin with gate pads below, source nets on route1 above, others on route2."""
    islands = split_islands(fingers)
    starts, x = [], 0
    for fingers_ in islands:
        starts.append(x)
        x += island_width(d, fingers_) + d.r("diffusion.space")
    row = draw_row(d, kind, islands, starts, 0, "bottom")
    draw_straps(d, row)

    # gate pads, one level per gate net
    gate_nets = list(dict.fromkeys(g.finger.gate for g in row.gates))
    size = d.r("contact.size")
    level = size + 2 * d.r("contact.enclosure_above_end") + d.r("local.space")
    level = max(level, size + 2 * d.r("contact.poly_enclosure_end") + d.r("poly.space"),
                size + 2 * d.r("poly_block.contact_enclosure") + d.r("poly_block.space"))
    top_of_pads = -pad_offset(d) - size
    blocks = []
    pads = {}
    for g in row.gates:
        index = gate_nets.index(g.finger.gate)
        y = top_of_pads - index * level
        x = pad_x(d, g)
        poly, li, block = poly_pad(d, x, y)
        blocks.append(block)
        gate_poly(d, g, poly.bottom, g.y2)
        pads.setdefault(g.finger.gate, []).append((poly, li))
    merge_poly_block(d, blocks)

    # neighbouring gates on one net share their pad's poly; no other gate runs between them
    placed = sorted(((g, poly) for g in row.gates for poly, li in pads[g.finger.gate]
                     if poly.left <= (g.x1 + g.x2) // 2 <= poly.right), key=lambda item: item[0].x1)
    for (first, poly1), (second, poly2) in zip(placed, placed[1:]):
        if first.finger.gate == second.finger.gate and poly2.left > poly1.right:
            d.box("poly", poly1.right, poly1.bottom, poly2.left, poly1.top)

    # dummy gates join the rail column at their outer side
    for g in row.gates:
        if not g.finger.dummy:
            continue
        island = sorted((t for t in row.terminals if t.x1 >= g.x1 - island_width(d, [g.finger]) and
                         t.x2 <= g.x2 + island_width(d, [g.finger])), key=lambda t: t.x1)
        outer = island[0] if g is row.gates[0] else island[-1]
        _, li = next(item for item in pads[g.finger.gate] if item[1].left <= (g.x1 + g.x2) // 2 <= item[1].right
                     or abs(item[1].center().x - (g.x1 + g.x2) // 2) < d.r("contact.size"))
        d.box("local", min(outer.x1, li.left), li.bottom, max(outer.x2, li.right), li.top)
        d.box("local", outer.x1, li.bottom, outer.x2, outer.y1)

    # pads of one net share a local bar, which passes over the poly of gates on deeper levels
    for net, items in pads.items():
        lis = sorted(li for _, li in items)
        d.box("local", lis[0].left, lis[0].bottom, lis[-1].right, lis[0].top)
        m = route1_via(d, lis[0].left, lis[0].bottom + d.r("contact.enclosure_above_end"), long="x")
        d.box("route1", m.left, m.bottom, max(m.right, lis[-1].right + d.r("cut1.enclosure_above_end")), m.top)
        d.label("route1", net, (m.left + m.right) // 2, m.center().y)

    # sources up to a route1 bar, every other net on its own route2 track over the row
    box = row.bbox()
    nets = list(dict.fromkeys(t.net for t in row.terminals))
    rail = body if body in nets else None
    tracks = [n for n in nets if n != rail]
    via, near, far = d.r("cut2.size"), d.r("cut2.enclosure_above"), d.r("cut2.enclosure_above_end")
    pitch = via + 2 * far + d.r("route2.space")
    if tracks and len(tracks) * pitch > box.height():
        raise LayoutError(f"a row {box.height()} nm wide has no room for {len(tracks)} route2 tracks")
    rail_y = box.top + d.r("local.space") + size
    for terminal in row.terminals:
        if terminal.net == rail:
            d.box("local", terminal.x1, terminal.y2, terminal.x2, rail_y + size + d.r("contact.enclosure_above_end"))
            route1_via(d, terminal.x1, rail_y)
        else:
            y = terminal.cuts[0] + tracks.index(terminal.net) * pitch
            if y + size > terminal.y2:
                raise LayoutError(f"no room for the route2 track of {terminal.net} on its column")
            stack_to_route2(d, terminal.x1, y, "up")
    if rail:
        xs = [t.x1 for t in row.terminals if t.net == rail]
        cut1, edge, end = d.r("cut1.size"), d.r("cut1.enclosure_above"), d.r("cut1.enclosure_above_end")
        d.box("route1", min(xs) - edge, rail_y - end, max(xs) + cut1 + edge, rail_y + cut1 + end)
        d.label("route1", rail, min(xs) + size // 2, rail_y + size // 2)
    for k, net in enumerate(tracks):
        xs = [t.x1 for t in row.terminals if t.net == net]
        y = row.terminals[0].cuts[0] + k * pitch
        offset = (size - via) // 2
        y1 = y + offset - far
        y2 = y + offset + via + far
        d.box("route2", min(xs) + offset - near, y1, max(xs) + offset + via + near, y2)
        d.label("route2", net, min(xs) + size // 2, (y1 + y2) // 2)

    # implant and well
    if kind == "pch":
        implant(d, row, "pplus")
        grow = d.r("nwell.diffusion_enclosure")
        d.box("nwell", box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
    else:
        implant(d, row, "nplus")
    return row


def mos(kit, type, w, l, nf, nets=None, name="mos"):
    """One multi-finger transistor: gate pads joined on local and route1, sources on a route1 bar, drains on route2.

    The body is left to the caller: an nfet sits on the substrate, a pfet in the n-well drawn here,
    which needs a tap from the block around it.
    """
    if type not in ("nch", "pch"):
        raise LayoutError(f"unknown device type {type!r}")
    nets = {"d": "d", "g": "g", "s": "s", "b": "b", **(nets or {})}
    d = Drawing(kit, name)
    fingers = []
    for k in range(nf):
        left, right = (nets["s"], nets["d"]) if k % 2 == 0 else (nets["d"], nets["s"])
        fingers.append(Finger(nets["g"], left, right, w, l, device="M0", kind=type, pad="below"))
    _strapped_row(d, type, fingers, nets["s"])
    d.netlist.append(device_line(kit, "M0", nets["d"], nets["g"], nets["s"], nets["b"], type, w, l, nf))
    return d.result()


def array_fingers(pattern, unit, rail, nets):
    """Fingers of one row of a pattern such as DABBAD: every letter a unit device, D a dummy tied to `rail`.

    Units share diffusion where their touching terminals are on one net; a row end that is not the
    rail gets a break and a dummy of its own.
    """
    core = pattern.strip("D")
    if not core or "D" in core:
        raise LayoutError(f"pattern {pattern!r} must hold dummies only at its ends")
    kind, w, l = unit["type"], unit["w"], unit["l"]
    fingers = []
    previous = None
    for letter in core:
        net = nets[letter]
        # orient each unit so it shares its source with the neighbour where it can
        if previous is None:
            left, right = net["s"], net["d"]
        elif previous in (net["s"],):
            left, right = net["s"], net["d"]
        elif previous == net["d"]:
            left, right = net["d"], net["s"]
        else:
            left, right = net["s"], net["d"]
        brk = previous is not None and previous != left
        fingers.append(Finger(net["g"], left, right, w, l, device=letter, kind=kind, pad="below", brk=brk))
        previous = right
    # dummies at both ends
    head = Finger(rail, rail, rail, w, l, kind=kind, pad="below", brk=False)
    tail = Finger(rail, rail, rail, w, l, kind=kind, pad="below", brk=False)
    if fingers[0].left != rail:
        # flip the first unit if its other side is the rail
        if fingers[0].right == rail and (len(fingers) == 1 or fingers[1].brk):
            fingers[0].left, fingers[0].right = fingers[0].right, fingers[0].left
        else:
            fingers[0].brk = True
    if fingers[-1].right != rail:
        if fingers[-1].left == rail and (len(fingers) == 1 or fingers[-1].brk):
            fingers[-1].left, fingers[-1].right = fingers[-1].right, fingers[-1].left
        else:
            tail.brk = True
    return [head] + fingers + [tail]


def device_array(kit, pattern, unit, rows=1, nets=None, rail=None, name="device_array"):
    """Rows of unit devices in `pattern` (such as DABBAD), with a dummy at each end of every row.

    unit: {"type": "nch" or "pch", "w": um per unit, "l": um}; nets: per letter {"d", "g", "s"};
    rail: the net of the dummies (vss for nfets, vdd for pfets by default).
    """
    kind = unit["type"]
    rail = rail or ("vdd" if kind == "pch" else "vss")
    letters = sorted(set(pattern) - {"D"})
    nets = nets or {letter: {"d": f"d{letter.lower()}", "g": f"g{letter.lower()}", "s": "s"} for letter in letters}
    d = Drawing(kit, name)
    pitch_y = None
    all_lines = {}
    for index in range(rows):
        fingers = array_fingers(pattern, unit, rail, nets)
        sub = Drawing(kit, f"{name}_row{index}", d.layout)
        row = _strapped_row(sub, kind, fingers, rail)
        if pitch_y is None:
            apart = d.r("nwell.space" if kind == "pch" else "diffusion.space")
            pitch_y = sub.cell.bbox().height() + apart + 2 * d.r("route2.space")
        d.cell.insert(db.CellInstArray(sub.cell.cell_index(), db.Trans(0, index * pitch_y)))
        for gate in row.gates:
            finger = gate.finger
            if finger.dummy:
                continue
            entry = all_lines.setdefault(finger.device, 0)
            all_lines[finger.device] = entry + 1
    d.cell.flatten(True)
    body = rail
    for letter, count in all_lines.items():
        net = nets[letter]
        d.netlist.append(device_line(kit, letter, net["d"], net["g"], net["s"], body, kind,
                                     unit["w"], unit["l"], count))
    return d.result()
