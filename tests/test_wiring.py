import subprocess
from pathlib import Path

import pytest

from bandspread.studies import wiring
from bandspread.studies.sizing import kit_allowance
from bandspread.studies.wiring import WiringError

ALLOWANCE = kit_allowance("sky130")
CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15


def case(name):
    return CASES / f"wiring_{name}.spice"


def run(name, capsys):
    code = wiring.main(["--kit", "sky130", str(case(name))])
    return code, capsys.readouterr()


def test_just_under_the_allowance_passes(capsys):
    nodes = wiring.stage_nodes(case("under_allowance"))
    assert ALLOWANCE - 0.002 * FEMTO < nodes.total < ALLOWANCE
    code, printed = run("under_allowance", capsys)
    assert code == 0
    assert "out + in" in printed.out and printed.err == ""


def test_just_over_the_allowance_fails_naming_the_node(capsys):
    nodes = wiring.stage_nodes(case("over_allowance"))
    assert ALLOWANCE < nodes.total < ALLOWANCE + 0.002 * FEMTO
    code, printed = run("over_allowance", capsys)
    assert code == 1
    assert "out + in" in printed.err and "over" in printed.err


def test_cap_between_out_and_in_loads_both_nodes():
    nodes = wiring.stage_nodes(case("out_in_coupling"))
    assert nodes.out == pytest.approx(0.55 * FEMTO)
    assert nodes.input == pytest.approx(0.45 * FEMTO)
    assert nodes.coupling == pytest.approx(0.25 * FEMTO)
    assert nodes.total == pytest.approx(1.0 * FEMTO)


@pytest.mark.parametrize("name, out, input", [
    ("out_heavier", 0.7, 0.15),
    ("in_heavier", 0.15, 0.7),
])
def test_unequal_nodes_are_kept_apart(name, out, input):
    nodes = wiring.stage_nodes(case(name))
    assert nodes.out == pytest.approx(out * FEMTO)
    assert nodes.input == pytest.approx(input * FEMTO)
    assert nodes.total == pytest.approx(0.85 * FEMTO)


def test_hand_calculation():
    # C0 out-vss 0.21 fF, C1 in-vbn 0.34 fF, C2 out-in 0.12 fF; C3 on tap is not a stage node
    out = 0.21 + 0.12
    input = 0.34 + 0.12
    total = 0.21 + 0.12 + 0.34 + 0.12
    nodes = wiring.stage_nodes(case("three_caps"))
    assert nodes.out == pytest.approx(out * FEMTO)
    assert nodes.input == pytest.approx(input * FEMTO)
    assert nodes.total == pytest.approx(total * FEMTO)
    assert total == pytest.approx(0.79)


@pytest.mark.parametrize("name, message", [
    ("garbled_value", "unreadable capacitor value '0,2f'"),
    ("no_cap_on_out", "no capacitor on out"),
    ("no_port_in", "has no port in"),
    ("stray_continuation", "continuation line with no statement"),
    ("cut_short", "has no .ends"),
])
def test_refused_netlists(name, message, capsys):
    with pytest.raises(WiringError, match=message):
        wiring.stage_nodes(case(name))
    code, printed = run(name, capsys)
    assert code == 2 and message in printed.err and printed.out == ""


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(WiringError, match="no extracted netlist"):
        wiring.stage_nodes(tmp_path / "absent.spice")
    assert wiring.main(["--kit", "sky130", str(tmp_path / "absent.spice")]) == 2


def test_unknown_kit_fails(capsys):
    assert wiring.main(["--kit", "nokit", str(case("under_allowance"))]) == 2
    assert "unknown kit" in capsys.readouterr().err


@pytest.mark.parametrize("text, value", [
    ("0.21fF", 0.21e-15), ("449a", 449e-18), ("2.0e-16", 2e-16), ("1.5p", 1.5e-12), ("3MEG", 3e6), ("2m", 2e-3),
])
def test_spice_values(text, value):
    assert wiring.farads(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["0,2f", "1fx", "f", "-0.1f", "{cw}"])
def test_unreadable_values(text):
    with pytest.raises(ValueError):
        wiring.farads(text)


ROOT = Path(__file__).resolve().parent.parent


def test_drawn_stage_node_within_the_allowance():
    for command in (["python3", "-m", "bandspread", "build", "--kit", "sky130", "delay_stage"],
                    ["python3", "-m", "bandspread", "netlist", "--kit", "sky130", "delay_stage"],
                    ["signoff", "extract", "signoff/delay_line_sky130.toml", "delay_stage"]):
        subprocess.run(command, cwd=ROOT, check=True, capture_output=True)
    nodes = wiring.stage_nodes(ROOT / "build" / "extracted" / "delay_stage.spice")
    if nodes.total < 0.5 * ALLOWANCE:
        raise RuntimeError(f"stage node {nodes.total * 1e15:.3f} fF: too little for a drawn stage, extraction broken")
    assert nodes.total <= ALLOWANCE, f"stage node {nodes.total * 1e15:.3f} fF"
