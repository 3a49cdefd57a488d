"""The poly resistor primitive, a straight high-resistance poly body between two contact slots."""

from dataclasses import dataclass

import klayout.db as db

from bandspread import kits
from bandspread.layout.drawing import Drawing, LayoutError, nm, snap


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
