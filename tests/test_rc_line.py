import subprocess
from pathlib import Path

import pytest

from bandspread.studies import rc_line
from bandspread.studies.rc_line import StudyError

PERIOD = 2e-9


def chain_text(shift_at=None, shift=0.0, start=195e-9):
    """ngspice's print of the two chains: tap 0's edge and each tap's delay from it, to 15 digits."""
    lines = []
    for chain in ("r", "f"):
        values = [start] + [k * 0.1e-9 for k in range(1, 17)]
        if shift_at and shift_at[0] == f"e{chain}":
            if shift_at[1] == 0:
                values = [values[0] + shift] + [v - shift for v in values[1:]]
            else:
                values[shift_at[1]] += shift
        lines.append(f"e{chain}0 = {values[0]:.15e}")
        lines += [f"d{chain}{k} = {v:.15e}" for k, v in enumerate(values) if k]
    return "\n".join(lines)


def test_edges_read_both_chains():
    found = rc_line.edges(chain_text())
    assert len(found["er"]) == 17 and found["ef"][16] == pytest.approx(196.6e-9)


@pytest.mark.parametrize("text, message", [
    ("", "no edge er0"),
    (chain_text().replace("df16 = ", "df16x = "), "no edge df16"),
    (chain_text().replace("ef0 = ", "ef0 : "), "no edge ef0"),
    (chain_text().replace("dr5 = 5.000000000000000e-10", "dr5 = ***"), "not measured"),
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


@pytest.mark.parametrize("shift, passes", [(1.999e-12, True), (2.001e-12, False)])
def test_a_move_just_past_the_limit_is_not_hidden_by_rounding_near_200_ns(shift, passes):
    # 1 fs on each side of the 2 ps limit at 195 ns, where six significant digits step by 1 ps
    base = rc_line.edges(chain_text())
    moved = rc_line.edges(chain_text(("er", 16), shift))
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


def test_a_relative_netlist_path_is_found_from_ngspice_folder(tmp_path, monkeypatch):
    (tmp_path / "rc").mkdir()
    (tmp_path / "rc" / "line.spice").write_text("* line\n")
    (tmp_path / "elsewhere").mkdir()
    monkeypatch.chdir(tmp_path / "elsewhere")
    seen = {}

    def ngspice(command, cwd, **kwargs):
        deck = Path(command[-1]).read_text()
        include = [line.split('"')[1] for line in deck.splitlines() if line.startswith(".include")][-1]
        seen["found"] = (Path(cwd) / include).is_file()
        return subprocess.CompletedProcess(command, 0, stdout=chain_text(), stderr="")

    monkeypatch.setattr(rc_line.subprocess, "run", ngspice)
    corner = rc_line.corner_named("ss_n40C_1v62")
    found, _ = rc_line.run(corner, "../rc/line.spice", 0.9, 16)
    assert seen["found"] and found["er"][16] == pytest.approx(196.6e-9)


def test_a_missing_netlist_fails_the_run(tmp_path):
    with pytest.raises(StudyError, match="no netlist"):
        rc_line.run(rc_line.corner_named("ss_n40C_1v62"), tmp_path / "none.spice", 0.9, 16)
