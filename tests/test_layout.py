import re
import types

import klayout.db as db
import pytest

from bandspread import kits
from bandspread.checks import layout as layout_check
from bandspread.checks.layout import CheckError
from bandspread.kits import KitError, load
from bandspread.layout import cells
from bandspread.layout.delay_bias import delay_bias
from bandspread.layout.delay_stage import delay_stage
from bandspread.layout.device_array import device_array
from bandspread.layout.drawing import (Drawing, Finger, Gate, LayoutError, Row, Terminal, drawn_devices, nm,
                                       route2_via)
from bandspread.layout.guard_ring import guard_ring
from bandspread.layout.mim_capacitor import draw_mim_capacitor, mim_capacitor
from bandspread.layout.plan import ring_tap, stack_contact
from bandspread.layout.poly_resistor import poly_resistor
from bandspread.sizes import sizes
from bandspread.studies.sizing import cells_netlist

KIT = "sky130"
KITS = ("sky130", "sg13g2")
UNIT = {"type": "nch", "w": 1.0, "l": 0.3}
MIRROR = {"A": {"d": "da", "g": "ga", "s": "vss"}, "B": {"d": "db", "g": "gb", "s": "vss"}}


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return {kit: {cell: cells.build(kit, cell, out) for cell in cells.LAYOUTS} for kit in KITS}


@pytest.fixture
def built(builds):
    return builds[KIT]


@pytest.fixture(params=KITS)
def row_gds(tmp_path, request):
    cell, _ = device_array(load(request.param), "DABBAD", UNIT, nets=MIRROR)
    path = tmp_path / "row.gds"
    cell.layout().write(str(path))
    return request.param, path


def without_gate(source, target, kit_name, pick):
    """A copy of a layout with the poly over one gate taken out; `pick` chooses it from the gates' boxes."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    kit = load(kit_name)
    poly, diff = layout.layer(*kits.layer(kit, "poly")), layout.layer(*kits.layer(kit, "diffusion"))
    gates = (db.Region(top.begin_shapes_rec(diff)) & db.Region(top.begin_shapes_rec(poly))).merged()
    chosen = pick([polygon.bbox() for polygon in gates.each()])
    for shape in list(top.shapes(poly).each()):
        if shape.bbox().overlaps(chosen):
            top.shapes(poly).erase(shape)
    layout.write(str(target))
    return target


def without_end_gate(source, target, side, kit_name):
    """A copy of a one-row layout with the gate poly at one end taken out."""
    def end(boxes):
        boxes = sorted(boxes, key=lambda box: box.left)
        return boxes[0] if side == "left" else boxes[-1]
    return without_gate(source, target, kit_name, end)


def test_clean_row_has_a_dummy_at_each_end(row_gds):
    kit, path = row_gds
    assert layout_check.dummy_faults(path, kit) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_row_without_an_end_dummy_is_caught(row_gds, tmp_path, side):
    kit, path = row_gds
    faults = layout_check.dummy_faults(without_end_gate(path, tmp_path / f"no_{side}.gds", side, kit), kit)
    assert len(faults) == 1 and f"no dummy at its {side} end" in faults[0]
    with pytest.raises(CheckError, match=side):
        layout_check.check_dummies(tmp_path / f"no_{side}.gds", kit)


@pytest.mark.parametrize("kit", KITS)
def test_garbled_or_missing_layout_fails(tmp_path, kit):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(CheckError):
        layout_check.dummy_faults(garbled, kit)
    with pytest.raises(CheckError, match="no layout file"):
        layout_check.dummy_faults(tmp_path / "absent.gds", kit)


def test_unknown_kit_fails(row_gds):
    with pytest.raises(KitError):
        layout_check.dummy_faults(row_gds[1], "nokit")


@pytest.mark.parametrize("kit", KITS)
def test_layout_without_gates_fails(tmp_path, kit):
    cell, _ = guard_ring(load(kit), (0, 0, 3, 3), 0.3)
    path = tmp_path / "ring.gds"
    cell.layout().write(str(path))
    with pytest.raises(CheckError, match="no transistor gate"):
        layout_check.dummy_faults(path, kit)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", cells.LAYOUTS)
def test_cells_end_every_row_in_dummies(builds, kit, cell):
    assert layout_check.dummy_faults(builds[kit][cell], kit) == []


@pytest.mark.parametrize("kit", KITS)
def test_cells_without_an_end_dummy_are_caught(builds, tmp_path, kit):
    """The stage's starving n-row loses the gate at its left end, with its poly up to the pad."""
    target = without_gate(builds[kit]["delay_stage"], tmp_path / "no_dummy.gds", kit,
                          lambda boxes: min(boxes, key=lambda box: (box.bottom, box.left)))
    faults = layout_check.dummy_faults(target, kit)
    assert len(faults) == 1 and "no dummy at its left end" in faults[0], faults


@pytest.mark.parametrize("cell", cells.LAYOUTS)
def test_mim_straddles_nothing(built, cell):
    assert layout_check.mim_faults(built[cell], KIT) == []


@pytest.mark.parametrize("cell", cells.CELLS)
def test_mim_check_refuses_a_kit_that_lists_nothing_under_its_mim(builds, cell):
    with pytest.raises(CheckError, match="kit sg13g2 lists no layers under its MIM"):
        layout_check.mim_faults(builds["sg13g2"][cell], "sg13g2")


def with_box_at_mim(source, target, role, place):
    """A copy of a layout with one box on the layer of `role`, placed by `place` from the bounding box of its MIM."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    kit = load(KIT)
    mim = db.Region(top.begin_shapes_rec(layout.layer(*kits.layer(kit, "mim")))).bbox()
    top.shapes(layout.layer(*kits.layer(kit, role))).insert(place(mim))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("role", ["route1", "local", "poly", "diffusion", "tap"])
def test_a_box_under_the_mim_is_caught(built, tmp_path, role):
    kit = load(KIT)
    path = with_box_at_mim(built["delay_stage"], tmp_path / "under.gds", role, lambda mim: mim.enlarged(-300, -300))
    faults = layout_check.mim_faults(path, KIT)
    edge, rule = f" {kits.layer_name(kit, role)} edge ", kit.UNDER_MIM["rule"]
    assert len(faults) == 4 and all(edge in fault and rule in fault for fault in faults), faults


def test_route1_across_a_mim_edge_is_caught(built, tmp_path):
    def across(mim):
        return db.Box(mim.left - 500, mim.center().y - 100, mim.center().x, mim.center().y + 100)

    faults = layout_check.mim_faults(with_box_at_mim(built["delay_stage"], tmp_path / "across.gds", "route1", across),
                                     KIT)
    edge = f" {kits.layer_name(load(KIT), 'route1')} edge "
    assert len(faults) == 3 and all(edge in fault for fault in faults), faults


def test_route1_over_the_whole_mim_passes(built, tmp_path):
    path = with_box_at_mim(built["delay_stage"], tmp_path / "whole.gds", "route1", lambda mim: mim.enlarged(200, 200))
    assert layout_check.mim_faults(path, KIT) == []


def test_mim_check_needs_a_mim(tmp_path):
    cell, _ = device_array(load(KIT), "DABBAD", UNIT, nets=MIRROR)
    path = tmp_path / "row.gds"
    cell.layout().write(str(path))
    with pytest.raises(CheckError, match=f"no {kits.layer_name(load(KIT), 'mim')} found"):
        layout_check.mim_faults(path, KIT)


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cell", cells.LAYOUTS)
def test_build_labels_every_port_on_metal(builds, kit_name, cell):
    layout = db.Layout()
    layout.read(str(builds[kit_name][cell]))
    top = layout.top_cell()
    kit = load(kit_name)
    found = set()
    for metal, (number, purpose) in kit.LABELS.items():
        drawn = db.Region(top.shapes(layout.layer(*kit.LAYERS[metal])))
        for shape in top.shapes(layout.layer(number, purpose)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), shape.text.string
                found.add(shape.text.string)
    assert found == set(cells.PORTS[cell]) | set(cells.PROBES.get(cell, ()))


@pytest.mark.parametrize("kit_name", KITS)
def test_line_taps_leave_on_route2_at_the_top_edge_in_order(builds, kit_name):
    layout = db.Layout()
    layout.read(str(builds[kit_name]["delay_line"]))
    top = layout.top_cell()
    kit = load(kit_name)
    route2 = kits.layer_name(kit, "route2")
    places = {shape.text.string: shape.text.trans.disp
              for shape in top.shapes(layout.layer(*kit.LABELS[route2])).each() if shape.is_text()}
    taps = [places[f"tap{k}"] for k in range(cells.STAGES + 1)]
    assert [point.x for point in taps] == sorted(point.x for point in taps)
    edge = top.bbox().top
    assert all(edge - point.y < ring_tap(Drawing(kit, "rules")) for point in taps)


@pytest.mark.parametrize("kit_name", KITS)
def test_line_has_one_tap_ring_and_no_ring_round_any_cell(builds, kit_name):
    """Stages abut with no tap between them, and one ring runs round the whole line."""
    layout = db.Layout()
    layout.read(str(builds[kit_name]["delay_line"]))
    kit = load(kit_name)
    tap = db.Region(layout.top_cell().shapes(layout.layer(*kit.LAYERS[kits.layer_name(kit, "tap")]))).merged()
    ring = max(tap.each(), key=lambda polygon: polygon.bbox().area())
    assert ring.holes() == 1
    assert ring.bbox() == tap.bbox()


def devices(lines):
    """Devices as LVS sees them: a transistor's drain and source are one unordered pair."""
    parsed = set()
    for line in lines:
        if line.startswith("X"):
            words = [word for word in line.split() if "=" not in word]
            if len(words) == 6:
                name, drain, gate, source, body, model = words
                words = (name, frozenset((drain, source)), gate, body, model)
            params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
            parsed.add((tuple(words), float(params["w"]), float(params["l"]), int(params.get("nf", 1))))
    return parsed


def test_drawn_devices_refuse_fingers_that_disagree():
    kit = load(KIT)
    row = Row("nch")
    for left, right in (("a", "b"), ("b", "c")):
        row.gates.append(Gate(Finger("g", left, right, 1.0, 0.15, device="m", kind="nch"), 0, 150, 0, 1000))
    with pytest.raises(LayoutError, match="fingers of m differ"):
        drawn_devices(kit, [row])
    row.gates[1] = Gate(Finger("g", "b", "a", 1.0, 0.15, device="m", kind="nch"), 0, 150, 0, 1000)
    assert drawn_devices(kit, [row]) == [f"Xm a g b vss {kit.DEVICES['nch']} w=2 l=0.15 nf=2"]


@pytest.mark.parametrize("kit", KITS)
def test_drawn_devices_are_the_reference_netlist(kit):
    reference = devices(cells_netlist(kit).splitlines())
    drawn = devices(cells.draw(kit, "delay_stage").netlist + cells.draw(kit, "delay_bias").netlist)
    assert drawn == reference


def test_stage_without_a_load_capacitor_draws_no_mim():
    kit = load("sg13g2")
    assert sizes("sg13g2")["load_cap"]["count"] == 0
    drawing = cells.draw("sg13g2", "delay_stage")
    assert drawing.cell.bbox_per_layer(drawing.layout.layer(*kits.layer(kit, "mim"))).empty()
    assert not [line for line in drawing.netlist if kit.DEVICES["cmim"] in line]


@pytest.mark.parametrize("kit", KITS)
def test_stage_refuses_an_inverter_of_three_fingers(kit):
    table = {name: dict(values) for name, values in sizes(kit).items()}
    table["inv_p"]["nf"] = 3
    with pytest.raises(LayoutError, match="inv_p"):
        delay_stage(load(kit), table)


@pytest.mark.parametrize("kit", KITS)
def test_stage_refuses_an_odd_count_of_starving_fingers(kit):
    table = {name: dict(values) for name, values in sizes(kit).items()}
    table["starve_n"]["nf"] = 3
    with pytest.raises(LayoutError, match="starve_n"):
        delay_stage(load(kit), table)


@pytest.mark.parametrize("fingers, length, side, refusal", [(8, 0.25, None, None), (6, 0.3, None, None),
                                                            (6, 0.3, 1.5, "load capacitor"),
                                                            (4, 0.3, None, "middle row needs")])
def test_stage_middle_row_and_capacitor_fit_over_the_starving_row(fingers, length, side, refusal):
    table = {name: dict(values) for name, values in sizes(KIT).items()}
    table["starve_n"]["nf"] = table["starve_p"]["nf"] = fingers
    table["starve_n"]["l"] = table["starve_p"]["l"] = length
    if side is not None:
        table["load_cap"]["w"] = table["load_cap"]["l"] = side
    if refusal is None:
        delay_stage(load(KIT), table)
    else:
        with pytest.raises(LayoutError, match=refusal):
            delay_stage(load(KIT), table)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("device, key, value", [("charge_p", "nf", 2), ("dump_n", "nf", 2)])
def test_bias_refuses_floor_devices_it_cannot_draw(kit, device, key, value):
    table = {name: dict(values) for name, values in sizes(kit).items()}
    table[device][key] = value
    with pytest.raises(LayoutError, match=device):
        delay_bias(load(kit), table)


# floor_n and dump_d share an island at one width, and take one each with a dummy apiece at two
@pytest.mark.parametrize("kit, floor_w, islands", [("sky130", 5.0, 1), ("sky130", 4.5, 2), ("sg13g2", 5.0, 1),
                                                    ("sg13g2", 2.0, 2)])
def test_bias_floor_row_takes_an_island_per_width(kit, floor_w, islands):
    table = {name: dict(values) for name, values in sizes(kit).items()}
    table["floor_n"]["w"] = floor_w
    table["dump_d"]["w"] = 5.0
    drawing = delay_bias(load(kit), table)
    floor_row = drawing.rows[2]
    assert {gate.finger.device for gate in floor_row.gates} == {"floor_n", "dump_d", None}
    assert len(floor_row.islands) == islands
    assert floor_row.gates[0].finger.dummy and floor_row.gates[-1].finger.dummy
    assert sum(gate.finger.dummy for gate in floor_row.gates) == 2


def test_isolated_guard_ring_is_not_drawn_yet():
    with pytest.raises(NotImplementedError):
        guard_ring(load(KIT), (0, 0, 5, 5), 0.29, isolation=True)


def test_resistor_is_refused_on_a_kit_without_one():
    with pytest.raises(LayoutError, match="kit sg13g2 has no poly resistor to draw"):
        poly_resistor(load("sg13g2"), 0.35, 5)


def test_resistor_width_the_models_lack_fails():
    with pytest.raises(LayoutError, match="0.5"):
        poly_resistor(load(KIT), 0.5, 10)


@pytest.mark.parametrize("width, slots", [(0.35, 1), (1.41, 2)])
def test_resistor_heads_take_the_kit_count_of_slots(width, slots):
    kit = load(KIT)
    cell, lines = poly_resistor(kit, width, 5)
    cuts = db.Region(cell.begin_shapes_rec(cell.layout().layer(*kits.layer(kit, "contact"))))
    assert cuts.count() == 2 * slots
    assert lines == [f"Xres r0 r1 sub sky130_fd_pr__res_xhigh_po w={width:g} l=5"]


def region(cell, kit, role):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kits.layer(kit, role)))).merged()


@pytest.mark.parametrize("w, l", [(0.995, 1.0), (1.0, 0.5)])
def test_mim_capacitor_under_its_minimum_width_fails(w, l):
    kit = load(KIT)
    with pytest.raises(LayoutError, match=re.escape(f"under {kits.rule_name(kit, 'mim.width')} ")):
        mim_capacitor(kit, w, l)


def test_mim_capacitor_off_the_grid_fails():
    with pytest.raises(LayoutError, match="grid"):
        mim_capacitor(load(KIT), 1.002, 2.0)


def test_mim_capacitor_needs_the_kit_layers():
    kit = load(KIT)
    bare = types.SimpleNamespace(**{key: getattr(kit, key) for key in dir(kit) if key.isupper()})
    bare.LAYERS = {key: value for key, value in kit.LAYERS.items() if key != kits.layer_name(kit, "mim")}
    with pytest.raises(LayoutError, match="no MIM capacitor: mim "):
        mim_capacitor(bare, 2.0, 2.0)


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (2.0, 2.0), (1.5, 3.0)])
def test_mim_capacitor_netlist_line(w, l):
    _, lines = mim_capacitor(load(KIT), w, l, nets=("stage", "vss"), name="load")
    assert lines == [f"Xload stage vss sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"]


def test_mim_capacitor_layers():
    kit = load(KIT)
    d = Drawing(kit, "mim")
    plates = draw_mim_capacitor(d, 500, 1000, 2.0, 1.5)
    rule = d.r
    mim, bottom, mim_cut, top = (region(d.cell, kit, role) for role in ("mim", "mim_bottom", "mim_cut", "mim_top"))
    assert plates.mim == db.Box(500, 1000, 2500, 2500)
    for drawn, box in ((mim, plates.mim), (bottom, plates.bottom), (top, plates.top)):
        assert (drawn ^ db.Region(box)).is_empty(), box
    assert plates.bottom == plates.mim.enlarged(rule("mim.enclosure_below"), rule("mim.enclosure_below"))
    cuts = list(db.Region(d.cell.shapes(d.layer("mim_cut"))).each())
    assert len(cuts) == 4 * 3
    assert all(cut.bbox().width() == cut.bbox().height() == rule("mim_cut.size") for cut in cuts)
    assert (mim_cut - mim.sized(-rule("mim_cut.enclosure_below"))).is_empty()
    assert (mim_cut.sized(rule("mim_cut.enclosure_above")) - top).is_empty()
    assert (top - mim).is_empty()


def test_mim_capacitor_labels_its_plates_on_metal():
    kit = load(KIT)
    cell, _ = mim_capacitor(kit, 1.0, 1.0, nets=("stage", "vss"))
    layout = cell.layout()
    mim = region(cell, kit, "mim")
    found = {}
    for role in ("mim_top", "mim_bottom"):
        drawn = region(cell, kit, role)
        for shape in cell.shapes(layout.layer(*kit.LABELS[kits.layer_name(kit, role)])).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
                assert drawn.interacting(spot).count(), shape.text.string
                found[shape.text.string] = (role, mim.interacting(spot).count() > 0)
    assert found == {"stage": ("mim_top", True), "vss": ("mim_bottom", False)}


def gds_regions(path, *roles, kit_name=KIT):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    kit = load(kit_name)
    return [db.Region(top.begin_shapes_rec(layout.layer(*kits.layer(kit, role)))).merged() for role in roles]


def rule(role):
    return round(kits.rule(load(KIT), role) * 1000)


def test_bias_draws_every_floor_capacitor(built):
    (mim,) = gds_regions(built["delay_bias"], "mim")
    assert mim.count() == sizes(KIT)["floor_cap"]["count"]


def test_bias_capacitors_keep_other_plate_metal_and_cuts_away(built):
    plate_cut = kits.cut(kits.level(load(KIT), "mim_bottom"))
    mim, plates, cuts = gds_regions(built["delay_bias"], "mim", "mim_bottom", plate_cut)
    unrelated = plates.not_interacting(mim)
    assert not unrelated.is_empty()
    assert unrelated.separation_check(mim, rule("mim.unrelated_metal_space")).is_empty()
    assert (cuts & mim).is_empty()
    assert cuts.separation_check(mim, rule("mim.cut_below_space")).is_empty()


def test_sg13g2_bias_plates_keep_the_wide_metal_space(builds):
    plates, mim = gds_regions(builds["sg13g2"]["delay_bias"], "mim_bottom", "mim", kit_name="sg13g2")
    kit = load("sg13g2")
    wide = plates.sized(-nm(0.39) // 2).sized(nm(0.39) // 2)
    assert wide.interacting(mim).count() == sizes("sg13g2")["floor_cap"]["count"]
    gaps = plates.space_check(nm(kit.RULES["M5.e"]), False, db.Metrics.Projection, None, nm(1.0) + 1, None)
    assert gaps.is_empty(), [str(pair) for pair in gaps.each()]


def test_bias_low_vt_gates_lie_inside_the_low_vt_implant(built):
    drawing = cells.draw(KIT, "delay_bias")
    (implant,) = gds_regions(built["delay_bias"], "low_vt")
    gates = [gate for row in drawing.rows for gate in row.gates]
    low = [gate for gate in gates if gate.finger.kind == "nchlvt"]
    assert {gate.finger.device for gate in low} == {"dump_n", "dump_d", "floor_n", None}
    grow, space = rule("low_vt.gate_enclosure"), rule("low_vt.gate_space")
    for gate in gates:
        box = db.Region(db.Box(gate.x1, gate.y1, gate.x2, gate.y2))
        if gate in low:
            assert (box.sized(grow) - implant).is_empty(), gate.finger.device
        else:
            assert (box.sized(space) & implant).is_empty(), gate.finger.device


def test_mim_top_takes_the_width_of_its_metal():
    kit = load("sg13g2")
    d = Drawing(kit, "mim")
    plates = draw_mim_capacitor(d, 0, 0, 1.15, 1.15)
    width = d.r(f"{kits.conductor(d.level('mim_top'))}.width")
    assert plates.top.width() >= width and plates.top.height() >= width
    assert plates.top.center() == plates.mim.center()
    cuts = region(d.cell, kit, "mim_cut")
    assert cuts.count() == 1
    assert (cuts - region(d.cell, kit, "mim").sized(-d.r("mim_cut.enclosure_below"))).is_empty()


@pytest.mark.parametrize("key", ["rail", "io_gap", "in_clearance"])
def test_a_kit_without_a_cell_plan_value_fails(key):
    base = load("sg13g2")
    kit = types.SimpleNamespace(**{name: getattr(base, name) for name in dir(base) if name.isupper()})
    kit.PLAN = {name: value for name, value in base.PLAN.items() if name != key}
    with pytest.raises(LayoutError, match=f"states no {key} in its cell plan"):
        delay_stage(kit)


@pytest.mark.parametrize("kit", KITS)
def test_stack_contact_takes_the_nearest_clear_place_and_fails_without_one(kit):
    d = Drawing(load(kit), "stack")
    size, cut1 = d.r("contact.size"), d.r("cut1.size")
    reach = max(d.r("cut1.enclosure_above_end"), d.r("cut2.enclosure_below_end") - (cut1 - d.r("cut2.size")) // 2)
    shift, space = (size - cut1) // 2, d.r("route1.space")
    cuts = [0, 500, 1000]
    column = Terminal("n", 0, size, -100, 1000 + size + 100, cuts, 0)
    clear = cuts[1] + shift - reach - space
    assert stack_contact(d, column, "above", clear) == cuts[1]
    assert stack_contact(d, column, "above", clear + 5) == cuts[2]
    clear = cuts[1] + shift + cut1 + reach + space
    assert stack_contact(d, column, "below", clear) == cuts[1]
    assert stack_contact(d, column, "below", clear - 5) == cuts[0]
    with pytest.raises(LayoutError, match="no room for a stack above"):
        stack_contact(d, column, "above", 5000)
    with pytest.raises(LayoutError, match="no room for a stack below"):
        stack_contact(d, column, "below", -5000)


@pytest.mark.parametrize("grow", [None, "up", "down"])
def test_a_lone_route1_landing_runs_on_to_its_minimum_area(grow):
    kit = load("sg13g2")
    d = Drawing(kit, "landing")
    route2_via(d, 0, 0, grow)
    (landing,) = [polygon.bbox() for polygon in region(d.cell, kit, "route1").each()]
    size, end = d.r("cut2.size"), d.r("cut2.enclosure_below_end")
    if grow is None:
        assert landing.height() == size + 2 * end
    else:
        assert landing.width() * landing.height() >= d.area("route1.area")
        assert landing.width() * (landing.height() - 5) < d.area("route1.area")
        assert (landing.bottom == -end) == (grow == "up") and (landing.top == size + end) == (grow == "down")


def off_grid(cell, grid):
    """Points of every shape in the cell that lie off the grid (database units)."""
    found = []
    for index in cell.layout().layer_indexes():
        for shape in cell.each_shape(index):
            if shape.is_text():
                continue
            for point in shape.polygon.each_point_hull():
                if point.x % grid or point.y % grid:
                    found.append((point.x, point.y))
    return found


def test_off_grid_finds_a_point_off_the_grid():
    drawing = Drawing(load(KIT), "grid")
    drawing.box("local", 0, 0, 170, 172)
    assert sorted(off_grid(drawing.cell, 5)) == [(0, 172), (170, 172)]


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("cell", cells.CELLS)
def test_cells_lie_on_the_grid(kit_name, cell):
    drawing = cells.draw(kit_name, cell)
    assert off_grid(drawing.cell, nm(load(kit_name).GRID)) == []


@pytest.mark.parametrize("kit_name, unit", [("sky130", 1.505), ("sg13g2", 1.185), ("sg13g2", 1.195)])
def test_floor_units_of_an_odd_grid_count_stay_on_the_grid(kit_name, unit):
    table = {name: dict(values) for name, values in sizes(kit_name).items()}
    table["floor_cap"].update(w=unit, l=unit)
    drawing = delay_bias(load(kit_name), table)
    assert off_grid(drawing.cell, nm(load(kit_name).GRID)) == []
