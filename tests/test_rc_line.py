import pytest

from bandspread.studies import rc_line
from bandspread.studies.rc_line import StudyError

PERIOD = 2e-9


def chain_text(shift_at=None, shift=0.0):
    lines = []
    for chain in ("er", "ef"):
        values = [10e-9 + k * 0.1e-9 for k in range(17)]
        if shift_at and shift_at[0] == chain:
            values[shift_at[1]] += shift
        lines.append(" ".join(f"{chain}{k} = {v:.6e}" for k, v in enumerate(values)))
    return "\n".join(lines)


def test_edges_read_both_chains():
    found = rc_line.edges(chain_text())
    assert len(found["er"]) == 17 and found["ef"][16] == pytest.approx(11.6e-9)


@pytest.mark.parametrize("text, message", [
    ("", "no edge er0"),
    (chain_text().replace("ef16 = ", "ef16x = "), "no edge ef16"),
    (chain_text().replace("er5 = 1.050000e-08", "er5 ="), "not measured"),
])
def test_missing_or_garbled_output_is_refused(text, message):
    with pytest.raises(StudyError, match=message):
        rc_line.edges(text)


@pytest.mark.parametrize("first, second", [(("er", 3), ("ef", 9)), (("ef", 9), ("er", 3))])
def test_the_worst_edge_is_picked_whichever_chain_holds_it(first, second):
    base = rc_line.edges(chain_text())
    one = rc_line.edges(chain_text(first, 1e-12))
    two = rc_line.edges(chain_text(second, 3e-12))
    assert rc_line.worst_shift(base, one, PERIOD)[0] == pytest.approx(0.05)
    merged = {c: [a + b - c0 for a, b, c0 in zip(one[c], two[c], base[c])] for c in base}
    shift, where = rc_line.worst_shift(base, merged, PERIOD)
    assert shift == pytest.approx(0.15)
    assert where.startswith(f"tap {second[1]} ")


@pytest.mark.parametrize("shift, passes", [(1.99e-12, True), (2.01e-12, False)])
def test_an_edge_just_past_the_limit_fails(shift, passes):
    base = rc_line.edges(chain_text())
    moved = rc_line.edges(chain_text(("ef", 16), shift))
    assert rc_line.passes(rc_line.worst_shift(base, moved, PERIOD)[0]) is passes


def test_a_tap_zero_move_counts_on_every_tap():
    base = rc_line.edges(chain_text())
    moved = rc_line.edges(chain_text(("er", 0), 1e-12))
    assert rc_line.worst_shift(base, moved, PERIOD)[0] == pytest.approx(0.05)


def test_an_unknown_corner_is_refused():
    with pytest.raises(StudyError, match="nokit_corner"):
        rc_line.corner_named("nokit_corner")


def test_a_missing_netlist_fails_the_command(tmp_path, capsys):
    assert rc_line.main(["shares", str(tmp_path / "none.spice")]) == 1
    assert "no RC netlist" in capsys.readouterr().err
