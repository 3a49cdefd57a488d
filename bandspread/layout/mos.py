"""The mos primitive, one multi-finger transistor with generic straps, and the strapped row it is drawn from."""

from bandspread.layout.drawing import (Drawing, Finger, LayoutError, device_line, draw_row, draw_straps, gate_poly,
                                       implant, island_width, merge_poly_block, pad_offset, pad_x, poly_pad,
                                       route1_via, split_islands, stack_to_route2)


def strapped_row(d, kind, fingers, body):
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
    strapped_row(d, type, fingers, nets["s"])
    d.netlist.append(device_line(kit, "M0", nets["d"], nets["g"], nets["s"], nets["b"], type, w, l, nf))
    return d.result()
