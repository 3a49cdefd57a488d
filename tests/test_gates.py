import klayout.db as db
import pytest

from bandspread import kits
from bandspread.checks.layout import CheckError, read
from bandspread.kits import load
from bandspread.layout import cells, delay_bias
from bandspread.layout.plan import dummy
from bandspread.sizes import sizes

KIT = "sky130"
KITS = ("sky130", "sg13g2")
MINIMUM = "kit minimum"

DEVICES = {
    "delay_stage": ("starve_p", "starve_n", "inv_p", "inv_n", "buf_p", "buf_n"),
    "delay_bias": ("ctrl_n", "diode_p", "mirror_p", "diode_n", "charge_p", "dump_n", "dump_d", "floor_n"),
}

# dummies of every row, rows bottom to top and dummies left to right, as the devices whose W and L they take
DUMMIES = {
    "delay_stage": [
        [("starve_n", "starve_n"), ("starve_n", "starve_n")],
        # the middle rows' dummies continue the poly of the starving dummies under them, so they take the starving L
        [("inv_n", "starve_n"), ("buf_n", "starve_n")],
        [("inv_p", "starve_p"), ("buf_p", "starve_p")],
        [("starve_p", "starve_p"), ("starve_p", "starve_p")],
    ],
    "delay_bias": [
        [("floor_n", MINIMUM), ("dump_d", MINIMUM)],
        [("ctrl_n", "ctrl_n"), ("diode_n", "diode_n")],
        [("diode_p", "diode_p"), ("mirror_p", "mirror_p")],
    ],
}


def table_copy(kit=KIT):
    return {name: dict(values) for name, values in sizes(kit).items()}


def build(folder, cell, table=None, kit=KIT):
    drawing = cells.BUILDERS[cell](load(kit), table)
    path = folder / f"{cell}.gds"
    drawing.write(path)
    return path, drawing


def strip(box, side):
    """A strip one database unit wide along the outside of one side of a box."""
    return {
        "left": db.Box(box.left - 1, box.bottom, box.left, box.top),
        "right": db.Box(box.right, box.bottom, box.right + 1, box.top),
        "bottom": db.Box(box.left, box.bottom - 1, box.right, box.bottom),
        "top": db.Box(box.left, box.top, box.right, box.top + 1),
    }[side]


def crosses(box, over, under, sides):
    """True when `over` runs on past the box on both sides named and `under` stops at them."""
    for side in sides:
        edge = db.Region(strip(box, side))
        if not (edge - over).is_empty() or not (edge & under).is_empty():
            return False
    return True


def gds_gates(path, kit_name=KIT):
    """Gate boxes of a GDS (diffusion AND poly, merged) whose poly runs vertically, and faults of the others."""
    kit = load(kit_name)
    layout = read(path)
    top = layout.top_cell()
    diff, poly = (db.Region(top.begin_shapes_rec(layout.layer(*kits.layer(kit, role))))
                  for role in ("diffusion", "poly"))
    boxes, faults = [], []
    for polygon in (diff & poly).merged().each():
        box = polygon.bbox()
        where = f"gate at ({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um"
        if not polygon.is_box():
            faults.append(f"{where} is not a rectangle")
        elif not (crosses(box, poly, diff, ("top", "bottom")) and crosses(box, diff, poly, ("left", "right"))):
            faults.append(f"{where}: its poly does not run vertically across the diffusion")
        else:
            boxes.append(box)
    return layout.dbu, boxes, faults


def rows(items):
    """(box, device) pairs grouped into rows of gates that share a band of height, bottom to top."""
    groups = []
    for box, device in sorted(items, key=lambda item: item[0].bottom):
        for group in groups:
            if box.bottom < group["top"] and group["bottom"] < box.top:
                group["items"].append((box, device))
                group["bottom"], group["top"] = min(group["bottom"], box.bottom), max(group["top"], box.top)
                break
        else:
            groups.append({"bottom": box.bottom, "top": box.top, "items": [(box, device)]})
    return [sorted(group["items"], key=lambda item: item[0].left) for group in groups]


def gate_faults(path, drawing, table, cell, kit=KIT):
    """Faults of GDS gates whose W or L differs from the size table, or that match no drawn gate; empty when clean."""
    dbu, boxes, faults = gds_gates(path, kit)
    if dbu != drawing.layout.dbu:
        return faults + [f"{cell}: the GDS has a database unit of {dbu} um, the drawing {drawing.layout.dbu} um"]
    drawn = [gate for row in drawing.rows for gate in row.gates]
    if not drawn:
        return faults + [f"{cell}: the drawing holds no gates"]

    def size(value):
        return round(value / dbu)

    def um(value):
        return f"{value * dbu:.3f}"

    # match by position
    matches = {index: [] for index in range(len(boxes))}
    for gate in drawn:
        centre = db.Point((gate.x1 + gate.x2) // 2, (gate.y1 + gate.y2) // 2)
        hits = [index for index, box in enumerate(boxes) if box.contains(centre)]
        for index in hits:
            matches[index].append(gate)
        if not hits:
            faults.append(f"{cell}: {gate.finger.device or 'a dummy'} drawn at ({um(gate.x1)}, {um(gate.y1)}) um "
                          "has no gate in the GDS")
    named = []
    for index, box in enumerate(boxes):
        if len(matches[index]) != 1:
            faults.append(f"{cell}: the GDS gate at ({um(box.left)}, {um(box.bottom)}) um matches "
                          f"{len(matches[index])} drawn gates")
        else:
            named.append((box, matches[index][0].finger.device))

    # devices against the table
    counts = dict.fromkeys(DEVICES[cell], 0)
    for box, device in named:
        if device is None:
            continue
        if device not in counts:
            faults.append(f"{cell}: the GDS gate at ({um(box.left)}, {um(box.bottom)}) um is {device}, "
                          "which the cell does not hold")
            continue
        counts[device] += 1
        w, l = table[device]["w"], table[device]["l"]
        if (box.height(), box.width()) != (size(w), size(l)):
            faults.append(f"{cell}: {device} at x={um(box.left)} um is W {um(box.height())} x L {um(box.width())} um, "
                          f"the table gives W {w:.3f} x L {l:.3f} um")
    for device, count in counts.items():
        if count != table[device]["nf"]:
            faults.append(f"{cell}: {device} has {count} gates in the GDS, the table gives nf={table[device]['nf']}")

    # dummies against the devices that they end
    found = rows(named)
    expected = DUMMIES[cell]
    if len(found) != len(expected):
        faults.append(f"{cell}: the GDS has {len(found)} rows of gates, expected {len(expected)}")
    minimum = kits.rule(load(kit), "poly.width")
    for number, (row, intended) in enumerate(zip(found, expected)):
        dummies = [box for box, device in row if device is None]
        if len(dummies) != len(intended):
            faults.append(f"{cell}: row {number} has {len(dummies)} dummies, expected {len(intended)}")
        for box, (width_of, length_of) in zip(dummies, intended):
            w = table[width_of]["w"]
            l = minimum if length_of == MINIMUM else table[length_of]["l"]
            if (box.height(), box.width()) != (size(w), size(l)):
                faults.append(f"{cell}: the dummy of row {number} at x={um(box.left)} um is W {um(box.height())} x "
                              f"L {um(box.width())} um, expected W {w:.3f} x L {l:.3f} um")
    return faults


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", cells.CELLS)
def test_gds_gates_have_the_table_sizes(tmp_path, kit, cell):
    path, drawing = build(tmp_path, cell, kit=kit)
    assert gate_faults(path, drawing, sizes(kit), cell, kit) == []


# the ctrl_n row's dummy takes ctrl_n's L, the floor row's take the minimum
@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("device, length, dummies", [("floor_n", 8.5, 0), ("ctrl_n", 0.6, 1)])
def test_a_length_changed_in_the_layout_only_is_caught(tmp_path, kit, device, length, dummies):
    table = table_copy(kit)
    table[device]["l"] = length
    path, drawing = build(tmp_path, "delay_bias", table, kit)
    faults = gate_faults(path, drawing, sizes(kit), "delay_bias", kit)
    fingers = [fault for fault in faults if fault.startswith(f"delay_bias: {device} at ")]
    assert len(fingers) == table[device]["nf"] and len(faults) == len(fingers) + dummies, faults
    assert all(f"L {length:.3f} um" in fault for fault in faults), faults


# the stage is patched in the GDS instead, since it refuses a length change on one side alone
@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("device, start", [("inv_n", "delay_stage: inv_n at "),
                                           (None, "delay_stage: the dummy of row 3 ")])
def test_a_gate_widened_in_the_gds_is_caught(tmp_path, kit_name, device, start):
    path, drawing = build(tmp_path, "delay_stage", kit=kit_name)
    kit = load(kit_name)
    gate = next(gate for row in drawing.rows for gate in row.gates if gate.finger.device == device)
    endcap = round(kits.rule(kit, "poly.endcap") / kit.DBU)
    wider = db.Box(gate.x2, gate.y1 - endcap, gate.x2 + 30, gate.y2 + endcap)

    def widen(layout, top):
        top.shapes(layout.layer(*kits.layer(kit, "poly"))).insert(wider)

    faults = gate_faults(edited(path, tmp_path / "wider.gds", widen), drawing, sizes(kit_name), "delay_stage",
                         kit_name)
    length = (gate.x2 - gate.x1 + 30) * kit.DBU
    assert len(faults) == 1 and faults[0].startswith(start) and f"L {length:.3f} um" in faults[0], faults


# 150 is the floor dummies' old length, the rule value in nm taken as um, and 8.0 the floor device's own length
@pytest.mark.parametrize("length", [150, 8.0])
def test_floor_dummies_at_a_wrong_length_are_caught(tmp_path, monkeypatch, length):
    minimum = kits.rule(load(KIT), "poly.width")

    def wrong(net, size, kind, pad):
        if size["l"] == minimum:
            size = dict(size, l=length)
        return dummy(net, size, kind, pad)

    monkeypatch.setattr(delay_bias, "dummy", wrong)
    path, drawing = build(tmp_path, "delay_bias")
    faults = gate_faults(path, drawing, sizes(KIT), "delay_bias")
    assert len(faults) == 2, faults
    for fault in faults:
        assert fault.startswith("delay_bias: the dummy of row 0 ") and f"L {length:.3f} um" in fault


@pytest.mark.parametrize("kit_name", KITS)
def test_a_gate_missing_from_the_gds_is_caught(tmp_path, kit_name):
    path, drawing = build(tmp_path, "delay_bias", kit=kit_name)
    kit = load(kit_name)
    gate = next(gate for row in drawing.rows for gate in row.gates if gate.finger.device == "mirror_p")
    box = db.Box(gate.x1, gate.y1, gate.x2, gate.y2)

    def erase(layout, top):
        poly = layout.layer(*kits.layer(kit, "poly"))
        for shape in list(top.shapes(poly).each()):
            if shape.bbox().overlaps(box):
                top.shapes(poly).erase(shape)

    faults = gate_faults(edited(path, tmp_path / "erased.gds", erase), drawing, sizes(kit_name), "delay_bias", kit_name)
    assert any(fault.startswith("delay_bias: mirror_p drawn at") for fault in faults), faults
    fingers = sizes(kit_name)["mirror_p"]["nf"]
    assert f"delay_bias: mirror_p has {fingers - 1} gates in the GDS, the table gives nf={fingers}" in faults


@pytest.mark.parametrize("kit_name", KITS)
@pytest.mark.parametrize("direction, message", [("vertical", "matches 0 drawn gates"),
                                                 ("horizontal", "does not run vertically")])
def test_an_extra_gds_gate_is_caught(tmp_path, kit_name, direction, message):
    path, drawing = build(tmp_path, "delay_stage", kit=kit_name)
    kit = load(kit_name)
    x = drawing.cell.bbox().right + 5000
    long, short = db.Box(x, 0, x + 1000, 420), db.Box(x + 400, -200, x + 550, 620)
    if direction == "horizontal":
        long, short = short, long

    def add(layout, top):
        top.shapes(layout.layer(*kits.layer(kit, "diffusion"))).insert(long)
        top.shapes(layout.layer(*kits.layer(kit, "poly"))).insert(short)

    faults = gate_faults(edited(path, tmp_path / "extra.gds", add), drawing, sizes(kit_name), "delay_stage", kit_name)
    assert len(faults) == 1 and message in faults[0], faults


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("damage", ["absent", "empty", "truncated", "text"])
def test_a_missing_or_garbled_gds_fails(tmp_path, kit, damage):
    path, drawing = build(tmp_path, "delay_stage", kit=kit)
    target = tmp_path / f"{damage}.gds"
    if damage == "empty":
        target.write_bytes(b"")
    elif damage == "truncated":
        target.write_bytes(path.read_bytes()[:path.stat().st_size // 2])
    elif damage == "text":
        target.write_text("delay_stage\n")
    with pytest.raises(CheckError):
        gate_faults(target, drawing, sizes(kit), "delay_stage", kit)
