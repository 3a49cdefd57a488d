import copy
import math
import re
import tempfile

import pytest

from bandspread.studies import floor_study, sizing

NAN = math.nan
PERIOD = 2e-9


def test_lock_point_between_sweep_points():
    sweep = [(0.2, 3.0e-9), (0.4, 2.5e-9), (0.6, 1.5e-9), (0.8, 1.0e-9)]
    assert sizing.lock_point(sweep, PERIOD) == pytest.approx(0.5)


def test_lock_point_just_inside_and_just_outside_the_range():
    sweep = [(0.2, 2.001e-9), (1.6, 1.0e-9)]
    assert sizing.lock_point(sweep, PERIOD) == pytest.approx(0.2 + 1.4 * 0.001 / 1.001)
    assert sizing.lock_point([(0.2, 1.999e-9), (1.6, 1.0e-9)], PERIOD) is None
    assert sizing.lock_point([(0.2, 3.0e-9), (1.6, 2.001e-9)], PERIOD) is None


def test_lock_point_skips_a_dead_bottom():
    sweep = [(0.2, NAN), (0.4, 2.5e-9), (0.6, 1.5e-9)]
    assert sizing.lock_point(sweep, PERIOD) == pytest.approx(0.5)
    assert sizing.lock_point([(0.2, NAN), (0.4, NAN)], PERIOD) is None


def test_duty_in_both_orders():
    assert sizing.duty(1.0e-9, 2.02e-9, PERIOD) == pytest.approx(0.51)
    assert sizing.duty(2.0e-9, 0.98e-9, PERIOD) == pytest.approx(0.49)


def test_figures_keep_every_value_and_skip_other_lines():
    found = sizing.figures("sweep0 = 1.5e-09\nnoise line\ndelay = -2e-12\ndelay = 3\n")
    assert found == {"sweep0": [1.5e-9], "delay": [-2e-12, 3.0]}


def test_size_changes_refuse_unknown_names():
    def refuse(message):
        raise ValueError(message)

    before = copy.deepcopy(sizing.sizes("sky130"))
    table = sizing.table_with("sky130", ["starve_n.nf=2", "floor_cap.count=5", "dump_d.l=2"], refuse)
    assert table["starve_n"]["nf"] == 2 and table["floor_cap"]["count"] == 5 and table["dump_d"]["l"] == 2.0
    assert sizing.sizes("sky130") == before
    for bad in ("starve_x.w=1", "starve_n.x=1", "starve_n.w="):
        with pytest.raises(ValueError):
            sizing.table_with("sky130", [bad], refuse)


UNIT = {"w": 1.5, "l": 1.5}
BIAS = """.subckt delay_bias clk vctrl vbn vbp vdd vss
Xctrl_n vbp vctrl vss vss nfet w=4 l=0.5 nf=2
Xcharge_p fx clk vdd vdd pfet w=2 l=0.15 nf=1
Xfloor_cap_0 fx vss mim w=1.5 l=1.5
Xfloor_n vbp fd vss vss nfet w=10 l=1 nf=2
.ends
"""


def test_floor_variants():
    assert floor_study.floor_leg("sky130", "design", UNIT) is None
    assert floor_study.floor_leg("sky130", "current:2.5", UNIT) == "Ifloor vbp vss 2.5u"
    series = floor_study.floor_leg("sky130", "series:12:10", UNIT)
    assert "l=12" in series and "l=10" in series
    assert floor_study.floor_leg("sky130", "clock:3:vdd", UNIT).count("1.5+sw_cap_mim_dw") == 2
    assert floor_study.floor_leg("sky130", "dump:3", UNIT).count("cap_mim_m3_1") == 3
    for bad in ("current", "series:12", "resistor:12", "diode:1", "clock:3", "clock:3:vss", "dump:0",
                "dump:1.5", "charge", "follow:x", "design:1"):
        with pytest.raises(ValueError):
            floor_study.floor_leg("sky130", bad, UNIT)


def test_floor_replaced_inside_the_bias_only():
    text = floor_study.with_floor("* deck\n" + BIAS + "Xbias clk vctrl vbn vbp vdd 0 delay_bias\n", "Ifloor vbp vss 3u")
    assert "Xcharge_p" not in text and "Xfloor_cap0" not in text and "Xfloor_n" not in text
    assert "Xctrl_n vbp" in text and "Ifloor vbp vss 3u\n.ends" in text and text.endswith("delay_bias\n")


def test_floor_replacement_refuses_a_bias_it_cannot_serve():
    with pytest.raises(sizing.SizingError, match="no delay_bias"):
        floor_study.with_floor("* deck\n", "Ifloor vbp vss 3u")
    with pytest.raises(sizing.SizingError, match="floor of the bias was not found"):
        floor_study.with_floor(BIAS.replace("Xcharge_p", "Xother").replace("Xfloor", "Xother"), "Ifloor vbp vss 3u")
    without_clock = BIAS.replace("delay_bias clk vctrl", "delay_bias vctrl")
    with pytest.raises(sizing.SizingError, match="no clk port"):
        floor_study.with_floor(without_clock, floor_study.floor_leg("sky130", "dump:3", UNIT))


@pytest.mark.parametrize("late, last", [(2.500e-9, 2.501e-9), (2.501e-9, 2.500e-9)])
def test_settled_within_the_residual_in_either_order(late, last):
    assert sizing.settled({"late": late, "last": last}, PERIOD) == last


@pytest.mark.parametrize("late, last", [(2.500e-9, 2.5025e-9), (2.5025e-9, 2.500e-9)])
def test_not_settled_just_past_the_residual(late, last):
    assert math.isnan(sizing.settled({"late": late, "last": last}, PERIOD))


def test_not_settled_without_both_edges():
    assert math.isnan(sizing.settled({"late": NAN, "last": 2.5e-9}, PERIOD))
    assert math.isnan(sizing.settled({"late": 2.5e-9, "last": NAN}, PERIOD))


def test_chain_reads_every_tap_after_the_one_before():
    lines = sizing.chain(0.9, "d", 4e-9)
    assert lines[0] == "meas tran d_0 when v(tap0)=0.9 rise=1 td=4e-09"
    assert lines[1] == "meas tran d_1 when v(tap1)=0.9 fall=1 td=$&d_0"
    assert lines[16] == "meas tran d_16 when v(tap16)=0.9 rise=1 td=$&d_15"
    assert lines[-1] == "echo d = $&d"


def test_chained_delay_agrees_with_edge_pairing():
    # a second measurement of the same run: rising edges paired by count, valid where the line drops no edge
    corner = next(c for c in sizing.corners("sky130") if c["name"] == "tt_125C_1v80")
    period = 1 / corner["params"]["fclk"]
    vmid = corner["vdd"] / 2
    control = sizing.end_control(corner, sizing.TOP) + "\n" + "\n".join([
        f"meas tran p0 when v(tap0)={vmid} rise=16",
        f"meas tran p16 when v(tap16)={vmid} rise=16",
        "let paired = p16 - p0",
        "echo paired = $&paired"])
    vctrl = corner["vdd"] - corner["params"]["ctrl_margin"]
    text = sizing.deck("sky130", corner, sizing.line_netlist(sizing.kit_allowance("sky130")), control)
    text = text.replace(f"ctrl={corner['params']['ctrl_margin']}", f"ctrl={vctrl:.5f}")
    with tempfile.TemporaryDirectory() as workdir:
        found = sizing.figures(sizing.run_ngspice("sky130", text, workdir))
    # the 16th rise of tap 0 comes 15 periods after the first, at 0.2 ns plus one buffer
    assert found["last"][0] < period
    assert found["paired"][0] == pytest.approx(found["last"][0], abs=0.001 * period)
    assert found["third"][0] == pytest.approx(found["last"][0], rel=0.05)


def test_unknown_corner_is_refused():
    assert [c["name"] for c in sizing.chosen_corners("sky130", "ss_125C_1v62")] == ["ss_125C_1v62"]
    assert len(sizing.chosen_corners("sky130", "")) == 12
    with pytest.raises(sizing.SizingError, match="no corner ss_125C_1v6"):
        sizing.chosen_corners("sky130", "ss_125C_1v62,ss_125C_1v6")


def test_models_without_pdk_root_fail(monkeypatch, tmp_path):
    corner = sizing.corners("sky130")[0]
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.model_lines("sky130", corner)
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(sizing.SizingError, match="PDK_ROOT is not set"):
        sizing.model_lines("sky130", corner)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(sizing.SizingError, match="no model library"):
        sizing.model_lines("sky130", corner)


def test_gate_voltages_at_the_top_agree_with_the_bias_alone():
    # a second simulation: the bias without its stages at its operating point, clock low, control at the top
    corner = next(c for c in sizing.corners("sky130") if c["name"] == "tt_125C_1v80")
    vctrl = corner["vdd"] - corner["params"]["ctrl_margin"]
    body = sizing.line_netlist(sizing.kit_allowance("sky130"))
    with tempfile.TemporaryDirectory() as workdir:
        top = sizing.run_end("sky130", corner, body, vctrl, sizing.TOP, None, workdir)
        alone = sizing.deck("sky130", corner, "Xbias clk vctrl vbn vbp vdd 0 delay_bias",
                            "op\nprint v(vbp) v(vbn)").replace(
            f"ctrl={corner['params']['ctrl_margin']}", f"ctrl={vctrl:.5f}")
        text = sizing.run_ngspice("sky130", alone, workdir)
    found = dict(re.findall(r"^v\((vb[np])\) = ([-+0-9.eE]+)", text, re.M))
    assert top["gate_p"] == pytest.approx(float(found["vbp"]), abs=0.02)
    assert top["gate_n"] == pytest.approx(float(found["vbn"]), abs=0.02)
    assert top["gate_p"] < 0.3 * corner["vdd"] < top["gate_n"]
