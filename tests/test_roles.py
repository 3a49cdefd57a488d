import ast
import types
from pathlib import Path

import klayout.db as db
import pytest

from bandspread import kits
from bandspread.checks import layout as layout_check
from bandspread.layout import cells
from bandspread.layout.device_array import device_array
from bandspread.layout.drawing import Drawing, LayoutError, climb
from bandspread.layout.guard_ring import guard_ring
from bandspread.layout.mim_capacitor import mim_capacitor
from bandspread.layout.mos import mos
from bandspread.layout.poly_resistor import poly_resistor
from bandspread.sizes import sizes
from bandspread.kits import KitError, RoleError, conductor, cut, load

KIT = "sky130"
KITS = ("sky130", "sg13g2")
PACKAGE = Path(kits.__file__).parent.parent
GENERATORS = sorted((PACKAGE / "layout").glob("*.py")) + [PACKAGE / "checks" / "layout.py"]


def copy_of(kit, **changes):
    """A throw-away kit module named nokit, with the tables of `kit` and the changes given."""
    module = types.ModuleType("nokit")
    for key in dir(kit):
        if key.isupper():
            value = getattr(kit, key)
            setattr(module, key, dict(value) if isinstance(value, dict) else value)
    module.NAME = "nokit"
    for key, value in changes.items():
        setattr(module, key, value)
    return module


def used_roles(monkeypatch, tmp_path, kit_name=KIT):
    """Every layer and rule role asked for while the cells and primitives are drawn and checked."""
    asked = set()
    for name in ("layer_name", "rule_name"):
        original = getattr(kits, name)

        def record(kit, role, original=original):
            asked.add(role)
            return original(kit, role)

        monkeypatch.setattr(kits, name, record)
    kit = load(kit_name)
    for cell in cells.CELLS:
        path = tmp_path / f"{cell}.gds"
        cells.draw(kit_name, cell).write(path)
        layout_check.dummy_faults(path, kit_name)
        if getattr(kit, "UNDER_MIM", None):
            layout_check.mim_faults(path, kit_name)
    mos(kit, "nch", 1.0, 0.15, 2)
    mos(kit, "pch", 1.0, 0.15, 2)
    mirror = {letter: {"d": f"d{letter}", "g": f"g{letter}", "s": "vss"} for letter in "AB"}
    device_array(kit, "DABBAD", {"type": "nch", "w": 1.0, "l": 0.3}, nets=mirror)
    guard_ring(kit, (0, 0, 3, 3), 0.3)
    if kits.layer_name(kit, "resistor_body"):
        poly_resistor(kit, 0.35, 5)
    mim_capacitor(kit, 2.0, 2.0)
    return asked


@pytest.mark.parametrize("name", KITS)
def test_every_role_the_generators_use_is_mapped(monkeypatch, tmp_path, name):
    kit = load(name)
    asked = used_roles(monkeypatch, tmp_path, name)
    layers, rules = kits.roles(kit)
    assert asked and asked <= set(layers) | set(rules), asked - set(layers) - set(rules)
    for role in asked:
        if kit.ROLES[role] is None:
            assert role in kits.OPTIONAL + kits.lacks(kit) or role.split(".")[0] in kits.OPTIONAL, role
        else:
            assert kit.ROLES[role] in (kit.LAYERS if role in layers else kit.RULES), role


@pytest.mark.parametrize("name", KITS)
def test_a_kit_maps_every_role_and_no_other(name):
    kit = load(name)
    layers, rules = kits.roles(kit)
    assert set(kit.ROLES) == set(layers) | set(rules)
    absent = set(kits.lacks(kit)) | {role for role in layers + rules if role.split(".")[0] in kits.OPTIONAL
                                     and kits.layer_name(kit, role.split(".")[0]) is None}
    assert all(kits.layer_name(kit, role) in kit.LAYERS for role in layers if role not in absent)
    assert all(kits.rule_name(kit, role) in kit.RULES for role in rules if role not in absent
               and kit.ROLES[role] is not None)
    assert all(kits.rule(kit, role) == 0.0 for role in rules if role in absent)


def test_a_role_that_a_kit_lacks_reads_nothing_and_only_there():
    kit = load("sg13g2")
    assert kits.layer(kit, "resistor_body") is None and kits.rule(kit, "contact.slot_width") == 0.0
    roles = dict(kit.ROLES, **{"contact.gate_space": None})
    with pytest.raises(RoleError, match="'contact.gate_space' to no rule"):
        kits.rule(copy_of(kit, ROLES=roles), "contact.gate_space")
    roles = dict(kit.ROLES, **{"contact.slot_width": "Cnt.a"})
    with pytest.raises(KitError, match=r"kit nokit maps roles contact.slot_width that it lacks"):
        kits.check(copy_of(kit, ROLES=roles))


@pytest.mark.parametrize("name", KITS)
def test_stack_roles_follow_the_stack(name):
    kit = load(name)
    for level, name in enumerate(kit.STACK):
        assert kit.ROLES[conductor(level)] == name
        assert {kit.ROLES[f"{conductor(level)}.{key}"] for key in ("width", "space", "area")} - {None} == \
            set(kit.ROUTING[name].values())
        if level:
            via = kit.CUTS[(kit.STACK[level - 1], name)]
            assert kit.ROLES[cut(level)] == via
            spec = kit.VIAS[via]
            assert [kit.ROLES[f"{cut(level)}.{key}"] for key in kits.CUT_RULES] == \
                [spec["size"], spec["space"], *spec["below"], *spec["above"]]
    if "area" not in kit.ROUTING[kit.STACK[-1]]:
        assert kit.ROLES[f"{conductor(len(kit.STACK) - 1)}.area"] is None
    assert kits.level(kit, "mim_bottom") < kits.level(kit, "mim_top")


def test_generators_name_no_sky130_layer_or_rule():
    kit = load(KIT)
    layers, rules = kits.roles(kit)
    own = (set(kit.LAYERS) | set(kit.RULES)) - set(layers) - set(rules)
    for path in GENERATORS:
        tree = ast.parse(path.read_text())
        named = {node.value for node in ast.walk(tree) if isinstance(node, ast.Constant) and node.value in own}
        assert not named, (path.name, named)


@pytest.mark.parametrize("role, ask", [("contact", kits.layer_name), ("contact.size", kits.rule)])
def test_an_unmapped_role_names_the_role_and_the_kit(role, ask):
    roles = {key: value for key, value in load(KIT).ROLES.items() if key != role}
    kit = copy_of(load(KIT), ROLES=roles)
    with pytest.raises(RoleError, match=rf"kit nokit maps no \w+ to the role '{role}'"):
        ask(kit, role)
    drawing = Drawing(kit, "unmapped")
    with pytest.raises(RoleError, match=f"nokit.*'{role}'"):
        if ask is kits.layer_name:
            drawing.box(role, 0, 0, 100, 100)
        else:
            drawing.r(role)


def test_an_unknown_role_and_an_unstated_layer_fail():
    kit = copy_of(load(KIT))
    with pytest.raises(RoleError, match="'met1' is no layer role of kit nokit"):
        kits.layer_name(kit, "met1")
    kit.ROLES["local"] = "li2"
    with pytest.raises(RoleError, match="kit nokit maps the role 'local' to 'li2', a layer it does not state"):
        kits.layer(kit, "local")


def test_only_an_optional_layer_may_be_left_out():
    base = load(KIT)
    roles = dict(base.ROLES, nplus=None, **{f"nplus.{key}": None for key in ("space", "diffusion_enclosure",
                                                                             "tap_enclosure")})
    kit = copy_of(base, ROLES=roles)
    cell, _ = mos(kit, "nch", 1.0, 0.15, 2)
    assert cell.layout().find_layer(*base.LAYERS["nsdm"]) is None
    assert Drawing(kit, "rules").r("nplus.diffusion_enclosure") == 0
    roles = dict(roles, pplus=None)
    with pytest.raises(RoleError, match="'pplus' to no layer"):
        kits.layer_name(copy_of(base, ROLES=roles), "pplus")
    roles = dict(base.ROLES, **{"poly.space": None})
    with pytest.raises(RoleError, match="'poly.space' to no rule"):
        kits.rule(copy_of(base, ROLES=roles), "poly.space")


def test_a_level_without_a_minimum_area_reads_zero():
    kit = copy_of(load(KIT))
    kit.ROLES["route4.area"] = None
    assert kits.rule(kit, "route4.area") == 0.0
    kit.ROLES["route4.width"] = None
    with pytest.raises(RoleError, match="'route4.width' to no rule"):
        kits.rule(kit, "route4.width")


def test_kit_check_names_unknown_roles_and_unstated_names():
    kit = copy_of(load(KIT))
    kits.check(kit)
    kit.ROLES.update({"met9": "met9", "local": "li2", "local.space": "li.9"})
    with pytest.raises(KitError, match=r"kit nokit maps unknown roles met9; roles local \(li2\), local.space \(li.9\) "
                                       "on layers or rules it does not state"):
        kits.check(kit)


def deeper(kit):
    """nokit: the SKY130 stack with one more level between met2 and met3, on a made-up GDS layer."""
    stack = kit.STACK[:3] + ("metx",) + kit.STACK[3:]
    cuts = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "metx"): "via2", ("metx", "met3"): "viax",
            ("met3", "met4"): "via3"}
    roles = {key: value for key, value in kit.ROLES.items() if not key.startswith(("route3", "route4", "cut4"))}
    roles.update({"route3": "metx", "route3.width": "m2.1", "route3.space": "m2.2", "route3.area": "m2.6",
                  "cut4": "viax", "route4": "met3", "cut5": "via3", "route5": "met4"})
    roles.update({f"cut4.{key}": kit.ROLES[f"cut3.{key}"] for key in kits.CUT_RULES})
    roles.update({f"cut5.{key}": kit.ROLES[f"cut4.{key}"] for key in kits.CUT_RULES})
    roles.update({f"route{level}.{key}": kit.ROLES[f"route{level - 1}.{key}"] for level in (4, 5)
                  for key in kits.CONDUCTOR_RULES})
    layers = dict(kit.LAYERS, metx=(200, 20), viax=(200, 44))
    return copy_of(kit, STACK=stack, CUTS=cuts, ROLES=roles, LAYERS=layers)


@pytest.mark.parametrize("cell", cells.CELLS)
def test_a_deeper_stack_gets_more_cuts_on_the_way_to_the_capacitor(cell):
    kit = deeper(load(KIT))
    drawing = cells.BUILDERS[cell](kit, sizes(KIT))
    layout, top = drawing.layout, drawing.cell

    def shapes(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))

    extra, below, landings = shapes("viax"), shapes("via2"), shapes("metx")
    assert extra.count() and extra.count() == below.count() == landings.count()
    assert (extra ^ below).is_empty() and (extra - landings).is_empty()


def test_climb_draws_a_cut_per_level_and_a_landing_between():
    kit = load(KIT)
    d = Drawing(kit, "climb")
    landings = climb(d, 0, 0, "route1", "route4")
    assert set(landings) == {"route2", "route3"}
    for level in (2, 3, 4):
        assert db.Region(d.cell.shapes(d.layer(cut(level)))).count() == 1
    for level in (2, 3):
        box = landings[conductor(level)]
        assert box.width() * box.height() >= d.area(f"{conductor(level)}.area")
        for via, side in ((cut(level), "above"), (cut(level + 1), "below")):
            half = d.r(f"{via}.size") // 2 + max(d.r(f"{via}.enclosure_{side}"), d.r(f"{via}.enclosure_{side}_end"))
            assert box.contains(db.Point(half, half)) and box.contains(db.Point(-half, -half)), (level, via)
    with pytest.raises(LayoutError, match="route3 does not lie under route1"):
        climb(d, 0, 0, "route3", "route1")
