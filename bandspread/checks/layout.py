"""Checks on a drawn GDS that sign-off does not make.

Sign-off drops shorted dummies in LVS, so nothing there notices a row that has lost one.
This module reads the GDS with klayout.db, traces poly, diffusion and the contacts and
metals above them, and finds every transistor gate with the nets on its three sides.
Neither SKY130 sign-off deck checks capm.10 either, so the layers under a MIM capacitor are checked here too,
as far as the kit lists them. A kit that lists none, as SG13G2, whose deck has no such rule, is refused.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bandspread import kits
from bandspread.kits import conductor, cut


class CheckError(RuntimeError):
    pass


@dataclass
class GateSite:
    box: db.Box
    gate: int
    left: int
    right: int

    @property
    def dummy(self):
        return self.gate == self.left == self.right


def read(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable layout: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells, expected one")
    return layout


def stack(kit):
    """Conductor and cut roles to trace, bottom up, with the joins between them.

    The trace stops at the MIM bottom plate's level, since the cut above it may also land on the MIM
    and would join the two plates.
    """
    try:
        top = kits.level(kit, "mim_bottom")
    except kits.RoleError:
        top = len(getattr(kit, "STACK", ())) - 1
    conductors = ["poly", "sd", "tap"] + [conductor(k) for k in range(top + 1)]
    joins = [(lower, "contact", "local") for lower in ("poly", "sd", "tap")]
    joins += [(conductor(k - 1), cut(k), conductor(k)) for k in range(1, top + 1)]
    return conductors, joins


def layer_numbers(kit):
    if not getattr(kit, "LAYERS", None):
        raise CheckError(f"kit {kits.name_of(kit)} has no layer map")
    conductors, joins = stack(kit)
    needed = ["diffusion", "resistor_body"] + [name for name in conductors if name != "sd"]
    needed += [join[1] for join in joins]
    try:
        numbers = {role: kits.layer(kit, role) for role in dict.fromkeys(needed)}
    except kits.RoleError as error:
        raise CheckError(str(error)) from None
    absent = [role for role, number in numbers.items() if number is None and role != "resistor_body"]
    if absent:
        raise CheckError(f"kit {kits.name_of(kit)} maps no layer to {', '.join(absent)}")
    return numbers


def gate_sites(layout, kit):
    """Every gate of the top cell, flattened, with the net ids of its poly and of the diffusion either side."""
    numbers = layer_numbers(kit)
    top = layout.top_cell()
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {role: l2n.make_layer(layout.layer(*numbers[role]), role) for role in numbers if numbers[role]}

    # a poly resistor's body is no wire; where tap and diffusion share a layer, the tap under a gate is channel
    if "resistor_body" in layers:
        layers["poly"] = layers["poly"] - layers["resistor_body"]
        l2n.register(layers["poly"], "poly_wire")
    layers["sd"] = layers["diffusion"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    layers["tap"] = layers["tap"] - layers["poly"]
    l2n.register(layers["tap"], "tap_wire")
    conductors, joins = stack(kit)
    for role in conductors:
        l2n.connect(layers[role])
    for lower, between, upper in joins:
        l2n.connect(layers[lower], layers[between])
        l2n.connect(layers[between], layers[upper])
    l2n.extract_netlist()

    def net_at(layer, x, y):
        net = l2n.probe_net(layer, db.Point(x, y))
        return None if net is None else net.cluster_id

    sites = []
    gates = db.Region(top.begin_shapes_rec(layout.layer(*numbers["diffusion"]))) & \
        db.Region(top.begin_shapes_rec(layout.layer(*numbers["poly"])))
    for polygon in gates.merged().each():
        box = polygon.bbox()
        middle = box.center().y
        gate = net_at(layers["poly"], box.center().x, middle)
        left = net_at(layers["sd"], box.left - 1, middle)
        right = net_at(layers["sd"], box.right + 1, middle)
        sites.append(GateSite(box, gate, left, right))
    return sites


def rows(sites):
    """Groups gates into device rows: gates whose channels share a band of height."""
    groups = []
    for site in sorted(sites, key=lambda s: s.box.bottom):
        for group in groups:
            if site.box.bottom < group["top"] and group["bottom"] < site.box.top:
                group["sites"].append(site)
                group["bottom"] = min(group["bottom"], site.box.bottom)
                group["top"] = max(group["top"], site.box.top)
                break
        else:
            groups.append({"bottom": site.box.bottom, "top": site.box.top, "sites": [site]})
    return [sorted(group["sites"], key=lambda s: s.box.left) for group in groups]


def dummy_faults(path, kit_name):
    """Faults of a layout whose device rows do not end in a dummy at both sides; empty when clean."""
    kit = kits.load(kit_name)
    layout = read(path)
    name = layout.top_cell().name
    sites = gate_sites(layout, kit)
    if not sites:
        raise CheckError(f"{name}: no transistor gate found in {path}")
    dbu = layout.dbu
    faults = []
    for row in rows(sites):
        low = min(s.box.bottom for s in row) * dbu
        high = max(s.box.top for s in row) * dbu
        for side, site in (("left", row[0]), ("right", row[-1])):
            if not site.dummy:
                faults.append(f"{name}: the row from y={low:.3f} to {high:.3f} um has no dummy at its {side} end "
                              f"(the gate at x={site.box.left * dbu:.3f} um is not tied to both its sides)")
    return faults


def check_dummies(path, kit_name):
    faults = dummy_faults(path, kit_name)
    if faults:
        raise CheckError("\n".join(faults))
    return True


def mim_faults(path, kit_name):
    """Faults of a layout where an edge of a layer that the kit lists in UNDER_MIM lies under the MIM; none when clean.

    Each listed layer lies either wholly under the MIM or not at all. Pin shapes count as their metal, as they
    do in the SKY130 KLayout deck.
    """
    kit = kits.load(kit_name)
    layout = read(path)
    top = layout.top_cell()
    under = getattr(kit, "UNDER_MIM", None)
    if not under:
        raise CheckError(f"kit {kit.NAME} lists no layers under its MIM, and no rule bounds them; "
                         "the layers under its MIM are not judged here")
    try:
        mim_name = kits.layer_name(kit, "mim")
    except kits.RoleError as error:
        raise CheckError(str(error)) from None
    missing = [name for name in (mim_name,) + tuple(under["layers"]) if name not in kit.LAYERS]
    if missing:
        raise CheckError(f"kit {kit.NAME} maps no layer for {', '.join(map(str, missing))}")

    def drawn(name):
        region = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))
        if name in getattr(kit, "PINS", {}):
            region += db.Region(top.begin_shapes_rec(layout.layer(*kit.PINS[name])))
        return region.merged()

    mim = drawn(mim_name)
    if mim.is_empty():
        raise CheckError(f"{top.name}: no {mim_name} found in {path}")
    dbu = layout.dbu
    faults = []
    for name in under["layers"]:
        for edge in ((mim & drawn(name)).edges() - mim.edges()).each():
            faults.append(f"{top.name}: a {name} edge from ({edge.x1 * dbu:.3f}, {edge.y1 * dbu:.3f}) to "
                          f"({edge.x2 * dbu:.3f}, {edge.y2 * dbu:.3f}) um lies under {mim_name} ({under['rule']})")
    return faults
