"""The noise_static and jitter benches of the delay line, command benches on its flat extracted netlist."""

import argparse
import math
import os
import re
import resource
import sys

import numpy as np

from bandspread.bench import edges, noise
from bandspread.bench.edges import EdgeError, STAGES
from bandspread.bench.line import (MAX_STEP, START_STEP, START_TABLE, BenchError, Ngspice, Transient, corner_settings,
                                   line_body, lock, lock_result, note, show)
from bandspread.bench.lock_search import SearchError, start_point, start_row
from bandspread.bench.noise import NoiseError
from bandspread.netlist import noise as cuts
from bandspread.netlist.noise import NoiseNetlistError

# sample step of the noise sources, the largest of the step study's list within 1 dB of .noise (make noise-step);
# the study sets another through STEP_SETTING
STEP = 20e-12
STEP_SETTING = "BANDSPREAD_NOISE_STEP"
# the sources' seeds, the same at every corner: the n-th source of the line takes SEED + n, the static stage SEED
SEED = 1
# the band of the density fit, from the jitter record's length up; the static study's band, judged in two parts so
# that the step shows in the upper one, where the stage's own roll-off leaves little of the whole; its record; the
# .noise and ac sweep, which spans both bands
BAND = (10e6, 10e9)
PARTS = ((50e6, 1e9), (1e9, 10e9))
SWEEP = (1e6, 1e11)
POINTS_PER_DECADE = 20
STATIC_RECORD = 2e-6
STATIC_SKIP = 20e-9
STATIC_STEP = 10e-12
# the jitter record: windows of WINDOW edges of tap 16, both senses, each sense held against its own mean in each
# window; the record with every source takes WINDOWS of them and the one with the stage sources alone one
WINDOW = 100
WINDOWS = 3
# the stage outputs ahead of tap 16 whose sources add up in its jitter: front stage and stages 1 to 16
AHEAD = STAGES + 1
# the feedback that holds the cut stage at its switching point: a short at dc, open across the sweep
FEEDBACK = "lcut cout cin 1e6\nccut cin 0 1"
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$")


def step():
    value = os.environ.get(STEP_SETTING)
    if not value:
        return STEP
    try:
        chosen = float(value)
    except ValueError:
        raise BenchError(f"{STEP_SETTING} is not a number: {value!r}") from None
    if not 1e-13 <= chosen <= 1e-9:
        raise BenchError(f"{STEP_SETTING} = {chosen:g} s lies outside 0.1 ps to 1 ns")
    return chosen


def sweep():
    decades = math.log10(SWEEP[1] / SWEEP[0])
    return f"dec {POINTS_PER_DECADE} {SWEEP[0]:g} {SWEEP[1]:g}", round(decades * POINTS_PER_DECADE) + 1


def netlist_text(settings):
    return settings["netlist"].read_text()


def stage_circuit():
    return "\n".join([
        "xcut cin cout vbn_c vbp_c vdd_c 0 stage_cut",
        FEEDBACK,
        "vdd_c vdd_c 0 dc {vdd}",
        "vbp_c vbp_c 0 dc {vbp_stage}",
        "vbn_c vbn_c 0 dc {vbn_stage}",
        "izc 0 cout dc 0 ac 0",
        "vdum dum 0 dc 0 ac 1",
        "cdum dum 0 1f",
    ])


def role_circuit(role):
    """The role's devices on ideal sources, the drain current sensed as a voltage of one volt per ampere."""
    gate = "d" if cuts.ROLES[role][0] == cuts.drain(role) else "g"
    lines = [f"x{role} d_{role} {gate}_{role} s_{role} s_{role} {role}_test",
             f"vd_{role} d_{role} 0 dc {{vd_{role}}}",
             f"vs_{role} s_{role} 0 dc {{vs_{role}}}",
             f"h_{role} h_{role} 0 vd_{role} 1"]
    if gate == "g":
        lines.append(f"vg_{role} g_{role} 0 dc {{vg_{role}}}")
    return "\n".join(lines)


def role_voltages(role, bias, control, vdd):
    """Drain, gate and source of a role at the line's lock point."""
    gate, channel = cuts.ROLES[role]
    value = {"vbp": bias["vbp"], "vbn": bias["vbn"], "xbias_fd": bias["xbias_fd"], "vctrl": control, "vdd": vdd,
             "vss": 0.0}
    return {"vd": value[cuts.drain(role)], "vg": value[gate], "vs": value[cuts.rail(role)]}


class Session:
    """The bench's ngspice process with the analyses that it runs between transients."""

    def __init__(self, spice):
        self.spice = spice
        self.noise_runs = 0

    def values(self, names):
        lines = self.spice.command("print " + " ".join(names))
        found = {}
        for line in lines:
            match = PRINTED.match(line)
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in names if name.lower() not in found]
        if missing:
            raise BenchError(f"ngspice printed no {', '.join(missing)}")
        return {name: found[name.lower()] for name in names}

    def alterparams(self, values):
        for name, value in values.items():
            self.spice.command(f"alterparam {name} = {value:.9g}")
        self.spice.command("reset")

    def sweep(self, command, what):
        lines = self.spice.command(f"{command} {sweep()[0]}")
        if not any("No. of Data Rows" in line for line in lines):
            raise BenchError(f"{what} gave no data: {''.join(lines[-3:]).strip()}")

    def read(self, name, vector, what):
        """One vector of the current plot across the sweep, through a wrdata file."""
        path = self.spice.workdir / name
        if path.exists():
            path.unlink()
        self.spice.command(f"wrdata {name} {vector}")
        data = edges.Waveforms(path, [vector], scale="frequency").read()
        if len(data["frequency"]) != sweep()[1]:
            raise BenchError(f"{what}: {len(data['frequency'])} points where the sweep has {sweep()[1]}")
        return data["frequency"], data[vector]

    def noise(self, output, name):
        """Output density (V^2/Hz) of a .noise run across the sweep."""
        what = f".noise of v({output})"
        self.sweep(f"noise v({output}) vdum", what)
        self.noise_runs += 1
        self.spice.command(f"setplot noise{2 * self.noise_runs - 1}")
        frequency, density = self.read(name, "onoise_spectrum", what)
        return frequency, density ** 2

    def impedance(self, source, output, name):
        """Magnitude of the impedance at `output` from an ac run with `source` at one ampere."""
        what = f"ac at {output}"
        self.spice.command(f"alter {source} acmag = 1")
        self.sweep("ac", what)
        self.spice.command(f"let zmag = abs(v({output}))")
        found = self.read(name, "zmag", what)
        self.spice.command(f"alter {source} acmag = 0")
        return found


def stage_density(session):
    """Current density at the cut stage's output and the pieces that make it."""
    frequency, voltage = session.noise("cout", "stage_noise.txt")
    again, impedance = session.impedance("izc", "cout", "stage_ac.txt")
    if not np.allclose(frequency, again, rtol=1e-9):
        raise BenchError(".noise and ac of the cut stage ran on different frequencies")
    current = noise.current_density(voltage, impedance)
    white, flicker, alpha = noise.fit(frequency, current, *BAND)
    return {"frequency": frequency, "voltage": voltage, "impedance": impedance, "current": current,
            "fit": (white, flicker, alpha)}


def role_density(session, role):
    frequency, current = session.noise(f"h_{role}", f"{role}_noise.txt")
    return noise.fit(frequency, current, *BAND)


def write_source(path, count, seed, fit, nt):
    """A source's samples from its seed and fit, as time and value rows for ngspice's filesource; None writes a
    source that stays at zero."""
    values = np.zeros(count) if fit is None else noise.sequence(count, seed, *fit, nt)
    np.savetxt(path, np.column_stack([nt * np.arange(count), values]), fmt="%.6e")


def write_sources(folder, fits, count, nt):
    """Every source of the line, each from its group's fit; fits of None write quiet sources."""
    for index, (name, group, _, _) in enumerate(cuts.sources()):
        write_source(folder / f"noise_{name}.txt", count, SEED + 1 + index, fits and fits[group], nt)


def density_figures(group, fit):
    """A fit as printed: white and 1 GHz flicker densities in pA/sqrt(Hz), and the flicker exponent."""
    white, flicker, alpha = fit
    return {f"{group}_white_pa": math.sqrt(white) * 1e12, f"{group}_flicker_pa": math.sqrt(flicker * 1e9 ** -alpha) * 1e12,
            f"{group}_alpha": alpha}


# noise_static

def static_deck(settings, text):
    control, _ = start_point(start_row(START_TABLE, settings["corner"]), settings["period"])
    roles = ("ctrl_n", "diode_p", "mirror_p", "diode_n")
    lines = [f"* delay line noise_static bench, {settings['corner']}", f'.include "{settings["header"]}"',
             cuts.cut_stage(text), *(cuts.role_test(text, role) for role in roles),
             "* the bias at the start table's control, floor off",
             f"vctrl_b vctrl_b 0 dc {control:.6f}",
             "vdd_b vdd_b 0 dc {vdd}",
             "xctrl_n vbp_b vctrl_b 0 0 ctrl_n_test",
             "xdiode_p vbp_b vbp_b vdd_b vdd_b diode_p_test",
             "xmirror_p vbn_b vbp_b vdd_b vdd_b mirror_p_test",
             "xdiode_n vbn_b vbn_b 0 0 diode_n_test",
             "* the stage at its switching point",
             stage_circuit(),
             *cuts.source_lines("stage", "stage", "cout", "0"), cuts.source_model("stage"),
             ".param vbp_stage=0 vbn_stage=0 on_stage=0",
             ".option method=gear", ".control", "set num_threads=1", ".endc", ".end"]
    return "\n".join(lines) + "\n", control


def noise_static(settings):
    text = netlist_text(settings)
    deck_text, control = static_deck(settings, text)
    deck = settings["dir"] / "noise_static.sp"
    deck.write_text(deck_text)
    nt = step()
    source = settings["dir"] / "noise_stage.txt"
    write_source(source, 2, SEED, None, nt)
    spice = Ngspice(deck, settings["dir"])
    try:
        session = Session(spice)
        spice.command("op")
        bias = session.values(["v(vbp_b)", "v(vbn_b)"])
        session.alterparams({"vbp_stage": bias["v(vbp_b)"], "vbn_stage": bias["v(vbn_b)"]})
        density = stage_density(session)

        stop = STATIC_SKIP + STATIC_RECORD
        write_source(source, math.ceil(stop / nt) + 2, SEED, density["fit"], nt)
        session.alterparams({"on_stage": 1})
        lines = spice.command(f"tran {STATIC_STEP:g} {stop:.6e} 0 {STATIC_STEP:g}")
        if not any("No. of Data Rows" in line for line in lines):
            raise BenchError(f"the static transient did not finish: {''.join(lines[-3:]).strip()}")
        spice.command("linearize v(cout)")
        path = settings["dir"] / "static.txt"
        if path.exists():
            path.unlink()
        spice.command(f"wrdata {path.name} v(cout)")
        record = edges.Waveforms(path, ["v(cout)"]).read()
    finally:
        spice.close()

    parts = []
    for low, high in PARTS:
        sampled = noise.sampled_power(record["time"], record["v(cout)"], low, high, skip=STATIC_SKIP)
        simulated = noise.band_power(density["frequency"], density["voltage"], low, high)
        parts.append((noise.db(sampled, simulated), sampled, simulated))
    white, flicker, alpha = density["fit"]
    resistance, capacitance = noise.pole(density["frequency"], density["impedance"])
    ktc = noise.thermal(settings["temp"], capacitance)
    excess = white * resistance / (4 * noise.BOLTZMANN * (settings["temp"] + noise.KELVIN))
    white_out = noise.band_power(density["frequency"], white * density["impedance"] ** 2, *SWEEP)
    figures = {"noise_db": [part[0] for part in parts]}
    for name, (difference, sampled, simulated) in zip(("low", "high"), parts):
        figures.update({f"noise_{name}_db": difference, f"noise_{name}_tran_uv": math.sqrt(sampled) * 1e6,
                        f"noise_{name}_ac_uv": math.sqrt(simulated) * 1e6})
    return figures | {"noise_step_ps": nt * 1e12,
            **density_figures("stage", density["fit"]), "stage_res_kohm": resistance * 1e-3, "stage_cap_ff": capacitance * 1e15,
            "ktc_uv": math.sqrt(ktc) * 1e6, "stage_excess": excess, "hand_white_uv": math.sqrt(ktc * excess) * 1e6,
            "noise_white_uv": math.sqrt(white_out) * 1e6, "static_control": control,
            "static_vbp": bias["v(vbp_b)"], "static_vbn": bias["v(vbn_b)"]}


# jitter

def no_klu(body):
    """The test circuit on ngspice's own solver, since its .noise does not run on KLU and an option given at the
    prompt does not outlast a reset."""
    lines = body.splitlines()
    options = [i for i, line in enumerate(lines) if line.lower().startswith(".option") and " klu" in line.lower()]
    if len(options) != 1:
        raise BenchError(f"the test circuit has {len(options)} .option lines with klu, where the bench expects one")
    lines[options[0]] = re.sub(r"\s+klu\b", "", lines[options[0]], flags=re.I)
    return "\n".join(lines)


def jitter_deck(settings, text):
    netlist = settings["dir"] / "line_noise.spice"
    netlist.write_text(cuts.noisy_line(text))
    roles = list(cuts.ROLES)
    values = ["vbp_stage=0", "vbn_stage=0"]
    for role in roles:
        values += [f"vd_{role}=0", f"vg_{role}=0", f"vs_{role}=0"]
    lines = [f"* delay line jitter bench, {settings['corner']}", f'.include "{settings["header"]}"',
             f'.include "{netlist}"', cuts.cut_stage(text), *(cuts.role_test(text, role) for role in roles),
             no_klu(line_body(header=settings["header"])), "* the stage at its switching point", stage_circuit(),
             "* each bias role on its own sources", *(role_circuit(role) for role in roles),
             cuts.quiet_params(), ".param " + " ".join(values), ".end"]
    return "\n".join(lines) + "\n"


def record_periods(settle, windows):
    return math.ceil(START_STEP + settle + windows * WINDOW / 2 + 2)


def jitter_record(session, settings, control, params, settle, windows):
    """One transient with the sources that `params` switch on: the line stepped to the lock control, `settle`
    periods, then `windows` windows of tap 16 edges. Its tap 16 edges after the settling and the data."""
    session.alterparams(params)
    period = settings["period"]
    start = START_STEP + settle
    wanted = windows * WINDOW
    periods = record_periods(settle, windows)
    transient = Transient(session.spice, settings, periods, MAX_STEP, extra=(f"v(xdut.n{cuts.STAGE})",))
    transient.run_to(START_STEP)
    transient.alter(control)
    transient.run_to(periods)
    data = transient.read()
    found = data["edges"][STAGES]
    picked = {sense: found[sense][found[sense] > start * period] for sense in edges.SENSES}
    count = sum(len(values) for values in picked.values())
    if min(len(values) for values in picked.values()) < wanted // 2:
        raise BenchError(f"{count} edges of tap 16 after {start:.1f} periods, where the bench needs {wanted // 2} "
                         "of each sense")
    return picked, data, transient.periods


def slew(data, vdd, after):
    """Mean magnitude of the slope of the middle stage's output at half the supply, after `after` seconds."""
    time, values = data["time"], data["extra"][f"v(xdut.n{cuts.STAGE})"]
    level = values - vdd / 2
    index = np.flatnonzero((level[:-1] * level[1:] < 0) & (time[:-1] > after))
    if len(index) < 4:
        raise BenchError(f"stage {cuts.STAGE} crosses half the supply {len(index)} times in the record")
    return float(np.mean(np.abs(np.diff(values)[index] / np.diff(time)[index])))


def drift(picked, period):
    """Difference of the mean edge offset between the second and first half of the record, both senses."""
    halves = []
    for sense in edges.SENSES:
        offsets = picked[sense] - period * np.arange(len(picked[sense]))
        middle = len(offsets) // 2
        halves.append(offsets[middle:].mean() - offsets[:middle].mean())
    return float(np.mean(halves))


def jitter_bench(settings):
    text = netlist_text(settings)
    deck = settings["dir"] / "jitter.sp"
    deck.write_text(jitter_deck(settings, text))
    write_sources(settings["dir"], None, 2, step())
    spice = Ngspice(deck, settings["dir"])
    figures = {}
    try:
        session = Session(spice)
        extra = ("v(xdut.vbp)", "v(xdut.vbn)", "v(xdut.xbias_fd)")
        found, measured, used = lock(settings, spice, MAX_STEP, extra=extra)
        figures["lock_periods"] = used["periods"]
        result, reason = lock_result(found, measured, settings["period"])
        if result is None:
            note(f"no jitter figure: {reason}")
            return figures
        control = found.control
        bias = {name[len("v(xdut."):-1]: value for name, value in result["means"].items()}
        figures["vctrl_lock"] = control

        voltages = {"vbp_stage": bias["vbp"], "vbn_stage": bias["vbn"]}
        for role in cuts.ROLES:
            for name, value in role_voltages(role, bias, control, settings["vdd"]).items():
                voltages[f"{name}_{role}"] = value
        session.alterparams(voltages)
        density = stage_density(session)
        densities = {role: role_density(session, role) for role in cuts.ROLES}

        nt = step()
        settle = max(used["spans"])
        count = math.ceil(record_periods(settle, WINDOWS) * settings["period"] / nt) + 2
        write_sources(settings["dir"], {"stage": density["fit"], **densities}, count, nt)
        params = {f"on_{group}": 1 for group in cuts.SOURCES}
        picked, data, periods = jitter_record(session, settings, control, params, settle, WINDOWS)
        rms, count = noise.jitter(picked["rise"], picked["fall"], settings["period"], WINDOW)
        after = data["time"][0] + (START_STEP + settle) * settings["period"]
        stage_slew = slew(data, settings["vdd"], after)
        figures["jitter_drift_ps"] = drift(picked, settings["period"]) * 1e12

        quiet_bias = {**params, **{f"on_{role}": 0 for role in cuts.ROLES}}
        alone, _, more = jitter_record(session, settings, control, quiet_bias, settle, 1)
        stage_rms, _ = noise.jitter(alone["rise"], alone["fall"], settings["period"], WINDOW)
    finally:
        spice.close()

    band = noise.band_power(density["frequency"], density["voltage"], *BAND)
    figures.update({
        "jitter_rms_ps": noise.upper_bound(rms, count) * 1e12, "jitter_rms_raw_ps": rms * 1e12, "edges": count,
        "jitter_stage_ps": stage_rms * 1e12, "jitter_bias_ps": noise.share(rms, stage_rms) * 1e12,
        "jitter_bias_share_pct": 100 * noise.share(rms, stage_rms) ** 2 / rms ** 2 if rms > 0 else 0.0,
        "jitter_periods": periods + more, "noise_step_ps": nt * 1e12, **density_figures("stage", density["fit"]),
        "stage_noise_uv": math.sqrt(band) * 1e6, "stage_slew_v_per_ns": stage_slew * 1e-9,
        "stage_jitter_ps": stage_rms / math.sqrt(AHEAD) * 1e12,
        "hand_stage_jitter_ps": math.sqrt(band) / stage_slew * 1e12,
    })
    for role, fit in densities.items():
        figures.update(density_figures(role, fit))
    figures.update({"bias_vbp": bias["vbp"], "bias_vbn": bias["vbn"], "bias_fd": bias["xbias_fd"]})
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bandspread.bench")
    parser.add_argument("bench", choices=("noise_static", "jitter"))
    args = parser.parse_args(argv)
    try:
        settings = corner_settings()
        try:
            settings["temp"] = float(os.environ.get("SIGNOFF_TEMP", ""))
        except ValueError:
            raise BenchError(f"SIGNOFF_TEMP is not a number: {os.environ.get('SIGNOFF_TEMP')!r}") from None
        figures = noise_static(settings) if args.bench == "noise_static" else jitter_bench(settings)
        for name, value in figures.items():
            for one in value if isinstance(value, list) else [value]:
                show(name, one)
        return 0
    except (BenchError, EdgeError, SearchError, NoiseError, NoiseNetlistError) as error:
        print(f"bandspread.bench {args.bench}: {error}", file=sys.stderr)
        return 1
    finally:
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        note(f"ngspice CPU {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
