import numpy as np
import pytest

from bandspread.studies import lock_edges
from bandspread.studies.lock_edges import SplitError


def flat(rise16=0.0, fall16=0.0):
    rise, fall = np.zeros(16), np.zeros(16)
    rise[-1], fall[-1] = rise16, fall16
    return {"rise": rise, "fall": fall}


def test_estimate_of_a_hand_worked_case():
    # the rising-edge lock leaves tap 16 at 0 and +3.2 %: the mean 1.6 % comes off tap k as k/16 of it
    rising = flat(0.0, 3.2)
    rising["fall"][7] = 1.0
    guess = lock_edges.estimate(rising)
    assert guess["rise"][-1] == pytest.approx(-1.6) and guess["fall"][-1] == pytest.approx(1.6)
    assert guess["rise"][7] == pytest.approx(-0.8) and guess["fall"][7] == pytest.approx(0.2)
    assert guess["rise"][0] == pytest.approx(-0.1)


@pytest.mark.parametrize("offset, within", [(0.1499, True), (0.1501, False), (-0.1501, False)])
def test_a_difference_just_inside_and_just_past_the_limit(offset, within):
    rising = flat(0.4, 2.8)
    both = lock_edges.estimate(rising)
    both["fall"][4] += offset
    difference, tap, sense, ok = lock_edges.compare(both, rising)
    assert difference == pytest.approx(abs(offset)) and (tap, sense) == (5, "fall") and ok is within


@pytest.mark.parametrize("larger, smaller", [((2, "rise"), (11, "fall")), ((11, "fall"), (2, "rise"))])
def test_the_largest_of_two_unequal_differences_in_both_orders(larger, smaller):
    first, second = flat(), flat()
    first[larger[1]][larger[0] - 1] = 0.12
    first[smaller[1]][smaller[0] - 1] = -0.07
    assert lock_edges.largest_difference(first, second) == (pytest.approx(0.12), *larger)


@pytest.mark.parametrize("signed, message", [({"rise": np.zeros(16)}, "no fall errors"),
                                             ({"rise": np.zeros(15), "fall": np.zeros(16)}, "not 16 finite"),
                                             ({"rise": np.zeros(16), "fall": np.full(16, np.nan)}, "not 16 finite"),
                                             ({"rise": ["x"] * 16, "fall": np.zeros(16)}, "could not convert")])
def test_garbled_errors_are_refused(signed, message):
    with pytest.raises((SplitError, ValueError), match=message):
        lock_edges.estimate(signed)


def run_folder(root, name="ss_125C_1v62_sample_12", files=("header.spice", "cells.spice", "command.log")):
    folder = root / "spec" / "lock" / name
    folder.mkdir(parents=True)
    (root / "spice").mkdir(exist_ok=True)
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    for file in files:
        (folder / file).write_text("*\n")
    return folder


@pytest.mark.parametrize("left_out", ["header.spice", "cells.spice", "command.log"])
def test_a_run_folder_without_a_file_is_refused(tmp_path, left_out):
    folder = run_folder(tmp_path, files=[f for f in ("header.spice", "cells.spice", "command.log") if f != left_out])
    with pytest.raises(SplitError, match=left_out):
        lock_edges.sample_run(folder)


def test_a_run_folder_and_its_spiceinit(tmp_path):
    folder = run_folder(tmp_path)
    name, sample, files = lock_edges.sample_run(folder)
    assert (name, sample) == ("ss_125C_1v62", "12") and files["init"] == (tmp_path / "spice" / ".spiceinit").resolve()
    (tmp_path / "spice" / ".spiceinit").unlink()
    with pytest.raises(SplitError, match=".spiceinit"):
        lock_edges.sample_run(folder)
    with pytest.raises(SplitError, match="not the folder"):
        lock_edges.sample_run(tmp_path / "missing")


LOG = "tap_error_pct = 1.2\ntap16_rise_pct = -1.61611\ntap16_fall_pct = 1.46917\nvctrl_lock = 0.743158\n"


def test_the_bench_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(LOG)
    assert lock_edges.printed(log) == {"vctrl_lock": 0.743158, "tap16_rise_pct": -1.61611, "tap16_fall_pct": 1.46917}


@pytest.mark.parametrize("text, message", [(LOG.replace("vctrl_lock", "vctrl"), "prints no vctrl_lock"),
                                           (LOG.replace("-1.61611", "-1.6x"), "not a number"),
                                           (LOG + "vctrl_lock = 0.74\n", "more than once"),
                                           ("", "prints no")])
def test_a_log_without_its_figures_or_garbled_is_refused(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(SplitError, match=message):
        lock_edges.printed(log)


@pytest.mark.parametrize("offset, differing", [(0.0009, []), (0.0011, ["tap16_fall_pct"]),
                                               (-0.0011, ["tap16_fall_pct"])])
def test_the_lock_on_both_edges_reproduces_the_bench_within_its_tolerance(offset, differing):
    run = {"control": 0.743158, "signed": {"rise": [0.0] * 15 + [-1.61611], "fall": [0.0] * 15 + [1.46917 + offset]}}
    figures = {"vctrl_lock": 0.743158, "tap16_rise_pct": -1.61611, "tap16_fall_pct": 1.46917}
    assert lock_edges.reproduced(run, figures) == differing
    assert lock_edges.reproduced(dict(run, control=0.743160), figures) == ["vctrl_lock"] + differing


def test_command_on_a_missing_run_or_corner_fails(tmp_path, capsys):
    assert lock_edges.main([str(tmp_path / "missing")]) == 1
    folder = run_folder(tmp_path, "nokit_corner_sample_1")
    (folder / "command.log").write_text(LOG)
    assert lock_edges.main([str(folder)]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
