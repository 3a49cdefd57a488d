"""The range and lock benches of the delay line, run by signoff as command benches (python3 -m bandspread.bench)."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from bandspread.bench import edges, lock_search
from bandspread.bench.edges import EdgeError, STAGES, TAPS
from bandspread.bench.lock_search import COLUMNS, NOISE, SearchError, bracket, search, start_point, start_row

ROOT = Path(__file__).resolve().parents[2]
LINE = ROOT / "benches" / "line.sp"
START_TABLE = ROOT / "benches" / "lock_start.csv"

# the lock residual, as a share of the period
RESIDUAL = 0.001
MAX_STEP = 10e-12
TIME_STEP = 2e-12

# period counts: the first look at the edges after a step of the control and from the operating point, the
# limits at the top, at the bottom after the step, and at each control voltage of the lock search
FIRST_LOOK = 4
TOP_LOOK = 2
TOP_PERIODS = 16
BOTTOM_PERIODS = 80
LOCK_PERIODS = 40
# the bottom is looked at every few periods, since each look writes and reads the whole transient so far
BOTTOM_STEP = 4
# the lock's first control is set this far into the transient, in periods, before the clock's first edge at 0.1
START_STEP = 0.05
LOCK_TRANSIENTS = 5
# the start table's search, from the middle of the range
FULL_SEARCH = "BANDSPREAD_LOCK_SEARCH"
FULL_TRANSIENTS = 10
MEASURED = 2
# the bias answers a step of the control over a few periods, and the first periods after a small step agree only
# because it has not moved yet, so the rows compared start this many periods after the step, and the line counts
# as settled after this many successive agreements
QUIET = 2
AGREEMENTS = 2
# successive periods agree within half the lock residual, so that what is left of the bias's drift stays well
# inside the residual that the lock search must meet
AGREEMENT = RESIDUAL / 2
# the last periods of the range transient in which every tap must swing fully
SWING_PERIODS = 2

# the clock's share of the period spent high, where a run does not set it
CLK_DUTY = 0.5
CLK_DUTY_PARAM = re.compile(r"^\s*\.param\b.*\bclk_duty\s*=", re.I | re.M)

TAP_NAMES = [f"tap{k}" for k in range(TAPS)]
SUPPLY = "i(vdd)"
ERROR = re.compile(r"error|no such command|no such file|no circuit loaded|not available|aborted|timestep too small|singular matrix|"
                   r"cannot|could not|unknown", re.I)


class BenchError(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set; the bench runs under signoff sim or signoff run")
    return value


def corner_settings():
    found = {"corner": setting("CORNER"), "dir": Path(setting("DIR")), "header": Path(setting("HEADER")),
             "netlist": Path(setting("NETLIST"))}
    for name in ("VDD", "FCLK", "CTRL_MARGIN"):
        try:
            found[name.lower()] = float(setting(name))
        except ValueError:
            raise BenchError(f"SIGNOFF_{name} is not a number: {os.environ[f'SIGNOFF_{name}']!r}") from None
    for key in ("header", "netlist"):
        if not found[key].is_file():
            raise BenchError(f"no {key} file {found[key]}")
    return with_control_range(found)


def with_control_range(settings):
    """The settings with the clock period and the control range that vdd, fclk and ctrl_margin give."""
    settings["period"] = 1 / settings["fclk"]
    settings["low"] = settings["ctrl_margin"]
    settings["high"] = settings["vdd"] - settings["ctrl_margin"]
    return settings


def corner_run(corner, workdir, header, netlist):
    """Settings of a corner of the limits tables for a run outside signoff, in `workdir`."""
    return with_control_range({"corner": corner["name"], "dir": Path(workdir), "header": Path(header),
                               "netlist": Path(netlist), "vdd": corner["vdd"], "fclk": corner["params"]["fclk"],
                               "ctrl_margin": corner["params"]["ctrl_margin"]})


def line_body(path=LINE, header=None):
    """The test circuit without its title line and closing .end, with the clock's duty cycle of 50 % unless the
    header sets clk_duty (signoff sim --at clk_duty=...)."""
    if not path.is_file():
        raise BenchError(f"no test circuit {path}")
    lines = path.read_text().splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    if header is not None and not Path(header).is_file():
        raise BenchError(f"no header {header}")
    if header is None or not CLK_DUTY_PARAM.search(Path(header).read_text()):
        lines.insert(0, f".param clk_duty = {CLK_DUTY}")
    return "\n".join(lines)


def run_deck(settings, title):
    return "\n".join([f"* {title}, {settings['corner']}", f'.include "{settings["header"]}"',
                      f'.include "{settings["netlist"]}"', line_body(header=settings["header"]), ".end"]) + "\n"


class Ngspice:
    """One ngspice process in pipe mode, driven command by command."""

    MARK = "@@done"

    def __init__(self, deck, workdir):
        self.workdir = Path(workdir)
        self.log = open(self.workdir / "ngspice.out", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=workdir, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        startup = self.command("set wr_singlescale", check=False) + self.command("set wr_vecnames", check=False)
        for line in startup:
            if ERROR.search(line):
                raise BenchError(f"ngspice could not load {deck}: {line.strip()}")

    def command(self, text, check=True):
        self.process.stdin.write(f"{text}\necho {self.MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended during {text!r}: {''.join(lines[-5:]).strip()}")
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        if check:
            for line in lines:
                if ERROR.search(line):
                    raise BenchError(f"ngspice, {text!r}: {line.strip()}")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
        self.log.close()


class Transient:
    """The one transient of a bench, run in pieces so that the bench can look at the edges between them.

    It starts from the operating point at the top of the range. Edges are counted from there, and at the top
    no stage misses one, whereas an operating point low in the range can swallow the first pulses.
    """

    def __init__(self, spice, settings, periods, max_step, extra=()):
        self.spice = spice
        self.extra = list(extra)
        self.period = settings["period"]
        self.vdd = settings["vdd"]
        self.stop = periods * self.period
        self.time = 0.0
        self.started = False
        self.max_step = max_step
        self.data_file = spice.workdir / "taps.txt"
        self.waveforms = edges.Waveforms(self.data_file, [f"v({n})" for n in TAP_NAMES] + [SUPPLY] + self.extra)
        spice.command(f"alterparam ctrl = {settings['high']:.6f}")
        spice.command("reset")
        spice.command("save " + " ".join([f"v({name})" for name in TAP_NAMES] + [SUPPLY] + self.extra))

    @property
    def periods(self):
        return self.time / self.period

    def run_to(self, periods):
        """Simulate up to `periods` periods, or to the end of the count; False once the count is used up."""
        target = min(periods * self.period, self.stop)
        if target <= self.time:
            return target < self.stop
        self.spice.command("delete all")
        if target < self.stop:
            self.spice.command(f"stop when time = {target:.6e}")
        if not self.started:
            lines = self.spice.command(f"tran {TIME_STEP:g} {self.stop:.6e} 0 {self.max_step:g}")
            self.started = True
        else:
            lines = self.spice.command("resume")
        text = "".join(lines)
        if target < self.stop and "condition met" not in text:
            raise BenchError(f"the transient did not reach {target:.4e} s: {text[-400:].strip()}")
        if target >= self.stop and "No. of Data Rows" not in text:
            raise BenchError(f"the transient did not finish: {text[-400:].strip()}")
        self.time = target
        return target < self.stop

    def alter(self, control):
        self.spice.command(f"alter vctrl dc = {control:.6f}")

    def read(self):
        if self.data_file.exists():
            self.data_file.unlink()
        self.spice.command(f"wrdata {self.data_file.name} " + " ".join(self.waveforms.names))
        data = self.waveforms.read()
        found = {"time": data["time"], "taps": [data[f"v({n})"] for n in TAP_NAMES], "supply": data[SUPPLY],
                 "extra": {name: data[name] for name in self.extra}}
        found["edges"] = [edges.crossings(found["time"], tap, self.vdd / 2) for tap in found["taps"]]
        found["table"] = edges.paired(found["edges"], self.period)
        return found


def settle(transient, since, limit, look=FIRST_LOOK, target=edges.rising_delays, step=1):
    """Run until successive delays of `target` launched after `since` agree as AGREEMENTS and AGREEMENT ask, looking
    every `step` periods; the data and the row, or None at the limit."""
    residual = AGREEMENT * transient.period
    periods = since / transient.period + look
    while True:
        more = transient.run_to(min(periods, limit))
        data = transient.read()
        delays = target(data["table"])
        launched = data["table"]["rise"][:len(delays), 0]
        after = np.flatnonzero(launched > since + QUIET * transient.period)
        index = edges.settled(delays, residual, first=after[0] + 1, runs=AGREEMENTS) if len(after) else None
        if index is not None:
            return data, index
        if not more or periods >= limit:
            return None
        periods += step


def settle_and_measure(transient, settings, since, limit, target=edges.lock_delays):
    """Settle after `since`, then run until two more periods have reached tap 16 on both edges."""
    found = settle(transient, since, limit, target=target)
    if found is None:
        return None
    data, index = found
    rows = list(range(index + 1, index + 1 + MEASURED))
    periods = transient.periods
    while True:
        table = data["table"]
        if all(len(table[sense]) > rows[-1] + 1 for sense in edges.SENSES):
            return measure(data, settings, rows, target)
        periods += 1
        if periods > limit:
            return None
        transient.run_to(periods)
        data = transient.read()


def measure(data, settings, rows, target=edges.lock_delays):
    period = settings["period"]
    rise = data["table"]["rise"]
    delays = target(data["table"])
    if len(delays) <= rows[-1]:
        raise EdgeError(f"edge {rows[-1] + 1} of tap 0 has not reached tap 16 on every edge that the lock judges")
    delays = delays[rows]
    errors = {sense: edges.tap_errors(data["table"][sense], rows, period) for sense in edges.SENSES}
    duties = []
    for k in range(TAPS):
        start = rise[rows[0], k]
        duties.append(edges.duty(data["edges"][k]["rise"], data["edges"][k]["fall"], start, start + MEASURED * period))
    start = rise[rows[0], 0]
    current = -edges.mean(data["time"], data["supply"], start, start + MEASURED * period)
    means = {name: edges.mean(data["time"], values, start, start + MEASURED * period)
             for name, values in data.get("extra", {}).items()}
    # the search judges the measured period farthest from one clock period, as the figure does
    farthest = delays[np.argmax(abs(delays - period))]
    signed = {sense: edges.signed_errors(data["table"][sense], rows, period) for sense in edges.SENSES}
    return {"delay": float(farthest), "residual": float(abs(farthest - period)), "errors": errors,
            "signed": signed, "duty": duties, "idd": current, "means": means, "rows": rows}


def top_of_range(transient):
    """Settle at the top of the range; the settled row's delay, or None within the count."""
    found = settle(transient, 0.0, TOP_PERIODS, look=TOP_LOOK)
    if found is None:
        return None
    data, index = found
    return edges.rising_delays(data["table"])[index]


def lock(settings, spice, max_step, start=None, count=LOCK_TRANSIENTS, extra=(), target=edges.lock_delays,
         partner=False):
    """The lock search, each control voltage set on the one running transient once the one before is measured.

    The search holds `target` to one period, by default the mean of the two tap 16 delays, where the loop's
    detector of both edges settles.
    """
    period = settings["period"]
    if start is None:
        control, slope = start_point(start_row(START_TABLE, settings["corner"]), period)
    else:
        control, slope = start
    # the operating point stays at the top, where no pulse is lost, and the control steps to the start before the
    # clock's first edge, since an alter before the first tran would move the operating point as well
    transient = Transient(spice, settings, (count + partner) * LOCK_PERIODS, max_step, extra)
    transient.run_to(START_STEP)
    measured = {}
    steps = {"count": 0, "spans": []}

    def run(value):
        since = transient.time
        transient.alter(value)
        steps["count"] += 1
        result = settle_and_measure(transient, settings, since, since / period + LOCK_PERIODS, target)
        if result is None:
            note(f"control {steps['count']} at {value:.6f} V: not settled within {LOCK_PERIODS} periods")
            return None
        steps["spans"].append(transient.periods - since / period)
        note(f"control {steps['count']} at {value:.6f} V: {result['delay'] * 1e9:.6f} ns, "
             f"{steps['spans'][-1]:.0f} periods")
        measured[value] = result
        return result["delay"]

    found = search(run, control, slope, settings["low"], settings["high"], period, RESIDUAL * period, count,
                   partner=partner)
    return found, measured, {"transients": steps["count"], "periods": transient.periods, "spans": steps["spans"]}


def lock_result(found, measured, period):
    """The measures at the lock and None, or None and the reason why the search gives no lock figure."""
    if not found.locked:
        return None, found.reason
    result = measured[found.control]
    if result["residual"] > RESIDUAL * period:
        return None, f"the residual of the measured periods is {result['residual'] * 1e12:.2f} ps"
    return result, None


def signed_lock(settings, title, extra=(), target=edges.lock_delays):
    """One lock search in the settings' folder: the control, the periods and the signed error of every tap edge at
    the lock with the extra vectors' means, or the reason why it did not lock."""
    deck = settings["dir"] / "lock.sp"
    deck.write_text(run_deck(settings, title))
    spice = Ngspice(deck, settings["dir"])
    try:
        found, measured, used = lock(settings, spice, MAX_STEP, extra=extra, target=target)
    finally:
        spice.close()
    result, reason = lock_result(found, measured, settings["period"])
    if result is None:
        return {"locked": False, "reason": reason}
    return {"locked": True, "control": found.control, "periods": used["periods"],
            "signed": {sense: [float(x) for x in result["signed"][sense]] for sense in edges.SENSES},
            "means": {name: float(value) for name, value in result["means"].items()}}


def range_bench(settings, spice, max_step):
    period = settings["period"]
    transient = Transient(spice, settings, TOP_PERIODS + BOTTOM_PERIODS, max_step)
    figures = {}
    fast = top_of_range(transient)
    if fast is None:
        note(f"the top of the range did not settle within {TOP_PERIODS} periods")
        return figures, transient.periods
    figures["delay_fast_ns"] = fast * 1e9

    step_time = transient.time
    transient.alter(settings["low"])
    try:
        found = settle(transient, step_time, step_time / period + BOTTOM_PERIODS, step=BOTTOM_STEP)
    except EdgeError as error:
        note(f"no delay_slow_ns: {error}")
        return figures, transient.periods
    if found is None:
        note(f"the bottom of the range did not settle within {BOTTOM_PERIODS} periods of the step")
        return figures, transient.periods
    data, index = found
    stop = transient.time
    short = [k for k in range(TAPS)
             if not edges.full_swing(data["time"], data["taps"][k], stop - SWING_PERIODS * period, stop, settings["vdd"])]
    if short:
        note(f"tap {short[0]} does not swing to within {edges.SWING_SHARE:.0%} of each rail in the last "
             f"{SWING_PERIODS} periods" + (f", nor do taps {' '.join(map(str, short[1:]))}" if short[1:] else ""))
        return figures, transient.periods
    figures["delay_slow_ns"] = edges.rising_delays(data["table"])[index] * 1e9
    return figures, transient.periods


def note(text):
    print(f"bandspread.bench: {text}", file=sys.stderr)


def show(name, value):
    print(f"{name} = {value:.6g}")


def show_lock(result, control):
    for k in range(STAGES):
        for sense in edges.SENSES:
            show("tap_error_pct", result["errors"][sense][k])
    for value in result["duty"]:
        show("duty_pct", value)
    show("idd_ma", result["idd"] * 1e3)
    for sense in edges.SENSES:
        show(f"tap16_{sense}_pct", result["signed"][sense][-1])
    show("lock_residual_ps", result["residual"] * 1e12)
    show("vctrl_lock", control)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bandspread.bench")
    parser.add_argument("bench", choices=("range", "lock"))
    parser.add_argument("--max-step", type=float, default=MAX_STEP, metavar="SECONDS")
    parser.add_argument("--control", type=float, metavar="VOLTS",
                        help="lock bench only: measure at this control voltage without a search, for step studies")
    args = parser.parse_args(argv)
    spice = None
    try:
        settings = corner_settings()
        deck = settings["dir"] / f"{args.bench}.sp"
        deck.write_text(run_deck(settings, f"delay line {args.bench} bench"))
        spice = Ngspice(deck, settings["dir"])
        if args.bench == "range":
            figures, periods = range_bench(settings, spice, args.max_step)
            for name, value in figures.items():
                show(name, value)
            show("range_periods", periods)
            return 0

        if args.control is not None:
            found, measured, used = lock(settings, spice, args.max_step, (args.control, None), 1)
            result = measured.get(lock_search.clamp(args.control, settings["low"], settings["high"]))
            if result is None:
                note(f"no figure at {args.control} V: {found.reason}")
                return 1
            show_lock(result, args.control)
            return 0
        if os.environ.get(FULL_SEARCH) == "full":
            start = ((settings["low"] + settings["high"]) / 2, None)
            found, measured, used = lock(settings, spice, args.max_step, start, FULL_TRANSIENTS, partner=True)
            for name, value in zip(COLUMNS[1:], (x for point in bracket(found.points, settings["period"],
                                                                         NOISE * RESIDUAL * settings["period"])
                                                 for x in point)):
                show(f"start_{name}", value * (1e9 if name.startswith("delay") else 1))
        else:
            found, measured, used = lock(settings, spice, args.max_step)
        show("lock_controls", used["transients"])
        show("lock_periods", used["periods"])
        result, reason = lock_result(found, measured, settings["period"])
        if result is None:
            note(f"no lock figure: {reason}")
            return 0
        show_lock(result, found.control)
        return 0
    except (BenchError, EdgeError, SearchError) as error:
        print(f"bandspread.bench {args.bench}: {error}", file=sys.stderr)
        return 1
    finally:
        if spice is not None:
            spice.close()
            used = resource.getrusage(resource.RUSAGE_CHILDREN)
            note(f"ngspice CPU {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
