"""The MIM capacitor primitive, with its top plate reached through an array of cuts."""

from dataclasses import dataclass

import klayout.db as db

from bandspread import kits
from bandspread.kits import conductor
from bandspread.layout.drawing import Drawing, LayoutError, nm, snap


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
