import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from bandspread.kits import load
from bandspread.netlist import xschem
from bandspread.sizes import params, sizes
from bandspread.studies import sizing

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KITS = ("sky130", "sg13g2")
CELLS = ("delay_stage", "delay_bias", "delay_line")
LEFT_OUT = "load_cap"


def case(name):
    return (CASES / f"netlist_{name}.spice").read_text()


def elements(text):
    """Subcircuit name to {instance: (nodes, model, {parameter: value})}, and the comment lines."""
    found, comments, current = {}, [], None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].startswith("*"):
            comments.append(line)
        elif tokens[0] == ".subckt":
            current = found.setdefault(tokens[1], {"ports": tuple(tokens[2:])})
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            values = dict(token.split("=", 1) for token in tokens if "=" in token)
            positional = [token for token in tokens[1:] if "=" not in token]
            current[tokens[0]] = (tuple(positional[:-1]), positional[-1], values)
    return found, comments


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return {kit: {cell: xschem.write(kit, cell, out).read_text() for cell in CELLS} for kit in KITS}


# both kits from the one schematic

@pytest.mark.parametrize("cell", CELLS)
def test_same_devices_and_connections(mapped, cell):
    sky, _ = elements(mapped["sky130"][cell])
    ihp, _ = elements(mapped["sg13g2"][cell])
    assert sorted(sky) == sorted(ihp)
    for name in sky:
        assert sky[name]["ports"] == ihp[name]["ports"]
        placed = {key: value for key, value in sky[name].items() if key != "ports"}
        kept = {key: value for key, value in ihp[name].items() if key != "ports"}
        missing = set(placed) - set(kept)
        assert missing == ({f"X{LEFT_OUT}"} if name == "delay_stage" else set()), name
        assert set(kept) <= set(placed)
        for instance in kept:
            assert kept[instance][0] == placed[instance][0], instance
            if placed[instance][1] in sky:
                assert kept[instance][1] == placed[instance][1], instance
            else:
                renamed = {"nf": "ng"}
                assert set(kept[instance][2]) == {renamed.get(key, key) for key in placed[instance][2]}, instance


def test_models_follow_the_kit(mapped):
    for kit in KITS:
        devices = load(kit).DEVICES
        stage, _ = elements(mapped[kit]["delay_bias"])
        models = {values[1] for key, values in stage["delay_bias"].items() if key != "ports"}
        assert models == {devices["nch"], devices["pch"], devices["nchlvt"], devices["cmim"]}, kit


@pytest.mark.parametrize("kit, fingers, factor", [("sky130", "nf", 1.0), ("sg13g2", "ng", 1e-6)])
def test_sizes_in_the_kit_units(mapped, kit, fingers, factor):
    table = sizes(kit)
    found, _ = elements(mapped[kit]["delay_bias"])
    floor_n = found["delay_bias"]["Xfloor_n"][2]
    assert set(floor_n) == {"w", "l", fingers}
    assert float(floor_n["w"]) == pytest.approx(table["floor_n"]["w"] * table["floor_n"]["nf"] * factor)
    assert float(floor_n["l"]) == pytest.approx(table["floor_n"]["l"] * factor)
    assert int(floor_n[fingers]) == table["floor_n"]["nf"]
    unit = found["delay_bias"]["Xfloor_cap_0"][2]
    assert float(unit["w"]) == pytest.approx(table["floor_cap"]["w"] * factor)


def test_metres_written_as_ngspice_reads_them(mapped):
    inv_n = sizes("sg13g2")["inv_n"]
    width = re.escape(f"{inv_n['w'] * 1e-6:g}")
    assert re.fullmatch(r"\d(\.\d+)?e-06", f"{inv_n['w'] * 1e-6:g}")
    assert re.search(rf"^Xinv_n out in nn vss sg13_lv_nmos w={width} l=1\.3e-07 ng=1$",
                     mapped["sg13g2"]["delay_stage"], re.M)


@pytest.mark.parametrize("cell", ["delay_stage", "delay_bias"])
def test_study_netlist_matches_the_mapped_one(mapped, cell):
    found, _ = elements(mapped["sg13g2"][cell])
    study, _ = elements(sizing.cells_netlist("sg13g2"))
    assert study[cell] == found[cell]


def test_load_capacitor_left_out_with_a_comment(mapped):
    assert sizes("sg13g2")[LEFT_OUT]["count"] == 0
    _, comments = elements(mapped["sg13g2"]["delay_stage"])
    assert "* load_cap not placed on sg13g2: its size row gives a count of 0" in comments
    assert "load_cap" not in "".join(line for line in mapped["sg13g2"]["delay_stage"].splitlines()
                                     if not line.startswith(("*", ".param")))


def test_cli_maps_all_cells_on_sg13g2(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "bandspread", "netlist", "--kit", "sg13g2", "--out",
                             str(tmp_path), *CELLS], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    for cell in CELLS:
        assert (tmp_path / "sg13g2" / "netlist" / f"{cell}.spice").is_file()


# rows whose count is 0

def with_counts(monkeypatch, kit, **counts):
    table = dict(params(kit), **counts)
    monkeypatch.setattr(xschem, "params", lambda name: table)
    return table


def test_every_unit_of_a_zero_count_left_out(monkeypatch):
    with_counts(monkeypatch, "sg13g2", floor_cap_count=0)
    text = xschem.map_netlist(case("floor_units"), "sg13g2", "delay_bias")
    assert "cap_cmim" not in text
    assert text.count("* floor_cap not placed on sg13g2") == 1


def test_count_of_one_against_one_instance_fails(monkeypatch):
    with_counts(monkeypatch, "sg13g2", load_cap_count=1)
    with pytest.raises(xschem.NetlistError, match=r"Cload_cap is one instance, but load_cap_count is 1"):
        xschem.map_netlist(case("stage_load_cap"), "sg13g2", "delay_stage")


@pytest.mark.parametrize("count, units", [(2, 3), (4, 3)])
def test_count_other_than_the_units_fails(monkeypatch, count, units):
    with_counts(monkeypatch, "sg13g2", floor_cap_count=count)
    with pytest.raises(xschem.NetlistError,
                       match=rf"the schematic has {units} units of floor_cap, but floor_cap_count is {count}"):
        xschem.map_netlist(case("floor_units"), "sg13g2", "delay_bias")


def test_zero_count_still_checks_the_pins(monkeypatch):
    with_counts(monkeypatch, "sg13g2")
    text = case("stage_load_cap").replace("Cload_cap out vss cmim", "Cload_cap out cmim")
    with pytest.raises(xschem.NetlistError, match=r"Cload_cap has 1 nodes, cmim takes 2"):
        xschem.map_netlist(text, "sg13g2", "delay_stage")


# kits

def test_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        xschem.map_netlist(case("stage"), "nokit", "delay_stage")


def test_kit_without_a_finger_name_fails(monkeypatch):
    module = load("sg13g2")
    monkeypatch.delattr(module, "FINGERS")
    with pytest.raises(xschem.NetlistError, match="FINGERS"):
        xschem.map_netlist(case("stage"), "sg13g2", "delay_stage")
