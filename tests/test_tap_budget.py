import math
from pathlib import Path

import numpy as np
import pytest

from bandspread.studies import tap_budget
from bandspread.studies.tap_budget import BudgetError

CASES = Path(__file__).parent / "cases"
LINE = (CASES / "tap_budget_line.spice").read_text()


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.split()}


def run_of(rise, fall, locked=True):
    return {"locked": locked, "signed": {"rise": list(rise), "fall": list(fall)}}


def test_prediction_of_a_hand_worked_case():
    # 0.5 + 2.5 sqrt(8 * 0.1^2 + 2 * 0.2^2) = 0.5 + 2.5 sqrt(0.16) = 1.5, and with a common 0.3, 0.5 + 2.5 * 0.5
    assert tap_budget.predicted(0.5, 0.1, 0.2) == pytest.approx(1.5)
    assert tap_budget.predicted(0.5, 0.1, 0.2, 0.3) == pytest.approx(1.75)


@pytest.mark.parametrize("terms", [(-0.1, 0.1, 0.1), (0.1, float("nan"), 0.1), (0.1, 0.1, float("inf"))])
def test_prediction_refuses_a_term_that_is_no_magnitude(terms):
    with pytest.raises(BudgetError, match="finite magnitude"):
        tap_budget.predicted(*terms)


def test_worst_in_both_orders():
    assert tap_budget.worst([0.10, -0.31, 0.30]) == (pytest.approx(0.31), 1)
    assert tap_budget.worst([0.30, -0.31, 0.10]) == (pytest.approx(0.31), 1)
    assert tap_budget.worst([-0.31, 0.30]) == (pytest.approx(0.31), 0)
    assert tap_budget.worst([0.30, -0.31]) == (pytest.approx(0.31), 1)
    with pytest.raises(BudgetError):
        tap_budget.worst([])
    with pytest.raises(BudgetError):
        tap_budget.worst([0.1, float("nan")])


def test_stage_edges_are_tap_differences():
    rise = np.arange(1, 17) * 0.01
    edges = tap_budget.stage_edges({"rise": rise, "fall": -rise})
    assert edges.shape == (2, 16)
    assert np.allclose(edges[0], 0.01) and np.allclose(edges[1], -0.01)


def test_pooled_sigma_of_a_hand_worked_case():
    # columns about their own means: deviations +-1 and +-2, four values in two columns of two samples
    assert tap_budget.pooled([[1.0, 10.0], [3.0, 14.0]]) == pytest.approx(math.sqrt((1 + 1 + 4 + 4) / 2))
    with pytest.raises(BudgetError, match="two samples"):
        tap_budget.pooled([[1.0, 2.0]])


def test_pure_imbalance_lands_on_odd_taps_only():
    delta = 0.2
    odd = [delta if k % 2 else 0.0 for k in range(1, 17)]
    nominal = run_of(odd, [-x for x in odd])
    terms = tap_budget.systematic_terms(nominal, nominal)
    assert terms["imbalance"] == pytest.approx(delta)
    assert terms["front"] == pytest.approx(0) and terms["load"] == pytest.approx(0)
    assert terms["worst"] == pytest.approx(delta) and terms["without_imbalance"] == pytest.approx(0)
    assert terms["floor"] == pytest.approx(0)


def test_floor_share_is_the_largest_difference_to_the_dc_run():
    zero = [0.0] * 16
    pulse = list(zero)
    pulse[5] = -0.12
    terms = tap_budget.systematic_terms(run_of(pulse, zero), run_of(zero, [0.03] + zero[1:]))
    assert terms["floor"] == pytest.approx(0.12) and terms["floor_where"] == "tap 6 after a rising tap 0"


def test_groups_of_the_line():
    text = LINE
    groups = tap_budget.classify(text)
    names = {text.splitlines()[number].split()[0]: group for number, group in groups.items()}
    assert names == {"Xm1": "starve_p", "Xm2": "starve_n", "Xm3": "inverter", "Xm4": "inverter", "Xm5": "buffer",
                     "Xm6": "buffer", "X7": "load_cap", "Xm8": "bias", "Xm9": "bias", "Xm10": "bias", "Xm11": "bias",
                     "X12": "bias", "Xm13": None}


def test_a_line_without_a_group_is_refused():
    with pytest.raises(BudgetError, match="no device of the groups load_cap"):
        tap_budget.classify(LINE.replace("X7 n1 vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5\n", ""))


def test_garbled_elements_are_refused():
    with pytest.raises(BudgetError, match="cannot read the element"):
        tap_budget.classify(LINE.replace("X7 n1 vss sky130_fd_pr__cap_mim_m3_1", "X7 n1"))
    with pytest.raises(BudgetError, match="unknown model"):
        tap_budget.classify(LINE.replace("sky130_fd_pr__nfet_01v8_lvt", "nokit_nfet"))


def test_devices_outside_the_group_are_silenced():
    found = lines_of(tap_budget.with_mismatch(LINE, ("buffer",)))
    assert found["Xm5"].endswith("m=1 mult=1") and found["Xm6"].endswith("m=1 mult=1")
    assert found["Xm2"].endswith(f"m=8 mult={tap_budget.SILENT}")
    assert found["X7"].endswith(f"mult={tap_budget.SILENT}") and found["X12"].endswith(f"mult={tap_budget.SILENT}")
    assert found["Xm13"].endswith(f"m=18 mult={tap_budget.SILENT}")


def test_a_device_without_mult_cannot_be_silenced():
    with pytest.raises(BudgetError, match="carries no mult"):
        tap_budget.with_mismatch(LINE.replace("w=0.42 l=0.15 m=1 mult=1", "w=0.42 l=0.15 m=1"), ("starve_n",))


def test_probe_sits_between_the_dump_switch_and_the_diode():
    found = lines_of(tap_budget.with_probe(LINE))
    assert found["Xm10"].split()[1:4] == ["xbias_fx", "clk", "xbias_fd_probe"]
    assert found[tap_budget.PROBE] == f"{tap_budget.PROBE} xbias_fd_probe xbias_fd 0"
    assert tap_budget.with_probe(LINE).splitlines()[-1] == ".ends delay_line"


def test_dc_floor_leaves_out_the_clocked_node():
    text = tap_budget.with_dc_floor(LINE, 14.4e-6)
    assert "xbias_fx" not in text
    found = lines_of(text)
    assert found["ifloor"] == "ifloor vdd xbias_fd dc 1.440000e-05" and "Xm11" in found and "C1" in found
    with pytest.raises(BudgetError, match="no clocked switch"):
        tap_budget.with_dc_floor(text, 14.4e-6)


def test_random_terms_of_hand_made_runs():
    rng = np.random.default_rng(3)
    groups = {}
    for group in tap_budget.GROUPS:
        groups[group] = [run_of(rng.normal(0, 0.1, 16), rng.normal(0, 0.1, 16)) for _ in range(4)]
    terms, total = tap_budget.random_terms(groups)
    assert total["buffer"] == pytest.approx(terms["buffer"]["edge"] / math.sqrt(2))
    assert total["edge"] == pytest.approx(math.sqrt(sum(terms[g]["edge"] ** 2 for g in tap_budget.STAGE_GROUPS)))
    assert total["common"] == terms["bias"]["tap"]


def test_a_group_without_two_locked_samples_or_without_runs_is_refused():
    groups = {group: [run_of([0.0] * 16, [0.1] * 16), run_of([0.1] * 16, [0.0] * 16)]
              for group in tap_budget.GROUPS}
    groups["inverter"][1]["locked"] = False
    with pytest.raises(BudgetError, match="inverter: 1 of 2 samples locked"):
        tap_budget.random_terms(groups)
    del groups["inverter"]
    with pytest.raises(BudgetError, match="no runs of the groups inverter"):
        tap_budget.random_terms(groups)


@pytest.mark.parametrize("text", ["1-x", "", "3"])
def test_garbled_or_too_few_seeds_are_refused(text):
    with pytest.raises(BudgetError):
        tap_budget.seeds(text)


def test_seed_ranges():
    assert tap_budget.seeds("1-3,7") == [1, 2, 3, 7]


def test_command_refuses_a_missing_netlist_and_another_kit(tmp_path, capsys):
    assert tap_budget.main(["--corner", "ss_n40C_1v62", "--netlist", str(tmp_path / "none.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err
    assert tap_budget.main(["--kit", "nokit", "--corner", "ss_n40C_1v62"]) == 1
    assert "no line for kit 'nokit'" in capsys.readouterr().err
    assert tap_budget.main(["--corner", "nocorner", "--netlist", str(CASES / "tap_budget_line.spice")]) == 1
