from pathlib import Path

import pytest

from bandspread.checks import stretch
from bandspread.checks.stretch import StretchError

CASES = Path(__file__).resolve().parent / "cases"
ROWS = ("delay_slow_below_two_periods", "emi_attenuation", "emi_period_attenuation")


def report(name):
    return str(CASES / f"stretch_{name}.json")


def pending(name):
    return str(CASES / f"stretch_pending_{name}")


def run(report_name, pending_name, capsys):
    code = stretch.main([report(report_name), "--pending", pending(pending_name)])
    return code, capsys.readouterr()


def test_measured_rows_pass_with_their_figures(capsys):
    config, rows = stretch.stretch_rows(report("measured"), stretch.pending_keys(pending("other_rows")))
    assert config == "delay_line_sky130"
    assert [row.row for row in rows] == list(ROWS)
    assert [row.figure for row in rows] == [3.42, 27.61, 24.93]
    assert rows[2].figure_name == "spec.emi_period_attenuation.schematic"
    code, printed = run("measured", "other_rows", capsys)
    assert code == 0
    assert printed.out.count("  measured ") == 3 and printed.err == ""


def test_measured_row_still_pending_is_shown(capsys):
    code, printed = run("measured", "rows", capsys)
    assert code == 0
    assert "still listed under delay_line_sky130:spec:emi_attenuation" in printed.out


def test_rows_not_measured_and_listed_pass(capsys):
    code, printed = run("not_measured", "rows", capsys)
    assert code == 0
    lines = printed.out.splitlines()
    assert len(lines) == 3 and all(" listed under " in line for line in lines)
    assert "post script exited with status 1" in lines[2]


def test_row_whose_bench_ran_without_figure_fails_unless_listed(capsys):
    code, printed = run("not_measured", "other_rows", capsys)
    assert code == 1
    assert "delay_line_sky130:spec:emi_period_attenuation  missing" in printed.out
    assert "emi_period_attenuation" in printed.err


def test_rows_whose_bench_is_not_built_are_printed_and_pass(capsys):
    code, printed = run("not_measured", "other_rows", capsys)
    for row in ROWS[:2]:
        assert f"delay_line_sky130:spec:{row}  not built: there is no [[bench]] named" in printed.out
        assert row not in printed.err


def test_bench_not_built_with_text_after_it_is_a_miss(tmp_path, capsys):
    text = Path(report("not_measured")).read_text().replace("named range yet", "named range yet, and more")
    path = tmp_path / "report.json"
    path.write_text(text)
    code = stretch.main([str(path), "--pending", pending("other_rows")])
    assert code == 1
    assert "delay_slow_below_two_periods" in capsys.readouterr().err


def test_wildcard_row_covers_only_what_it_matches(capsys):
    rows = stretch.pending_keys(pending("wildcard"))
    assert stretch.listed_by(rows, "delay_line_sky130", "emi_attenuation") == "delay_line_*:spec:emi_*"
    assert stretch.listed_by(rows, "delay_line_sky130", "delay_slow_below_two_periods") == ""
    code, printed = run("not_measured", "wildcard", capsys)
    assert code == 0
    assert printed.out.count(" listed under delay_line_*:spec:emi_*") == 2
    assert "delay_slow_below_two_periods  not built" in printed.out and printed.err == ""


def test_check_without_item_covers_every_row(capsys):
    code, printed = run("not_measured", "whole_spec", capsys)
    assert code == 0 and printed.out.count("listed under delay_line_sky130:spec,") == 3


def test_whole_configuration_row_covers_nothing():
    rows = stretch.pending_keys(pending("other_rows"))
    assert all(stretch.listed_by(rows, "delay_line_sky130", row) == "" for row in ROWS)


@pytest.mark.parametrize("name, message", [
    ("garbled", "is not a readable report"),
    ("no_spec", "has no spec section"),
    ("spec_crashed", "did not finish"),
])
def test_refused_reports(name, message, capsys):
    with pytest.raises(StretchError, match=message):
        stretch.stretch_rows(report(name), [])
    code, printed = run(name, "rows", capsys)
    assert code == 2 and message in printed.err


def test_missing_report_or_pending_fails(tmp_path, capsys):
    assert stretch.main([str(tmp_path / "report.json"), "--pending", pending("rows")]) == 2
    assert "no report" in capsys.readouterr().err
    assert stretch.main([report("measured"), "--pending", str(tmp_path / "pending")]) == 2
    assert "no pending list" in capsys.readouterr().err


def test_bad_report_fails_even_beside_a_good_one(capsys):
    code = stretch.main([report("measured"), report("no_spec"), "--pending", pending("rows")])
    assert code == 2


def test_unparsed_stretch_note_fails(tmp_path):
    text = Path(report("not_measured")).read_text().replace(
        "stretch row emi_attenuation, not measured:", "stretch row emi_attenuation, skipped:")
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(StretchError, match="unparsed note"):
        stretch.stretch_rows(tmp_path / "report.json", [])


def test_figure_that_is_not_a_number_fails(tmp_path):
    text = Path(report("measured")).read_text().replace('"value": 27.61', '"value": "27.61"')
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(StretchError, match="spec.emi_attenuation is not a number"):
        stretch.stretch_rows(tmp_path / "report.json", [])
