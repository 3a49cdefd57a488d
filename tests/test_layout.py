import re
import types

import klayout.db as db
import pytest

from bandspread import cells, layout_check, primitives
from bandspread.delay_line import sizes
from bandspread.kits import KitError, load
from bandspread.layout_check import CheckError
from bandspread.primitives import Finger, Gate, LayoutError, Row, drawn_devices
from bandspread.sizing import cells_netlist

KIT = "sky130"
UNIT = {"type": "nch", "w": 1.0, "l": 0.3}
MIRROR = {"A": {"d": "da", "g": "ga", "s": "vss"}, "B": {"d": "db", "g": "gb", "s": "vss"}}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return {cell: cells.build(KIT, cell, out) for cell in cells.CELLS}


@pytest.fixture
def row_gds(tmp_path):
    cell, _ = primitives.device_array(load(KIT), "DABBAD", UNIT, nets=MIRROR)
    path = tmp_path / "row.gds"
    cell.layout().write(str(path))
    return path


def without_end_gate(source, target, side):
    """A copy of a one-row layout with the gate poly at one end taken out."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    kit = load(KIT)
    poly, diff = layout.layer(*kit.LAYERS["poly"]), layout.layer(*kit.LAYERS["diff"])
    gates = (db.Region(top.begin_shapes_rec(diff)) & db.Region(top.begin_shapes_rec(poly))).merged()
    boxes = sorted((polygon.bbox() for polygon in gates.each()), key=lambda box: box.left)
    end = boxes[0] if side == "left" else boxes[-1]
    for shape in list(top.shapes(poly).each()):
        if shape.bbox().overlaps(end):
            top.shapes(poly).erase(shape)
    layout.write(str(target))
    return target


def test_clean_row_has_a_dummy_at_each_end(row_gds):
    assert layout_check.dummy_faults(row_gds, KIT) == []


@pytest.mark.parametrize("side", ["left", "right"])
def test_row_without_an_end_dummy_is_caught(row_gds, tmp_path, side):
    faults = layout_check.dummy_faults(without_end_gate(row_gds, tmp_path / f"no_{side}.gds", side), KIT)
    assert len(faults) == 1 and f"no dummy at its {side} end" in faults[0]
    with pytest.raises(CheckError, match=side):
        layout_check.check_dummies(tmp_path / f"no_{side}.gds", KIT)


def test_garbled_or_missing_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(CheckError):
        layout_check.dummy_faults(garbled, KIT)
    with pytest.raises(CheckError, match="no layout file"):
        layout_check.dummy_faults(tmp_path / "absent.gds", KIT)


def test_unknown_kit_fails(row_gds):
    with pytest.raises(KitError):
        layout_check.dummy_faults(row_gds, "nokit")


def test_layout_without_gates_fails(tmp_path):
    cell, _ = primitives.guard_ring(load(KIT), (0, 0, 3, 3), 0.29)
    path = tmp_path / "ring.gds"
    cell.layout().write(str(path))
    with pytest.raises(CheckError, match="no transistor gate"):
        layout_check.dummy_faults(path, KIT)


@pytest.mark.parametrize("cell", cells.CELLS)
def test_cells_end_every_row_in_dummies(built, cell):
    assert layout_check.dummy_faults(built[cell], KIT) == []


@pytest.mark.parametrize("cell", cells.CELLS)
def test_capm_straddles_nothing(built, cell):
    assert layout_check.capm_faults(built[cell], KIT) == []


def with_box_at_capm(source, target, layer, place):
    """A copy of a layout with one box on `layer`, placed by `place` from the bounding box of its capm."""
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    kit = load(KIT)
    capm = db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS["capm"]))).bbox()
    top.shapes(layout.layer(*kit.LAYERS[layer])).insert(place(capm))
    layout.write(str(target))
    return target


@pytest.mark.parametrize("layer", ["met1", "li1", "poly", "diff", "tap"])
def test_a_box_under_capm_is_caught(built, tmp_path, layer):
    path = with_box_at_capm(built["delay_stage"], tmp_path / "under.gds", layer, lambda capm: capm.enlarged(-300, -300))
    faults = layout_check.capm_faults(path, KIT)
    assert len(faults) == 4 and all(f" {layer} edge " in fault and "capm.10" in fault for fault in faults), faults


def test_met1_across_a_capm_edge_is_caught(built, tmp_path):
    def across(capm):
        return db.Box(capm.left - 500, capm.center().y - 100, capm.center().x, capm.center().y + 100)

    faults = layout_check.capm_faults(with_box_at_capm(built["delay_stage"], tmp_path / "across.gds", "met1", across),
                                      KIT)
    assert len(faults) == 3 and all(" met1 edge " in fault for fault in faults), faults


def test_met1_over_the_whole_capm_passes(built, tmp_path):
    path = with_box_at_capm(built["delay_stage"], tmp_path / "whole.gds", "met1", lambda capm: capm.enlarged(200, 200))
    assert layout_check.capm_faults(path, KIT) == []


def test_capm_check_needs_a_capm(row_gds):
    with pytest.raises(CheckError, match="no capm"):
        layout_check.capm_faults(row_gds, KIT)


@pytest.mark.parametrize("cell", cells.CELLS)
def test_build_labels_every_port_on_metal(built, cell):
    layout = db.Layout()
    layout.read(str(built[cell]))
    top = layout.top_cell()
    kit = load(KIT)
    found = set()
    for metal, (number, purpose) in kit.LABELS.items():
        drawn = db.Region(top.shapes(layout.layer(*kit.LAYERS[metal])))
        for shape in top.shapes(layout.layer(number, purpose)).each():
            if shape.is_text():
                point = shape.text.trans.disp
                assert drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), shape.text.string
                found.add(shape.text.string)
    assert found == set(cells.PORTS[cell])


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


def test_drawn_devices_are_the_reference_netlist():
    reference = devices(cells_netlist(KIT).splitlines())
    drawn = devices(cells.draw(KIT, "delay_stage").netlist + cells.draw(KIT, "delay_bias").netlist)
    assert drawn == reference


def test_stage_refuses_an_inverter_of_two_fingers():
    table = {name: dict(values) for name, values in sizes(KIT).items()}
    table["inv_p"]["nf"] = 2
    with pytest.raises(LayoutError, match="inv_p"):
        cells.delay_stage(load(KIT), table)


def test_stage_refuses_an_odd_count_of_starving_fingers():
    table = {name: dict(values) for name, values in sizes(KIT).items()}
    table["starve_n"]["nf"] = 3
    with pytest.raises(LayoutError, match="starve_n"):
        cells.delay_stage(load(KIT), table)


@pytest.mark.parametrize("fingers, length, refusal", [(6, 0.25, None), (6, 0.2, "load capacitor"),
                                                      (4, 0.185, "middle row needs")])
def test_stage_middle_row_and_capacitor_fit_over_the_starving_row(fingers, length, refusal):
    table = {name: dict(values) for name, values in sizes(KIT).items()}
    table["starve_n"]["nf"] = table["starve_p"]["nf"] = fingers
    table["starve_n"]["l"] = table["starve_p"]["l"] = length
    if refusal is None:
        cells.delay_stage(load(KIT), table)
    else:
        with pytest.raises(LayoutError, match=refusal):
            cells.delay_stage(load(KIT), table)


@pytest.mark.parametrize("device, key, value", [("charge_p", "nf", 2), ("dump_n", "nf", 2), ("floor_n", "w", 4.5)])
def test_bias_refuses_floor_devices_it_cannot_draw(device, key, value):
    table = {name: dict(values) for name, values in sizes(KIT).items()}
    table[device][key] = value
    with pytest.raises(LayoutError, match=device):
        cells.delay_bias(load(KIT), table)


def test_isolated_guard_ring_is_not_drawn_yet():
    with pytest.raises(NotImplementedError):
        primitives.guard_ring(load(KIT), (0, 0, 5, 5), 0.29, isolation=True)


def test_resistor_width_the_models_lack_fails():
    with pytest.raises(LayoutError, match="0.5"):
        primitives.poly_resistor(load(KIT), 0.5, 10)


@pytest.mark.parametrize("width, slots", [(0.35, 1), (1.41, 2)])
def test_resistor_heads_take_the_kit_count_of_slots(width, slots):
    kit = load(KIT)
    cell, lines = primitives.poly_resistor(kit, width, 5)
    cuts = db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.LAYERS["licon1"])))
    assert cuts.count() == 2 * slots
    assert lines == [f"Xres r0 r1 sub sky130_fd_pr__res_xhigh_po w={width:g} l=5"]


def region(cell, kit, layer):
    return db.Region(cell.begin_shapes_rec(cell.layout().layer(*kit.LAYERS[layer]))).merged()


@pytest.mark.parametrize("w, l", [(0.995, 1.0), (1.0, 0.5)])
def test_mim_capacitor_under_capm_1_fails(w, l):
    with pytest.raises(LayoutError, match=r"capm\.1"):
        primitives.mim_capacitor(load(KIT), w, l)


def test_mim_capacitor_off_the_grid_fails():
    with pytest.raises(LayoutError, match="grid"):
        primitives.mim_capacitor(load(KIT), 1.002, 2.0)


def test_mim_capacitor_needs_the_kit_layers():
    kit = load(KIT)
    bare = types.SimpleNamespace(**{key: getattr(kit, key) for key in dir(kit) if key.isupper()})
    bare.LAYERS = {key: value for key, value in kit.LAYERS.items() if key != "capm"}
    with pytest.raises(LayoutError, match="no MIM capacitor: capm"):
        primitives.mim_capacitor(bare, 2.0, 2.0)


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (2.0, 2.0), (1.5, 3.0)])
def test_mim_capacitor_netlist_line(w, l):
    _, lines = primitives.mim_capacitor(load(KIT), w, l, nets=("stage", "vss"), name="load")
    assert lines == [f"Xload stage vss sky130_fd_pr__cap_mim_m3_1 w={w:g} l={l:g}"]


def test_mim_capacitor_layers():
    kit = load(KIT)
    d = primitives.Drawing(kit, "mim")
    plates = primitives.draw_mim_capacitor(d, 500, 1000, 2.0, 1.5)
    rule = d.r
    capm, met3, via3, met4 = (region(d.cell, kit, layer) for layer in ("capm", "met3", "via3", "met4"))
    assert plates.capm == db.Box(500, 1000, 2500, 2500)
    for drawn, box in ((capm, plates.capm), (met3, plates.bottom), (met4, plates.top)):
        assert (drawn ^ db.Region(box)).is_empty(), box
    assert plates.bottom == plates.capm.enlarged(rule("capm.3"), rule("capm.3"))
    cuts = list(db.Region(d.cell.shapes(d.layer("via3"))).each())
    assert len(cuts) == 4 * 3
    assert all(cut.bbox().width() == cut.bbox().height() == rule("via3.1") for cut in cuts)
    assert (via3 - capm.sized(-rule("capm.4"))).is_empty()
    assert (via3.sized(rule("m4.3")) - met4).is_empty()
    assert (met4 - capm).is_empty()


def test_mim_capacitor_labels_its_plates_on_metal():
    kit = load(KIT)
    cell, _ = primitives.mim_capacitor(kit, 1.0, 1.0, nets=("stage", "vss"))
    layout = cell.layout()
    capm = region(cell, kit, "capm")
    found = {}
    for metal, (number, purpose) in kit.LABELS.items():
        drawn = region(cell, kit, metal)
        for shape in cell.shapes(layout.layer(number, purpose)).each():
            if shape.is_text():
                spot = db.Region(db.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1, 1))
                assert drawn.interacting(spot).count(), shape.text.string
                found[shape.text.string] = (metal, capm.interacting(spot).count() > 0)
    assert found == {"stage": ("met4", True), "vss": ("met3", False)}


def gds_regions(path, *layers):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    kit = load(KIT)
    return [db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name]))).merged() for name in layers]


def test_bias_draws_every_floor_capacitor(built):
    (capm,) = gds_regions(built["delay_bias"], "capm")
    assert capm.count() == sizes(KIT)["floor_cap"]["count"]


def test_bias_capacitors_keep_other_met3_and_via2_away(built):
    rule = load(KIT).RULES
    capm, met3, via2 = gds_regions(built["delay_bias"], "capm", "met3", "via2")
    unrelated = met3.not_interacting(capm)
    assert not unrelated.is_empty()
    assert unrelated.separation_check(capm, round(rule["capm.11"] * 1000)).is_empty()
    assert (via2 & capm).is_empty()
    assert via2.separation_check(capm, round(rule["capm.8"] * 1000)).is_empty()


def test_bias_low_vt_gates_lie_inside_lvtn(built):
    rule = load(KIT).RULES
    drawing = cells.draw(KIT, "delay_bias")
    (lvtn,) = gds_regions(built["delay_bias"], "lvtn")
    gates = [gate for row in drawing.rows for gate in row.gates]
    low = [gate for gate in gates if gate.finger.kind == "nchlvt"]
    assert {gate.finger.device for gate in low} == {"dump_d", "floor_n", None}
    grow, space = round(rule["lvtn.4b"] * 1000), round(rule["lvtn.3a"] * 1000)
    for gate in gates:
        box = db.Region(db.Box(gate.x1, gate.y1, gate.x2, gate.y2))
        if gate in low:
            assert (box.sized(grow) - lvtn).is_empty(), gate.finger.device
        else:
            assert (box.sized(space) & lvtn).is_empty(), gate.finger.device
