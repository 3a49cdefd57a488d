"""Layout of delay_stage, one current-starved inverting stage with its tap buffer.

The stage's inverters and buffers form a row of each type between the starving gates' pads and the in/out track,
over the starving rows, which keeps the out node short and the cell narrow. Where the size table gives the stage
a MIM load capacitor, it fills the p middle row's gap between the inverter and the buffer.
"""

from bandspread.kits import conductor, cut
from bandspread.layout.drawing import (Finger, LayoutError, climb, draw_row, drawn_devices, gate_poly, island_width,
                                       nm, pad_offset, pad_x, route1_via, route2_via, snap, stack_to_route2)
from bandspread.layout.mim_capacitor import capacitor_line, draw_mim_capacitor
from bandspread.layout.plan import (Cell, column_straps, dummy, fingers, one_finger, plan, plate_landing, stack_contact,
                                    strap_column)
from bandspread.sizes import sizes


def delay_stage(kit, table=None, ring=True):
    table = table or sizes(kit.NAME)
    one_finger(table, "buf_p", "buf_n")
    for name in ("inv_p", "inv_n"):
        if table[name]["nf"] not in (1, 2):
            raise LayoutError(f"{name} has nf={table[name]['nf']}; the layout draws the inverter with one or two "
                              "fingers")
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
            [Finger("in", *sides, inv["w"], inv["l"], device="inv_" + kind[0], kind=kind, pad="io")
             for sides in ((inner, "out"), ("out", inner))[:inv["nf"]]],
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
        columns = sorted((t for t in mid.terminals if t.net == net), key=lambda t: t.x1)
        column = columns[0]
        stack = stack_to_route2(d, column.x1, column.cuts[0], "up")
        # the inverter's sources strapped on route1 over every contact, since a local column alone put about
        # 300 ohm in the stage's current path; a second finger's source joins the first on route2
        for other in columns:
            strap_column(d, other, [other.cuts[0] + (size - r("cut1.size")) // 2])
        for other in columns[1:]:
            far = stack_to_route2(d, other.x1, other.cuts[0], "up")
            cell.route2_line(stack.left, stack.bottom, far.right, stack.top, net)
        y = track.center().y - r("cut2.size") // 2
        land = route2_via(d, column.x1 + offset, y)
        reach = r("cut2.enclosure_below")
        d.box("route1", min(track.left, column.x1 + offset - reach), track.bottom,
              max(track.right, column.x1 + offset + r("cut2.size") + reach), track.top)
        cell.route2_line(stack.left, min(stack.bottom, land.bottom), stack.right, max(stack.top, land.top), net)

        # the starving drains strapped on route1, since local alone puts a few hundred ohms in the stage's current
        # path, and so are the sources, from the rail up to the drains' track
        taken = [track.center().y - r("cut1.size") // 2]
        for t in (t for t in row.terminals if t.net == net):
            strap_column(d, t, taken)
        space = r("route1.space")
        rail_net, rail_y = ("vdd", sum(tap_y) // 2) if net == "np" else ("vss", -cell.tw // 2)
        for t in (t for t in row.terminals if t.net == rail_net):
            if net == "np":
                strap = strap_column(d, t, low=track.top + space)
            else:
                strap = strap_column(d, t, high=track.bottom - space)
            if strap is None:
                continue
            d.box("route1", strap.left, min(strap.bottom, rail_y), strap.right, max(strap.top, rail_y))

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
    for gate in (g for g in pmid.gates if g.finger.device == "inv_p"):
        gate_poly(d, gate, in_poly.bottom, gate.y2)
    for gate in (g for g in nmid.gates if g.finger.device == "inv_n"):
        gate_poly(d, gate, gate.y1, in_poly.top)
    last = max((g for g in pmid.gates if g.finger.device == "inv_p"), key=lambda g: g.x1)
    d.box("poly", in_p.x1, in_poly.bottom, last.x2, in_poly.top)
    buf_poly, buf_li = cell.pad_at(out_gate_p, level.io)
    gate_poly(d, out_gate_p, buf_poly.bottom, out_gate_p.y2)
    gate_poly(d, out_gate_n, out_gate_n.y1, buf_poly.top)

    # out: one local column from drain to drain, then route1 past the buffer gate to the right edge; a route1 strap
    # on the drains loaded the stage node more than it took off its resistance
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
    d.vdd_rail = cell.vdd_rail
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
    side = plate_landing(d)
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
