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
