from pathlib import Path

import pytest

from bandspread.netlist import fingers
from bandspread.netlist.fingers import FingerError

CASES = Path(__file__).parent / "cases"
MODELS = fingers.mos_models("sky130")


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("Xm"):
            sizes = dict(item.split("=") for item in fields[6:])
            found[(*fields[1:5], float(sizes["w"]))] = {key: float(sizes[key]) for key in ("ad", "as", "pd", "ps", "m")}
    return found


def test_equal_fingers_become_one_device_whatever_their_orientation():
    text, before, after = fingers.merge((CASES / "fingers_line.spice").read_text(), MODELS)
    assert (before, after) == (7, 4)
    merged = devices(text)
    starving = merged[("np", "vbp", "vdd", "vdd", 4.0)]
    assert starving["m"] == 4
    # areas follow the drain, so the swapped fingers give theirs back in the drain's place
    assert starving["ad"] == pytest.approx(0.56) and starving["as"] == pytest.approx((0.3 + 0.3 + 0.56 + 0.56) / 4)
    assert starving["pd"] == pytest.approx(4.28) and starving["ps"] == pytest.approx((2.28 * 2 + 4.28 * 2) / 4)
    assert merged[("vdd", "vdd", "vdd", "vdd", 4.0)]["ps"] == pytest.approx(1474.35)


def test_a_finger_of_another_width_or_gate_stays_apart():
    merged = devices(fingers.merge((CASES / "fingers_line.spice").read_text(), MODELS)[0])
    assert merged[("np", "clk", "vdd", "vdd", 4.0)]["m"] == 1
    assert merged[("np", "vbp", "vdd", "vdd", 4.01)]["m"] == 1


def test_other_lines_pass_unchanged():
    text = fingers.merge((CASES / "fingers_line.spice").read_text(), MODELS)[0]
    assert "X7 np vss sky130_fd_pr__cap_mim_m3_1 l=1.5 w=1.5" in text.splitlines()
    assert "C0 np vbp 1.2e-16" in text.splitlines()
    assert text.splitlines()[-1] == ".ends cut"


@pytest.mark.parametrize("case, message", [("fingers_multiplied", "takes 'm'"), ("fingers_garbled", "is not a number"),
                                           ("fingers_no_mos", "holds no device")])
def test_a_netlist_it_cannot_merge_is_refused(case, message):
    with pytest.raises(FingerError, match=message):
        fingers.merge((CASES / f"{case}.spice").read_text(), MODELS)


def test_missing_netlist_and_unknown_kit_are_refused(tmp_path):
    with pytest.raises(FingerError, match="no extracted netlist"):
        fingers.write("sky130", tmp_path / "missing.spice", tmp_path / "out.spice")
    with pytest.raises(FingerError, match="no MOS devices for kit 'nokit'"):
        fingers.mos_models("nokit")


def test_merged_inverter_switches_as_its_fingers(tmp_path):
    """A second simulation: the merged netlist gives the fingers' own delays at ss, -40 C and 1.62 V."""
    from bandspread.studies import sizing
    corner = {"name": "ss_n40C_1v62", "process": "ss", "res": "high", "cap": "high"}
    source = (CASES / "fingers_inverter.spice").read_text()
    delays = []
    for name, netlist in (("fingers", source), ("merged", fingers.merge(source, MODELS)[0])):
        workdir = tmp_path / name
        workdir.mkdir()
        deck = "\n".join([f"* fingers against merged, {name}", sizing.model_lines("sky130", corner), ".temp -40",
                          netlist, "x1 in out vdd 0 inverter", "vdd vdd 0 1.62",
                          "vin in 0 pulse(0 1.62 0.1n 50p 50p 0.95n 2n)",
                          ".control", "set num_threads=1", "tran 1p 2.2n",
                          "meas tran fall trig v(in) val=0.81 rise=1 targ v(out) val=0.81 fall=1",
                          "meas tran rise trig v(in) val=0.81 fall=1 targ v(out) val=0.81 rise=1",
                          "quit", ".endc", ".end"])
        found = sizing.figures(sizing.run_ngspice("sky130", deck, workdir))
        delays.append((found["fall"][0], found["rise"][0]))
    assert delays[0][0] > 10e-12 and delays[0][1] > 10e-12
    assert delays[1] == pytest.approx(delays[0], rel=1e-4)


def test_merged_device_carries_the_kits_instance_counts(tmp_path):
    source = tmp_path / "starving.spice"
    source.write_text((CASES / "fingers_starving.spice").read_text())
    fingers.write("sky130", source, tmp_path / "merged.spice")
    merged = [line for line in (tmp_path / "merged.spice").read_text().splitlines() if line.startswith("Xm")]
    assert len(merged) == 1 and merged[0].endswith(" m=8 mult=8")
    with pytest.raises(FingerError, match="no instance counts for kit 'nokit'"):
        fingers.multipliers("nokit")


def drain_current_spread(netlist, workdir):
    """Sigma over mean of the drain current of 40 copies of the `starving` cell at ss with mismatch, 125 C."""
    from bandspread.studies import sizing
    corner = {"name": "ss_125C_1v62", "process": "ss", "mismatch": True}
    copies = 40
    lines = [f"* drain current spread of {copies} copies", sizing.model_lines("sky130", corner), ".temp 125",
             ".option seed=7", netlist, "vd d 0 0.5", "vg g 0 0.62"]
    for index in range(copies):
        lines += [f"vi{index} d d{index} 0", f"x{index} d{index} g 0 0 starving"]
    lines += [".control", "set num_threads=1", "op", "let total = 0", "let squares = 0"]
    for index in range(copies):
        lines += [f"let total = total + i(vi{index})", f"let squares = squares + i(vi{index}) * i(vi{index})"]
    lines += [f"let mean = total / {copies}", f"let spread = sqrt(squares / {copies} - mean * mean) / mean",
              "print spread", "quit", ".endc", ".end"]
    return sizing.figures(sizing.run_ngspice("sky130", "\n".join(lines), workdir))["spread"][0]


def test_merged_fingers_keep_the_mismatch_of_the_fingers(tmp_path):
    """A second simulation: with mult the merged device spreads as its eight fingers do; with m alone it spreads
    as one finger, about sqrt(8) times as much."""
    source = (CASES / "fingers_starving.spice").read_text()
    spreads = {}
    for name, netlist in (("fingers", source), ("merged", fingers.merge(source, MODELS, ("m", "mult"))[0]),
                          ("m_only", fingers.merge(source, MODELS)[0])):
        workdir = tmp_path / name
        workdir.mkdir()
        spreads[name] = drain_current_spread(netlist, workdir)
    assert 0.01 < spreads["fingers"] < 0.06
    assert 0.75 < spreads["merged"] / spreads["fingers"] < 1.33
    assert spreads["m_only"] / spreads["fingers"] > 2
