import csv
import math
from pathlib import Path

import numpy as np
import pytest

from bandspread.bench import edges, lock_search, lock_table
from bandspread.bench import line as bench
from bandspread.bench.edges import EdgeError
from bandspread.bench.lock_search import SearchError

CASES = Path(__file__).parent / "cases"
PERIOD = 2e-9
TOLERANCE = 0.001 * PERIOD


def edge_case(name):
    """Edge times of a case file, as the crossing finder gives them, one dict per tap."""
    taps = [{} for _ in range(edges.TAPS)]
    for line in (CASES / name).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        tap, sense, *times = line.split()
        taps[int(tap[3:])][sense] = np.array([float(t) * 1e-9 for t in times])
    return taps


def curve():
    """The line delay against the control voltage, from a case table, linear between its points."""
    with open(CASES / "lock_curve.csv") as handle:
        rows = [(float(r["vctrl"]), float(r["delay_ns"]) * 1e-9) for r in csv.DictReader(
            line for line in handle if not line.startswith("#"))]
    controls, delays = zip(*rows)
    return lambda v: float(np.interp(v, controls, delays))


# lock search

def test_search_converges_on_a_monotonic_case_within_its_count():
    delay = curve()
    found = lock_search.search(delay, 0.845, -9e-9, 0.2, 1.42, PERIOD, TOLERANCE, 4)
    assert found.locked
    assert abs(delay(found.control) - PERIOD) <= TOLERANCE
    assert len(found.points) <= 4


def test_search_from_the_middle_without_a_slope():
    delay = curve()
    found = lock_search.search(delay, 0.81, None, 0.2, 1.42, PERIOD, TOLERANCE, 10)
    assert found.locked and abs(found.delay - PERIOD) <= TOLERANCE


def test_search_gives_no_figure_for_a_target_outside_the_range():
    delay = curve()
    slow = lock_search.search(delay, 0.85, -4e-9, 0.2, 1.42, 0.3e-9, TOLERANCE, 4)
    fast = lock_search.search(delay, 0.85, -4e-9, 0.2, 1.42, 9e-9, TOLERANCE, 4)
    for found in (slow, fast):
        assert not found.locked and found.control is None
        assert "outside the control range" in found.reason


def test_search_that_runs_out_of_count_gives_no_figure():
    delay = curve()
    found = lock_search.search(delay, 0.3, -1e-9, 0.2, 1.42, PERIOD, TOLERANCE, 2)
    assert not found.locked and len(found.points) == 2
    assert "no lock within 2" in found.reason


def test_search_that_does_not_settle_gives_no_figure():
    found = lock_search.search(lambda v: None, 0.85, -4e-9, 0.2, 1.42, PERIOD, TOLERANCE, 4)
    assert not found.locked and "did not settle" in found.reason


def test_search_clamps_every_voltage_to_the_range():
    tried = []

    def delay(v):
        tried.append(v)
        return curve()(v)

    lock_search.search(delay, 1.9, -4e-9, 0.2, 1.42, PERIOD, TOLERANCE, 4)
    assert tried[0] == 1.42
    tried.clear()
    lock_search.search(delay, 0.85, -1e-12, 0.2, 1.42, 0.3e-9, TOLERANCE, 4)
    assert tried[1] == 1.42 and all(0.2 <= v <= 1.42 for v in tried)
    assert lock_search.clamp(-1.0, 0.2, 1.42) == 0.2


def test_start_row_of_a_corner_and_its_refusals():
    row = lock_search.start_row(CASES / "lock_start.csv", "ss_n40C_1v62")
    assert row == pytest.approx((0.83, 2.04e-9, 0.84, 1.96e-9))
    control, slope = lock_search.start_point(row, PERIOD)
    assert control == pytest.approx(0.835) and slope == pytest.approx(-8e-9)
    with pytest.raises(SearchError, match="no row for corner nokit_corner"):
        lock_search.start_row(CASES / "lock_start.csv", "nokit_corner")
    with pytest.raises(SearchError, match="not four numbers"):
        lock_search.start_row(CASES / "lock_start.csv", "tt_125C_1v80")
    with pytest.raises(SearchError, match="no lock start table"):
        lock_search.start_row(CASES / "lock_start_missing.csv", "ss_n40C_1v62")


def test_start_pair_takes_the_nearest_partner_past_the_noise():
    points = [(0.81, 2.27e-9), (0.96, 1.34e-9), (0.836, 1.9937e-9), (0.8352, 2.0001e-9), (0.8349, 2.0045e-9)]
    spread = 4 * TOLERANCE
    assert lock_search.bracket(points, PERIOD, spread) == [(0.81, 2.27e-9), (0.8352, 2.0001e-9)]
    assert lock_search.bracket(list(reversed(points)), PERIOD, spread) == [(0.81, 2.27e-9), (0.8352, 2.0001e-9)]
    assert lock_search.bracket(points, PERIOD) == [(0.8349, 2.0045e-9), (0.8352, 2.0001e-9)]
    one_side = [(0.80, 2.30e-9), (0.83, 2.05e-9), (0.831, 2.045e-9), (0.8315, 2.0412e-9)]
    assert lock_search.bracket(one_side, PERIOD, spread) == [(0.83, 2.05e-9), (0.8315, 2.0412e-9)]
    with pytest.raises(SearchError):
        lock_search.bracket([(0.8, 2e-9)], PERIOD)
    with pytest.raises(SearchError, match="differ in delay"):
        lock_search.bracket([(0.8, 2e-9), (0.801, 2.001e-9)], PERIOD, spread)


def test_table_rows_come_from_the_logs(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("start_vctrl_low = 0.83\nstart_delay_low_ns = 2.04\nstart_vctrl_high = 0.84\n"
                   "start_delay_high_ns = 1.96\ntap_error_pct = 0.1\n")
    assert lock_table.row(log) == ["0.83", "2.04", "0.84", "1.96"]
    text = lock_table.table([("ss_n40C_1v62", lock_table.row(log))], "schematic")
    assert text.startswith("# generated by make lock-table; do not edit")
    log.write_text("start_vctrl_low = 0.83\n")
    with pytest.raises(lock_table.TableError, match="start_delay_low_ns"):
        lock_table.row(log)
    with pytest.raises(lock_table.TableError, match="no log"):
        lock_table.row(tmp_path / "none.log")


# edge pairing

def test_odd_taps_are_paired_inverted():
    table = edges.paired(edge_case("edges_lock_long.txt"), PERIOD)
    # tap 0 rises at 0.2 ns; tap 1 falls 125.32 ps later and tap 2 rises after that
    assert table["rise"][0, 1] == pytest.approx(0.32532e-9)
    assert table["rise"][0, 2] == pytest.approx(0.45064e-9)
    assert table["fall"][0, 1] == pytest.approx(1.32532e-9)


@pytest.mark.parametrize("name, residual", [("edges_lock_long.txt", 5.12e-12), ("edges_lock_short.txt", -4.80e-12)])
def test_residual_of_either_sign(name, residual):
    table = edges.paired(edge_case(name), PERIOD)
    for sense in edges.SENSES:
        assert edges.line_delays(table[sense]) - PERIOD == pytest.approx(np.full(4, residual), abs=1e-15)
        errors = edges.tap_errors(table[sense], [1, 2], PERIOD)
        assert errors[-1] == pytest.approx(abs(residual) / PERIOD * 100)
        assert np.all(errors < 1)


@pytest.mark.parametrize("name, residual", [("edges_lock_long.txt", 5.12e-12), ("edges_lock_short.txt", -4.80e-12)])
def test_signed_errors_keep_their_sign(name, residual):
    table = edges.paired(edge_case(name), PERIOD)
    for sense in edges.SENSES:
        assert edges.signed_errors(table[sense], [1, 2], PERIOD)[-1] == pytest.approx(residual / PERIOD * 100)


def test_signed_errors_are_the_mean_of_the_rows():
    table = edges.paired(edge_case("edges_later_second.txt"), PERIOD)
    for sense in edges.SENSES:
        assert edges.signed_errors(table[sense], [1, 2], PERIOD)[7] == pytest.approx(
            np.mean([edges.signed_errors(table[sense], [row], PERIOD)[7] for row in (1, 2)]))


def test_unequal_taps_worst_first_and_last():
    first = edges.tap_errors(edges.paired(edge_case("edges_worst_first.txt"), PERIOD)["rise"], [1, 2], PERIOD)
    last = edges.tap_errors(edges.paired(edge_case("edges_worst_last.txt"), PERIOD)["fall"], [1, 2], PERIOD)
    assert first[0] == pytest.approx(1.5) and np.allclose(first[1:], 0, atol=1e-9)
    assert last[-1] == pytest.approx(2.0) and np.allclose(last[:-1], 0, atol=1e-9)


def test_greater_of_two_periods_in_both_orders():
    for name in ("edges_later_second.txt", "edges_later_first.txt"):
        table = edges.paired(edge_case(name), PERIOD)
        for sense in edges.SENSES:
            errors = edges.tap_errors(table[sense], [1, 2], PERIOD)
            assert errors[7] == pytest.approx(1.5)
            assert errors[8] == pytest.approx(0.0, abs=1e-9)


def test_a_tap_that_misses_an_edge_is_refused():
    with pytest.raises(EdgeError, match="tap 9"):
        edges.paired(edge_case("edges_missed.txt"), PERIOD)


def test_a_missing_tap_is_refused():
    with pytest.raises(EdgeError, match="16 taps"):
        edges.paired(edge_case("edges_lock_long.txt")[:16], PERIOD)


def test_settled_just_inside_and_just_past_the_residual():
    inside = [1.40e-9, 1.30e-9, 1.30e-9 + 0.999 * TOLERANCE]
    past = [1.40e-9, 1.30e-9, 1.30e-9 + 1.001 * TOLERANCE]
    assert edges.settled(inside, TOLERANCE) == 2
    assert edges.settled(past, TOLERANCE) is None
    assert edges.settled([2e-9, 2e-9, 3e-9, 3e-9], TOLERANCE, first=2) == 3


# crossings, duty and current

def test_crossings_of_a_hand_made_waveform():
    data = edges.read_waveforms(CASES / "taps_trapezoid.txt", ["v(tap0)", "i(vdd)"])
    found = edges.crossings(data["time"], data["v(tap0)"], 0.9)
    assert found["rise"] == pytest.approx([0.25e-9, 2.25e-9, 4.25e-9])
    assert found["fall"] == pytest.approx([1.35e-9, 3.35e-9, 5.35e-9])
    high = edges.crossings(data["time"], data["v(tap0)"], 1.35)
    assert high["rise"] == pytest.approx([0.275e-9, 2.275e-9, 4.275e-9])


def test_duty_and_mean_current_over_whole_periods():
    data = edges.read_waveforms(CASES / "taps_trapezoid.txt", ["v(tap0)", "i(vdd)"])
    found = edges.crossings(data["time"], data["v(tap0)"], 0.9)
    assert edges.duty(found["rise"], found["fall"], 0.25e-9, 4.25e-9) == pytest.approx(55.0)
    assert edges.duty(found["rise"], found["fall"], 1.35e-9, 5.35e-9) == pytest.approx(55.0)
    # 0.2 ns ramp from -0.4 to -1.2 mA, -1.2 mA for 50 ps, ramp back over 50 ps, -0.4 mA for 1.7 ns
    assert edges.mean(data["time"], data["i(vdd)"], 0, 2e-9) == pytest.approx(-0.47e-3)
    with pytest.raises(EdgeError):
        edges.mean(data["time"], data["i(vdd)"], 0, 7e-9)
    with pytest.raises(EdgeError):
        edges.duty(found["rise"], found["fall"], 1.5e-9, 1.6e-9)


@pytest.mark.parametrize("name, message", [("taps_garbled.txt", "not a number"), ("taps_cut_short.txt", "fields"),
                                           ("taps_missing.txt", "no data file")])
def test_a_missing_or_garbled_data_file_fails(name, message):
    with pytest.raises(EdgeError, match=message):
        edges.read_waveforms(CASES / name, ["v(tap0)", "i(vdd)"])


def test_a_data_file_without_a_column_fails():
    with pytest.raises(EdgeError, match="v\\(tap16\\)"):
        edges.read_waveforms(CASES / "taps_trapezoid.txt", ["v(tap16)"])


# full swing at the bottom of the range

def test_tap_16_that_swings_short_in_the_last_periods_is_not_full_swing():
    full = edges.read_waveforms(CASES / "taps_full_swing.txt", ["v(tap16)"])
    short = edges.read_waveforms(CASES / "taps_short_swing.txt", ["v(tap16)"])
    assert edges.full_swing(full["time"], full["v(tap16)"], 6e-9, 10e-9, 1.8)
    assert not edges.full_swing(short["time"], short["v(tap16)"], 6e-9, 10e-9, 1.8)
    # the earlier periods of the short case swing fully
    assert edges.full_swing(short["time"], short["v(tap16)"], 0, 6e-9, 1.8)


class FakeTransient:
    """Stands in for the ngspice transient of the range bench: one data set, already settled."""

    def __init__(self, data, period):
        self.data, self.period, self.time = data, period, 0.0

    @property
    def periods(self):
        return self.time / self.period

    def run_to(self, periods):
        self.time = min(periods * self.period, self.data["time"][-1])
        return True

    def alter(self, control):
        pass

    def read(self):
        return self.data


def range_data(case):
    """Lock-like edges of every tap and the tap 16 waveform of a swing case."""
    table = edge_case("edges_lock_long.txt")
    swing = edges.read_waveforms(CASES / case, ["v(tap16)"])
    return {"time": swing["time"], "taps": [swing["v(tap16)"]] * edges.TAPS, "edges": table,
            "table": edges.paired(table, PERIOD)}


def run_range(monkeypatch, data):
    """The range bench's figures on a fake transient of `data`."""
    monkeypatch.setattr(bench, "Transient", lambda *args: FakeTransient(data, PERIOD))
    monkeypatch.setattr(bench, "TOP_PERIODS", 5)
    monkeypatch.setattr(bench, "BOTTOM_PERIODS", 5)
    # the case holds four periods, too few for the settling rule's quiet periods, and these tests are about the swing
    monkeypatch.setattr(bench, "QUIET", 0)
    monkeypatch.setattr(bench, "AGREEMENTS", 1)
    settings = {"period": PERIOD, "vdd": 1.8, "low": 0.2, "high": 1.6}
    figures, _ = bench.range_bench(settings, None, 5e-12)
    return figures


@pytest.mark.parametrize("case, printed", [("taps_full_swing.txt", True), ("taps_short_swing.txt", False)])
def test_range_prints_no_slow_delay_when_tap_16_swings_short(monkeypatch, capsys, case, printed):
    figures = run_range(monkeypatch, range_data(case))
    assert "delay_fast_ns" in figures
    assert ("delay_slow_ns" in figures) is printed
    if not printed:
        assert "does not swing" in capsys.readouterr().err


@pytest.mark.parametrize("short", [1, 8, 15])
def test_range_prints_no_slow_delay_when_an_inner_tap_swings_short(monkeypatch, capsys, short):
    data = range_data("taps_full_swing.txt")
    weak = edges.read_waveforms(CASES / "taps_short_swing.txt", ["v(tap16)"])["v(tap16)"]
    data["taps"] = list(data["taps"])
    data["taps"][short] = weak
    figures = run_range(monkeypatch, data)
    assert "delay_fast_ns" in figures and "delay_slow_ns" not in figures
    assert f"tap {short} does not swing" in capsys.readouterr().err


class CountingTransient(FakeTransient):
    """The fake transient, counting its looks."""

    reads = 0

    def read(self):
        self.reads += 1
        return self.data


@pytest.mark.parametrize("rows", [5, 12])
def test_settle_every_few_periods_finds_the_row_of_every_period(monkeypatch, rows):
    data = range_data("taps_full_swing.txt")
    table = edge_case("edges_lock_long.txt")
    data["table"] = edges.paired(table, PERIOD)
    monkeypatch.setattr(bench, "QUIET", 0)
    monkeypatch.setattr(bench, "AGREEMENTS", 1)
    found = {}
    for step in (1, 4):
        transient = CountingTransient(data, PERIOD)
        result = bench.settle(transient, 0.0, rows, look=1, step=step)
        found[step] = (result[1] if result else None, transient.reads)
    assert found[1][0] is not None and found[4][0] == found[1][0]
    assert found[4][1] <= found[1][1]


def test_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("CORNER", "DIR", "HEADER", "NETLIST"):
        monkeypatch.delenv(f"SIGNOFF_{name}", raising=False)
    assert bench.main(["lock"]) == 1
    assert "SIGNOFF_CORNER is not set" in capsys.readouterr().err


def test_run_deck_holds_the_test_circuit_without_a_kit(tmp_path):
    settings = {"corner": "tt_n40C_1v80", "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    settings["header"].write_text("* tt_n40C_1v80\n.param vdd=1.8\n")
    text = bench.run_deck(settings, "delay line lock bench")
    assert text.count(".param clk_duty = 0.5") == 1
    lines = text.splitlines()
    assert lines[0].startswith("* delay line lock bench")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"' and lines[-1] == ".end"
    assert text.count(".end\n") == 1 and "delay_line" in text
    for kit in ("sky130", "sg13g2"):
        assert kit not in bench.LINE.read_text()
    assert math.isclose(bench.RESIDUAL, 0.001)


def test_run_deck_takes_the_clock_duty_cycle_of_its_header(tmp_path):
    settings = {"corner": "ss_n40C_1v62", "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    settings["header"].write_text("* ss_n40C_1v62 clk_duty=0.45\n.param vdd=1.62\n.param clk_duty=0.45\n")
    text = bench.run_deck(settings, "delay line range bench")
    assert "clk_duty = 0.5" not in text and "{clk_duty / fclk - 20p}" in text


def test_run_deck_without_its_header_fails(tmp_path):
    settings = {"corner": "ss_n40C_1v62", "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    with pytest.raises(bench.BenchError, match="no header"):
        bench.run_deck(settings, "delay line range bench")


def test_points_closer_than_the_noise_keep_the_start_slope():
    points = [(0.800, 2.0100e-9), (0.801, 2.0095e-9)]
    chosen = lock_search.next_control(points, -10e-9, 0.2, 1.42, PERIOD, 0.15, 4 * TOLERANCE)
    assert chosen == pytest.approx(0.801 + 0.0095 / 10)
    wide = [(0.800, 2.1000e-9), (0.810, 2.0500e-9)]
    assert lock_search.next_control(wide, -10e-9, 0.2, 1.42, PERIOD, 0.15, 4 * TOLERANCE) == pytest.approx(0.820)


@pytest.mark.parametrize("name", ["edges_residual_later_third.txt", "edges_residual_later_second.txt"])
def test_lock_measure_judges_the_period_farthest_from_the_clock(name):
    taps = edge_case(name)
    time = np.linspace(0, 10e-9, 101)
    data = {"edges": taps, "table": edges.paired(taps, PERIOD), "time": time, "supply": np.full(101, -0.4e-3)}
    result = bench.measure(data, {"period": PERIOD}, [1, 2])
    assert result["residual"] == pytest.approx(3e-12, abs=1e-16)
    assert result["delay"] == pytest.approx(PERIOD - 3e-12, abs=1e-16)
    assert result["idd"] == pytest.approx(0.4e-3)
    assert result["errors"]["rise"][-1] == pytest.approx(0.15)
    assert abs(result["signed"]["rise"][-1]) <= 0.15 + 1e-9


def test_ngspice_that_cannot_load_the_deck_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "broken.sp"
    deck.write_text(f'* broken deck\n.include "{tmp_path / "nokit_models.spice"}"\nr1 a 0 1k\n.end\n')
    with pytest.raises(bench.BenchError, match="Could not find include file"):
        bench.Ngspice(deck, tmp_path).close()


def test_ngspice_without_its_deck_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    with pytest.raises(bench.BenchError, match="No such file"):
        bench.Ngspice(tmp_path / "missing.sp", tmp_path).close()


def test_ngspice_command_error_fails(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    deck = tmp_path / "small.sp"
    deck.write_text("* small deck\nv1 a 0 1\nr1 a 0 1k\n.end\n")
    spice = bench.Ngspice(deck, tmp_path)
    try:
        with pytest.raises(bench.BenchError, match="nosuchcommand"):
            spice.command("nosuchcommand")
    finally:
        spice.close()


def test_settled_needs_every_one_of_its_successive_agreements():
    delays = np.array([2.0, 2.0005, 2.0040, 2.0041, 2.0071, 2.0072, 2.0073]) * 1e-9
    assert edges.settled(delays, TOLERANCE, runs=1) == 1
    assert edges.settled(delays, TOLERANCE, runs=2) == 6
    assert edges.settled(delays, TOLERANCE, first=3, runs=2) == 6
    assert edges.settled(delays[:6], TOLERANCE, runs=2) is None


# the lock on both edges of tap 16

def imbalanced_edges(stage, skew, periods=4):
    """Edges of a line whose odd stages fall in stage - skew and rise in stage + skew, even stages taking stage both
    ways, so tap 16 is 16 stage - 8 skew after a rising edge of tap 0 and 16 stage + 8 skew after a falling one."""
    taps = []
    for k in range(edges.TAPS):
        odd = (k + 1) // 2
        from_rise = np.array([0.2e-9 + n * PERIOD + k * stage - odd * skew for n in range(periods)])
        from_fall = np.array([1.2e-9 + n * PERIOD + k * stage + odd * skew for n in range(periods)])
        taps.append({"rise": from_rise, "fall": from_fall} if k % 2 == 0 else {"rise": from_fall, "fall": from_rise})
    return taps


def lock_data(taps):
    time = np.linspace(0, 10e-9, 101)
    return {"edges": taps, "table": edges.paired(taps, PERIOD), "time": time, "supply": np.full(101, -0.5e-3)}


@pytest.mark.parametrize("skew, rise, fall", [(1.25e-12, -0.5, 0.5), (-1.25e-12, 0.5, -0.5)])
def test_lock_target_splits_the_imbalance_between_the_edges(skew, rise, fall):
    # 125 ps stages with odd stages 1.25 ps apart: tap 16 at 1990 and 2010 ps (or 2010 and 1990), D = 20 ps
    table = edges.paired(imbalanced_edges(125e-12, skew), PERIOD)
    assert edges.lock_delays(table) == pytest.approx(np.full(4, PERIOD), abs=1e-16)
    assert edges.rising_delays(table) == pytest.approx(np.full(4, PERIOD - 16 * skew / 2), abs=1e-16)
    result = bench.measure(lock_data(imbalanced_edges(125e-12, skew)), {"period": PERIOD}, [1, 2])
    assert result["residual"] == pytest.approx(0, abs=1e-16)
    assert result["signed"]["rise"][-1] == pytest.approx(rise)
    assert result["signed"]["fall"][-1] == pytest.approx(fall)
    assert result["errors"]["rise"][-1] == pytest.approx(0.5) and result["errors"]["fall"][-1] == pytest.approx(0.5)


@pytest.mark.parametrize("skew", [2.5e-12, -2.5e-12])
def test_lock_search_on_both_edges_puts_tap_16_at_half_the_imbalance(skew):
    # the stage delay follows the case curve; D = 16 skew = 40 ps, 2 % of the period, and the lock residual 0.1 %
    delay = curve()

    def table(v):
        return edges.paired(imbalanced_edges(delay(v) / edges.STAGES, skew), PERIOD)

    found = lock_search.search(lambda v: edges.lock_delays(table(v))[-1], 0.845, -9e-9, 0.2, 1.42, PERIOD,
                               TOLERANCE, 5)
    assert found.locked
    half = 16 * skew / 2 / PERIOD * 100
    signed = {sense: edges.signed_errors(table(found.control)[sense], [1, 2], PERIOD) for sense in edges.SENSES}
    assert signed["rise"][-1] == pytest.approx(-half, abs=0.1)
    assert signed["fall"][-1] == pytest.approx(half, abs=0.1)

    rising = lock_search.search(lambda v: edges.rising_delays(table(v))[-1], 0.845, -9e-9, 0.2, 1.42, PERIOD,
                                TOLERANCE, 5)
    fall = edges.signed_errors(table(rising.control)["fall"], [1, 2], PERIOD)[-1]
    assert rising.locked and fall == pytest.approx(2 * half, abs=0.1)


def test_lock_without_falling_edges_of_tap_16_fails():
    taps = imbalanced_edges(125e-12, 1.25e-12)
    del taps[16]["fall"]
    with pytest.raises(EdgeError, match="tap 16 has no fall edges"):
        edges.paired(taps, PERIOD)
    taps[16]["fall"] = np.array([])
    with pytest.raises(EdgeError, match="has not reached tap 16"):
        bench.measure(lock_data(taps), {"period": PERIOD}, [1, 2])
    with pytest.raises(EdgeError, match="no fall edges"):
        edges.lock_delays({"rise": edges.paired(imbalanced_edges(125e-12, 0), PERIOD)["rise"]})


def test_lock_with_falling_edges_of_tap_16_one_short_fails():
    taps = imbalanced_edges(125e-12, 1.25e-12)
    taps[16]["fall"] = taps[16]["fall"][:-1]
    assert len(edges.lock_delays(edges.paired(taps, PERIOD))) == 3
    assert bench.measure(lock_data(taps), {"period": PERIOD}, [1, 2])["residual"] == pytest.approx(0, abs=1e-16)
    with pytest.raises(EdgeError, match="edge 4 of tap 0 has not reached tap 16"):
        bench.measure(lock_data(taps), {"period": PERIOD}, [2, 3])


def test_lock_prints_the_signed_error_of_both_tap_16_edges(capsys):
    result = bench.measure(lock_data(imbalanced_edges(125e-12, 1.25e-12)), {"period": PERIOD}, [1, 2])
    bench.show_lock(result, 0.85)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if "tap16" in line)
    assert float(printed["tap16_rise_pct"]) == pytest.approx(-0.5)
    assert float(printed["tap16_fall_pct"]) == pytest.approx(0.5)


# the start table's local partner

def test_full_search_adds_a_partner_near_the_lock():
    delay = curve()
    spread = lock_search.NOISE * TOLERANCE
    found = lock_search.search(delay, 0.81, None, 0.2, 1.42, PERIOD, TOLERANCE, 10, partner=True)
    assert found.locked and found.points[-2][0] == found.control
    near, near_delay = found.points[-1]
    assert near > found.control and near_delay == pytest.approx(PERIOD - lock_search.PARTNER * spread, abs=TOLERANCE)
    # the pair is local: both points within the partner's distance of the lock, the lock among them
    pair = lock_search.bracket(found.points, PERIOD, spread)
    assert found.control in [v for v, _ in pair]
    assert all(abs(d - PERIOD) <= lock_search.PARTNER * spread + TOLERANCE for _, d in pair)


def test_partner_gives_a_local_pair_where_the_search_locked_from_far_points():
    # a straight line: the secant locks from two points 0.15 V apart, and only the partner lies near the lock
    def delay(v):
        return 2.3e-9 - 2e-9 * (v - 0.81)

    spread = lock_search.NOISE * TOLERANCE
    plain = lock_search.search(delay, 0.81, None, 0.2, 1.42, PERIOD, TOLERANCE, 10)
    found = lock_search.search(delay, 0.81, None, 0.2, 1.42, PERIOD, TOLERANCE, 10, partner=True)
    assert len(plain.points) == 3 and found.points[:-1] == plain.points
    far = lock_search.bracket(plain.points, PERIOD, spread)
    near = lock_search.bracket(found.points, PERIOD, spread)
    assert max(abs(d - PERIOD) for _, d in far) > 0.1e-9
    assert max(abs(d - PERIOD) for _, d in near) == pytest.approx(lock_search.PARTNER * spread)
    plain = lock_search.search(delay, 0.81, None, 0.2, 1.42, PERIOD, TOLERANCE, 10)
    assert plain.points == found.points[:-1]


def test_partner_goes_the_other_way_at_the_top_of_the_range():
    points = [(1.30, 2.3e-9), (1.40, 2.0e-9)]
    spread = lock_search.NOISE * TOLERANCE
    upward = lock_search.partner_control(points, None, 0.2, 1.42, PERIOD, spread)
    assert upward == pytest.approx(1.40 + lock_search.PARTNER * spread / 3e-9)
    downward = lock_search.partner_control(points, None, 0.2, 1.401, PERIOD, spread)
    assert downward == pytest.approx(1.40 - lock_search.PARTNER * spread / 3e-9)
    assert lock_search.partner_control([(1.40, 2.0e-9)], None, 0.2, 1.42, PERIOD, spread) is None


def test_the_lock_steps_its_control_before_the_first_clock_edge():
    pulse = next(line for line in bench.LINE.read_text().splitlines() if line.startswith("vclk"))
    assert "{0.1 / fclk}" in pulse and 0 < bench.START_STEP < 0.1


# a data file that grows between reads

def grown(tmp_path, lines):
    path = tmp_path / "taps.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def trapezoid_lines():
    return (CASES / "taps_trapezoid.txt").read_text().splitlines()


def test_rows_read_before_are_kept_and_only_new_rows_parsed(tmp_path):
    lines = trapezoid_lines()
    names = ["v(tap0)", "i(vdd)"]
    path = grown(tmp_path, lines[:20])
    reader = edges.Waveforms(path, names)
    first = reader.read()
    assert len(first["time"]) == 19
    grown(tmp_path, lines)
    later = reader.read()
    fresh = edges.read_waveforms(CASES / "taps_trapezoid.txt", names)
    for name in ("time", *names):
        assert np.array_equal(later[name], fresh[name])
    # a garbled row among those already read is not parsed again; the repeated last row is
    grown(tmp_path, lines[:5] + ["garbled " * 3] + lines[6:] + lines[-1:])
    with pytest.raises(EdgeError, match="time does not rise"):
        reader.read()


def test_a_file_whose_last_known_row_changed_is_read_whole(tmp_path):
    lines = trapezoid_lines()
    names = ["v(tap0)", "i(vdd)"]
    reader = edges.Waveforms(grown(tmp_path, lines[:20]), names)
    reader.read()
    time, _, current = lines[19].split()
    grown(tmp_path, lines[:19] + [f"{time} 9.99 {current}"] + lines[20:])
    assert reader.read()["v(tap0)"][18] == pytest.approx(9.99)


@pytest.mark.parametrize("added, message", [("1e-6 0.5", "fields"), ("1e-6 0.5 nan", "not finite"),
                                            ("1e-6 0.5 abc", "not a number")])
def test_garbled_new_rows_are_refused(tmp_path, added, message):
    lines = trapezoid_lines()
    reader = edges.Waveforms(grown(tmp_path, lines[:20]), ["v(tap0)", "i(vdd)"])
    reader.read()
    grown(tmp_path, lines + [added])
    with pytest.raises(EdgeError, match=message):
        reader.read()


@pytest.mark.parametrize("residual, locked", [(0.999 * TOLERANCE, True), (1.001 * TOLERANCE, False)])
def test_a_lock_gives_its_figure_only_within_the_residual(residual, locked):
    found = lock_search.Search(control=0.85, delay=PERIOD + residual)
    result, reason = bench.lock_result(found, {0.85: {"residual": residual}}, PERIOD)
    assert (result is not None) is locked
    assert locked or "residual of the measured periods" in reason


def test_a_search_without_a_lock_gives_its_reason():
    found = lock_search.Search(reason="no lock within 5 control voltages")
    assert bench.lock_result(found, {}, PERIOD) == (None, "no lock within 5 control voltages")
