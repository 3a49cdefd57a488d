"""Layouts of the delay line's cells: delay_stage and delay_bias.

Both cells share one vertical plan, so their rails meet when the cells are abutted:
the p-row sits over the n-row, vdd runs along the top, vss along the bottom, and the
vbn, in/out, vctrl and vbp tracks run across the middle, bottom to top. The stage's
inverters and buffers form a row of each type between the starving gates' pads and the
in/out track, over the starving rows, which keeps the out node short and the cell narrow.
The stage's MIM load capacitor fills the p middle row's gap between the inverter and the buffer.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bandspread import kits
from bandspread.delay_line import sizes
from bandspread.primitives import (Drawing, Finger, LayoutError, capacitor_line, draw_guard_ring,
                                   draw_mim_capacitor, draw_poly_resistor, draw_row, drawn_devices, resistor_line,
                                   gate_poly, island_width, mcon, merge_npc, nm, pad_offset, pad_x, poly_pad,
                                   snap, stack_to_met2, via1)

CELLS = ("delay_stage", "delay_bias")

P_DEVICES = ("starve_p", "inv_p", "buf_p", "diode_p", "mirror_p")
P_MIDDLE = ("inv_p", "buf_p")
N_MIDDLE = ("inv_n", "buf_n")
N_DEVICES = ("starve_n", "inv_n", "buf_n", "ctrl_n", "diode_n", "floor_n")

# ring tap and rail widths, and the met1 gap each side of the in/out track, um
RING_TAP = 0.29
RAIL = 0.34
IO_GAP = 0.625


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


def heights(d, table, base=0):
    """Vertical positions in nanometres; row heights come from the widest device of each type in either cell."""
    r = d.r
    size = r("licon.1")
    wp = max(nm(table[name]["w"]) for name in P_DEVICES)
    wn = max(nm(table[name]["w"]) for name in N_DEVICES)
    rail, track = nm(RAIL), size + 2 * r("m1.5")
    pad = size + 2 * r("licon.15")
    clear = pad + r("npc.2")
    step = pad_offset(d) + size // 2
    middle_n = max(nm(table[name]["w"]) for name in N_MIDDLE)
    middle_p = max(nm(table[name]["w"]) for name in P_MIDDLE)
    # the middle rows' gate end caps clear the poly of the starving gates' pads
    beyond_pads = max(step, size // 2 + r("licon.8a") + r("poly.2") + r("poly.8"))

    n_bottom = base + r("difftap.3")
    n_top = n_bottom + wn
    n_pads = n_top + pad_offset(d) + size // 2
    vbn = n_pads
    # the stage's middle rows fit between the starving gates' pads and the in/out pads
    io = vbn + max(clear, rail // 2 + nm(IO_GAP) + track // 2, step + middle_n + beyond_pads)
    vctrl = io + max(clear, track // 2 + nm(IO_GAP) + rail // 2)
    vbp = max(vctrl + rail + r("m1.2"), io + step + middle_p + beyond_pads)
    p_pads = vbp
    p_bottom = p_pads + size // 2 + pad_offset(d)
    p_top = p_bottom + wp
    tap_bottom = p_top + r("difftap.3")
    tap_top = tap_bottom + size + 2 * r("licon.5c")
    well_bottom = p_bottom - r("difftap.8")
    well_top = tap_top + r("difftap.10")
    top = well_top + r("difftap.11")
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
        self.level = heights(self.d, table, base)
        self.tw = nm(RING_TAP)
        self.npc = []
        self.met2_lines = []

    def r(self, name):
        return self.d.r(name)

    def pad_at(self, gate, y_center, x=None):
        size = self.r("licon.1")
        x = pad_x(self.d, gate) if x is None else x
        poly, li, npc = poly_pad(self.d, x, y_center - size // 2)
        self.npc.append(npc)
        return poly, li

    def row_pads(self, row, side, y_center):
        """Gate pads of one row on a pad track; neighbours on one net share poly and li1 bars."""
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
                self.d.box("li1", first[2].right, first[2].bottom, second[2].left, first[2].top)
        return pads

    def dummy_links(self, row, pads, rail, rail_side):
        """Joins each dummy's pad to the rail column at its outer side.

        A pad on the rail's side of its island also meets the inner column, whose strap runs past it
        to the rail; joining the two leaves no gap under li.3 between shapes of one net.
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
                self.d.box("li1", min(column.x1, li.left), li.bottom, max(column.x2, li.right), li.top)
                self.d.box("li1", column.x1, min(column.y1, li.bottom), column.x2, max(column.y2, li.top))

    @staticmethod
    def island_of(row, gate):
        for index, box in enumerate(row.islands):
            if box.left <= gate.x1 and gate.x2 <= box.right and box.bottom <= gate.y1 and gate.y2 <= box.top:
                return index
        raise LayoutError(f"gate at x={gate.x1} lies in no island")

    def rail_mcons(self, pads, net):
        size = self.r("licon.1")
        for gate, poly, li in pads:
            if gate.finger.gate == net:
                self.d.box("mcon", li.left, li.center().y - size // 2, li.left + size, li.center().y + size // 2)

    def hrail(self, y_center, height, right, net=None):
        box = self.d.box("met1", -self.tw, y_center - height // 2, right + self.tw, y_center + height // 2)
        if net:
            self.d.label("met1", net, -self.tw // 2, y_center)
        return box

    def track(self, terminals, toward=None):
        """A met1 track joining li1 columns of one net inside a row.

        It runs at the contact height of the island with the most columns that lies nearest the
        others, or nearest `toward` (a y) when the columns share one island; the other columns'
        li1 is run out to it where their islands stop short.
        """
        size = self.r("licon.1")
        islands = {}
        for t in terminals:
            islands.setdefault(t.island, []).append(t)
        anchor = max(islands.values(), key=len)
        others = [t for t in terminals if t not in anchor]

        def reach(y):
            if not others and toward is not None:
                return abs(y - toward)
            return sum(max(0, t.y1 - y, y + size - t.y2) for t in others)

        y = min(anchor[0].cuts, key=reach)
        for t in others:
            if t.y1 > y or t.y2 < y + size:
                self.d.box("li1", t.x1, min(t.y1, y), t.x2, max(t.y2, y + size))
        for t in terminals:
            self.d.box("mcon", t.x1, y, t.x2, y + size)
        e, f = self.r("m1.4"), self.r("m1.5")
        xs = [t.x1 for t in terminals]
        return self.d.box("met1", min(xs) - e, y - f, max(xs) + size + e, y + size + f)

    def ntap(self, x1, x2, right):
        """The n-well tap along the top, tied to the vdd rail."""
        level, r, d = self.level, self.r, self.d
        size = r("licon.1")
        d.box("tap", x1, level.tap_bottom, x2, level.tap_top)
        grow = r("nsd.5b")
        d.box("nsdm", x1 - grow, level.tap_bottom - grow, x2 + grow, level.tap_top + grow)
        y = level.tap_bottom + r("licon.5c")
        start, stop = x1 + r("licon.7"), x2 - r("licon.7")
        pitch = size + r("licon.2")
        count = (stop - start + r("licon.2")) // pitch
        first = start + snap((stop - start - (count * pitch - r("licon.2"))) // 2)
        for k in range(count):
            d.box("licon1", first + k * pitch, y, first + k * pitch + size, y + size)
        d.box("li1", x1, y, x2, y + size)
        mpitch = size + r("ct.2")
        mstart, mstop = x1 + r("m1.5"), x2 - r("m1.5")
        mcount = (mstop - mstart + r("ct.2")) // mpitch
        mfirst = mstart + snap((mstop - mstart - (mcount * mpitch - r("ct.2"))) // 2)
        for k in range(mcount):
            d.box("mcon", mfirst + k * mpitch, y, mfirst + k * mpitch + size, y + size)
        self.hrail(y + size // 2, nm(RAIL), right, "vdd")
        return y, y + size

    def wells_and_implants(self, rows, right):
        """rows: the p-rows and the n-rows, each a list."""
        level, r, d = self.level, self.r, self.d
        prows, nrows = rows
        for row in prows:
            implant_boxes(d, row, "psdm", r("psd.5a"), r("psd.2"), 0, right)
        for row in nrows:
            implant_boxes(d, row, "nsdm", r("nsd.5a"), r("nsd.2"))
        bottom = min(box.bottom for row in prows for box in row.islands) - r("difftap.8")
        d.box("nwell", r("difftap.11"), bottom, right - r("difftap.11"), level.well_top)

    def vertical_met2(self, x1, y1, x2, y2, net):
        for other in self.met2_lines:
            box, other_net = other
            if other_net != net and not (x2 + self.r("m2.2") <= box.left or box.right + self.r("m2.2") <= x1):
                if not (y2 + self.r("m2.2") <= box.bottom or box.top + self.r("m2.2") <= y1):
                    raise LayoutError(f"met2 lines of {net} and {other_net} come too close at x={x1}")
        box = self.d.box("met2", x1, y1, x2, y2)
        self.met2_lines.append((box, net))
        return box

    def finish(self, right, rows):
        self.wells_and_implants(rows, right)
        merge_npc(self.d, self.npc)
        draw_guard_ring(self.d, db.Box(0, 0, right, self.level.top), self.tw, metal=("bottom",))
        self.d.label("met1", "vss", -self.tw // 2, -self.tw // 2)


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


def column_straps(cell, row, rail, rail_to):
    """li1 over every contact column; rail columns run on to the rail's li1 at y=rail_to."""
    d = cell.d
    for t in row.terminals:
        if t.net == rail:
            d.box("li1", t.x1, min(t.y1, rail_to), t.x2, max(t.y2, rail_to))
        else:
            d.box("li1", t.x1, t.y1, t.x2, t.y2)


def delay_stage(kit, table=None):
    table = table or sizes(kit.NAME)
    one_finger(table, "inv_p", "inv_n", "buf_p", "buf_n")
    for name in ("starve_p", "starve_n"):
        if table[name]["nf"] % 2:
            raise LayoutError(f"{name} has nf={table[name]['nf']}; the stage layout needs an even count, "
                              "so both ends of the row are rail columns that a dummy can share")
    cell = Cell(kit, "delay_stage", table)
    d, level, r = cell.d, cell.level, cell.r
    size = r("licon.1")
    gap = r("difftap.3")
    step = pad_offset(d) + size // 2
    offset = (size - r("via.1a")) // 2
    left = max(r("difftap.11") + r("difftap.8"), r("difftap.3"))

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
    nrow = draw_row(d, "nch", [n_starve], [left], level.n_top, "top")
    tap_y = cell.ntap(left, right - left, right)
    column_straps(cell, prow, "vdd", tap_y[1])
    column_straps(cell, nrow, "vss", -cell.tw // 2)
    p_pads = cell.row_pads(prow, "below", level.p_pads)
    n_pads = cell.row_pads(nrow, "above", level.n_pads)
    cell.dummy_links(prow, p_pads, "vdd", "above")
    cell.dummy_links(nrow, n_pads, "vss", "below")
    cell.rail_mcons(p_pads, "vbp")
    cell.rail_mcons(n_pads, "vbn")
    cell.hrail(level.vbp, nm(RAIL), right, "vbp")
    cell.hrail(level.vbn, nm(RAIL), right, "vbn")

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
        mid = draw_row(d, kind, islands, [left, inverter_left, buffer_left], edge, align)
        middle[kind] = mid
        for t in mid.terminals:
            d.box("li1", t.x1, t.y1, t.x2, t.y2)

        # each dummy's poly runs on from the starving dummy's pad; its outer column drops to that
        # pad's link, and an li1 bridge over the gate ties its inner column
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
            d.box("li1", outer_column.x1, min(outer_column.y1, li.bottom),
                  outer_column.x2, max(outer_column.y2, li.top))
            cut = outer_column.cuts[0]
            d.box("li1", min(inner_column.x1, outer_column.x1), cut,
                  max(inner_column.x2, outer_column.x2), cut + size)

    pmid, nmid = middle["pch"], middle["nch"]

    # internal nodes: met1 track in the starving row, met2 up or down to the inverter's column
    for row, mid, net, toward in ((prow, pmid, "np", level.p_bottom), (nrow, nmid, "nn", level.n_top)):
        track = cell.track([t for t in row.terminals if t.net == net], toward)
        column = next(t for t in mid.terminals if t.net == net)
        stack = stack_to_met2(d, column.x1, column.cuts[0])
        y = track.center().y - r("via.1a") // 2
        land = via1(d, column.x1 + offset, y)
        reach = r("via.4a")
        d.box("met1", min(track.left, column.x1 + offset - reach), track.bottom,
              max(track.right, column.x1 + offset + r("via.1a") + reach), track.top)
        cell.vertical_met2(stack.left, min(stack.bottom, land.bottom), stack.right, max(stack.top, land.top), net)

    # inverter and buffer gates run through the middle as one poly column each
    in_p, in_n = (next(g for g in mid.gates if g.finger.device == name)
                  for mid, name in ((pmid, "inv_p"), (nmid, "inv_n")))
    out_gate_p, out_gate_n = (next(g for g in mid.gates if g.finger.device == name)
                              for mid, name in ((pmid, "buf_p"), (nmid, "buf_n")))
    out_p = next(t for t in pmid.terminals if t.net == "out")
    out_n = next(t for t in nmid.terminals if t.net == "out")
    if (out_p.x1, out_p.x2) != (out_n.x1, out_n.x2):
        raise LayoutError("the inverter drains do not line up")

    # the in pad leaves met1 room for the out contact on the drain column beside it
    x_in = min(pad_x(d, in_p), out_p.x1 - size - 2 * r("m1.4") - r("m1.2"))
    in_poly, in_li = cell.pad_at(in_p, level.io, x=x_in)
    gate_poly(d, in_p, in_poly.bottom, in_p.y2)
    gate_poly(d, in_n, in_n.y1, in_poly.top)
    buf_poly, buf_li = cell.pad_at(out_gate_p, level.io)
    gate_poly(d, out_gate_p, buf_poly.bottom, out_gate_p.y2)
    gate_poly(d, out_gate_n, out_gate_n.y1, buf_poly.top)

    # out: one li1 column from drain to drain, then met1 past the buffer gate to the right edge
    d.box("li1", out_p.x1, out_n.y1, out_p.x2, out_p.y2)
    m_in = mcon(d, in_li.left, level.io - size // 2)
    m_drain = mcon(d, out_p.x1, level.io - size // 2)
    mcon(d, buf_li.left, level.io - size // 2)
    # in and out run at the minimum met1 width, since a wider track only loads the stage node
    half = r("m1.1") // 2
    d.box("met1", -cell.tw, level.io - half, m_in.right, level.io + half)
    d.box("met1", m_drain.left, level.io - half, right + cell.tw, level.io + half)
    d.label("met1", "in", -cell.tw // 2, level.io)
    d.label("met1", "out", right + cell.tw // 2, level.io)

    load = load_capacitor(cell, table["load_cap"], pmid)

    # tap: both buffer drains up to met2, which leaves at the top edge
    tap_p = next(t for t in pmid.terminals if t.net == "tap")
    tap_n = next(t for t in nmid.terminals if t.net == "tap")
    if (tap_p.x1, tap_p.x2) != (tap_n.x1, tap_n.x2):
        raise LayoutError("the buffer drains do not line up")
    stack_to_met2(d, tap_p.x1, tap_p.cuts[0])
    stack_n = stack_to_met2(d, tap_n.x1, tap_n.cuts[0])
    top_edge = level.top + cell.tw
    cell.vertical_met2(stack_n.left, stack_n.bottom, stack_n.right, top_edge, "tap")
    d.label("met2", "tap", stack_n.center().x, top_edge - cell.tw // 2)

    cell.finish(right, ([prow, pmid], [nrow, nmid]))
    d.rows = [prow, nrow, pmid, nmid]
    d.netlist = drawn_devices(kit, d.rows) + [capacitor_line(kit, load, ("out", "vss"))]
    return d


def load_capacitor(cell, size, pmid):
    """The MIM capacitor over the out track, in the p middle row's gap between the inverter and the buffer.

    capm may not straddle nwell, diff, tap, poly, li1 or met1 (capm.10). It sits wholly inside the n-well,
    above the out track and below the vbp rail, where none of the others is drawn.
    The top plate is out, reached by a via stack on the out track whose met3 keeps capm.11 below capm.
    The bottom plate is vss, on a met2 line down to the guard ring.
    """
    d, level, r = cell.d, cell.level, cell.r
    w, l = nm(size["w"]), nm(size["l"])
    islands = sorted(pmid.islands, key=lambda box: box.left)
    inverter, buffer = islands[1], islands[2]
    cut1, cut2, cut3 = r("via.1a"), r("via2.1a"), r("via3.1")

    # the out stack's met3 takes the minimum area
    side = max(cut2 + 2 * r("m3.4"), cut3 + r("via3.4") + r("via3.5"))
    while side * side < d.rules["m3.6"] * 1e6:
        side += 5
    y = level.io
    left = snap((inverter.right + buffer.left - w) // 2)
    bottom = y + side // 2 + r("capm.11")
    if left < inverter.right or left + w > buffer.left:
        raise LayoutError(f"the load capacitor, {size['w']} um wide, does not fit between the inverter "
                          f"and the buffer ({(buffer.left - inverter.right) / 1000:g} um)")
    if bottom + l > level.vbp - nm(RAIL) // 2:
        raise LayoutError(f"the load capacitor, {size['l']} um long, does not fit between the out track "
                          "and the vbp rail")
    capacitor = draw_mim_capacitor(d, left, bottom, size["w"], size["l"])

    # top plate: via, via2 and via3 stacked on the out track under the plate's right side, met4 up to the
    # plate; the bottom plate's met2 takes the left side
    edge = r("m4.3")
    strip = max(cut3 + 2 * edge, r("m4.1"))
    x = capacitor.top.right - strip // 2
    via1(d, x - cut1 // 2, y - cut1 // 2)
    grow = r("via2.5")
    cell.vertical_met2(x - cut2 // 2 - grow, y - cut2 // 2 - grow, x + cut2 // 2 + grow, y + cut2 // 2 + grow, "out")
    d.box("via2", x - cut2 // 2, y - cut2 // 2, x + cut2 // 2, y + cut2 // 2)
    d.box("met3", x - side // 2, y - side // 2, x + side // 2, y + side // 2)
    d.box("via3", x - cut3 // 2, y - cut3 // 2, x + cut3 // 2, y + cut3 // 2)
    d.box("met4", x - strip // 2, y - cut3 // 2 - edge, x + strip // 2, capacitor.top.top)

    # bottom plate: met3 on down past capm.8 at its left corner, clear of the met4, to a via2, then met2
    # down to the ring's met1
    plate = capacitor.bottom
    line = cut1 + 2 * r("m2.5")
    x2 = left + (line - cut2) // 2
    y2 = bottom - r("capm.8") - cut2
    d.box("met3", plate.left, y2 - r("m3.4"), x2 + cut2 + r("m3.4"), plate.bottom)
    d.box("via2", x2, y2, x2 + cut2, y2 + cut2)
    x1 = left + r("m2.5")
    y1 = -cell.tw // 2 - cut1 // 2
    d.box("via", x1, y1, x1 + cut1, y1 + cut1)
    cell.vertical_met2(left, y1 - r("m2.4"), left + line, y2 + cut2 + r("via2.5"), "vss")
    return capacitor


def delay_bias(kit, table=None):
    table = table or sizes(kit.NAME)
    r = Drawing(kit, "rules").r
    floor = table["floor_res"]
    width = nm(floor["w"])

    # the resistor along the bottom, a vss li1 bar over it, then the rows of the stage's plan
    tail = r("licon.1c") + (width - r("licon.1b")) // 2
    poly_bottom = r("poly.9")
    poly_top = poly_bottom + width
    urpm_top = poly_bottom + width // 2 + max(width + 2 * r("rpm.3"), r("rpm.1a")) // 2
    bar_bottom = poly_top + r("li.3")
    bar_top = bar_bottom + nm(RAIL)
    n_bottom = max(bar_top + r("li.3") + r("li.5") - r("licon.5c"),
                   urpm_top + r("rpm.6") + r("nsd.5a"),
                   urpm_top + r("rpm.7") + r("poly.8"),
                   poly_top + r("rpm.3") + r("rpm.6") + r("nsd.5a"))
    cell = Cell(kit, "delay_bias", table, base=n_bottom - r("difftap.3"))
    d, level = cell.d, cell.level
    size = r("licon.1")

    diode_p, mirror_p = table["diode_p"], table["mirror_p"]
    ctrl_n, diode_n, floor_n = table["ctrl_n"], table["diode_n"], table["floor_n"]
    one_finger(table, "floor_n")
    # the floor row's dummies take the minimum length: full-length ones would add 16 um to a device matched to nothing
    floor_dummy = {"w": floor_n["w"], "l": kit.RULES["poly.1a"]}
    p_islands = [
        [dummy("vdd", diode_p, "pch", "below")] + fingers("diode_p", diode_p, "pch", "vbp", "vdd", "vbp", "left", "below"),
        fingers("mirror_p", mirror_p, "pch", "vbp", "vdd", "vbn", "right", "below") + [dummy("vdd", mirror_p, "pch", "below")],
    ]
    n_islands = [
        [dummy("vss", ctrl_n, "nch", "above")] + fingers("ctrl_n", ctrl_n, "nch", "vctrl", "vss", "vbp", "left", "above"),
        fingers("diode_n", diode_n, "nch", "vbn", "vss", "vbn", "right", "above") + [dummy("vss", diode_n, "nch", "above")],
        [dummy("vss", floor_dummy, "nch", "above")] + fingers("floor_n", floor_n, "nch", "vdd", "vss", "fm", "left", "above"),
        [dummy("vss", floor_dummy, "nch", "above")],
    ]
    gap = r("difftap.3")
    p_left = r("difftap.11") + r("difftap.8")
    n_left = r("difftap.3")
    widths_p = [island_width(d, island) for island in p_islands]
    widths_n = [island_width(d, island) for island in n_islands]
    second = max(p_left + widths_p[0], n_left + widths_n[0]) + gap

    # the floor device's drain column sits over the resistor's far head, moving the device or the resistor
    length, slot = nm(floor["l"]), r("licon.1c")
    fm_offset = widths_n[2] - r("licon.5a") - size
    x_body = poly_bottom + tail
    floor_start = max(second + widths_n[1] + gap, x_body + length - fm_offset)
    x_body = max(x_body, floor_start + fm_offset + size - length - slot)
    fm_x = floor_start + fm_offset
    starts_p = [p_left, second]
    starts_n = [n_left, second, floor_start, floor_start + widths_n[2] + gap]
    rows_right = max(second + widths_p[1] + p_left, starts_n[3] + widths_n[3] + n_left)

    right = max(rows_right, x_body + length + tail + poly_bottom)
    resistor = draw_poly_resistor(d, x_body, poly_bottom, floor["w"], floor["l"])
    d.box("psdm", 0, 0, right, resistor.poly.top + r("rpm.4"))
    d.box("li1", 0, bar_bottom, fm_x - r("li.3"), bar_top)
    d.box("li1", fm_x + size + r("li.3"), bar_bottom, right, bar_top)

    prow = draw_row(d, "pch", p_islands, starts_p, level.p_bottom, "bottom")
    nrow = draw_row(d, "nch", n_islands, starts_n, level.n_top, "top")
    tap_y = cell.ntap(p_left, right - p_left, right)
    column_straps(cell, prow, "vdd", tap_y[1])
    column_straps(cell, nrow, "vss", bar_bottom)

    p_pads = cell.row_pads(prow, "below", level.p_pads)
    n_pads = cell.row_pads(nrow, "above", level.n_pads)
    cell.dummy_links(prow, p_pads, "vdd", "above")
    cell.dummy_links(nrow, n_pads, "vss", "below")

    # diode connections: drains run on li1 to their own gate pads
    for row, pads, device, net in ((prow, p_pads, "diode_p", "vbp"), (nrow, n_pads, "diode_n", "vbn")):
        mine = [(g, poly, li) for g, poly, li in pads if g.finger.device == device]
        island = cell.island_of(row, mine[0][0])
        drains = [t for t in row.terminals if t.island == island and t.net == net]
        li_y1, li_y2 = mine[0][2].bottom, mine[0][2].top
        for t in drains:
            d.box("li1", t.x1, min(t.y1, li_y1), t.x2, max(t.y2, li_y2))
        xs = [t.x1 for t in drains] + [li.left for _, _, li in mine]
        xe = [t.x2 for t in drains] + [li.right for _, _, li in mine]
        d.box("li1", min(xs), li_y1, max(xe), li_y2)

    cell.rail_mcons(p_pads, "vbp")
    cell.rail_mcons(n_pads, "vbn")
    cell.hrail(level.vbp, nm(RAIL), right, "vbp")
    cell.hrail(level.vbn, nm(RAIL), right, "vbn")
    cell.hrail(level.vctrl, nm(RAIL), right, "vctrl")

    # control gates: their li1 bar steps up to the vctrl rail
    ctrl = [li for g, _, li in n_pads if g.finger.device == "ctrl_n"]
    stub = ctrl[0]
    d.box("li1", stub.left, stub.top - size, stub.left + size, level.vctrl + size // 2)
    d.box("mcon", stub.left, level.vctrl - size // 2, stub.left + size, level.vctrl + size // 2)

    # floor gate: li1 straight up to the n-well tap, clear of the rows at the left
    floor_li = next(li for g, _, li in n_pads if g.finger.device == "floor_n")
    d.box("li1", floor_li.left, floor_li.bottom, floor_li.right, tap_y[1])

    # the mirror's drains down to vbn and the control drains up to vbp, on met2
    offset = (size - r("via.1a")) // 2
    for t in (t for t in prow.terminals if t.net == "vbn"):
        stack = stack_to_met2(d, t.x1, t.cuts[0])
        land = via1(d, t.x1 + offset, level.vbn - r("via.1a") // 2)
        cell.vertical_met2(stack.left, land.bottom, stack.right, stack.top, "vbn")
    for t in (t for t in nrow.terminals if t.net == "vbp"):
        stack = stack_to_met2(d, t.x1, t.cuts[-1])
        land = via1(d, t.x1 + offset, level.vbp - r("via.1a") // 2)
        cell.vertical_met2(stack.left, stack.bottom, stack.right, land.top, "vbp")

    # resistor heads: r0 up to vbp on met2, r1 through the gap in the vss bar to the floor drain
    r0, r1 = resistor.heads
    x0 = r0.left + size
    stack = stack_to_met2(d, x0, r0.center().y - size // 2)
    land = via1(d, x0 + offset, level.vbp - r("via.1a") // 2)
    cell.vertical_met2(stack.left, stack.bottom, stack.right, land.top, "vbp")
    fm = next(t for t in nrow.terminals if t.net == "fm")
    if fm.x1 != fm_x or fm.x1 < r1.left or fm.x2 > r1.right:
        raise LayoutError(f"the floor drain at x={fm.x1} misses the resistor head from {r1.left} to {r1.right}")
    d.box("li1", fm.x1, r1.top - size, fm.x2, fm.y2)

    cell.finish(right, ([prow], [nrow]))
    d.rows = [prow, nrow]
    d.netlist = drawn_devices(kit, d.rows) + [resistor_line(kit, resistor, ("vbp", "fm", "vss"))]
    return d


BUILDERS = {"delay_stage": delay_stage, "delay_bias": delay_bias}
PORTS = {"delay_stage": ("in", "out", "tap", "vbn", "vbp", "vdd", "vss"),
         "delay_bias": ("vctrl", "vbn", "vbp", "vdd", "vss")}


def draw(kit_name, cell):
    kit = kits.load(kit_name)
    if cell not in BUILDERS:
        raise LayoutError(f"unknown cell {cell!r}; cells: {', '.join(CELLS)}")
    return BUILDERS[cell](kit)


def build(kit, cell, out="build"):
    drawing = draw(kit, cell)
    path = Path(out) / kit / "gds" / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(path)
    return path
