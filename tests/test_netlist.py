import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bandspread.kits import sky130
from bandspread.netlist import xschem
from bandspread.sizes import params
from bandspread.studies import sizing
from bandspread.studies.sizing import cells_netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
KIT = "sky130"
CELLS = ("delay_stage", "delay_bias", "delay_line")
LINE_PORTS = ["clk", "vctrl"] + [f"tap{k}" for k in range(17)] + ["vdd", "vss"]


def case(name):
    return (CASES / f"netlist_{name}.spice").read_text()


def expected_ports():
    config = tomllib.loads((ROOT / "signoff" / f"delay_line_{KIT}.toml").read_text())
    ports = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    ports["delay_line"] = LINE_PORTS
    return ports


def devices(text):
    """Subcircuit name to {instance: (nodes, model, w, l, nf)} from a mapped netlist."""
    found, current = {}, None
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0] == ".subckt":
            current = found.setdefault(tokens[1], {})
        elif tokens[0] == ".ends":
            current = None
        elif current is not None:
            values = dict(token.split("=", 1) for token in tokens if "=" in token)
            positional = [token for token in tokens[1:] if "=" not in token]
            size = tuple(float(values[key]) if key in values else None for key in ("w", "l", "nf"))
            current[tokens[0]] = (tuple(positional[:-1]), positional[-1]) + size
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    return {cell: xschem.write(KIT, cell, out).read_text() for cell in CELLS}


# refused inputs

@pytest.mark.parametrize("name, message", [
    ("unknown_model", r"unknown placeholder model 'nch_lvt'"),
    ("unknown_parameter", r"unknown size parameter 'starve_n_width'"),
    ("other_entry", r"Minv_p takes w from buf_p_w"),
    ("garbled", r"cannot parse 'w='"),
    ("three_pins", r"Mbuf_n has 3 nodes"),
    ("ideal_source", r"cannot parse 'Vsupply"),
    ("no_ends", r"delay_stage has no \.ends"),
    ("missing_symbol", r"xschem found no symbol"),
    ("top_comment", r"outside any subcircuit"),
])
def test_refused(name, message):
    with pytest.raises(xschem.NetlistError, match=message):
        xschem.map_netlist(case(name), KIT, "delay_stage")


def test_missing_top_cell():
    with pytest.raises(xschem.NetlistError, match=r"no \.subckt delay_bias"):
        xschem.map_netlist(case("stage"), KIT, "delay_bias")


def test_unknown_kit():
    with pytest.raises(ValueError, match="nokit"):
        xschem.map_netlist(case("stage"), "nokit", "delay_stage")


def test_cli_relative_out(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "bandspread", "netlist", "--kit", KIT, "--out", "build",
                             "delay_stage"], cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / KIT / "netlist" / "delay_stage.spice").is_file()


def test_cli_exit(tmp_path):
    result = subprocess.run([sys.executable, "-m", "bandspread", "netlist", "--kit", "nokit",
                             "--out", str(tmp_path), "delay_stage"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "nokit" in result.stderr


def test_xschem_exit(tmp_path, monkeypatch):
    rcfile = tmp_path / "xschemrc"
    rcfile.write_text("set netlist_type [\n")
    monkeypatch.setattr(xschem, "RCFILE", rcfile)
    with pytest.raises(xschem.NetlistError, match="xschem exited with"):
        xschem.write(KIT, "delay_stage", tmp_path)


def test_garbled_schematic(tmp_path, monkeypatch):
    (tmp_path / "delay_stage.sch").write_text("not a schematic\n")
    monkeypatch.setattr(xschem, "SCHEMATICS", tmp_path)
    with pytest.raises(xschem.NetlistError, match="delay_stage contains no device"):
        xschem.write(KIT, "delay_stage", tmp_path / "build")


def test_missing_schematic(tmp_path):
    with pytest.raises(xschem.NetlistError, match="no schematic"):
        xschem.write(KIT, "delay_ring", tmp_path)


def test_zero_fingers(monkeypatch):
    table = dict(params(KIT), starve_n_nf=0)
    monkeypatch.setattr(xschem, "params", lambda kit: table)
    with pytest.raises(xschem.NetlistError, match="starve_n_nf"):
        xschem.map_netlist(case("stage"), KIT, "delay_stage")


# units and fingers

def test_total_width():
    table = params(KIT)
    device = devices(xschem.map_netlist(case("stage"), KIT, "delay_stage"))["delay_stage"]["Xstarve_n"]
    assert device[:2] == (("nn", "vbn", "vss", "vss"), "sky130_fd_pr__nfet_01v8")
    assert device[2] == pytest.approx(table["starve_n_w"] * table["starve_n_nf"])
    assert device[3] == pytest.approx(table["starve_n_l"])
    assert device[4] == table["starve_n_nf"]


def test_metre_kit(monkeypatch):
    monkeypatch.setattr(sky130, "UNIT", "m")
    monkeypatch.setattr(sky130, "UNIT_SCALE", 1e-6)
    table = params(KIT)
    device = devices(xschem.map_netlist(case("stage"), KIT, "delay_stage"))["delay_stage"]["Xinv_p"]
    assert device[2] == pytest.approx(table["inv_p_w"] * table["inv_p_nf"] * 1e-6)
    assert device[3] == pytest.approx(table["inv_p_l"] * 1e-6)
    assert device[4] == table["inv_p_nf"]


def test_unit_disagrees(monkeypatch):
    monkeypatch.setattr(sky130, "UNIT", "m")
    with pytest.raises(xschem.NetlistError, match="scales micrometres by 1.0"):
        xschem.map_netlist(case("stage"), KIT, "delay_stage")


# xschem netlists

@pytest.mark.parametrize("cell", CELLS)
def test_top_cell_ports(built, cell):
    ports = expected_ports()
    defined = re.findall(r"^\.subckt (\S+) (.*)$", built[cell], re.M)
    assert (cell, " ".join(ports[cell])) in defined
    for name, pins in defined:
        assert pins.split() == ports[name]


def test_size_table_params(built):
    for key, value in params(KIT).items():
        assert re.search(rf"^\.param .*\b{key}={value:g}\b", built["delay_line"], re.M), key


@pytest.mark.parametrize("cell", ["delay_stage", "delay_bias"])
def test_matches_hand_netlist(built, cell):
    mapped = devices(built[cell])[cell]
    hand = devices(cells_netlist(KIT))[cell]
    assert mapped == hand


def test_line_structure(built):
    line = devices(built["delay_line"])["delay_line"]
    assert line["Xbias"][:2] == (("clk", "vctrl", "vbn", "vbp", "vdd", "vss"), "delay_bias")
    assert line["Xfront"][0][:3] == ("clk", "n0", "tap0")
    for k in range(1, 17):
        assert line[f"X{k}"][0][:3] == (f"n{k - 1}", f"n{k}", f"tap{k}")
    assert line["Xload"][0][:3] == ("n16", "nload", "tapload")
    assert len(line) == 19


def test_ngspice_operating_point(built, tmp_path):
    vdd = 1.8
    library = sizing.library(KIT)
    (tmp_path / "delay_line.spice").write_text(built["delay_line"])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    taps = " ".join(f"tap{k}" for k in range(17))
    deck = "\n".join([
        "* delay line netlist load check",
        f'.lib "{library}" tt',
        ".include delay_line.spice",
        f"Vdd vdd 0 {vdd}",
        f"Vctrl vctrl 0 {vdd / 2}",
        "Vclk clk 0 0",
        f"Xline clk vctrl {taps} vdd 0 delay_line",
        ".control",
        "set num_threads=1",
        "op",
        *[f"echo tap{k} = $&v(tap{k})" for k in range(17)],
        ".endc",
        ".end",
    ])
    (tmp_path / "deck.sp").write_text(deck + "\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-2000:]
    assert not re.search(r"^\s*error", log, re.M | re.I), log[-2000:]
    levels = {int(k): float(v) for k, v in re.findall(r"^tap(\d+) = (\S+)$", log, re.M)}
    assert sorted(levels) == list(range(17)), log[-2000:]

    # with clk low, even taps sit low and odd taps high
    for k, level in levels.items():
        assert level == pytest.approx(vdd if k % 2 else 0.0, abs=0.1), (k, level)


# mim capacitor

LOAD = {"load_w": 2.0, "load_l": 1.5}
PROBE = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {cmim.sym} 0 0 0 0 {name=Cload w=load_w l=load_l}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=out}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
"""


def with_rows(monkeypatch, rows):
    """The kit's size table with fixed rows, so these cases do not move with the sizing."""
    table = dict(params(KIT), **rows)
    monkeypatch.setattr(xschem, "params", lambda kit: table)
    return table


@pytest.fixture
def load_row(monkeypatch):
    return with_rows(monkeypatch, LOAD)


def test_mim_load_maps_to_the_kit_capacitor(load_row):
    mapped = devices(xschem.map_netlist(case("stage_load"), KIT, "delay_stage"))["delay_stage"]
    assert mapped["Xload"] == (("out", "vss"), "sky130_fd_pr__cap_mim_m3_1", 2.0, 1.5, None)
    assert len(mapped) == 7


@pytest.mark.parametrize("name, count", [("load_three_pins", 3), ("load_one_pin", 1)])
def test_mim_load_with_the_wrong_pin_count_fails(load_row, name, count):
    with pytest.raises(xschem.NetlistError, match=rf"Cload has {count} nodes, cmim takes 2"):
        xschem.map_netlist(case(name), KIT, "delay_stage")


def test_mim_load_on_another_element_fails(load_row):
    text = case("stage_load").replace("Cload out vss cmim", "Rload out vss cmim")
    with pytest.raises(xschem.NetlistError, match="cmim on Rload, which is no C element"):
        xschem.map_netlist(text, KIT, "delay_stage")


def test_mim_load_without_a_size_row_fails():
    with pytest.raises(xschem.NetlistError, match="unknown size parameter 'load_w'"):
        xschem.map_netlist(case("stage_load"), KIT, "delay_stage")


def test_kit_without_a_mim_device_fails(monkeypatch):
    monkeypatch.setattr(sky130, "DEVICES", {key: value for key, value in sky130.DEVICES.items() if key != "cmim"})
    with pytest.raises(xschem.NetlistError, match="no device for placeholder cmim"):
        xschem.map_netlist(case("stage"), KIT, "delay_stage")


def test_mim_load_in_metres(load_row, monkeypatch):
    monkeypatch.setattr(sky130, "UNIT", "m")
    monkeypatch.setattr(sky130, "UNIT_SCALE", 1e-6)
    device = devices(xschem.map_netlist(case("stage_load"), KIT, "delay_stage"))["delay_stage"]["Xload"]
    assert device[2:4] == pytest.approx((2e-6, 1.5e-6))


def test_cmim_symbol_puts_the_top_plate_first(load_row, tmp_path, monkeypatch):
    (tmp_path / "cap_probe.sch").write_text(PROBE)
    monkeypatch.setattr(xschem, "SCHEMATICS", tmp_path)
    text = xschem.write(KIT, "cap_probe", tmp_path / "build").read_text()
    assert re.search(r"^\.subckt cap_probe out vss$", text, re.M)
    assert devices(text)["cap_probe"] == {"Xload": (("out", "vss"), "sky130_fd_pr__cap_mim_m3_1", 2.0, 1.5, None)}


# low-Vt nfet and capacitor units

FLOOR = {"floor_n_w": 5.0, "floor_n_l": 1.0, "floor_n_nf": 2, "floor_cap_w": 1.5, "floor_cap_l": 1.5,
         "floor_cap_count": 3}
FLOOR_PROBE = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nchlvt.sym} 0 0 0 0 {name=Mfloor_n w=floor_n_w l=floor_n_l nf=floor_n_nf}
C {cmim.sym} 200 0 0 0 {name=Cfloor_cap[2:0] w=floor_cap_w l=floor_cap_l}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vbp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fd}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 200 -30 0 1 {name=l5 lab=fx}
C {lab_pin.sym} 200 30 0 1 {name=l6 lab=vss}
C {iopin.sym} -200 -40 0 0 {name=p1 lab=fx}
C {iopin.sym} -200 -20 0 0 {name=p2 lab=fd}
C {iopin.sym} -200 0 0 0 {name=p3 lab=vbp}
C {iopin.sym} -200 20 0 0 {name=p4 lab=vss}
"""
CAP = "sky130_fd_pr__cap_mim_m3_1"


@pytest.fixture
def floor_rows(monkeypatch):
    return with_rows(monkeypatch, FLOOR)


def test_low_vt_nfet_and_capacitor_units_map_to_the_kit(floor_rows):
    mapped = devices(xschem.map_netlist(case("floor_units"), KIT, "delay_bias"))["delay_bias"]
    assert mapped == {
        "Xfloor_n": (("vbp", "fd", "vss", "vss"), "sky130_fd_pr__nfet_01v8_lvt", 10.0, 1.0, 2),
        **{f"Xfloor_cap_{k}": (("fx", "vss"), CAP, 1.5, 1.5, None) for k in range(3)},
    }


def test_symbols_write_the_low_vt_placeholder_and_every_unit(floor_rows, tmp_path, monkeypatch):
    (tmp_path / "floor_probe.sch").write_text(FLOOR_PROBE)
    monkeypatch.setattr(xschem, "SCHEMATICS", tmp_path)
    mapped = devices(xschem.write(KIT, "floor_probe", tmp_path / "build").read_text())["floor_probe"]
    assert mapped["Xfloor_n"][:2] == (("vbp", "fd", "vss", "vss"), "sky130_fd_pr__nfet_01v8_lvt")
    assert sorted(mapped) == ["Xfloor_cap_0", "Xfloor_cap_1", "Xfloor_cap_2", "Xfloor_n"]


def test_fewer_units_than_the_count_fail(floor_rows):
    text = case("floor_units").replace("Cfloor_cap[0] fx vss cmim w=floor_cap_w l=floor_cap_l\n", "")
    with pytest.raises(xschem.NetlistError, match="the schematic has 2 units of floor_cap, but floor_cap_count is 3"):
        xschem.map_netlist(text, KIT, "delay_bias")


def test_one_instance_of_a_counted_row_fails(floor_rows):
    single = "Cfloor_cap fx vss cmim w=floor_cap_w l=floor_cap_l\n"
    text = re.sub(r"^Cfloor_cap\[2\] .*\n(Cfloor_cap\[\d\] .*\n)*", single, case("floor_units"), flags=re.M)
    with pytest.raises(xschem.NetlistError, match=r"Cfloor_cap is one instance, but floor_cap_count is 3"):
        xschem.map_netlist(text, KIT, "delay_bias")


def test_units_of_a_row_without_a_count_fail(floor_rows):
    del floor_rows["floor_cap_count"]
    message = r"Cfloor_cap\[2\] is a unit of floor_cap, whose entry gives no count"
    with pytest.raises(xschem.NetlistError, match=message):
        xschem.map_netlist(case("floor_units"), KIT, "delay_bias")


def test_kit_without_a_low_vt_device_fails(monkeypatch):
    monkeypatch.setattr(sky130, "DEVICES", {key: value for key, value in sky130.DEVICES.items() if key != "nchlvt"})
    with pytest.raises(xschem.NetlistError, match="no device for placeholder nchlvt"):
        xschem.map_netlist(case("stage"), KIT, "delay_stage")
