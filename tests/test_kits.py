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
                           "rpoly": "sky130_fd_pr__res_xhigh_po"}
    assert kit.UNIT == "um"


def test_sky130_lengths_lie_on_the_grid():
    kit = kits.load("sky130")
    areas = {"li.6", "m1.6", "m2.6", "m3.6"}
    for key, value in kit.RULES.items():
        if key not in areas:
            assert round(value * 1000) % 5 == 0, key


def test_build_command_names_the_known_kits(capsys):
    from bandspread.__main__ import main
    assert main(["build", "--kit", "nokit", "delay_stage"]) == 1
    assert "known kits: sky130" in capsys.readouterr().err
