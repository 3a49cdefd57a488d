"""The guard ring primitive: a closed substrate tap ring round a box."""

import klayout.db as db

from bandspread.layout.drawing import Drawing, LayoutError, contact, nm, snap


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
