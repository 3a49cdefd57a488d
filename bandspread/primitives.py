"""Transistor-level layout primitives, drawn with klayout.db from a kit module's layers and rules.

Coordinates inside this module are integer nanometres on the database grid. Every
public primitive returns its cell and the netlist lines of what it drew.
"""

from dataclasses import dataclass, field

import klayout.db as db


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
    """One cell being drawn, with the kit's rules in nanometres."""

    def __init__(self, kit, name, layout=None):
        self.kit = kit
        self.layout = layout or new_layout(kit)
        self.cell = self.layout.create_cell(name)
        self.netlist = []
        self.rows = []
        self.rules = {key: value for key, value in kit.RULES.items()}

    def r(self, name):
        return nm(self.rules[name])

    def layer(self, name):
        return self.layout.layer(*self.kit.LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        if x1 == x2 or y1 == y2:
            raise LayoutError(f"empty {name} box at ({x1}, {y1})")
        shape = db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(shape)
        return shape

    def region(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, layer, text, x, y, half=70):
        pin = self.layout.layer(*self.kit.PINS[layer])
        self.cell.shapes(pin).insert(db.Box(x - half, y - half, x + half, y + half))
        self.cell.shapes(pin).insert(db.Text(text, db.Trans(x, y)))
        self.cell.shapes(self.layout.layer(*self.kit.LABELS[layer])).insert(db.Text(text, db.Trans(x, y)))

    def write(self, path):
        self.layout.write(str(path))

    def result(self):
        """The cell and netlist for a caller; the layout is held here, since a cell dies with its layout."""
        _HELD.append(self.layout)
        return self.cell, self.netlist


# contacts and vias, placed by their lower left corner

def licon(d, x, y):
    size = d.r("licon.1")
    d.box("licon1", x, y, x + size, y + size)


def mcon(d, x, y, long="y"):
    """An mcon on li1 with its met1 landing; the landing takes m1.5 along `long`."""
    size = d.r("ct.1")
    d.box("mcon", x, y, x + size, y + size)
    near, far = d.r("m1.4"), d.r("m1.5")
    ex, ey = (near, far) if long == "y" else (far, near)
    return d.box("met1", x - ex, y - ey, x + size + ex, y + size + ey)


def via1(d, x, y):
    """A via between met1 and met2, with both landings; (x, y) is the via's lower left corner."""
    size = d.r("via.1a")
    d.box("via", x, y, x + size, y + size)
    e1, f1 = d.r("via.4a"), d.r("via.5a")
    e2, f2 = d.r("m2.4"), d.r("m2.5")
    d.box("met1", x - e1, y - f1, x + size + e1, y + size + f1)
    return d.box("met2", x - e2, y - f2, x + size + e2, y + size + f2)


def stack_to_met2(d, x, y):
    """mcon, via and their landings over an li1 column whose left edge is x; y is the mcon's bottom."""
    mcon(d, x, y)
    offset = (d.r("ct.1") - d.r("via.1a")) // 2
    return via1(d, x + offset, y + offset)


def poly_pad(d, x, y):
    """A poly contact: licon at (x, y) with its poly, li1 and npc; returns the poly, li1 and npc boxes."""
    size = d.r("licon.1")
    licon(d, x, y)
    ex, ey = d.r("licon.8"), d.r("licon.8a")
    poly = d.box("poly", x - ex, y - ey, x + size + ex, y + size + ey)
    li = d.box("li1", x, y - d.r("li.5"), x + size, y + size + d.r("li.5"))
    grow = d.r("licon.15")
    npc = db.Box(x - grow, y - grow, x + size + grow, y + size + grow)
    return poly, li, npc


def merge_npc(d, boxes):
    """Draws npc boxes, bridging gaps under npc.2 along a row so no narrow spaces remain."""
    boxes = sorted(boxes, key=lambda b: (b.bottom, b.left))
    space = d.r("npc.2")
    region = db.Region()
    for box in boxes:
        region.insert(box)
    for first, second in zip(boxes, boxes[1:]):
        if first.bottom == second.bottom and first.top == second.top and 0 < second.left - first.right < space:
            region.insert(db.Box(first.right, first.bottom, second.left, first.top))
    d.region("npc", region.merged())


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


def island_width(d, fingers):
    end = max(d.r("poly.7"), d.r("licon.5a") + d.r("licon.1") + d.r("licon.11"))
    width = 2 * end + sum(nm(f.l) for f in fingers)
    for first, second in zip(fingers, fingers[1:]):
        width += terminal_width(d, first, second)
    return width


def terminal_width(d, first, second):
    """Diffusion between two gates of one island: a contact column, widened where both gates take a pad on the same side."""
    width = d.r("licon.1") + 2 * d.r("licon.11")
    if first.pad and first.pad == second.pad and first.gate != second.gate:
        pad = d.r("licon.1") + 2 * d.r("licon.8")
        needed = pad + d.r("poly.2") - (nm(first.l) + nm(second.l)) // 2
        width = max(width, needed + needed % 5)
    return width


def contact_column(d, y_bottom, width):
    size, space, edge = d.r("licon.1"), d.r("licon.2"), d.r("licon.5c")
    count = max(1, (width - 2 * edge + space) // (size + space))
    span = count * size + (count - 1) * space
    start = y_bottom + snap((width - span) // 2)
    return [start + k * (size + space) for k in range(count)]


def draw_row(d, kind, islands, starts, edges, align):
    """Draws diffusion, gates, contacts and li1 columns of one row.

    islands: lists of Finger, each a diffusion island; starts: x of each island's left edge;
    edges: the bottom (align "bottom") or top (align "top") edge of every island, or one for all.
    """
    row = Row(kind)
    end = max(d.r("poly.7"), d.r("licon.5a") + d.r("licon.1") + d.r("licon.11"))
    size = d.r("licon.1")
    if isinstance(edges, int):
        edges = [edges] * len(islands)
    for index, (fingers, x0, edge) in enumerate(zip(islands, starts, edges)):
        width = nm(fingers[0].w)
        y1 = edge if align == "bottom" else edge - width
        y2 = y1 + width
        x2 = x0 + island_width(d, fingers)
        row.islands.append(db.Box(x0, y1, x2, y2))
        d.box("diff", x0, y1, x2, y2)
        cuts = contact_column(d, y1, width)
        li_y1, li_y2 = cuts[0] - d.r("li.5"), cuts[-1] + size + d.r("li.5")
        if li_y2 - li_y1 < 2 * size:
            li_y2 = li_y1 + 2 * size

        def column(net, cx):
            for cy in cuts:
                licon(d, cx, cy)
            row.terminals.append(Terminal(net, cx, cx + size, li_y1, li_y2, cuts, index))

        x = x0
        column(fingers[0].left, x + d.r("licon.5a"))
        x += end
        for k, finger in enumerate(fingers):
            gl = nm(finger.l)
            row.gates.append(Gate(finger, x, x + gl, y1, y2))
            x += gl
            if k + 1 < len(fingers):
                gap = terminal_width(d, finger, fingers[k + 1])
                column(finger.right, x + (gap - size) // 2)
                x += gap
        column(fingers[-1].right, x + end - d.r("licon.5a") - size)
    return row


def draw_straps(d, row):
    for terminal in row.terminals:
        d.box("li1", terminal.x1, terminal.y1, terminal.x2, terminal.y2)


def gate_poly(d, gate, y_low, y_high):
    endcap = d.r("poly.8")
    d.box("poly", gate.x1, min(y_low, gate.y1 - endcap), gate.x2, max(y_high, gate.y2 + endcap))


def pad_offset(d):
    """Distance from a row's diffusion edge to the near edge of a gate pad's licon."""
    return max(d.r("licon.9") + d.r("psd.5a"), d.r("licon.14"),
               d.r("li.3") + 2 * d.r("li.5") - d.r("licon.5c"))


def pad_x(d, gate):
    """x of a pad's licon centred on a gate."""
    return snap(gate.x1 + (gate.x2 - gate.x1 - d.r("licon.1")) // 2)


def implant(d, row, name):
    grow = d.r("nsd.5a" if name == "nsdm" else "psd.5a")
    box = row.bbox().enlarged(grow, grow)
    d.box(name, box.left, box.bottom, box.right, box.top)
    return box


# guard ring

def draw_guard_ring(d, box, tap_width, metal=("bottom", "top", "left", "right")):
    """A closed p-tap ring whose inner edge is `box` (nanometres); li1 all round, met1 on the sides named."""
    tw = nm(tap_width) if isinstance(tap_width, float) else tap_width
    size, space = d.r("licon.1"), d.r("licon.2")
    if tw < size + 2 * d.r("licon.5a"):
        raise LayoutError(f"tap width {tw} nm is under a licon and its enclosure")
    outer = box.enlarged(tw, tw)
    ring = db.Region(outer) - db.Region(box)
    d.region("tap", ring)
    grow = d.r("psd.5b")
    d.region("psdm", db.Region(outer.enlarged(grow, grow)) - db.Region(box.enlarged(-grow, -grow)))
    d.region("li1", ring)
    offset = (tw - size) // 2
    pitch = size + space
    end = d.r("licon.7")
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
                licon(d, along, across)
            else:
                licon(d, across, along)
        if side in metal:
            mcount = (stop - start - 2 * d.r("m1.5") + d.r("ct.2")) // (size + d.r("ct.2"))
            mfirst = start + snap(((stop - start) - (mcount * (size + d.r("ct.2")) - d.r("ct.2"))) // 2)
            for k in range(mcount):
                along = mfirst + k * (size + d.r("ct.2"))
                if axis == "x":
                    d.box("mcon", along, across, along + size, across + size)
                else:
                    d.box("mcon", across, along, across + size, along + size)
            if axis == "x":
                y1 = outer.bottom if side == "bottom" else box.top
                d.box("met1", outer.left, y1, outer.right, y1 + tw)
            else:
                x1 = outer.left if side == "left" else box.right
                d.box("met1", x1, outer.bottom, x1 + tw, outer.top)
    return outer


def guard_ring(kit, box, tap_width, isolation=False, name="guard_ring"):
    """A closed substrate tap ring whose inner edge is `box` (um: left, bottom, right, top)."""
    if isolation:
        raise NotImplementedError("an isolated ring (deep n-well with its n-well ring) is not drawn yet")
    d = Drawing(kit, name)
    left, bottom, right, top = (nm(v) for v in box)
    draw_guard_ring(d, db.Box(left, bottom, right, top), nm(tap_width))
    d.label("met1", "vss", left - nm(tap_width) // 2, bottom - nm(tap_width) // 2)
    return d.result()


# poly resistor

@dataclass
class Resistor:
    body: db.Box
    heads: tuple
    poly: db.Box


def draw_poly_resistor(d, x, y, w, l):
    """A straight high-resistance poly resistor along x; (x, y) is the lower left of its body (poly_rs).

    The body between the two contact slots is l long, which is what Magic extracts as l.
    """
    spec = d.kit.RESISTOR
    if round(w, 3) not in spec["widths"]:
        raise LayoutError(f"resistor width {w} um is not one of {spec['widths']}")
    wn, ln = nm(w), nm(l)
    slot_w, slot_l = d.r("licon.1b"), d.r("licon.1c")
    border = (wn - slot_w) // 2
    if border < d.r("li.5"):
        raise LayoutError(f"resistor width {w} um leaves no room round its contact slot")
    # the poly ends one border past each slot, the slots start where poly_rs ends
    tail = slot_l + border
    poly = d.box("poly", x - tail, y, x + ln + tail, y + wn)
    body = d.box("poly_rs", x, y, x + ln, y + wn)
    count = spec["slots"][spec["widths"].index(round(w, 3))]
    pitch = snap((wn - 2 * border - slot_w) // (count - 1)) if count > 1 else 0
    heads = []
    for start in (x - slot_l, x + ln):
        for k in range(count):
            low = y + border + k * pitch
            d.box("licon1", start, low, start + slot_l, low + slot_w)
        heads.append(d.box("li1", start, y, start + slot_l, y + wn))
    for name, rule in (("npc", "rpm.5"), ("psdm", "rpm.4")):
        grow = d.r(rule)
        d.box(name, poly.left - grow, poly.bottom - grow, poly.right + grow, poly.top + grow)
    grow = d.r("rpm.3")
    height = max(wn + 2 * grow, d.r("rpm.1a"))
    low = y + wn // 2 - height // 2
    low -= low % 5
    d.box(spec["implant"], poly.left - grow, low, poly.right + grow, low + height + height % 5)
    return Resistor(body, tuple(heads), poly)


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
        lines.append(f"X{device} {drain} {gate} {source} {body[kind]} {kit.DEVICES[kind]} "
                     f"w={w * count:g} l={l:g} nf={count}")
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
        d.label("li1", net, head.center().x, head.center().y)
    d.netlist.append(f"Xres {nets[0]} {nets[1]} {nets[2]} {kit.DEVICES['rpoly']} w={w:g} l={l:g}")
    return d.result()


# mim capacitor

MIM_LAYERS = ("met3", "capm", "via3", "met4")
MIM_RULES = ("capm.1", "capm.3", "capm.4", "via3.1", "via3.2", "m4.3")


@dataclass
class Capacitor:
    bottom: db.Box
    top: db.Box
    capm: db.Box


def via3_places(d, span):
    """Offsets of the via3 columns (or rows) across a capm `span` long, centred and clear of capm.4."""
    size, space, edge = d.r("via3.1"), d.r("via3.2"), d.r("capm.4")
    count = (span - 2 * edge + space) // (size + space)
    if count < 1:
        raise LayoutError(f"capm {span} nm across has no room for a via3")
    first = snap((span - (count * (size + space) - space)) // 2)
    return [first + k * (size + space) for k in range(count)]


def draw_mim_capacitor(d, x, y, w, l):
    """A met3 to capm capacitor with its capm's lower left corner at (x, y); w runs along x, l along y.

    The bottom plate is met3 round capm. The top plate is reached from met4 through a via3 array on capm,
    and the met4 covers only that array, so it adds no met4 to met3 overlap.
    """
    missing = [name for name in MIM_LAYERS if name not in d.kit.LAYERS]
    missing += [name for name in MIM_RULES if name not in d.rules]
    if missing:
        raise LayoutError(f"kit {d.kit.NAME} has no MIM capacitor: {', '.join(missing)} missing")
    wn, ln = nm(w), nm(l)
    grid = nm(d.kit.GRID)
    for name, value, drawn in (("w", w, wn), ("l", l, ln)):
        if drawn < d.r("capm.1"):
            raise LayoutError(f"capacitor {name}={value:g} um is under capm.1 ({d.rules['capm.1']:g} um)")
        if drawn % grid or abs(value * 1000 - drawn) > 1e-6:
            raise LayoutError(f"capacitor {name}={value:g} um is off the {grid} nm grid")

    capm = d.box("capm", x, y, x + wn, y + ln)
    grow = d.r("capm.3")
    bottom = d.box("met3", x - grow, y - grow, x + wn + grow, y + ln + grow)
    size = d.r("via3.1")
    columns, rows = via3_places(d, wn), via3_places(d, ln)
    for cx in columns:
        for cy in rows:
            d.box("via3", x + cx, y + cy, x + cx + size, y + cy + size)
    edge = d.r("m4.3")
    top = d.box("met4", x + columns[0] - edge, y + rows[0] - edge, x + columns[-1] + size + edge,
                y + rows[-1] + size + edge)
    return Capacitor(bottom, top, capm)


def capacitor_line(kit, capacitor, nets, name="load_cap"):
    """Netlist line of a drawn MIM capacitor, top plate first, its w and l read off capm."""
    w = capacitor.capm.width() * kit.DBU
    l = capacitor.capm.height() * kit.DBU
    return f"X{name} {' '.join(nets)} {kit.DEVICES['cmim']} w={w:g} l={l:g}"


def mim_capacitor(kit, w, l, nets=("top", "bottom"), name="mim_capacitor"):
    d = Drawing(kit, name)
    capacitor = draw_mim_capacitor(d, 0, 0, w, l)
    top = capacitor.top.center()
    d.label("met4", nets[0], top.x, top.y)
    ring = capacitor.capm.left - capacitor.bottom.left
    d.label("met3", nets[1], capacitor.bottom.left + ring // 2, capacitor.capm.center().y, half=ring // 2)
    d.netlist.append(capacitor_line(kit, capacitor, nets, name))
    return d.result()


# a transistor and device arrays with generic straps

def _strapped_row(d, kind, fingers, body):
    """Draws one row of fingers at the origin with gate pads below, source nets on met1 above, others on met2."""
    islands = split_islands(fingers)
    starts, x = [], 0
    for fingers_ in islands:
        starts.append(x)
        x += island_width(d, fingers_) + d.r("difftap.3")
    row = draw_row(d, kind, islands, starts, 0, "bottom")
    draw_straps(d, row)

    # gate pads, one level per gate net
    gate_nets = list(dict.fromkeys(g.finger.gate for g in row.gates))
    size = d.r("licon.1")
    level = size + 2 * d.r("li.5") + d.r("li.3")
    level = max(level, size + 2 * d.r("licon.8a") + d.r("poly.2"), size + 2 * d.r("licon.15") + d.r("npc.2"))
    top_of_pads = -pad_offset(d) - size
    npc = []
    pads = {}
    for g in row.gates:
        index = gate_nets.index(g.finger.gate)
        y = top_of_pads - index * level
        x = pad_x(d, g)
        poly, li, box = poly_pad(d, x, y)
        npc.append(box)
        gate_poly(d, g, poly.bottom, g.y2)
        pads.setdefault(g.finger.gate, []).append((poly, li))
    merge_npc(d, npc)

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
                     or abs(item[1].center().x - (g.x1 + g.x2) // 2) < d.r("licon.1"))
        d.box("li1", min(outer.x1, li.left), li.bottom, max(outer.x2, li.right), li.top)
        d.box("li1", outer.x1, li.bottom, outer.x2, outer.y1)

    # pads of one net share an li1 bar, which passes over the poly of gates on deeper levels
    for net, items in pads.items():
        lis = sorted(li for _, li in items)
        d.box("li1", lis[0].left, lis[0].bottom, lis[-1].right, lis[0].top)
        m = mcon(d, lis[0].left, lis[0].bottom + d.r("li.5"), long="x")
        d.box("met1", m.left, m.bottom, max(m.right, lis[-1].right + d.r("m1.5")), m.top)
        d.label("met1", net, (m.left + m.right) // 2, m.center().y)

    # sources up to a met1 bar, every other net on its own met2 track over the row
    box = row.bbox()
    nets = list(dict.fromkeys(t.net for t in row.terminals))
    rail = body if body in nets else None
    tracks = [n for n in nets if n != rail]
    pitch = d.r("via.1a") + 2 * d.r("m2.5") + d.r("m2.2")
    if tracks and len(tracks) * pitch > box.height():
        raise LayoutError(f"a row {box.height()} nm wide has no room for {len(tracks)} met2 tracks")
    rail_y = box.top + d.r("li.3") + size
    for terminal in row.terminals:
        if terminal.net == rail:
            d.box("li1", terminal.x1, terminal.y2, terminal.x2, rail_y + size + d.r("li.5"))
            mcon(d, terminal.x1, rail_y)
        else:
            y = terminal.cuts[0] + tracks.index(terminal.net) * pitch
            if y + size > terminal.y2:
                raise LayoutError(f"no room for the met2 track of {terminal.net} on its column")
            stack_to_met2(d, terminal.x1, y)
    if rail:
        xs = [t.x1 for t in row.terminals if t.net == rail]
        d.box("met1", min(xs) - d.r("m1.4"), rail_y - d.r("m1.5"), max(xs) + size + d.r("m1.4"),
              rail_y + size + d.r("m1.5"))
        d.label("met1", rail, min(xs) + size // 2, rail_y + size // 2)
    for k, net in enumerate(tracks):
        xs = [t.x1 for t in row.terminals if t.net == net]
        y = row.terminals[0].cuts[0] + k * pitch
        offset = (size - d.r("via.1a")) // 2
        y1 = y + offset - d.r("m2.5")
        y2 = y + offset + d.r("via.1a") + d.r("m2.5")
        d.box("met2", min(xs) + offset - d.r("m2.4"), y1, max(xs) + offset + d.r("via.1a") + d.r("m2.4"), y2)
        d.label("met2", net, min(xs) + size // 2, (y1 + y2) // 2)

    # implant and well
    if kind == "pch":
        implant(d, row, "psdm")
        grow = d.r("difftap.8")
        d.box("nwell", box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
    else:
        implant(d, row, "nsdm")
    return row


def mos(kit, type, w, l, nf, nets=None, name="mos"):
    """One multi-finger transistor: gate pads joined on li1 and met1, sources on a met1 bar, drains on met2.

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
    line = (f"XM0 {nets['d']} {nets['g']} {nets['s']} {nets['b']} {kit.DEVICES[type]} "
            f"w={w * nf:g} l={l:g} nf={nf}")
    d.netlist.append(line)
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
            pitch_y = sub.cell.bbox().height() + d.r("nwell.2a" if kind == "pch" else "difftap.3") + 2 * d.r("m2.2")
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
        d.netlist.append(f"X{letter} {net['d']} {net['g']} {net['s']} {body} {kit.DEVICES[kind]} "
                         f"w={unit['w'] * count:g} l={unit['l']:g} nf={count}")
    return d.result()
