"""Layouts of the delay line's cells: delay_stage and delay_bias.

Both cells share one vertical plan, so their rails meet when the cells are abutted:
the p-row sits over the n-row, vdd runs along the top, vss along the bottom, and the
vbn, in/out, vctrl and vbp tracks run across the middle, bottom to top. The stage's
inverters and buffers form a row of each type between the starving gates' pads and the
in/out track, over the starving rows, which keeps the out node short and the cell narrow.
Where the size table gives the stage a MIM load capacitor, it fills the p middle row's gap between the
inverter and the buffer. The bias's floor row takes one island, or one per device where floor_n and dump_d
differ in width.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bandspread import kits
from bandspread.delay_line import sizes
from bandspread.kits import conductor, cut
from bandspread.primitives import (Drawing, Finger, LayoutError, capacitor_line, climb, contact_column,
                                   draw_guard_ring, draw_mim_capacitor, draw_row, drawn_devices, gate_poly,
                                   cut1_landing, implant_grow, island_width, merge_poly_block, nm, pad_offset, pad_x,
                                   poly_pad, route1_via, route2_via, snap, stack_to_route2)

CELLS = ("delay_stage", "delay_bias")
LAYOUTS = CELLS + ("delay_line",)
STAGES = 16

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
        cut1 = r("cut1.size")
        mpitch = cut1 + r("cut1.space")
        mstart, mstop = x1 + r("cut1.enclosure_above_end"), x2 - r("cut1.enclosure_above_end")
        mcount = (mstop - mstart + r("cut1.space")) // mpitch
        mfirst = mstart + snap((mstop - mstart - (mcount * mpitch - r("cut1.space"))) // 2)
        low = y + (size - cut1) // 2
        for k in range(mcount):
            d.box("cut1", mfirst + k * mpitch, low, mfirst + k * mpitch + cut1, low + cut1)
        self.hrail(y + size // 2, plan(d, "rail"), right, "vdd")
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


def delay_stage(kit, table=None, ring=True):
    table = table or sizes(kit.NAME)
    one_finger(table, "inv_p", "inv_n", "buf_p", "buf_n")
    for name in ("starve_p", "starve_n"):
        if table[name]["nf"] % 2:
            raise LayoutError(f"{name} has nf={table[name]['nf']}; the stage layout needs an even count, "
                              "so both ends of the row are rail columns that a dummy can share")
    cell = Cell(kit, "delay_stage", table)
    d, level, r = cell.d, cell.level, cell.r
    size = r("contact.size")
    gap = r("diffusion.space")
    step = pad_offset(d) + size // 2
    offset = d.cut2_inset()
    left = max(r("nwell.substrate_tap_space") + r("nwell.diffusion_enclosure"), r("diffusion.space"))

    # starving rows: four fingers between two dummies, gate pads on the bias rails
    starve_p, starve_n = table["starve_p"], table["starve_n"]
    p_starve = ([dummy("vdd", starve_p, "pch", "below")]
                + fingers("starve_p", starve_p, "pch", "vbp", "vdd", "np", "left", "below")
                + [dummy("vdd", starve_p, "pch", "below")])
    n_starve = ([dummy("vss", starve_n, "nch", "above")]
                + fingers("starve_n", starve_n, "nch", "vbn", "vss", "nn", "left", "above")
                + [dummy("vss", starve_n, "nch", "above")])
    width = max(island_width(d, p_starve), island_width(d, n_starve))
    right = 2 * left + width
    prow = draw_row(d, "pch", [p_starve], [left], level.p_bottom, "bottom")
    nrow = draw_row(d, "nch", [n_starve], [left], level.n_top, "top", extend="down")
    tap_y = cell.ntap(left, right - left, right)
    column_straps(cell, prow, "vdd", tap_y[1])
    column_straps(cell, nrow, "vss", -cell.tw // 2)
    p_pads = cell.row_pads(prow, "below", level.p_pads)
    n_pads = cell.row_pads(nrow, "above", level.n_pads)
    cell.dummy_links(prow, p_pads, "vdd", "above")
    cell.dummy_links(nrow, n_pads, "vss", "below")
    cell.rail_cuts(p_pads, "vbp")
    cell.rail_cuts(n_pads, "vbn")
    cell.hrail(level.vbp, plan(d, "rail"), right, "vbp")
    cell.hrail(level.vbn, plan(d, "rail"), right, "vbn")

    # middle rows: a dummy, the inverter and the buffer with its dummy, one pad's clearance from the
    # in/out track; the dummies sit on the starving rows' end dummies and share their poly and pads
    middle = {}
    for kind, rail, inner, row_width, pads, starve, edge, align in (
            ("pch", "vdd", "np", island_width(d, p_starve), p_pads, starve_p, level.io + step, "bottom"),
            ("nch", "vss", "nn", island_width(d, n_starve), n_pads, starve_n, level.io - step, "top")):
        inv, buf = (table[name + kind[0]] for name in ("inv_", "buf_"))
        islands = [
            [dummy(rail, {"w": inv["w"], "l": starve["l"]}, kind, None)],
            [Finger("in", inner, "out", inv["w"], inv["l"], device="inv_" + kind[0], kind=kind, pad="io")],
            [Finger("out", "tap", rail, buf["w"], buf["l"], device="buf_" + kind[0], kind=kind, pad="io"),
             dummy(rail, {"w": buf["w"], "l": starve["l"]}, kind, None)],
        ]
        widths = [island_width(d, island) for island in islands]
        buffer_left = left + row_width - widths[2]
        # the inverter sits at the left, which keeps in short and leaves the gap up to the buffer, over
        # the out track, to the load capacitor
        inverter_left = left + widths[0] + gap
        if inverter_left + widths[1] + gap > buffer_left:
            raise LayoutError(f"the {kind} middle row needs {sum(widths) + 2 * gap} nm, "
                              f"more than the starving row's {row_width} nm")
        mid = draw_row(d, kind, islands, [left, inverter_left, buffer_left], edge, align,
                       extend="down" if align == "top" else "up")
        middle[kind] = mid
        for t in mid.terminals:
            d.box("local", t.x1, t.y1, t.x2, t.y2)

        # each dummy's poly runs on from the starving dummy's pad; its outer column drops to that
        # pad's link, and a local bridge over the gate ties its inner column
        for gate in (g for g in mid.gates if g.finger.dummy):
            under = [(g, poly, li) for g, poly, li in pads if g.finger.dummy and g.x1 == gate.x1]
            if not under or under[0][0].x2 != gate.x2:
                raise LayoutError(f"the {kind} middle dummy at x={gate.x1} has no starving dummy in line")
            _, poly, li = under[0]
            if align == "top":
                gate_poly(d, gate, poly.bottom, gate.y2)
            else:
                gate_poly(d, gate, gate.y1, poly.top)
            island = sorted((t for t in mid.terminals if t.island == cell.island_of(mid, gate)),
                            key=lambda t: t.x1)
            before = max((t for t in island if t.x2 < gate.x1), key=lambda t: t.x1)
            after = min((t for t in island if t.x1 > gate.x2), key=lambda t: t.x1)
            outer_column, inner_column = (before, after) if before is island[0] else (after, before)
            for column in (inner_column, outer_column):
                if column.net != rail:
                    raise LayoutError(f"middle dummy at x={gate.x1} sits next to {column.net}, not {rail}")
            d.box("local", outer_column.x1, min(outer_column.y1, li.bottom),
                  outer_column.x2, max(outer_column.y2, li.top))
            cut = outer_column.cuts[0]
            d.box("local", min(inner_column.x1, outer_column.x1), cut,
                  max(inner_column.x2, outer_column.x2), cut + size)

    pmid, nmid = middle["pch"], middle["nch"]

    # internal nodes: route1 track in the starving row, route2 up or down to the inverter's column
    for row, mid, net, toward in ((prow, pmid, "np", level.p_bottom), (nrow, nmid, "nn", level.n_top)):
        track = cell.track([t for t in row.terminals if t.net == net], toward)
        column = next(t for t in mid.terminals if t.net == net)
        stack = stack_to_route2(d, column.x1, column.cuts[0], "up")
        y = track.center().y - r("cut2.size") // 2
        land = route2_via(d, column.x1 + offset, y)
        reach = r("cut2.enclosure_below")
        d.box("route1", min(track.left, column.x1 + offset - reach), track.bottom,
              max(track.right, column.x1 + offset + r("cut2.size") + reach), track.top)
        cell.route2_line(stack.left, min(stack.bottom, land.bottom), stack.right, max(stack.top, land.top), net)

        # the starving drains strapped on route1, since local alone puts a few hundred ohms in the stage's current
        # path; the inverter's column stays on local, where route1 would load in and out
        taken = [track.center().y - r("cut1.size") // 2]
        for t in (t for t in row.terminals if t.net == net):
            strap_column(d, t, taken)

    # inverter and buffer gates run through the middle as one poly column each
    in_p, in_n = (next(g for g in mid.gates if g.finger.device == name)
                  for mid, name in ((pmid, "inv_p"), (nmid, "inv_n")))
    out_gate_p, out_gate_n = (next(g for g in mid.gates if g.finger.device == name)
                              for mid, name in ((pmid, "buf_p"), (nmid, "buf_n")))
    out_p = next(t for t in pmid.terminals if t.net == "out")
    out_n = next(t for t in nmid.terminals if t.net == "out")
    if (out_p.x1, out_p.x2) != (out_n.x1, out_n.x2):
        raise LayoutError("the inverter drains do not line up")

    # the in pad leaves route1 room for the out cut on the drain column beside it, and the kit's clearance
    # of local to the column
    across = d.pad_grow()[0]
    pad_inset = d.cut1_inset(size + 2 * across)
    cut1 = r("cut1.size")
    x_in = min(pad_x(d, in_p),
               out_p.x1 + d.cut1_inset() - 2 * r("cut1.enclosure_above") - r("route1.space") - cut1
               + across - pad_inset,
               out_p.x1 + min(0, d.cut1_inset() - r("cut1.enclosure_below"))
               - max(r("local.space"), plan(d, "in_clearance")) - size - across)
    in_poly, in_li = cell.pad_at(in_p, level.io, x=x_in)
    d.box("poly", min(in_poly.left, in_p.x1), in_poly.bottom, max(in_poly.right, in_p.x2), in_poly.top)
    gate_poly(d, in_p, in_poly.bottom, in_p.y2)
    gate_poly(d, in_n, in_n.y1, in_poly.top)
    buf_poly, buf_li = cell.pad_at(out_gate_p, level.io)
    gate_poly(d, out_gate_p, buf_poly.bottom, out_gate_p.y2)
    gate_poly(d, out_gate_n, out_gate_n.y1, buf_poly.top)

    # out: one local column from drain to drain, then route1 past the buffer gate to the right edge
    d.box("local", out_p.x1, out_n.y1, out_p.x2, out_p.y2)
    m_in = route1_via(d, in_li.left + pad_inset, level.io - cut1 // 2)
    m_drain = route1_via(d, out_p.x1 + d.cut1_inset(), level.io - cut1 // 2)
    route1_via(d, buf_li.left + pad_inset, level.io - cut1 // 2)
    # in and out run at the minimum route1 width, since a wider track only loads the stage node
    half = r("route1.width") // 2
    d.box("route1", -cell.tw, level.io - half, m_in.right, level.io + half)
    d.box("route1", m_drain.left, level.io - half, right + cell.tw, level.io + half)
    d.label("route1", "in", -cell.tw // 2, level.io)
    d.label("route1", "out", right + cell.tw // 2, level.io)

    load = load_capacitor(cell, table["load_cap"], pmid) if table["load_cap"].get("count", 1) else None

    # tap: both buffer drains up to route2, which leaves at the top edge
    tap_p = next(t for t in pmid.terminals if t.net == "tap")
    tap_n = next(t for t in nmid.terminals if t.net == "tap")
    if (tap_p.x1, tap_p.x2) != (tap_n.x1, tap_n.x2):
        raise LayoutError("the buffer drains do not line up")
    io_landing = r("cut1.size") // 2 + r("cut1.enclosure_above_end")
    stack_to_route2(d, tap_p.x1, stack_contact(d, tap_p, "above", level.io + io_landing), "up")
    stack_n = stack_to_route2(d, tap_n.x1, stack_contact(d, tap_n, "below", level.io - io_landing), "down")
    top_edge = level.top + cell.tw
    cell.route2_line(stack_n.left, stack_n.bottom, stack_n.right, top_edge, "tap")
    d.label("route2", "tap", stack_n.center().x, top_edge - cell.tw // 2)

    cell.finish(right, ([prow, pmid], [nrow, nmid]), ring)
    if not ring:
        cell.tap_strip(right)
    d.rows = [prow, nrow, pmid, nmid]
    d.width, d.level, d.tap_x, d.vdd_y = right, level, stack_n.center().x, sum(tap_y) // 2
    d.netlist = drawn_devices(kit, d.rows) + ([capacitor_line(kit, load, ("out", "vss"))] if load else [])
    return d


def load_capacitor(cell, size, pmid):
    """The MIM capacitor over the out track, in the p middle row's gap between the inverter and the buffer.

    The MIM may not straddle the layers that the kit lists under it (UNDER_MIM). It sits wholly inside the
    n-well, above the out track and below the vbp rail, where none of those is drawn. The top plate is out,
    reached by a stack of cuts on the out track whose landing on the bottom plate's level keeps the
    MIM's spacing to unrelated metal. The bottom plate is vss, on a route2 line down to the guard ring.
    """
    d, level, r = cell.d, cell.level, cell.r
    w, l = nm(size["w"]), nm(size["l"])
    islands = sorted(pmid.islands, key=lambda box: box.left)
    inverter, buffer = islands[1], islands[2]
    via, cut3 = r("cut2.size"), r("cut3.size")
    plate_level, top_level = d.level("mim_bottom"), d.level("mim_top")
    plate_cut, plate_exit, top_cut = cut(plate_level), cut(plate_level + 1), cut(top_level)

    # the out stack's landing on the plate's level takes the minimum area
    side = max(r(f"{plate_cut}.size") + 2 * r(f"{plate_cut}.enclosure_above"),
               r(f"{plate_exit}.size") + r(f"{plate_exit}.enclosure_below") + r(f"{plate_exit}.enclosure_below_end"))
    while side * side < d.area(f"{conductor(plate_level)}.area"):
        side += 5
    y = level.io
    left = snap((inverter.right + buffer.left - w) // 2)
    bottom = y + side // 2 + r("mim.unrelated_metal_space")
    if left < inverter.right or left + w > buffer.left:
        raise LayoutError(f"the load capacitor, {size['w']} um wide, does not fit between the inverter "
                          f"and the buffer ({(buffer.left - inverter.right) / 1000:g} um)")
    if bottom + l > level.vbp - plan(d, "rail") // 2:
        raise LayoutError(f"the load capacitor, {size['l']} um long, does not fit between the out track "
                          "and the vbp rail")
    capacitor = draw_mim_capacitor(d, left, bottom, size["w"], size["l"])

    # top plate: cuts stacked on the out track under the plate's right side, mim_top up to the plate;
    # the bottom plate's route2 takes the left side
    edge = r(f"{top_cut}.enclosure_above")
    strip = max(r(f"{top_cut}.size") + 2 * edge, r(f"{conductor(top_level)}.width"))
    x = capacitor.top.right - strip // 2
    route2_via(d, x - via // 2, y - via // 2)
    grow = r("cut3.enclosure_below_end")
    cell.route2_line(x - cut3 // 2 - grow, y - cut3 // 2 - grow, x + cut3 // 2 + grow, y + cut3 // 2 + grow, "out")
    climb(d, x, y, "route2", "mim_bottom")
    d.box(conductor(plate_level), x - side // 2, y - side // 2, x + side // 2, y + side // 2)
    climb(d, x, y, "mim_bottom", "mim_top")
    d.box("mim_top", x - strip // 2, y - r(f"{top_cut}.size") // 2 - edge, x + strip // 2, capacitor.top.top)

    # bottom plate: on down past the MIM's cut spacing at its left corner, clear of the mim_top, to the
    # cuts down to route2, then route2 down to the ring's route1
    plate = capacitor.bottom
    line = via + 2 * r("cut2.enclosure_above_end")
    size_into = r(f"{plate_cut}.size")
    x2 = left + (line - size_into) // 2
    y2 = bottom - r("mim.cut_below_space") - size_into
    grow = r(f"{plate_cut}.enclosure_above")
    d.box("mim_bottom", plate.left, y2 - grow, x2 + size_into + grow, plate.bottom)
    cx, cy = x2 + size_into // 2, y2 + size_into // 2
    climb(d, cx, cy, "route2", "mim_bottom")
    x1 = left + r("cut2.enclosure_above_end")
    y1 = -cell.tw // 2 - via // 2
    d.box("cut2", x1, y1, x1 + via, y1 + via)
    cell.route2_line(left, y1 - r("cut2.enclosure_above"), left + line,
                     cy - cut3 // 2 + cut3 + r("cut3.enclosure_below_end"), "vss")
    return capacitor


def first_column(kit, fingers, net):
    """x of the first contact column on `net` in an island drawn from x=0."""
    row = draw_row(Drawing(kit, "scratch"), "nch", [fingers], [0], 0, "bottom")
    return next(t.x1 for t in row.terminals if t.net == net)


def plate_tie(d, x, y):
    """Cuts centred at (x, y) that tie a mim_bottom plate to route1 below, with their landings."""
    x, y = snap(x), snap(y)
    half1, half2 = d.r("cut2.size") // 2, d.r("cut3.size") // 2
    d.box("cut2", x - half1, y - half1, x + half1, y + half1)
    climb(d, x, y, "route2", "mim_bottom")
    end1, near1 = d.r("cut2.enclosure_below_end"), d.r("cut2.enclosure_below")
    d.box("route1", x - half1 - end1, y - half1 - near1, x + half1 + end1, y + half1 + near1)
    end2, near2 = d.r("cut3.enclosure_below_end"), d.r("cut3.enclosure_below")
    while (2 * half2 + 2 * end2) * (2 * half2 + 2 * near2) < d.area("route2.area"):
        end2 += 5
    d.box("route2", x - half2 - end2, y - half2 - near2, x + half2 + end2, y + half2 + near2)
    plate_cut = cut(d.level("mim_bottom"))
    half = d.r(f"{plate_cut}.size") // 2 + d.r(f"{plate_cut}.enclosure_above")
    return d.box("mim_bottom", x - half, y - half, x + half, y + half)


def delay_bias(kit, table=None, ring=True):
    table = table or sizes(kit.NAME)
    one_finger(table, "charge_p", "dump_n")
    floor_n, dump_d = table["floor_n"], table["dump_d"]
    rules = Drawing(kit, "rules")
    r = rules.r
    size = r("contact.size")
    gap = r("diffusion.space")
    rail = plan(rules, "rail")
    tw = ring_tap(rules)

    # islands: the mirrors at the ends of their rows, the clocked switches between them, the floor mirror alone
    diode_p, mirror_p, charge_p = table["diode_p"], table["mirror_p"], table["charge_p"]
    ctrl_n, diode_n, dump_n = table["ctrl_n"], table["diode_n"], table["dump_n"]
    p_islands = [
        [dummy("vdd", diode_p, "pch", "below")] + fingers("diode_p", diode_p, "pch", "vbp", "vdd", "vbp", "left", "below"),
        [Finger("clk", "fx", "vdd", charge_p["w"], charge_p["l"], device="charge_p", kind="pch", pad="below")],
        fingers("mirror_p", mirror_p, "pch", "vbp", "vdd", "vbn", "right", "below") + [dummy("vdd", mirror_p, "pch", "below")],
    ]
    n_islands = [
        [dummy("vss", ctrl_n, "nch", "above")] + fingers("ctrl_n", ctrl_n, "nch", "vctrl", "vss", "vbp", "left", "above"),
        [Finger("clk", "fx", "fd", dump_n["w"], dump_n["l"], device="dump_n", kind="nch", pad="above")],
        fingers("diode_n", diode_n, "nch", "vbn", "vss", "vbn", "right", "above") + [dummy("vss", diode_n, "nch", "above")],
    ]
    # the floor row's dummies take the minimum length; the mirror's outer fingers see the same poly pitch either way
    # floor_n and dump_d share one island where they are of one width, else each takes an island and a dummy
    minimum = rules.um("poly.width")
    floor_islands = [[dummy("vss", {"w": floor_n["w"], "l": minimum}, "nchlvt", "above")]
                     + fingers("floor_n", floor_n, "nchlvt", "fd", "vss", "vbp", "left", "above"),
                     fingers("dump_d", dump_d, "nchlvt", "fd", "vss", "fd", "left", "above")
                     + [dummy("vss", {"w": dump_d["w"], "l": minimum}, "nchlvt", "above")]]
    if floor_n["w"] == dump_d["w"]:
        floor_islands = [floor_islands[0] + floor_islands[1]]
    floor_island = floor_islands[0]

    # the capacitor units along the bottom, each plate tied down to the ring's route1
    cap = table["floor_cap"]
    plate_level, top_level = rules.level("mim_bottom"), rules.level("mim_top")
    plate_cut, plate_exit, top_cut = cut(plate_level), cut(plate_level + 1), cut(top_level)
    tie_y = -tw + r(f"{plate_cut}.size") // 2 + r(f"{plate_cut}.enclosure_above")
    cap_y = tie_y + r(f"{plate_cut}.size") // 2 + r("mim.cut_below_space")
    grow = r("mim.enclosure_below")
    pitch = nm(cap["w"]) + max(r("mim.unrelated_metal_space") + grow, r("mim_bottom.space") + 2 * grow, r("mim.space"))
    plates_right = grow + (cap["count"] - 1) * pitch + nm(cap["w"]) + grow

    # vertical plan: a vss bar over the plates, the floor row and its pads, a vss bar, then the stage's plan
    floor_w, n_w = max(nm(floor_n["w"]), nm(dump_d["w"])), max(nm(table[name]["w"]) for name in N_DEVICES)
    lower_bar = cap_y + nm(cap["l"]) + grow
    lower_bar_top = lower_bar + rail
    edge = rules.column_end()
    first_cut = min(contact_column(rules, 0, nm(device["w"]))[0] for device in (floor_n, dump_d))
    floor_bottom = lower_bar_top + r("local.space") + edge - first_cut
    floor_top = floor_bottom + floor_w
    floor_pad_y = floor_top + pad_offset(rules) + size // 2
    upper_bar = floor_pad_y + size // 2 + rules.pad_grow()[1] + r("local.space")
    upper_bar_top = upper_bar + rail
    n_bottom = max(upper_bar_top + r("local.space") + edge - contact_column(rules, 0, n_w)[0],
                   floor_top + r("low_vt.gate_enclosure") + r("low_vt.gate_space"))
    cell = Cell(kit, "delay_bias", table, base=n_bottom - gap)
    d, level = cell.d, cell.level

    # x: the control drain over the floor drain, so one route2 line takes both to vbp; the switches share a column
    p_left, n_left = r("nwell.substrate_tap_space") + r("nwell.diffusion_enclosure"), gap
    offset_ctrl = first_column(kit, n_islands[0], "vbp")
    offset_floor = first_column(kit, floor_island, "vbp")
    n_start = n_left + max(0, offset_floor - offset_ctrl)
    floor_start = n_left + max(0, offset_ctrl - offset_floor)
    widths_p = [island_width(d, island) for island in p_islands]
    widths_n = [island_width(d, island) for island in n_islands]
    switch = max(p_left + widths_p[0], n_start + widths_n[0]) + gap
    last = switch + max(widths_p[1], widths_n[1]) + gap
    floor_starts = [floor_start]
    for island in floor_islands[:-1]:
        floor_starts.append(floor_starts[-1] + island_width(d, island) + gap)
    floor_width = floor_starts[-1] + island_width(d, floor_islands[-1]) - floor_start
    right = max(last + widths_p[2] + p_left, last + widths_n[2] + n_left, floor_start + floor_width + n_left,
                plates_right)

    units = []
    for k in range(cap["count"]):
        unit = draw_mim_capacitor(d, grow + k * pitch, cap_y, cap["w"], cap["l"])
        plate_tie(d, unit.mim.center().x, tie_y)
        units.append(unit)
    d.box("local", 0, lower_bar, right, lower_bar_top)

    prow = draw_row(d, "pch", p_islands, [p_left, switch, last], level.p_bottom, "bottom")
    nrow = draw_row(d, "nch", n_islands, [n_start, switch, last], level.n_top, "top", extend="down")
    floor_row = draw_row(d, "nchlvt", floor_islands, floor_starts, floor_bottom, "bottom")
    island = floor_row.bbox()
    grow = r("low_vt.gate_enclosure")
    d.box("low_vt", island.left - grow, island.bottom - grow, island.right + grow, island.top + grow)

    tap_y = cell.ntap(p_left, right - p_left, right)
    column_straps(cell, prow, "vdd", tap_y[1])
    column_straps(cell, nrow, "vss", upper_bar)
    column_straps(cell, floor_row, "vss", lower_bar)

    p_pads = cell.row_pads(prow, "below", level.p_pads)
    n_pads = cell.row_pads(nrow, "above", level.n_pads)
    floor_pads = cell.row_pads(floor_row, "above", floor_pad_y)
    cell.dummy_links(prow, p_pads, "vdd", "above")
    cell.dummy_links(nrow, n_pads, "vss", "below")
    cell.dummy_links(floor_row, floor_pads, "vss", "below")

    # diode connections: drains run on local to their own gate pads
    for row, pads, device, net in ((prow, p_pads, "diode_p", "vbp"), (nrow, n_pads, "diode_n", "vbn"),
                                   (floor_row, floor_pads, "dump_d", "fd")):
        mine = [(g, poly, li) for g, poly, li in pads if g.finger.device == device]
        index = cell.island_of(row, mine[0][0])
        drains = [t for t in row.terminals if t.island == index and t.net == net]
        li_y1, li_y2 = mine[0][2].bottom, mine[0][2].top
        for t in drains:
            d.box("local", t.x1, min(t.y1, li_y1), t.x2, max(t.y2, li_y2))
        xs = [t.x1 for t in drains] + [li.left for _, _, li in mine]
        xe = [t.x2 for t in drains] + [li.right for _, _, li in mine]
        d.box("local", min(xs), li_y1, max(xe), li_y2)

    cell.rail_cuts(p_pads, "vbp")
    cell.rail_cuts(n_pads, "vbn")
    cell.hrail(level.vbp, rail, right, "vbp")
    cell.hrail(level.vbn, rail, right, "vbn")
    # in a line the stages abut the bias's left side, which vctrl leaves alone
    cell.hrail(level.vctrl, rail, right, "vctrl", left=-tw if ring else 0)

    # control gates: their local bar steps up to the vctrl rail
    stub = next(li for g, _, li in n_pads if g.finger.device == "ctrl_n")
    column, cut1 = d.column_width(), r("cut1.size")
    x = stub.left + (stub.width() - column) // 2
    d.box("local", x, stub.top - size, x + column, level.vctrl + cut1 // 2 + r("cut1.enclosure_below_end"))
    x += d.cut1_inset(column)
    d.box("cut1", x, level.vctrl - cut1 // 2, x + cut1, level.vctrl + cut1 // 2)

    # clk: one local column joins the switch gates' pads and meets a route1 track from the left edge at the
    # in/out height
    clk_p = next(li for g, _, li in p_pads if g.finger.device == "charge_p")
    clk_n = next(li for g, _, li in n_pads if g.finger.device == "dump_n")
    if (clk_p.left, clk_p.right) != (clk_n.left, clk_n.right):
        raise LayoutError("the gate pads of charge_p and dump_n do not line up")
    d.box("local", clk_n.left, clk_n.bottom, clk_n.right, clk_p.top)
    landing = route1_via(d, clk_n.left + d.cut1_inset(clk_n.width()), level.io - r("cut1.size") // 2)
    half = r("route1.width") // 2
    d.box("route1", -tw, level.io - half, landing.right, level.io + half)
    d.label("route1", "clk", -tw // 2, level.io)

    # fd: the dump switch's source down on local through a gap in the vss bar to the floor row's gate bar
    fd = next(t for t in nrow.terminals if t.net == "fd")
    gates = [li for g, _, li in floor_pads if g.finger.gate == "fd"]
    left, far = min(li.left for li in gates), max(li.right for li in gates)
    reach = db.Box(min(fd.x1, left), gates[0].bottom, max(fd.x2, far), gates[0].top)
    for g, _, li in floor_pads:
        if g.finger.gate != "fd" and li.enlarged(r("local.space"), 0).overlaps(reach):
            raise LayoutError(f"the fd link at x={fd.x1} runs into the pad of a floor dummy")
    d.box("local", reach.left, reach.bottom, reach.right, reach.top)
    d.box("local", fd.x1, gates[0].bottom, fd.x2, fd.y1)
    d.box("local", 0, upper_bar, fd.x1 - r("local.space"), upper_bar_top)
    d.box("local", fd.x2 + r("local.space"), upper_bar, right, upper_bar_top)

    # the mirror's drains down to vbn, and the control and floor drains up to vbp, on route2
    offset = d.cut2_inset()
    for t in (t for t in prow.terminals if t.net == "vbn"):
        stack = stack_to_route2(d, t.x1, stack_contact(d, t, "above", level.vbp + rail // 2), "up")
        land = route2_via(d, t.x1 + offset, level.vbn - r("cut2.size") // 2)
        cell.route2_line(stack.left, land.bottom, stack.right, stack.top, "vbn")
    columns = {}
    for t in (t for row in (nrow, floor_row) for t in row.terminals if t.net == "vbp"):
        y = stack_contact(d, t, "below", level.vbn - rail // 2)
        columns.setdefault(t.x1, []).append(stack_to_route2(d, t.x1, y, "down"))
    for x, stacks in columns.items():
        land = route2_via(d, x + offset, level.vbp - r("cut2.size") // 2)
        cell.route2_line(stacks[0].left, min(stack.bottom for stack in stacks), stacks[0].right, land.top, "vbp")

    # fx: the switch drains joined on route2, which climbs the stack to the capacitors' mim_top
    fx_p = next(t for t in prow.terminals if t.net == "fx")
    fx_n = next(t for t in nrow.terminals if t.net == "fx")
    if (fx_p.x1, fx_p.x2) != (fx_n.x1, fx_n.x2):
        raise LayoutError("the drains of charge_p and dump_n do not line up")
    low = stack_to_route2(d, fx_n.x1, stack_contact(d, fx_n, "below", level.vbn - rail // 2), "down")
    high = stack_to_route2(d, fx_p.x1, stack_contact(d, fx_p, "above", level.vbp + rail // 2), "up")
    cell.route2_line(low.left, low.bottom, low.right, high.top, "fx")
    x, y = low.center().x, level.io
    half = r("cut3.size") // 2
    near, end = r("cut3.enclosure_below"), r("cut3.enclosure_below_end")
    cell.route2_line(x - half - near, y - half - end, x + half + near, y + half + end, "fx")
    climb(d, x, y, "route2", "mim_bottom")
    climb(d, x, y, "mim_bottom", "mim_top")
    across = max(2 * (r(f"{plate_cut}.size") // 2 + r(f"{plate_cut}.enclosure_above")),
                 2 * (r(f"{plate_exit}.size") // 2 + r(f"{plate_exit}.enclosure_below_end")))
    along = max(across, -(-d.area(f"{conductor(plate_level)}.area") // across))
    along += -along % 10
    d.box(conductor(plate_level), x - across // 2, y - along // 2, x + across // 2, y + along // 2)
    edge = max(r(f"{top_cut}.size") // 2 + r(f"{top_cut}.enclosure_above"), r(f"{conductor(top_level)}.width") // 2)
    tops = [unit.top for unit in units]
    strap_y = tops[0].center().y
    d.box("mim_top", min(tops[0].left, x - edge), strap_y - edge, max(tops[-1].right, x + edge), strap_y + edge)
    d.box("mim_top", x - edge, strap_y - edge, x + edge, y + edge)

    cell.finish(right, ([prow], [nrow, floor_row]), ring)
    d.rows = [prow, nrow, floor_row]
    d.width, d.level = right, level
    d.netlist = drawn_devices(kit, d.rows, bodies=(("nch", "vss"), ("pch", "vdd"), ("nchlvt", "vss")))
    d.netlist += [capacitor_line(kit, unit, ("fx", "vss"), name=f"floor_cap_{k}") for k, unit in enumerate(units)]
    return d


def place(line, drawing, trans):
    """Every shape of a drawing but its pins and labels, moved into the line's cell."""
    kit = drawing.kit
    skip = {drawing.layout.layer(*purpose) for purposes in (kit.PINS, kit.LABELS) for purpose in purposes.values()}
    for index in drawing.layout.layer_indexes():
        if index in skip:
            continue
        info = drawing.layout.get_info(index)
        target = line.layout.layer(info.layer, info.datatype)
        for shape in drawing.cell.shapes(index).each():
            if not shape.is_text():
                line.cell.shapes(target).insert(shape, trans)


def delay_line(kit, table=None):
    """The bias at the clock end, mirrored so that its clk track meets the front stage's in, then the front dummy,
    16 stages and the load dummy abutted in one row, all in one guard ring."""
    table = table or sizes(kit.NAME)
    stage = delay_stage(kit, table, ring=False)
    bias = delay_bias(kit, table, ring=False)
    d = Drawing(kit, "delay_line")
    tw = ring_tap(d)
    stage_level, bias_level = stage.level, bias.level
    stage_width, bias_width = stage.width, bias.width
    lift = bias_level.n_bottom - stage_level.n_bottom
    if bias_level.top != lift + stage_level.top:
        raise LayoutError("the stage and the bias do not share one top edge")

    place(d, bias, db.Trans(db.Trans.M90, bias_width, 0))
    count = STAGES + 2
    for k in range(count):
        place(d, stage, db.Trans(bias_width + k * stage_width, lift))
    right = bias_width + count * stage_width

    # wells and implants of neighbouring cells closer than their spacing are joined
    for role in ("nwell", "nplus"):
        if d.layer(role) is None:
            continue
        half = -(-d.r(f"{role}.space") // 2)
        drawn = db.Region(d.cell.shapes(d.layer(role))).merged()
        d.region(role, drawn.sized(half).sized(-half) - drawn)

    draw_guard_ring(d, db.Box(0, 0, right, bias_level.top), tw, metal=("bottom",))

    # ports
    io = lift + stage_level.io
    d.label("route1", "clk", bias_width, io)
    d.label("route1", "vctrl", -tw // 2, bias_level.vctrl)
    d.label("route1", "vbn", -tw // 2, bias_level.vbn)
    d.label("route1", "vbp", -tw // 2, bias_level.vbp)
    d.label("route1", "vdd", -tw // 2, stage.vdd_y + lift)
    d.label("route1", "vss", -tw // 2, -tw // 2)
    for k in range(STAGES + 1):
        d.label("route2", f"tap{k}", bias_width + k * stage_width + stage.tap_x, bias_level.top + tw // 2)
    d.stage, d.bias = stage, bias
    return d


BUILDERS = {"delay_stage": delay_stage, "delay_bias": delay_bias, "delay_line": delay_line}
PORTS = {"delay_stage": ("in", "out", "tap", "vbn", "vbp", "vdd", "vss"),
         "delay_bias": ("clk", "vctrl", "vbn", "vbp", "vdd", "vss"),
         "delay_line": ("clk", "vctrl", *(f"tap{k}" for k in range(STAGES + 1)), "vdd", "vss")}
# nets labelled in the top cell besides the ports, so that benches can probe them
PROBES = {"delay_line": ("vbn", "vbp")}


def draw(kit_name, cell):
    kit = kits.load(kit_name)
    if cell not in BUILDERS:
        raise LayoutError(f"unknown cell {cell!r}; cells: {', '.join(BUILDERS)}")
    return BUILDERS[cell](kit)


def build(kit, cell, out="build"):
    drawing = draw(kit, cell)
    path = Path(out) / kit / "gds" / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(path)
    return path
