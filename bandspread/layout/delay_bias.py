"""Layout of delay_bias, which turns vctrl into the starving gate voltages, with its floor referenced to the clock.

The floor row takes one island, or one per device where floor_n and dump_d differ in width.
"""

import klayout.db as db

from bandspread.kits import conductor, cut
from bandspread.layout.drawing import (Drawing, Finger, LayoutError, climb, contact_column, draw_row, drawn_devices,
                                       island_width, nm, pad_offset, route1_via, route2_via, snap, stack_to_route2)
from bandspread.layout.mim_capacitor import capacitor_line, draw_mim_capacitor
from bandspread.layout.plan import (N_DEVICES, Cell, column_straps, cut1_row, dummy, fingers, one_finger, plan,
                                    ring_tap, stack_contact)
from bandspread.sizes import sizes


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
        [Finger("clk", "fx", "fd", dump_n["w"], dump_n["l"], device="dump_n", kind="nchlvt", pad="above")],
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
    # the dump switch is low-Vt, so that it empties floor_cap into dump_d at the cold low-supply corners
    switch = nrow.islands[1]
    d.box("low_vt", switch.left - grow, switch.bottom - grow, switch.right + grow, switch.top + grow)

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

    # the vss bars strapped on route1 across the whole cell, which in a line meets the route1 under the stages
    for y, pieces in ((upper_bar, [(0, fd.x1 - r("local.space")), (fd.x2 + r("local.space"), right)]),
                      (lower_bar, [(0, right)])):
        d.box("route1", 0, y, right, y + rail)
        margin = max(r("cut1.enclosure_below_end"), r("cut1.enclosure_above_end"))
        for x1, x2 in pieces:
            cut1_row(d, x1, x2, y + rail // 2 - r("cut1.size") // 2, margin)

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
