import math

import numpy as np
import pytest

from bandspread.bench import edges, jitter, noise
from bandspread.bench.line import BenchError, Ngspice
from bandspread.bench.noise import NoiseError
from bandspread.netlist import noise as cuts
from bandspread.netlist.noise import NoiseNetlistError
from bandspread.studies import noise_step

PERIOD = 2e-9
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def flat_line(drop=None):
    """A flat line netlist of the extracted kind: nets named as Magic names them, devices only where the cut looks."""
    lines = [".subckt delay_line clk vctrl " + " ".join(f"tap{k}" for k in range(17)) + " vdd vss"]
    stages = [("front", "clk", "n0", "tap0"), *((str(k), f"n{k - 1}", f"n{k}", f"tap{k}") for k in range(1, 17)),
              ("load", "n16", "nload", "tapload")]
    for name, net_in, net_out, tap in stages:
        lines += [f"Xsp_{name} x{name}_np vbp vdd vdd {PFET} w=4 l=0.3 m=8",
                  f"Xip_{name} {net_out} {net_in} x{name}_np vdd {PFET} w=1.68 l=0.15 m=2",
                  f"Xin_{name} {net_out} {net_in} x{name}_nn vss {NFET} w=0.84 l=0.15 m=2",
                  f"Xsn_{name} vss vbn x{name}_nn vss {NFET} w=2 l=0.3 m=8",
                  f"Xbp_{name} {tap} {net_out} vdd vdd {PFET} w=2.52 l=0.15",
                  f"Cw_{name} {net_out} vss 1e-15",
                  f"Cx_{name} {net_out} {net_in} 2e-16"]
    lines += [f"Xctrl vbp vctrl vss vss {NFET} w=2 l=0.5 m=2",
              f"Xdiode_p vbp vbp vdd vdd {PFET} w=4 l=0.3 m=2",
              f"Xmirror vdd vbp vbn vdd {PFET} w=4 l=0.3 m=2",
              f"Xdiode_n vbn vbn vss vss {NFET} w=1.6 l=0.3 m=2",
              f"Xdump_d xbias_fd xbias_fd vss vss {NFET}_lvt w=5 l=1 m=2",
              f"Xfloor vss xbias_fd vbp vss {NFET}_lvt w=5 l=1.15 m=2",
              f"Xdump xbias_fx clk xbias_fd vss {NFET} w=2 l=0.15",
              ".ends"]
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    return "\n".join(lines) + "\n"


# netlist pieces

def test_cut_stage_keeps_the_stage_and_ties_its_neighbours():
    text = cuts.cut_stage(flat_line(), 8)
    lines = text.splitlines()
    assert lines[0] == ".subckt stage_cut in out vbn vbp vdd vss"
    assert f"Xip_8 out in x8_np vdd {PFET} w=1.68 l=0.15 m=2" in lines
    assert f"Xsn_8 vss vbn x8_nn vss {NFET} w=2 l=0.3 m=8" in lines
    # the fanout gate stays, its channel on its bulk
    assert f"Xip_9 vdd out vdd vdd {PFET} w=1.68 l=0.15 m=2" in lines
    assert f"Xin_9 vss out vss vss {NFET} w=0.84 l=0.15 m=2" in lines
    assert "Cx_8 out in 2e-16" in lines
    assert "Cx_9 vss out 2e-16" in lines
    assert not any(line.startswith(("Xsp_7", "Xsp_9", "Xctrl")) for line in lines)


def test_cut_stage_on_rc_pieces():
    text = flat_line().replace("Xip_8 n8 n7 x8_np", "Xip_8 n8__a1 n7__b2 x8_np__c3")
    text = text.replace(".ends", "Rw1 n8 n8__a1 12.5\nRw2 n7 n7__b2 3.0\n.ends")
    lines = cuts.cut_stage(text, 8).splitlines()
    assert f"Xip_8 n8__a1 in x8_np__c3 vdd {PFET} w=1.68 l=0.15 m=2" in lines
    assert "Rw1 out n8__a1 12.5" in lines
    assert not any(line.startswith("Rw2") for line in lines)


def test_cut_stage_without_its_starving_device_fails():
    with pytest.raises(NoiseNetlistError, match="1 devices on x8_np"):
        cuts.cut_stage(flat_line(drop="Xsp_8 "), 8)


def test_cut_stage_out_of_range_fails():
    with pytest.raises(NoiseNetlistError, match="stage 17"):
        cuts.cut_stage(flat_line(), 17)


def test_a_hierarchical_netlist_is_refused():
    schematic = (".subckt delay_line clk vctrl tap0 vdd vss\nXbias clk vctrl vbn vbp vdd vss delay_bias\n"
                 "X1 n0 n1 tap1 vbn vbp vdd vss delay_stage\n.ends\n")
    with pytest.raises(NoiseNetlistError, match="flat extracted line"):
        cuts.cut_stage(schematic)


def test_garbled_netlists_fail():
    with pytest.raises(NoiseNetlistError, match="no subcircuit delay_line"):
        cuts.roles("* nothing here\n")
    with pytest.raises(NoiseNetlistError, match="no .ends"):
        cuts.roles(".subckt delay_line a b\nXm1 a b c d nfet w=1\n")
    with pytest.raises(NoiseNetlistError, match="does not know"):
        cuts.roles(flat_line().replace(".ends", "Lstray n1 n2 1n\n.ends"))


def test_roles_find_every_bias_device():
    found = cuts.roles(flat_line())
    assert {role: [part.name for part in parts] for role, parts in found.items()} == {
        "ctrl_n": ["Xctrl"], "diode_p": ["Xdiode_p"], "mirror_p": ["Xmirror"], "diode_n": ["Xdiode_n"],
        "dump_d": ["Xdump_d"], "floor_n": ["Xfloor"]}


def test_a_missing_role_fails():
    with pytest.raises(NoiseNetlistError, match="no mirror_p"):
        cuts.roles(flat_line(drop="Xmirror"))


def test_role_test_ports():
    assert cuts.role_test(flat_line(), "diode_p").splitlines()[1] == f"Xdiode_p d d s b {PFET} w=4 l=0.3 m=2"
    assert cuts.role_test(flat_line(), "mirror_p").splitlines()[1] == f"Xmirror s g d b {PFET} w=4 l=0.3 m=2"
    assert cuts.role_test(flat_line(), "floor_n").splitlines()[1] == f"Xfloor s g d b {NFET}_lvt w=5 l=1.15 m=2"


def test_noisy_line_adds_every_source_inside_the_line():
    text = cuts.noisy_line(flat_line())
    body = text.split(".subckt delay_line", 1)[1].split(".ends", 1)[0]
    sources = [line for line in body.splitlines() if line.startswith("g_noise_")]
    assert len(sources) == len(cuts.OUTPUTS) + len(cuts.ROLES) == 24
    assert "g_noise_n8 n8 vss nz_n8 0 {on_stage}" in sources
    assert "g_noise_mirror_p vbn vdd nz_mirror_p 0 {on_mirror_p}" in sources
    assert "a_noise_n8 %vd([nz_n8 0]) noise_n8" in body
    after = text.split(".ends", 1)[1]
    assert after.count(".model noise_") == 24 and 'file="noise_floor_n.txt"' in after
    assert "on_floor_n=0" in cuts.quiet_params()


# arithmetic

def test_band_power_of_one_over_f():
    frequency = np.logspace(6, 11, 101)
    assert noise.band_power(frequency, 1e-16 / frequency, 1e7, 1e9) == pytest.approx(1e-16 * math.log(100))


def test_band_power_of_a_white_density():
    frequency = np.logspace(6, 11, 1001)
    assert noise.band_power(frequency, np.full(1001, 4e-24), 5e7, 1e9) == pytest.approx(4e-24 * 9.5e8, rel=1e-4)


def test_band_power_needs_a_sweep_across_the_band():
    frequency = np.logspace(6, 11, 101)
    with pytest.raises(NoiseError, match="does not span"):
        noise.band_power(frequency, 1 / frequency, 1e7, 1.0001e11)
    with pytest.raises(NoiseError, match="does not span"):
        noise.band_power(frequency, 1 / frequency, 0.9999e6, 1e9)
    with pytest.raises(NoiseError, match="not finite"):
        noise.band_power(frequency, np.where(frequency > 1e8, np.nan, 1.0), 1e7, 1e9)
    with pytest.raises(NoiseError, match="negative"):
        noise.band_power(frequency, -1 / frequency, 1e7, 1e9)


def test_sampled_power_of_a_sine():
    time = np.arange(0, 1e-6, 1e-11)
    values = 2e-3 * np.sin(2 * math.pi * 100e6 * time)
    assert noise.sampled_power(time, values, 50e6, 1e9) == pytest.approx(2e-6, rel=1e-6)
    assert noise.sampled_power(time, values, 200e6, 1e9) < 1e-12


def test_sampled_power_refuses_what_it_cannot_resolve():
    time = np.arange(0, 1e-6, 1e-11)
    values = np.sin(time * 1e9)
    with pytest.raises(NoiseError, match="inside the samples"):
        noise.sampled_power(time, values, 1e9, 50.1e9)
    with pytest.raises(NoiseError, match="too short"):
        noise.sampled_power(time, values, 0.9e6, 1e9)
    uneven = time.copy()
    uneven[5] += 3e-12
    with pytest.raises(NoiseError, match="one time step"):
        noise.sampled_power(uneven, values, 5e6, 1e9)


def test_db_needs_positive_powers():
    assert noise.db(2.0, 1.0) == pytest.approx(3.0103, abs=1e-4)
    assert noise.db(1.0, 2.0) == pytest.approx(-3.0103, abs=1e-4)
    with pytest.raises(NoiseError):
        noise.db(0.0, 1.0)


def test_fit_finds_white_and_flicker():
    frequency = np.logspace(6, 11, 101)
    white, flicker, alpha = noise.fit(frequency, 6e-24 + 1.2e-15 / frequency ** 1.07, 1e7, 1e10)
    assert (white, flicker, alpha) == pytest.approx((6e-24, 1.2e-15, 1.07), rel=1e-6)


def test_fit_of_a_white_density_has_no_flicker():
    frequency = np.logspace(6, 11, 101)
    white, flicker, _ = noise.fit(frequency, np.full(101, 5e-24) * (1 + 1e-3 * np.log10(frequency / 1e6)), 1e7, 1e10)
    assert flicker == 0
    assert white == pytest.approx(5.01e-24, rel=3e-3)


def test_fit_needs_points_and_positive_densities():
    frequency = np.logspace(6, 11, 101)
    with pytest.raises(NoiseError, match="where the fit needs 5"):
        noise.fit(frequency, np.ones(101), 1e7, 1.1e7)
    with pytest.raises(NoiseError, match="not positive"):
        noise.fit(frequency, np.zeros(101), 1e7, 1e10)


def test_amplitudes_by_hand():
    na, namp = noise.amplitudes(6.16e-24, 0.0, 1.0, 10e-12)
    assert na == pytest.approx(5.5498e-7, rel=1e-4)
    assert namp == 0
    na, namp = noise.amplitudes(0.0, 1e-16, 1.0, 10e-12)
    assert namp == pytest.approx(math.sqrt(math.pi * 1e-16))
    with pytest.raises(NoiseError):
        noise.amplitudes(1e-24, 1e-16, 2.0, 10e-12)
    with pytest.raises(NoiseError):
        noise.amplitudes(-1e-24, 0.0, 1.0, 10e-12)


def test_kasdin_ends():
    drive = np.random.default_rng(3).standard_normal(64)
    assert noise.kasdin(drive, 0.0) == pytest.approx(drive, abs=1e-12)
    assert noise.kasdin(drive, 2.0) == pytest.approx(np.cumsum(drive), abs=1e-9)


def test_sequence_is_fixed_by_its_seed():
    first = noise.sequence(1000, 5, 4e-24, 1e-16, 1.0, 20e-12)
    assert np.array_equal(first, noise.sequence(1000, 5, 4e-24, 1e-16, 1.0, 20e-12))
    assert not np.array_equal(first, noise.sequence(1000, 6, 4e-24, 1e-16, 1.0, 20e-12))
    white = noise.sequence(20000, 5, 4e-24, 0.0, 1.0, 20e-12)
    assert np.std(white) == pytest.approx(math.sqrt(4e-24 / 40e-12), rel=0.02)
    with pytest.raises(NoiseError):
        noise.sequence(1, 5, 4e-24, 0.0, 1.0, 20e-12)


def test_current_density_from_voltage_and_impedance():
    assert noise.current_density([4e-14], [1e5]) == pytest.approx([4e-24])
    with pytest.raises(NoiseError, match="not positive"):
        noise.current_density([4e-14], [0.0])
    with pytest.raises(NoiseError, match="differ in length"):
        noise.current_density([4e-14, 1e-14], [1e5])


def test_jitter_against_the_ideal_clock():
    rises = 0.3e-9 + PERIOD * np.arange(4) + np.array([0.0, 1e-12, -1e-12, 0.0])
    falls = 1.3e-9 + PERIOD * np.arange(4) + np.array([2e-12, 2e-12, 2e-12, 2e-12])
    rms, count = noise.jitter(rises, falls, PERIOD)
    assert count == 8
    assert rms == pytest.approx(math.sqrt(2 / 8) * 1e-12)


def test_jitter_of_a_missed_edge_fails():
    rises = 0.3e-9 + PERIOD * np.array([0, 1, 3, 4])
    with pytest.raises(NoiseError, match="after the one before"):
        noise.jitter(rises, rises + 1e-9, PERIOD)
    with pytest.raises(NoiseError, match="not finite"):
        noise.jitter(np.array([0.3e-9, np.nan]), np.array([1.3e-9, 3.3e-9]), PERIOD)
    with pytest.raises(NoiseError, match="1 edges"):
        noise.jitter(np.array([0.3e-9]), np.array([1.3e-9, 3.3e-9]), PERIOD)


def test_jitter_in_windows_takes_each_window_against_its_own_mean():
    offsets = np.array([0, 0, 4, 4]) * 1e-12
    rises = 0.3e-9 + PERIOD * np.arange(4) + offsets
    falls = 1.3e-9 + PERIOD * np.arange(4) + offsets
    assert noise.jitter(rises, falls, PERIOD)[0] == pytest.approx(2e-12)
    assert noise.jitter(rises, falls, PERIOD, window=4) == (pytest.approx(0.0, abs=1e-18), 8)
    assert noise.jitter(rises[:3], falls, PERIOD, window=4)[1] == 4


def test_jitter_windows_that_cannot_be_cut_fail():
    rises = 0.3e-9 + PERIOD * np.arange(4)
    with pytest.raises(NoiseError, match="even number"):
        noise.jitter(rises, rises + 1e-9, PERIOD, window=5)
    with pytest.raises(NoiseError, match="short of one window"):
        noise.jitter(rises, rises + 1e-9, PERIOD, window=10)


def test_upper_bound_by_hand():
    assert noise.upper_bound(1.0, 100) == pytest.approx(1 + 2 / math.sqrt(200))
    assert noise.upper_bound(2.6, 100) * 1 > 2.6 * 1.14
    with pytest.raises(NoiseError):
        noise.upper_bound(1.0, 0)


def test_share_in_both_orders():
    assert noise.share(1.5, 0.9) == pytest.approx(1.2)
    assert noise.share(0.9, 1.5) == 0.0


def test_pole_and_thermal_noise_by_hand():
    frequency = np.logspace(6, 11, 201)
    resistance, capacitance = 40e3, 25e-15
    impedance = resistance / np.sqrt(1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
    assert noise.pole(frequency, impedance) == pytest.approx((resistance, capacitance), rel=2e-3)
    assert noise.thermal(26.85, 1e-12) == pytest.approx(4.1419e-9, rel=1e-4)
    with pytest.raises(NoiseError, match="does not fall"):
        noise.pole(frequency, np.full(201, resistance))


# the benches' own pieces

class Prompt:
    def __init__(self, lines):
        self.lines = lines

    def command(self, text):
        return self.lines


def test_printed_values_are_read_by_name():
    session = jitter.Session(Prompt(["v(vbp_b) = 6.784e-01\n", "v(vbn_b) = 7.656e-01\n"]))
    assert session.values(["v(vbp_b)", "v(vbn_b)"]) == {"v(vbp_b)": 0.6784, "v(vbn_b)": 0.7656}


def test_a_value_that_ngspice_did_not_print_fails():
    session = jitter.Session(Prompt(["v(vbp_b) = 6.784e-01\n", "v(vbn_b) = nan\n"]))
    with pytest.raises(BenchError, match="printed no v\\(vbn_b\\)"):
        session.values(["v(vbp_b)", "v(vbn_b)"])


def test_noise_data_without_its_column_fails(tmp_path):
    path = tmp_path / "stage_noise.txt"
    path.write_text(" frequency        inoise_spectrum\n 1e6 1e-9\n 2e6 1e-9\n")
    with pytest.raises(edges.EdgeError, match="no column onoise_spectrum"):
        edges.Waveforms(path, ["onoise_spectrum"], scale="frequency").read()


def test_the_step_setting(monkeypatch):
    monkeypatch.delenv(jitter.STEP_SETTING, raising=False)
    assert jitter.step() == jitter.STEP
    monkeypatch.setenv(jitter.STEP_SETTING, "5e-11")
    assert jitter.step() == 5e-11
    for value in ("fifty", "2e-9"):
        monkeypatch.setenv(jitter.STEP_SETTING, value)
        with pytest.raises(BenchError):
            jitter.step()


def test_no_klu_leaves_one_option_line():
    assert jitter.no_klu(".option method=gear klu\nr1 a 0 1") == ".option method=gear\nr1 a 0 1"
    with pytest.raises(BenchError, match="0 .option lines"):
        jitter.no_klu("r1 a 0 1")


def test_drift_by_hand():
    picked = {"rise": PERIOD * np.arange(6) + np.array([0, 0, 0, 1, 1, 1]) * 1e-12,
              "fall": 1e-9 + PERIOD * np.arange(6) + np.array([0, 0, 0, 3, 3, 3]) * 1e-12}
    assert jitter.drift(picked, PERIOD) == pytest.approx(2e-12)


# the step study

def test_step_study_picks_the_largest_step_within_the_limit():
    passing = {"tt": [0.2, -0.9], "ss": [-0.1, 0.5]}
    failing = {"tt": [0.2, -1.001], "ss": [0.1, 0.1]}
    assert noise_step.chosen({50e-12: failing, 20e-12: passing, 10e-12: passing}) == 20e-12
    assert noise_step.chosen({10e-12: passing, 20e-12: passing, 50e-12: failing}) == 20e-12
    assert noise_step.chosen({50e-12: failing}) is None


def test_step_study_log_without_a_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("noise_low_db = -0.3\n")
    with pytest.raises(noise_step.StepError, match="noise_high_db"):
        noise_step.figures(log)
    with pytest.raises(noise_step.StepError, match="no log"):
        noise_step.figures(tmp_path / "missing.log")


# the sampled source against its density, in ngspice

def source_run(tmp_path, fit, step, stop):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    jitter.write_source(tmp_path / "noise_probe.txt", math.ceil(stop / step) + 2, 11, fit, step)
    deck = tmp_path / "source.sp"
    lines = ["* sampled noise source", *cuts.source_lines("probe", "probe", "out", "0"), cuts.source_model("probe"),
             "r1 out 0 1", ".param on_probe=1", ".end"]
    deck.write_text("\n".join(lines) + "\n")
    spice = Ngspice(deck, tmp_path)
    try:
        spice.command(f"tran 10p {stop:g} 0 10p")
        spice.command("linearize v(out)")
        spice.command("wrdata out.txt v(out)")
    finally:
        spice.close()
    return edges.Waveforms(tmp_path / "out.txt", ["v(out)"]).read()


def test_white_source_level_in_ngspice(tmp_path):
    white = 4e-24
    data = source_run(tmp_path, (white, 0.0, 1.0), 20e-12, 1e-6)
    power = noise.sampled_power(data["time"], data["v(out)"], 50e6, 2e9)
    assert abs(noise.db(power, white * (2e9 - 50e6))) < 0.6


def test_flicker_source_level_in_ngspice(tmp_path):
    flicker = 1e-15
    data = source_run(tmp_path, (0.0, flicker, 1.0), 20e-12, 4e-6)
    power = noise.sampled_power(data["time"], data["v(out)"], 100e6, 10e9)
    assert abs(noise.db(power, flicker * math.log(100))) < 0.8
