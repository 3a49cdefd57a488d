import os
import re
import shutil
from pathlib import Path

import pytest

from bandspread.studies import floor_study, sizing

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
NGSPICE = Path("ihp-sg13g2/libs.tech/ngspice")


def corner(kit, name):
    return next(c for c in sizing.corners(kit) if c["name"] == name)


# model sections

@pytest.mark.parametrize("name, expected", [
    ("tt_n40C_1v20", {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"}),
    ("tt_125C_1v08", {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ"}),
    ("ss_n40C_1v08", {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"}),
    ("ss_125C_1v20", {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs"}),
    ("ff_n40C_1v20", {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"}),
    ("ff_125C_1v08", {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs"}),
])
def test_sg13g2_sections(name, expected):
    assert sizing.sections("sg13g2", corner("sg13g2", name)) == expected
    mismatch = dict(corner("sg13g2", name), mismatch=True)
    assert sizing.sections("sg13g2", mismatch) == {key: f"{value}_mismatch" for key, value in expected.items()}


@pytest.mark.parametrize("name, expected", [
    ("tt_n40C_1v80", {"process": "tt", "res": "nom", "cap": "nom"}),
    ("ss_n40C_1v62", {"process": "ss", "res": "high", "cap": "high"}),
    ("ff_125C_1v80", {"process": "ff", "res": "low", "cap": "low"}),
])
def test_sky130_sections(name, expected):
    assert sizing.sections("sky130", corner("sky130", name)) == expected
    mismatch = dict(corner("sky130", name), mismatch=True)
    assert sizing.sections("sky130", mismatch)["process"] == f"{expected['process']}_mm"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_every_corner_finds_its_models(kit):
    corners = sizing.corners(kit)
    assert len(corners) == 12
    for item in corners:
        process = item["name"].split("_")[0]
        text = sizing.model_lines(kit, item)
        if kit == "sg13g2":
            assert re.findall(r"^\.lib \"(\S+)\" (\S+)$", text, re.M) == [
                (str(Path(os.environ["PDK_ROOT"]) / NGSPICE / "models" / library), section)
                for library, section in zip(("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"),
                                            sizing.sections(kit, item).values())]
            assert f"mos_{process}" in text
        else:
            chosen = sizing.sections(kit, item)
            assert f"parameters_fet_{process}.spice" in text
            assert f"parameters_res_{chosen['res']}.spice" in text and f"parameters_cap_{chosen['cap']}.spice" in text


@pytest.mark.parametrize("kit, change, message", [
    ("sg13g2", {"process": "xx"}, r"process 'xx' is none of"),
    ("sg13g2", {"process": None}, r"process None is none of"),
    ("sg13g2", {"res": "high"}, r"res 'high' is none of typ, bcs, wcs"),
    ("sg13g2", {"cap": "worst"}, r"cap 'worst' is none of typ, bcs, wcs"),
    ("sky130", {"process": "xx"}, r"no section xx in"),
    ("sky130", {"res": "wcs"}, r"res 'wcs' is none of high, low, nom"),
])
def test_garbled_corner_fails(kit, change, message):
    garbled = dict(sizing.corners(kit)[0], **change)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.model_lines(kit, garbled)


def test_unknown_kit_has_no_models():
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.sections("nokit", {"process": "tt"})


# spiceinit

def test_spiceinit_loads_the_kit_osdi_files():
    root = Path(os.environ["PDK_ROOT"])
    text = sizing.spiceinit("sg13g2")
    assert f"setcs sourcepath = ( $sourcepath {root / NGSPICE / 'models'} )" in text.splitlines()
    loaded = re.findall(r"^osdi '(\S+)'$", text, re.M)
    assert loaded == [str(root / NGSPICE / "osdi" / name) for name in OSDI]
    assert "$" not in text.replace("$sourcepath", "")
    assert sizing.spiceinit("sky130") is None


def kit_copy(tmp_path, leave_out=()):
    source = Path(os.environ["PDK_ROOT"]) / NGSPICE
    target = tmp_path / NGSPICE
    (target / "osdi").mkdir(parents=True)
    shutil.copy(source / ".spiceinit", target / ".spiceinit")
    for name in OSDI:
        if name not in leave_out:
            (target / "osdi" / name).symlink_to(source / "osdi" / name)
    return target


def test_spiceinit_of_a_complete_copy(tmp_path, monkeypatch):
    kit_copy(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sizing.spiceinit("sg13g2").count(f"osdi '{tmp_path}") == 4


@pytest.mark.parametrize("name", ["psp103.osdi", "mosvar.osdi"])
def test_spiceinit_fails_without_an_osdi_file(tmp_path, monkeypatch, name):
    kit_copy(tmp_path, leave_out=(name,))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match=rf"no OSDI model \S*{re.escape(name)}"):
        sizing.spiceinit("sg13g2")


def test_spiceinit_fails_without_the_kit_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match=r"no \S+\.spiceinit"):
        sizing.spiceinit("sg13g2")


def test_spiceinit_fails_without_osdi_lines(tmp_path, monkeypatch):
    target = kit_copy(tmp_path)
    (target / ".spiceinit").write_text("* no models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="no osdi line"):
        sizing.spiceinit("sg13g2")


def test_spiceinit_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.spiceinit("sg13g2")


# device lines and the stage

def test_sg13g2_device_lines_in_metres_without_junctions():
    line = sizing.mos_line("sg13g2", "m", "d", "g", "s", "b", "sg13_lv_nmos", {"w": 2.0, "l": 0.13, "nf": 4})
    assert line == "Xm d g s b sg13_lv_nmos w=8e-06 l=1.3e-07 ng=4"
    assert sizing.cap_line("sg13g2", "c", "t", "b", {"w": 1.5, "l": 2.0}) == "Xc t b cap_cmim w=1.5e-06 l=2e-06"


def test_sky130_device_lines_keep_their_junctions():
    line = sizing.mos_line("sky130", "m", "d", "g", "s", "b", "nfet", {"w": 2.0, "l": 0.15, "nf": 2})
    assert line == "Xm d g s b nfet w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16"


def stage(text):
    return re.search(r"^\.subckt delay_stage .*?^\.ends", text, re.M | re.S).group(0)


@pytest.mark.parametrize("count, placed", [(None, ["Xload_cap"]), (0, []), (1, ["Xload_cap_0"]),
                                          (2, ["Xload_cap_0", "Xload_cap_1"])])
def test_stage_load_capacitor_by_count(count, placed):
    table = {device: dict(values) for device, values in sizing.sizes("sg13g2").items()}
    table["load_cap"].pop("count")
    if count is not None:
        table["load_cap"]["count"] = count
    text = stage(sizing.cells_netlist("sg13g2", table))
    assert re.findall(r"^(Xload_cap\S*) out vss cap_cmim ", text, re.M) == placed
    assert ("* load_cap not placed on sg13g2" in text) == (count == 0)


def test_table_stage_has_no_load_capacitor():
    assert "cap_cmim" not in stage(sizing.cells_netlist("sg13g2"))
    assert "sky130_fd_pr__cap_mim_m3_1" in stage(sizing.cells_netlist("sky130"))


def test_allowance_per_kit():
    assert sizing.kit_allowance("sky130") == pytest.approx(3.2e-15)
    assert sizing.kit_allowance("sg13g2") == pytest.approx(1.0e-15)
    assert sizing.kit_allowance("sg13g2", 2.5) == pytest.approx(2.5e-15)
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.kit_allowance("nokit")


# floor variants on sg13g2

UNIT = {"w": 1.5, "l": 1.5, "count": 0}


def test_sg13g2_floor_variants_use_the_kit_devices():
    clock = floor_study.floor_leg("sg13g2", "clock:3:vdd", UNIT)
    assert clock == "Bfloor vbp vss i=3*(cap_carea*1.5*1.5)*{fclk}*v(vdd)"
    assert "sg13_lv_nmos w=2e-06 l=3e-07 ng=1" in floor_study.floor_leg("sg13g2", "clock:2:vgs", UNIT)
    dump = floor_study.floor_leg("sg13g2", "dump:2", UNIT)
    assert dump.count("cap_cmim w=1.5e-06 l=1.5e-06") == 2 and "sky130" not in dump
    assert "sg13_lv_pmos" in floor_study.floor_leg("sg13g2", "charge:1", UNIT)


@pytest.mark.parametrize("variant, device", [("series:12:10", "xhigh_po resistor"), ("follow:2", "low-Vt pfet")])
def test_sg13g2_refuses_variants_it_cannot_build(variant, device):
    with pytest.raises(floor_study.VariantError, match=rf"needs an? {device}, which kit sg13g2 does not have"):
        floor_study.floor_leg("sg13g2", variant, UNIT)
    assert floor_study.floor_leg("sky130", variant, UNIT)


def test_floor_variant_on_an_unknown_kit_fails():
    with pytest.raises(ValueError, match="nokit"):
        floor_study.floor_leg("nokit", "current:2", UNIT)


def test_floor_study_command_refuses_the_series_variant(capsys):
    with pytest.raises(SystemExit):
        floor_study.main(["--kit", "sg13g2", "--corners", "tt_n40C_1v20", "series:12:10"])
    assert "xhigh_po" in capsys.readouterr().err


# one sg13g2 run

def test_sg13g2_stage_runs_with_an_empty_home(tmp_path, monkeypatch):
    home = tmp_path / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    for name in ("PDK", "SPICE_LIB_DIR", "SPICE_SCRIPTS", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    item = corner("sg13g2", "tt_n40C_1v20")
    body = "\n".join(["Xbias clk vctrl vbn vbp vdd 0 delay_bias",
                      "Xfront clk n0 tap0 vbn vbp vdd 0 delay_stage",
                      "X1 n0 n1 tap1 vbn vbp vdd 0 delay_stage",
                      "Ct0 tap0 0 {tap_load}",
                      "Ct1 tap1 0 {tap_load}"])
    control = "\n".join(["tran 2p 3n",
                         "meas tran a when v(n0)=0.6 fall=1 td=1n",
                         "meas tran b when v(n1)=0.6 rise=1 td=$&a",
                         "let stage = b - a",
                         "echo stage = $&stage"])
    text = sizing.deck("sg13g2", item, body, control).replace("ctrl=0.2", "ctrl=1.0")
    workdir = tmp_path / "run"
    workdir.mkdir()
    out = sizing.run_ngspice("sg13g2", text, workdir)
    assert (workdir / ".spiceinit").read_text() == sizing.spiceinit("sg13g2")
    assert not list(home.iterdir())
    assert not re.search(r"^\s*error", out, re.M | re.I), out[-2000:]
    delay = sizing.figures(out)["stage"][0]
    assert 5e-12 < delay < 200e-12, out[-2000:]
