"""Checks on a drawn GDS that sign-off does not make.

Sign-off drops shorted dummies in LVS, so nothing there notices a row that has lost one.
This module reads the GDS with klayout.db, traces poly, diffusion and the contacts and
metals above them, and finds every transistor gate with the nets on its three sides.
Neither sign-off deck checks capm.10 either, so the layers under a MIM capacitor are checked here too.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from bandspread import kits

# conductors and the cuts between them, bottom up
CONDUCTORS = ("poly", "sd", "tap", "li1", "met1", "met2", "met3")
JOINS = (("poly", "licon1", "li1"), ("sd", "licon1", "li1"), ("tap", "licon1", "li1"),
         ("li1", "mcon", "met1"), ("met1", "via", "met2"), ("met2", "via2", "met3"))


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


def layer_numbers(kit):
    needed = ("diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
    layers = getattr(kit, "LAYERS", None)
    if not layers:
        raise CheckError(f"kit {getattr(kit, 'NAME', kit)} has no layer map")
    missing = [name for name in needed if name not in layers]
    if missing:
        raise CheckError(f"kit {kit.NAME} maps no layer for {', '.join(missing)}")
    return {name: layers[name] for name in needed}


def gate_sites(layout, kit):
    """Every gate of the top cell, flattened, with the net ids of its poly and of the diffusion either side."""
    numbers = layer_numbers(kit)
    top = layout.top_cell()
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*numbers[name]), name) for name in numbers}

    # a poly resistor's body is no wire
    marker = getattr(kit, "LAYERS", {}).get("poly_rs")
    if marker:
        layers["poly"] = layers["poly"] - l2n.make_layer(layout.layer(*marker), "poly_rs")
        l2n.register(layers["poly"], "poly_wire")
    diff, poly = layers["diff"], layers["poly"]
    layers["sd"] = diff - poly
    l2n.register(layers["sd"], "sd")
    for name in CONDUCTORS:
        l2n.connect(layers[name])
    for lower, cut, upper in JOINS:
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()

    def net_at(layer, x, y):
        net = l2n.probe_net(layer, db.Point(x, y))
        return None if net is None else net.cluster_id

    sites = []
    gates = db.Region(top.begin_shapes_rec(layout.layer(*numbers["diff"]))) & \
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


# capm.10: layers that are either wholly absent under capm or wholly cover it
UNDER_CAPM = ("nwell", "diff", "tap", "poly", "li1", "met1")


def capm_faults(path, kit_name):
    """Faults of a layout where an edge of nwell, diff, tap, poly, li1 or met1 lies under capm; empty when clean.

    Pin shapes count as their metal, as they do in the KLayout deck.
    """
    kit = kits.load(kit_name)
    layout = read(path)
    top = layout.top_cell()
    missing = [name for name in ("capm",) + UNDER_CAPM if name not in getattr(kit, "LAYERS", {})]
    if missing:
        raise CheckError(f"kit {kit.NAME} maps no layer for {', '.join(missing)}")

    def drawn(name):
        region = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))
        if name in getattr(kit, "PINS", {}):
            region += db.Region(top.begin_shapes_rec(layout.layer(*kit.PINS[name])))
        return region.merged()

    capm = drawn("capm")
    if capm.is_empty():
        raise CheckError(f"{top.name}: no capm found in {path}")
    dbu = layout.dbu
    faults = []
    for name in UNDER_CAPM:
        for edge in ((capm & drawn(name)).edges() - capm.edges()).each():
            faults.append(f"{top.name}: a {name} edge from ({edge.x1 * dbu:.3f}, {edge.y1 * dbu:.3f}) to "
                          f"({edge.x2 * dbu:.3f}, {edge.y2 * dbu:.3f}) um lies under capm (capm.10)")
    return faults
