import pytest

from bandspread import kits
from bandspread.kits import KitError


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(KitError, match="known kits: sky130"):
        kits.load("nokit")


def test_sky130_states_rules_layers_and_devices():
    kit = kits.load("sky130")
    for key in ("difftap.3", "poly.7", "licon.5a", "li.1", "m1.2", "nwell.1", "dnwell.2", "rpm.3"):
        assert kit.RULES[key] > 0
    assert kit.LAYERS["diff"] == (65, 20) and kit.LAYERS["urpm"] == (79, 20)
    assert kit.DEVICES == {"nch": "sky130_fd_pr__nfet_01v8", "pch": "sky130_fd_pr__pfet_01v8",
                           "nchlvt": "sky130_fd_pr__nfet_01v8_lvt", "rpoly": "sky130_fd_pr__res_xhigh_po",
                           "cmim": "sky130_fd_pr__cap_mim_m3_1"}
    assert kit.UNIT == "um"


def test_sky130_states_the_mim_layers_and_rules():
    kit = kits.load("sky130")
    assert (kit.LAYERS["capm"], kit.LAYERS["via3"], kit.LAYERS["met4"]) == ((89, 44), (70, 44), (71, 20))
    assert (kit.LABELS["met4"], kit.PINS["met4"]) == ((71, 5), (71, 16))
    assert kit.STACK[-2:] == ("met3", "met4") and kit.CUTS[("met3", "met4")] == "via3"
    assert kit.RULES["capm.1"] == 1.0 and kit.RULES["capm.11"] == 1.34
    for name in ("via3", "met4"):
        spec = kit.VIAS.get(name) or kit.ROUTING[name]
        for key in spec.values():
            for rule in (key if isinstance(key, tuple) else (key,)):
                assert kit.RULES[rule] > 0, rule


def test_sky130_states_the_low_vt_layer_and_rules():
    kit = kits.load("sky130")
    assert kit.LAYERS["lvtn"] == (125, 44)
    assert (kit.RULES["lvtn.1a"], kit.RULES["lvtn.2"]) == (0.38, 0.38)
    assert (kit.RULES["lvtn.3a"], kit.RULES["lvtn.3b"], kit.RULES["lvtn.4b"]) == (0.18, 0.235, 0.18)


def test_sky130_lengths_lie_on_the_grid():
    kit = kits.load("sky130")
    areas = {"li.6", "m1.6", "m2.6", "m3.6", "m4.4a"}
    for key, value in kit.RULES.items():
        if key not in areas:
            assert round(value * 1000) % 5 == 0, key


def test_build_command_names_the_known_kits(capsys):
    from bandspread.__main__ import main
    assert main(["build", "--kit", "nokit", "delay_stage"]) == 1
    assert "known kits: sky130" in capsys.readouterr().err


SG13G2_AREAS = {"Act.d", "Act.e", "Gat.e", "pSD.k", "pSD.l", "M1.d", "M2.d", "M3.d", "M4.d", "M5.d",
                "MIM.f", "MIM.g"}


def garbled(name, **tables):
    import types

    kit = types.ModuleType(f"garbled_{name}")
    source = kits.load(name)
    for table in kits.TABLES:
        value = getattr(source, table)
        setattr(kit, table, dict(value) if isinstance(value, dict) else value)
    for table, value in tables.items():
        if value is None:
            delattr(kit, table)
        else:
            setattr(kit, table, value)
    return kit


def test_unknown_kit_names_both_known_kits():
    with pytest.raises(KitError, match="unknown kit 'nokit'; known kits: sky130, sg13g2"):
        kits.load("nokit")


def test_sg13g2_states_layers_devices_and_unit():
    kit = kits.load("sg13g2")
    assert (kit.LAYERS["Activ"], kit.LAYERS["GatPoly"], kit.LAYERS["Cont"]) == ((1, 0), (5, 0), (6, 0))
    assert (kit.LAYERS["pSD"], kit.LAYERS["NWell"], kit.LAYERS["Metal1"]) == ((14, 0), (31, 0), (8, 0))
    assert (kit.LAYERS["MIM"], kit.LAYERS["Vmim"], kit.LAYERS["TopMetal1"]) == ((36, 0), (129, 0), (126, 0))
    assert (kit.LABELS["Metal1"], kit.PINS["Metal1"]) == ((8, 25), (8, 2))
    assert (kit.LABELS["Metal2"], kit.PINS["Metal2"]) == ((10, 25), (10, 2))
    assert kit.STACK == ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
    assert kit.CUTS[("Metal5", "TopMetal1")] == "TopVia1"
    assert kit.DEVICES == {"nch": "sg13_lv_nmos", "pch": "sg13_lv_pmos", "nchlvt": "sg13_lv_nmos",
                           "rpoly": "rhigh", "cmim": "cap_cmim"}
    assert (kit.UNIT, kit.UNIT_SCALE, kit.FINGERS) == ("m", 1e-6, "ng")


def test_sg13g2_states_the_device_and_mim_rules():
    kit = kits.load("sg13g2")
    assert (kit.RULES["Act.a"], kit.RULES["Gat.a"], kit.RULES["Gat.c"]) == (0.15, 0.13, 0.18)
    assert (kit.RULES["Cnt.a"], kit.RULES["Cnt.c"], kit.RULES["Cnt.e"], kit.RULES["Cnt.f"]) == (0.16, 0.07, 0.14, 0.11)
    assert (kit.RULES["M1.c"], kit.RULES["M1.c1"], kit.RULES["M1.e"]) == (0.0, 0.05, 0.22)
    assert (kit.RULES["pSD.c"], kit.RULES["pSD.i"], kit.RULES["NW.c"], kit.RULES["NW.e"]) == (0.18, 0.30, 0.31, 0.24)
    assert (kit.RULES["MIM.a"], kit.RULES["MIM.c"], kit.RULES["MIM.d"], kit.RULES["TV1.d"]) == (1.14, 0.6, 0.36, 0.42)
    assert "Cnt.j" in kit.FORBIDDEN


@pytest.mark.parametrize("name", kits.KITS)
def test_routing_and_vias_name_rules_the_kit_has(name):
    kit = kits.load(name)
    for spec in list(kit.ROUTING.values()) + list(kit.VIAS.values()):
        for key in spec.values():
            for rule in (key if isinstance(key, tuple) else (key,)):
                assert rule in kit.RULES, rule


def test_sg13g2_lengths_lie_on_the_grid():
    kit = kits.load("sg13g2")
    assert kit.GRID == 0.005
    for key, value in kit.RULES.items():
        if key not in SG13G2_AREAS:
            assert abs(value * 1000 - 5 * round(value * 200)) < 1e-6, key


@pytest.mark.parametrize("name", kits.KITS)
def test_check_passes_a_whole_kit(name):
    kits.check(garbled(name))


def test_check_names_a_rule_that_vias_needs():
    kit = garbled("sg13g2")
    del kit.RULES["V2.c1"]
    with pytest.raises(KitError, match="lacks the rules V2.c1$"):
        kits.check(kit)


def test_check_names_every_missing_rule():
    kit = garbled("sg13g2")
    del kit.RULES["TM1.a"]
    del kit.RULES["M1.d"]
    with pytest.raises(KitError, match="lacks the rules M1.d, TM1.a$"):
        kits.check(kit)


def test_check_names_a_missing_layer_and_via_row():
    kit = garbled("sky130")
    del kit.LAYERS["via2"]
    del kit.VIAS["via2"]
    with pytest.raises(KitError, match="lacks the layers via2; the via rows via2$"):
        kits.check(kit)


def test_check_names_a_missing_table():
    with pytest.raises(KitError, match="lacks the tables VIAS"):
        kits.check(garbled("sg13g2", VIAS=None))


def test_load_checks_the_kit(monkeypatch):
    from bandspread.kits import sg13g2

    monkeypatch.delitem(sg13g2.RULES, "M3.d")
    with pytest.raises(KitError, match="kit sg13g2 lacks the rules M3.d"):
        kits.load("sg13g2")
