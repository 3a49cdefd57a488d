import copy
import math

import pytest

from bandspread import floor_study, mismatch_probe, sizing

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
    table = sizing.table_with("sky130", ["starve_n.nf=2", "floor_res.l=10"], refuse)
    assert table["starve_n"]["nf"] == 2 and table["floor_res"]["l"] == 10.0
    assert sizing.sizes("sky130") == before
    for bad in ("starve_x.w=1", "starve_n.x=1", "starve_n.w="):
        with pytest.raises(ValueError):
            sizing.table_with("sky130", [bad], refuse)


def test_spread_leaves_out_the_edge_means():
    groups = [[100e-12, 102e-12, 104e-12], [130e-12, 132e-12, 134e-12]]
    # deviations -2, 0, 2 in both groups: 16 ps^2 over 6 - 2 degrees of freedom
    assert mismatch_probe.spread(groups) == pytest.approx(2e-12)
    assert mismatch_probe.spread(list(reversed(groups))) == pytest.approx(2e-12)


def test_floor_variants():
    assert floor_study.floor_leg("current:2.5") == "Ifloor vbp vss 2.5u"
    assert "l=12" in floor_study.floor_leg("series:12:10") and "l=10" in floor_study.floor_leg("series:12:10")
    for bad in ("current", "series:12", "resistor:12:3", "diode:1", "resistor:x"):
        with pytest.raises(ValueError):
            floor_study.floor_leg(bad)


def test_slow_end_agrees_between_the_sizing_and_the_floor_study():
    # two decks and two measurements of the same line at the bottom of the range
    corner = next(c for c in sizing.corners("sky130") if c["name"] == "ss_125C_1v62")
    result = sizing.study("sky130", corner)
    probe = floor_study.run("sky130", corner, "series:{l:g}:{n:g}".format(
        l=sizing.sizes("sky130")["floor_res"]["l"], n=sizing.sizes("sky130")["floor_n"]["l"]))
    assert probe["first"] == pytest.approx(result["delay_slow"], rel=0.03)
    assert probe["late"] == pytest.approx(result["late_delay"], rel=0.03)
    assert result["late_delay"] > result["delay_slow"]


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
