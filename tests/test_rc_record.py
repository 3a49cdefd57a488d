from pathlib import Path

import klayout.db as db
import pytest

from bandspread.checks import rc_record
from bandspread.checks.rc_record import RecordError
from bandspread.checks.stretch import pending_keys

CASES = Path(__file__).parent / "cases"
NAME = "delay_line_sky130"


def gds(path, extra=False, split=False, halves=False):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("delay_line")
    metal = layout.layer(68, 20)
    poly = layout.layer(66, 20)
    target = top
    if split:
        target = layout.create_cell("part")
        top.insert(db.CellInstArray(target.cell_index(), db.Trans()))
    target.shapes(poly).insert(db.Box(0, 0, 150, 2000))
    if halves:
        top.shapes(metal).insert(db.Box(0, 0, 600, 300))
        top.shapes(metal).insert(db.Box(400, 0, 1000, 300))
    else:
        top.shapes(metal).insert(db.Box(0, 0, 1000, 300))
    top.shapes(metal).insert(db.Text("tap0", db.Trans(100, 100)))
    if extra:
        top.shapes(metal).insert(db.Box(2000, 0, 2140, 300))
    layout.write(str(path))
    return path


def record(path, digest, rows, name=NAME):
    lines = [f'name = "{name}"', 'commit = "1cbd87a"', 'layout = "build/sky130/gds/delay_line.gds"',
             f'digest = "{digest}"', 'verdict = "SIGNOFF FAIL"', "cpu_s = 1.0", "wall_s = 1.0"]
    for kind, row, status in rows:
        lines += ["[[row]]", f'kind = "{kind}"', f'name = "{row}"', f'status = "{status}"', "worst = 1.75"]
    path.write_text("\n".join(lines) + "\n")
    return path


def pending(path, *rows):
    path.write_text("\n".join(f"{key}  reason" for key in rows) + "\n")
    return pending_keys(path)


MISSED = [("check", "drc", "met"), ("spec", "delay_fast", "missed"), ("spec", "tap_error", "met"),
          ("spec", "jitter", "open"), ("stretch", "duty_mismatch", "missed")]


@pytest.fixture
def built(tmp_path):
    layout = gds(tmp_path / "delay_line.gds")
    return layout, rc_record.layout_digest(layout)


def test_equal_shapes_give_one_digest_however_the_cells_hold_them(tmp_path):
    assert rc_record.layout_digest(gds(tmp_path / "a.gds")) == rc_record.layout_digest(gds(tmp_path / "b.gds", split=True))


def test_a_shape_drawn_as_two_overlapping_halves_gives_the_same_digest(tmp_path):
    assert rc_record.layout_digest(gds(tmp_path / "a.gds")) == rc_record.layout_digest(gds(tmp_path / "b.gds", halves=True))


def test_one_shape_more_changes_the_digest(tmp_path):
    assert rc_record.layout_digest(gds(tmp_path / "a.gds")) != rc_record.layout_digest(gds(tmp_path / "b.gds", extra=True))


@pytest.mark.parametrize("content", [None, b"not a layout"])
def test_a_missing_or_garbled_layout_is_refused(tmp_path, content):
    path = tmp_path / "line.gds"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(RecordError):
        rc_record.layout_digest(path)


def test_a_record_that_matches_and_passes(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, [("spec", "delay_fast", "met"), ("spec", "jitter", "open")])
    rows = pending(tmp_path / "p", "delay_line_sky130:spec:jitter", "bandspread:rc_acceptance:delay_line_sky130/jitter")
    lines, faults = rc_record.check(NAME, path, layout, rows)
    assert faults == [] and "matches" in lines[0] and any("jitter not judged on RC" in line for line in lines)


def test_a_row_open_on_rc_that_is_not_listed_fails(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, [("spec", "delay_fast", "met"), ("spec", "jitter", "open")])
    _, faults = rc_record.check(NAME, path, layout, pending(tmp_path / "p", "delay_line_sky130:spec:jitter"))
    assert len(faults) == 1 and "jitter is not judged on RC" in faults[0]


def test_a_record_that_matches_with_its_missed_row_listed_passes(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, MISSED)
    rows = pending(tmp_path / "p", "bandspread:rc_acceptance:delay_line_sky130/delay_fast",
                   "bandspread:rc_acceptance:delay_line_sky130/jitter")
    lines, faults = rc_record.check(NAME, path, layout, rows)
    assert faults == [] and any("delay_fast missed on RC" in line for line in lines)


def test_a_stale_record_with_no_whole_row_fails(tmp_path, built):
    layout, _ = built
    path = record(tmp_path / "r.toml", rc_record.layout_digest(gds(tmp_path / "old.gds", extra=True)), MISSED)
    rows = pending(tmp_path / "p", "bandspread:rc_acceptance:delay_line_sky130/delay_fast")
    _, faults = rc_record.check(NAME, path, layout, rows)
    assert len(faults) == 1 and "does not match" in faults[0]


@pytest.mark.parametrize("key", ["bandspread:rc_acceptance", "bandspread:rc_acceptance:delay_line_sky130",
                                 "bandspread:rc_acceptance:delay_line_*"])
def test_a_stale_record_passes_while_the_whole_row_is_listed(tmp_path, built, key):
    layout, _ = built
    path = record(tmp_path / "r.toml", rc_record.layout_digest(gds(tmp_path / "old.gds", extra=True)), MISSED)
    lines, faults = rc_record.check(NAME, path, layout, pending(tmp_path / "p", key))
    assert faults == [] and "does not match" in lines[0]


def test_a_missed_row_that_is_not_listed_fails(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, MISSED)
    rows = pending(tmp_path / "p", "bandspread:rc_acceptance:delay_line_sg13g2",
                   "bandspread:rc_acceptance:delay_line_sky130/jitter")
    _, faults = rc_record.check(NAME, path, layout, rows)
    assert len(faults) == 1 and "delay_fast is missed on RC 1.75" in faults[0]


def test_a_listed_row_that_the_record_shows_met_fails(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, MISSED)
    rows = pending(tmp_path / "p", "bandspread:rc_acceptance:delay_line_sky130/delay_fast",
                   "bandspread:rc_acceptance:delay_line_sky130/jitter",
                   "bandspread:rc_acceptance:delay_line_sky130/tap_error")
    _, faults = rc_record.check(NAME, path, layout, rows)
    assert len(faults) == 1 and "tap_error is listed" in faults[0]


def test_a_whole_row_beside_a_matching_record_fails(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, [("spec", "delay_fast", "met")])
    _, faults = rc_record.check(NAME, path, layout, pending(tmp_path / "p", "bandspread:rc_acceptance"))
    assert len(faults) == 1 and "must be narrowed" in faults[0]


def test_a_stretch_row_missed_on_rc_gates_nothing(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, [("stretch", "duty_mismatch", "missed")])
    assert rc_record.check(NAME, path, layout, pending(tmp_path / "p", "other:row"))[1] == []


def test_a_missing_record_fails_unless_the_whole_row_is_listed(tmp_path, built):
    layout, _ = built
    _, faults = rc_record.check(NAME, tmp_path / "none.toml", layout, pending(tmp_path / "p", "other:row"))
    assert len(faults) == 1 and "no RC record" in faults[0]
    lines, faults = rc_record.check(NAME, tmp_path / "none.toml", layout,
                                    pending(tmp_path / "q", "bandspread:rc_acceptance:delay_line_sky130"))
    assert faults == [] and "no RC record" in lines[0]


@pytest.mark.parametrize("change, message", [
    (("digest = ", "# digest = "), "no layout digest"),
    (('digest = "sha256:', 'digest = "md5:'), "no layout digest"),
    (('status = "missed"', 'status = "bad"'), "unread row"),
    (("[[row]]", "[[row"), "not a readable record"),
    (('commit = "1cbd87a"', 'commit = ""'), "no commit"),
])
def test_a_garbled_record_is_refused_even_while_the_whole_row_is_listed(tmp_path, built, change, message):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, MISSED)
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(RecordError, match=message):
        rc_record.check(NAME, path, layout, pending(tmp_path / "p", "bandspread:rc_acceptance"))


def test_the_record_of_another_line_is_refused(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, MISSED, name="delay_line_sg13g2")
    with pytest.raises(RecordError, match="not delay_line_sky130"):
        rc_record.check(NAME, path, layout, pending(tmp_path / "p", "other:row"))


def test_the_written_record_reads_back_with_each_row(tmp_path, built):
    layout, digest = built
    target = tmp_path / "r.toml"
    assert rc_record.main(["write", str(CASES / "rc_record_report.json"), str(CASES / "rc_record_run.txt"),
                           str(layout), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("# generated by python -m bandspread.checks.rc_record write")
    found = rc_record.read_record(target)
    assert found["digest"] == digest and found["verdict"].startswith("SIGNOFF FAIL")
    assert found["cpu_s"] == pytest.approx(30153.0) and found["wall_s"] == pytest.approx(4200.0)
    rows = {(r["kind"], r["name"]): (r["status"], r.get("worst")) for r in found["row"]}
    assert rows[("check", "faults")] == ("missed", None)
    assert rows[("spec", "delay_fast")] == ("missed", 1.75)
    assert rows[("spec", "tap_error")] == ("met", 1.01)
    assert rows[("spec", "jitter")] == ("open", None)
    assert rows[("stretch", "duty_mismatch")] == ("missed", 46.2)


@pytest.mark.parametrize("log", ["SIGNOFF FAIL delay_line_sky130\n", "cpu 1.0 s user, 1.0 s sys, wall 1.0 s\n"])
def test_a_log_without_its_verdict_or_time_is_refused(tmp_path, built, log):
    (tmp_path / "run.txt").write_text(log)
    with pytest.raises(RecordError, match="holds no"):
        rc_record.record_text(CASES / "rc_record_report.json", tmp_path / "run.txt", built[0])


def test_a_missing_report_fails_the_command(tmp_path, built, capsys):
    assert rc_record.main(["write", str(tmp_path / "none.json"), str(CASES / "rc_record_run.txt"), str(built[0]),
                           str(tmp_path / "r.toml")]) == 2
    assert "no report" in capsys.readouterr().err


def test_the_check_command_exits_one_on_a_fault(tmp_path, built):
    layout, digest = built
    path = record(tmp_path / "r.toml", digest, MISSED)
    (tmp_path / "p").write_text("other:row  reason\n")
    assert rc_record.main(["check", NAME, str(path), str(layout), "--pending", str(tmp_path / "p")]) == 1


def configuration(root):
    (root / "signoff").mkdir(exist_ok=True)
    (root / "signoff" / "l.toml").write_text('[[spec]]\nname = "delay_fast"\nfigure = "range.delay_fast_ns"\nmax = 1.7\n'
                                             '[[spec]]\nname = "jitter"\nfigure = "jitter.jitter_rms_ps"\nmax = 3.0\n')
    path = root / "signoff" / "c.toml"
    path.write_text('include = "signoff/l.toml"\n[[spec]]\nname = "noise_static"\nfigure = "noise_static.noise_db"\n'
                    'min = -1.0\nmax = 1.0\n[[spec]]\nname = "duty_mismatch"\nfigure = "lock.duty_pct"\nmin = 47.0\n'
                    'stretch = true\n')
    return path


def test_binding_rows_of_a_configuration_and_its_include(tmp_path):
    assert rc_record.binding_rows(configuration(tmp_path), tmp_path) == ["delay_fast", "jitter", "noise_static"]
    with pytest.raises(RecordError, match="no configuration"):
        rc_record.binding_rows(configuration(tmp_path), tmp_path / "signoff")
    with pytest.raises(RecordError, match="no configuration"):
        rc_record.binding_rows(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(RecordError, match="bad.toml"):
        rc_record.binding_rows(tmp_path / "bad.toml")


def test_a_row_added_since_the_record_must_be_listed(tmp_path, built):
    layout, digest = built
    rows = rc_record.binding_rows(configuration(tmp_path), tmp_path)
    path = record(tmp_path / "r.toml", digest, [("spec", "delay_fast", "met"), ("spec", "jitter", "open")])
    keys = pending(tmp_path / "p", "bandspread:rc_acceptance:delay_line_sky130/jitter")
    _, faults = rc_record.check(NAME, path, layout, keys, rows)
    assert faults == ["delay_line_sky130/noise_static is not in the record on RC and not listed as "
                      "bandspread:rc_acceptance:delay_line_sky130/noise_static"]
    keys = pending(tmp_path / "p", "bandspread:rc_acceptance:delay_line_sky130/jitter",
                   "bandspread:rc_acceptance:delay_line_sky130/noise_static")
    lines, faults = rc_record.check(NAME, path, layout, keys, rows)
    assert faults == [] and any("noise_static not in the record on RC" in line for line in lines)
