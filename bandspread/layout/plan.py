"""The vertical plan that the stage and the bias share, and their common drawing steps.

The p-row sits over the n-row, vdd runs along the top, vss along the bottom, and the vbn, in/out, vctrl and vbp
tracks run across the middle, bottom to top, so the rails of the two cells meet when they are abutted.
"""

from dataclasses import dataclass

import klayout.db as db

from bandspread.layout.drawing import (Drawing, Finger, LayoutError, cut1_landing, gate_poly, implant_grow,
                                       merge_poly_block, nm, pad_offset, pad_x, poly_pad, snap)
from bandspread.layout.guard_ring import draw_guard_ring


P_DEVICES = ("starve_p", "inv_p", "buf_p", "diode_p", "mirror_p", "charge_p")
P_MIDDLE = ("inv_p", "buf_p")
N_MIDDLE = ("inv_n", "buf_n")
N_DEVICES = ("starve_n", "inv_n", "buf_n", "ctrl_n", "diode_n", "dump_n")


def plan(d, key):
    """A value of the kit's cell plan (PLAN), in nanometres."""
    values = getattr(d.kit, "PLAN", {})
    if key not in values:
        raise LayoutError(f"kit {d.kit.NAME} states no {key} in its cell plan")
    return nm(values[key])


def ring_tap(d):
    """Width of the guard ring's tap: a contact in its diffusion, and a cut1 in the local and route1 over it."""
    cut1 = d.r("cut1.size")
    return max(d.r("contact.size") + 2 * d.r("contact.diffusion_enclosure_end"),
               cut1 + 2 * d.r("cut1.enclosure_below"), cut1 + 2 * d.r("cut1.enclosure_above"), d.r("route1.width"))


def pad_clearance(d):
    """Pitch of two pad tracks of different nets: their poly blocks, their local pads or their poly apart."""
    size = d.r("contact.size")
    along = d.pad_grow()[1]
    return max(size + 2 * d.r("poly_block.contact_enclosure") + d.r("poly_block.space"),
               size + 2 * along + d.r("local.space"),
               size + 2 * d.r("contact.poly_enclosure_end") + d.r("poly.space"))


@dataclass
class Heights:
    base: int
    n_bottom: int
    n_top: int
    n_pads: int
    vbn: int
    vctrl: int
    io: int
    vbp: int
    p_pads: int
    p_bottom: int
    p_top: int
    tap_bottom: int
    tap_top: int
    well_bottom: int
    well_top: int
    top: int


def cut1_row(d, x1, x2, low, margin):
    """cut1s at their pitch along a bar from x1 to x2, each `margin` or more from its ends, bottom edges at low."""
    cut1, space = d.r("cut1.size"), d.r("cut1.space")
    pitch = cut1 + space
    start, stop = x1 + margin, x2 - margin
    count = (stop - start + space) // pitch
    first = start + snap((stop - start - (count * pitch - space)) // 2)
    for k in range(count):
        d.box("cut1", first + k * pitch, low, first + k * pitch + cut1, low + cut1)


def plate_landing(d):
    """Side of the square landing on the MIM's bottom plate level of a stack up to its top plate."""
    from bandspread.kits import conductor, cut
    plate_level = d.level("mim_bottom")
    plate_cut, plate_exit = cut(plate_level), cut(plate_level + 1)
    side = max(d.r(f"{plate_cut}.size") + 2 * d.r(f"{plate_cut}.enclosure_above"),
               d.r(f"{plate_exit}.size") + d.r(f"{plate_exit}.enclosure_below")
               + d.r(f"{plate_exit}.enclosure_below_end"))
    while side * side < d.area(f"{conductor(plate_level)}.area"):
        side += 5
    return side


def heights(d, table, base=0, ring=True):
    """Vertical positions in nanometres; row heights come from the widest device of each type in either cell.

    With `ring`, base is the guard ring's inner edge, and the n-row keeps its gates clear of the ring's p implant.
    """
    r = d.r
    size = r("contact.size")
    wp = max(nm(table[name]["w"]) for name in P_DEVICES)
    wn = max(nm(table[name]["w"]) for name in N_DEVICES)
    rail, track = plan(d, "rail"), r("cut1.size") + 2 * r("cut1.enclosure_above_end")
    clear = pad_clearance(d)
    io_gap = plan(d, "io_gap")
    step = pad_offset(d) + size // 2
    middle_n = max(nm(table[name]["w"]) for name in N_MIDDLE)
    middle_p = max(nm(table[name]["w"]) for name in P_MIDDLE)
    # the middle rows' gate end caps clear the poly of the starving gates' pads
    beyond_pads = max(step, size // 2 + r("contact.poly_enclosure_end") + r("poly.space") + r("poly.endcap"))

    n_bottom = base + r("diffusion.space")
    if ring:
        n_bottom = max(n_bottom, base + r("pplus.tap_enclosure") + r("pplus.nfet_gate_space"))
    n_top = n_bottom + wn
    n_pads = n_top + pad_offset(d) + size // 2
    vbn = n_pads
    # the stage's middle rows fit between the starving gates' pads and the in/out pads
    io = vbn + max(clear, rail // 2 + io_gap + track // 2, step + middle_n + beyond_pads)
    vctrl = io + max(clear, track // 2 + io_gap + rail // 2)
    vbp = max(vctrl + rail + r("route1.space"), io + step + middle_p + beyond_pads)
    # the load capacitor stands over the out track's stack and under the vbp rail
    load = table.get("load_cap", {})
    if load and load.get("count", 1):
        vbp = max(vbp, io + plate_landing(d) // 2 + r("mim.unrelated_metal_space") + nm(load["l"]) + rail // 2)
    p_pads = vbp
    p_bottom = p_pads + size // 2 + pad_offset(d)
    p_top = p_bottom + wp
    tap_bottom = p_top + max(r("diffusion.space"), implant_grow(d, "pplus") + r("pplus.ntap_space"))
    tap_top = tap_bottom + size + 2 * r("contact.diffusion_enclosure_end")
    well_bottom = p_bottom - r("nwell.diffusion_enclosure")
    well_top = tap_top + r("nwell.tap_enclosure")
    top = well_top + r("nwell.substrate_tap_space")
    return Heights(base, n_bottom, n_top, n_pads, vbn, vctrl, io, vbp, p_pads, p_bottom, p_top,
                tap_bottom, tap_top, well_bottom, well_top, top)


def dummy(net, size, kind, pad):
    return Finger(net, net, net, size["w"], size["l"], kind=kind, pad=pad)


def fingers(device, size, kind, gate, rail, other, rail_side, pad):
    """Fingers of one device, with its source on the rail at the side named (left or right)."""
    count = size["nf"]
    sides = []
    for k in range(count):
        sides.append((rail, other) if k % 2 == 0 else (other, rail))
    if rail_side == "right":
        sides = [(right, left) for left, right in reversed(sides)]
    return [Finger(gate, left, right, size["w"], size["l"], device=device, kind=kind, pad=pad)
            for left, right in sides]


def one_finger(table, *names):
    for name in names:
        if table[name]["nf"] != 1:
            raise LayoutError(f"{name} has nf={table[name]['nf']}; the layout draws it with one finger")


class Cell:
    """Shared drawing steps of the two cells."""

    def __init__(self, kit, name, table, base=0):
        self.d = Drawing(kit, name)
        self.table = table
        self.level = heights(self.d, table, base, ring=base == 0)
        self.tw = ring_tap(self.d)
        self.blocks = []
        self.route2_lines = []

    def r(self, name):
        return self.d.r(name)

    def pad_at(self, gate, y_center, x=None):
        size = self.r("contact.size")
        x = pad_x(self.d, gate) if x is None else x
        poly, li, block = poly_pad(self.d, x, y_center - size // 2)
        self.blocks.append(block)
        return poly, li

    def row_pads(self, row, side, y_center):
        """Gate pads of one row on a pad track; neighbours on one net share poly and local bars."""
        pads = []
        for gate in row.gates:
            if gate.finger.pad != side:
                continue
            poly, li = self.pad_at(gate, y_center)
            if side == "below":
                gate_poly(self.d, gate, poly.bottom, gate.y2)
            else:
                gate_poly(self.d, gate, gate.y1, poly.top)
            pads.append((gate, poly, li))
        for first, second in zip(pads, pads[1:]):
            if first[0].finger.gate == second[0].finger.gate:
                self.d.box("poly", first[1].right, first[1].bottom, second[1].left, first[1].top)
                self.d.box("local", first[2].right, first[2].bottom, second[2].left, first[2].top)
        return pads

    def dummy_links(self, row, pads, rail, rail_side):
        """Joins each dummy's pad to the rail column at its outer side.

        A pad on the rail's side of its island also meets the inner column, whose strap runs past it
        to the rail; joining the two leaves no gap under the local spacing between shapes of one net.
        """
        for gate, poly, li in pads:
            if not gate.finger.dummy:
                continue
            island = sorted((t for t in row.terminals if t.island == self.island_of(row, gate)), key=lambda t: t.x1)
            left = max((t for t in island if t.x2 < gate.x1), key=lambda t: t.x1)
            right = min((t for t in island if t.x1 > gate.x2), key=lambda t: t.x1)
            outer = left if left is island[0] else right
            columns = [left, right] if gate.finger.pad == rail_side else [outer]
            for column in columns:
                if column.net != rail:
                    raise LayoutError(f"dummy at x={gate.x1} sits next to {column.net}, not {rail}")
                self.d.box("local", min(column.x1, li.left), li.bottom, max(column.x2, li.right), li.top)
                self.d.box("local", column.x1, min(column.y1, li.bottom), column.x2, max(column.y2, li.top))

    @staticmethod
    def island_of(row, gate):
        for index, box in enumerate(row.islands):
            if box.left <= gate.x1 and gate.x2 <= box.right and box.bottom <= gate.y1 and gate.y2 <= box.top:
                return index
        raise LayoutError(f"gate at x={gate.x1} lies in no island")

    def rail_cuts(self, pads, net):
        size = self.r("cut1.size")
        for gate, poly, li in pads:
            if gate.finger.gate == net:
                x = li.left + self.d.cut1_inset(li.width())
                self.d.box("cut1", x, li.center().y - size // 2, x + size, li.center().y + size // 2)

    def hrail(self, y_center, height, right, net=None, left=None):
        left = -self.tw if left is None else left
        box = self.d.box("route1", left, y_center - height // 2, right + self.tw, y_center + height // 2)
        if net:
            self.d.label("route1", net, -self.tw // 2, y_center)
        return box

    def track(self, terminals, toward=None):
        """A route1 track joining local columns of one net inside a row.

        It runs at the contact height of the island with the most columns that lies nearest the
        others, or nearest `toward` (a y) when the columns share one island; the other columns'
        local is run out to it where their islands stop short.
        """
        size = self.r("contact.size")
        islands = {}
        for t in terminals:
            islands.setdefault(t.island, []).append(t)
        anchor = max(islands.values(), key=len)
        others = [t for t in terminals if t not in anchor]

        def reach(y):
            if not others and toward is not None:
                return abs(y - toward)
            return sum(max(0, t.y1 - y, y + size - t.y2) for t in others)

        cut1 = self.r("cut1.size")
        y = min(anchor[0].cuts, key=reach) + (size - cut1) // 2
        end = self.r("cut1.enclosure_below_end")
        low, high = y - end, y + cut1 + end
        for t in others:
            if t.y1 > low or t.y2 < high:
                self.d.box("local", t.x1, min(t.y1, low), t.x2, max(t.y2, high))
        inset = self.d.cut1_inset()
        for t in terminals:
            cut1_landing(self.d, t.x1 + inset, y)
        e, f = self.r("cut1.enclosure_above"), self.r("cut1.enclosure_above_end")
        xs = [t.x1 + inset for t in terminals]
        return self.d.box("route1", min(xs) - e, y - f, max(xs) + cut1 + e, y + cut1 + f)

    def ntap(self, x1, x2, right):
        """The n-well tap along the top, tied to the vdd rail."""
        level, r, d = self.level, self.r, self.d
        size = r("contact.size")
        d.box("tap", x1, level.tap_bottom, x2, level.tap_top)
        grow = r("nplus.tap_enclosure")
        d.box("nplus", x1 - grow, level.tap_bottom - grow, x2 + grow, level.tap_top + grow)
        y = level.tap_bottom + r("contact.diffusion_enclosure_end")
        start, stop = x1 + r("contact.tap_enclosure_end"), x2 - r("contact.tap_enclosure_end")
        pitch = size + r("contact.space")
        count = (stop - start + r("contact.space")) // pitch
        first = start + snap((stop - start - (count * pitch - r("contact.space"))) // 2)
        for k in range(count):
            d.box("contact", first + k * pitch, y, first + k * pitch + size, y + size)
        grow = d.column_grow()
        d.box("local", x1, y - grow, x2, y + size + grow)
        cut1_row(d, x1, x2, y + (size - r("cut1.size")) // 2, r("cut1.enclosure_above_end"))
        self.vdd_rail = self.hrail(y + size // 2, plan(d, "rail"), right, "vdd")
        return y, y + size

    def wells_and_implants(self, rows, right):
        """rows: the p-rows and the n-rows, each a list."""
        level, r, d = self.level, self.r, self.d
        prows, nrows = rows
        for row in prows:
            implant_boxes(d, row, "pplus", implant_grow(d, "pplus"), r("pplus.space"), 0, right)
        # implants of neighbouring p rows closer than their spacing are joined
        half = r("pplus.space") // 2
        implant = db.Region(d.cell.shapes(d.layer("pplus"))).merged()
        d.region("pplus", implant.sized(half).sized(-half) - implant)
        for row in nrows:
            implant_boxes(d, row, "nplus", r("nplus.diffusion_enclosure"), r("nplus.space"))
        bottom = min(box.bottom for row in prows for box in row.islands) - r("nwell.diffusion_enclosure")
        d.box("nwell", r("nwell.substrate_tap_space"), bottom, right - r("nwell.substrate_tap_space"), level.well_top)

    def route2_line(self, x1, y1, x2, y2, net):
        space = self.r("route2.space")
        for box, other_net in self.route2_lines:
            if other_net != net and not (x2 + space <= box.left or box.right + space <= x1):
                if not (y2 + space <= box.bottom or box.top + space <= y1):
                    raise LayoutError(f"route2 lines of {net} and {other_net} come too close at x={x1}")
        box = self.d.box("route2", x1, y1, x2, y2)
        self.route2_lines.append((box, net))
        return box

    def finish(self, right, rows, ring=True):
        self.wells_and_implants(rows, right)
        merge_poly_block(self.d, self.blocks)
        if ring:
            draw_guard_ring(self.d, db.Box(0, 0, right, self.level.top), self.tw, metal=("bottom",))
            self.d.label("route1", "vss", -self.tw // 2, -self.tw // 2)

    def tap_strip(self, right):
        """The substrate tap under the n-row, x from 0 to right, for a cell that abuts its neighbours in a row.

        Contacts and cuts keep half their spacing from either end, so strips of abutted cells keep it across the join.
        """
        r, d, tw = self.r, self.d, self.tw
        d.box("tap", 0, -tw, right, 0)
        grow = r("pplus.tap_enclosure")
        d.box("pplus", -grow, -tw - grow, right + grow, grow)
        d.box("local", 0, -tw, right, 0)
        d.box("route1", 0, -tw, right, 0)
        for cut_role, size, space, ends, across in (
                ("contact", r("contact.size"), r("contact.space"), r("contact.tap_enclosure_end"),
                 (tw - r("contact.size")) // 2),
                ("cut1", r("cut1.size"), r("cut1.space"), max(r("cut1.enclosure_below_end"),
                                                              r("cut1.enclosure_above_end")),
                 (tw - r("cut1.size")) // 2)):
            margin = -(-max(-(-space // 2), ends) // 5) * 5
            pitch = size + space
            count = (right - 2 * margin + space) // pitch
            first = margin + snap((right - 2 * margin - (count * pitch - space)) // 2)
            for k in range(count):
                d.box(cut_role, first + k * pitch, -tw + across, first + k * pitch + size, -tw + across + size)


def implant_boxes(d, row, name, grow, space, left=None, right=None):
    """An implant box round every island, joined to its neighbour where the gap is under the spacing rule.

    Joined neighbours share at least `space` of height, so the join leaves no neck under the
    width rule. The outermost boxes run out to `left` and `right` when given, to meet the ring's implant.
    """
    boxes = sorted((island.enlarged(grow, grow) for island in row.islands), key=lambda box: box.left)
    if left is not None:
        boxes[0] = db.Box(left, boxes[0].bottom, boxes[0].right, boxes[0].top)
    if right is not None:
        boxes[-1] = db.Box(boxes[-1].left, boxes[-1].bottom, right, boxes[-1].top)
    bridges = []
    for k in range(len(boxes) - 1):
        first, second = boxes[k], boxes[k + 1]
        if not 0 < second.left - first.right < space:
            continue
        if min(first.top, second.top) - max(first.bottom, second.bottom) < space:
            if second.bottom > first.bottom:
                second = db.Box(second.left, min(second.bottom, first.top - space), second.right, second.top)
            else:
                second = db.Box(second.left, second.bottom, second.right, max(second.top, first.bottom + space))
            boxes[k + 1] = second
        bridges.append(db.Box(first.right, max(first.bottom, second.bottom), second.left, min(first.top, second.top)))
    for box in boxes + bridges:
        d.box(name, box.left, box.bottom, box.right, box.top)


def stack_contact(d, terminal, side, bound):
    """y of a contact on a local column for a stack up to route2 whose route1 landings keep route1's spacing
    from a shape edge at `bound`: the lowest such place above it (side "above") or the highest below it.

    The column's contacts come first; failing them, the column's far end, where its local runs on past them.
    """
    size, cut1, cut2 = d.r("contact.size"), d.r("cut1.size"), d.r("cut2.size")
    shift = (size - cut1) // 2
    reach = max(d.r("cut1.enclosure_above_end"), d.r("cut2.enclosure_below_end") - (cut1 - cut2) // 2)
    end = d.r("cut1.enclosure_below_end")
    space = d.r("route1.space")
    lowest = terminal.y1 + end - shift
    highest = terminal.y2 - end - cut1 - shift
    if side == "above":
        places = sorted(terminal.cuts) + [highest]
        found = [y for y in places if y + shift - reach >= bound + space]
    else:
        places = sorted(terminal.cuts, reverse=True) + [lowest]
        found = [y for y in places if y + shift + cut1 + reach <= bound - space]
    if not found:
        raise LayoutError(f"the {terminal.net} column at x={terminal.x1} has no room for a stack {side} y={bound}")
    return found[0]


def strap_column(d, terminal, taken=(), low=None, high=None):
    """route1 along a local column between y low and high, with a cut1 on each contact that keeps the cut spacing
    from its neighbours and from the cut1s at `taken`."""
    size, cut1, space = d.r("contact.size"), d.r("cut1.size"), d.r("cut1.space")
    x = terminal.x1 + d.cut1_inset()
    placed = []
    for contact_y in terminal.cuts:
        y = contact_y + (size - cut1) // 2
        if (low is not None and y < low) or (high is not None and y + cut1 > high):
            continue
        if any(abs(y - other) < cut1 + space for other in list(taken) + placed):
            continue
        placed.append(y)
    ends = sorted(placed + [y for y in taken if terminal.y1 <= y <= terminal.y2])
    if not placed:
        return None
    for y in placed:
        cut1_landing(d, x, y)
    near, far = d.r("cut1.enclosure_above"), d.r("cut1.enclosure_above_end")
    return d.box("route1", x - near, ends[0] - far, x + cut1 + near, ends[-1] + cut1 + far)


def column_straps(cell, row, rail, rail_to):
    """Local over every contact column; rail columns run on to the rail's local at y=rail_to."""
    d = cell.d
    for t in row.terminals:
        if t.net == rail:
            d.box("local", t.x1, min(t.y1, rail_to), t.x2, max(t.y2, rail_to))
        else:
            d.box("local", t.x1, t.y1, t.x2, t.y2)
