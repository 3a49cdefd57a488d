"""Layout of delay_line: the bias, the front dummy stage, 16 stages and the load dummy stage in one guard ring."""

import klayout.db as db

from bandspread.layout.delay_bias import delay_bias
from bandspread.layout.delay_stage import delay_stage
from bandspread.layout.drawing import Drawing, LayoutError, snap
from bandspread.layout.guard_ring import draw_guard_ring
from bandspread.layout.plan import ring_tap
from bandspread.sizes import sizes


STAGES = 16


def place(line, drawing, trans):
    """Every shape of a drawing but its pins and labels, moved into the line's cell."""
    kit = drawing.kit
    skip = {drawing.layout.layer(*purpose) for purposes in (kit.PINS, kit.LABELS) for purpose in purposes.values()}
    for index in drawing.layout.layer_indexes():
        if index in skip:
            continue
        info = drawing.layout.get_info(index)
        target = line.layout.layer(info.layer, info.datatype)
        for shape in drawing.cell.shapes(index).each():
            if not shape.is_text():
                line.cell.shapes(target).insert(shape, trans)


def delay_line(kit, table=None):
    """The bias at the clock end, mirrored so that its clk track meets the front stage's in, then the front dummy,
    16 stages and the load dummy abutted in one row, all in one guard ring."""
    table = table or sizes(kit.NAME)
    stage = delay_stage(kit, table, ring=False)
    bias = delay_bias(kit, table, ring=False)
    d = Drawing(kit, "delay_line")
    tw = ring_tap(d)
    stage_level, bias_level = stage.level, bias.level
    stage_width, bias_width = stage.width, bias.width
    lift = bias_level.n_bottom - stage_level.n_bottom
    if bias_level.top != lift + stage_level.top:
        raise LayoutError("the stage and the bias do not share one top edge")

    place(d, bias, db.Trans(db.Trans.M90, bias_width, 0))
    count = STAGES + 2
    for k in range(count):
        place(d, stage, db.Trans(bias_width + k * stage_width, lift))
    right = bias_width + count * stage_width

    # wells and implants of neighbouring cells closer than their spacing are joined
    for role in ("nwell", "nplus"):
        if d.layer(role) is None:
            continue
        half = -(-d.r(f"{role}.space") // 2)
        drawn = db.Region(d.cell.shapes(d.layer(role))).merged()
        d.region(role, drawn.sized(half).sized(-half) - drawn)

    draw_guard_ring(d, db.Box(0, 0, right, bias_level.top), tw, metal=("bottom",))

    # wide rails: vss on route1 over the band under the stages, from the ring's bottom to necks up to each stage's
    # tap strip, which keep the strip and its neighbours clear of the spacing of wide route1; vdd on route1 from the
    # cells' top rail over the ring's top side
    gap = 2 * d.r("route1.wide_space")
    plate_top = lift - tw - gap
    d.box("route1", bias_width + gap, -tw, right + tw, plate_top)
    neck = snap(stage_width // 6)
    for k in range(count):
        x = bias_width + k * stage_width
        for x1 in (x + neck, x + 4 * neck):
            d.box("route1", x1, plate_top, x1 + neck, lift - tw)
    rail = stage.vdd_rail
    d.box("route1", -tw, rail.bottom + lift, right + tw, bias_level.top + tw)

    # ports
    io = lift + stage_level.io
    d.label("route1", "clk", bias_width, io)
    d.label("route1", "vctrl", -tw // 2, bias_level.vctrl)
    d.label("route1", "vbn", -tw // 2, bias_level.vbn)
    d.label("route1", "vbp", -tw // 2, bias_level.vbp)
    d.label("route1", "vdd", -tw // 2, stage.vdd_y + lift)
    d.label("route1", "vss", -tw // 2, -tw // 2)
    for k in range(STAGES + 1):
        d.label("route2", f"tap{k}", bias_width + k * stage_width + stage.tap_x, bias_level.top + tw // 2)
    d.stage, d.bias = stage, bias
    return d
