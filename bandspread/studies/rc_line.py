"""The line's RC extraction at one corner: the shares of its resistance, and a reduced netlist held against it.

    python -m bandspread.studies.rc_line shares RC_NETLIST [--corner C]
    python -m bandspread.studies.rc_line check RC_NETLIST REDUCED [--corner C] [--lock V]

shares runs the top of the control range on the netlist as extracted and with each group of resistors shorted
(GROUPS); a group's share is how much faster the line gets. check runs the two netlists side by side at the top, at
the lock point and at the bottom, and compares every edge of taps 1 to 16 after a rising and after a falling edge of
tap 0 three periods before the end; it fails when any edge moves by more than LIMIT of the period. Every run starts
from the operating point at the top of the range and sets the control after one period, as the benches do. Both
print the ngspice CPU per period of every netlist. Decks take the corner's models as the sizing study writes them and the bench's test
circuit, which solves with KLU.
"""

import argparse
import concurrent.futures
import math
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

from bandspread.bench.line import line_body
from bandspread.netlist import fingers
from bandspread.netlist.reduce import ReduceError, short_nets
from bandspread.studies import sizing

STAGES = 16
GROUPS = {
    "internal nodes": ("x*_np", "x*_nn"),
    "stage nodes and taps": ("clk", "n[0-9]*", "nload", "tap*"),
    "rails and bias nets": ("vdd", "vss", "vbn", "vbp"),
}
# an edge may move by this share of the period between the two netlists
LIMIT = 0.001
# periods of each run: the top and the lock point settle in these, the bottom needs the floor to charge
PERIODS = {"top": 16, "lock": 30, "bottom": 100}


class StudyError(RuntimeError):
    pass


def chains(vmid, start, label):
    """Edge times of taps 0 to 16 after the first rising (r) and falling (f) edge of tap 0 after `start`; each tap
    at its next crossing after the tap before it. ngspice keeps a measure to seven digits, 0.1 ps near 200 ns, so
    each tap's edge is measured as its delay from tap 0, kept to 1 fs up to 10 ns, and printed whole."""
    lines = []
    for chain, first in (("r", "rise"), ("f", "fall")):
        lines.append(f"meas tran {label}{chain}0 when v(tap0)={vmid} {first}=1 td={start:g}")
        for k in range(1, STAGES + 1):
            odd = k % 2
            sense = ("fall" if odd else "rise") if first == "rise" else ("rise" if odd else "fall")
            lines.append(f"meas tran {label}{chain}{k} when v(tap{k})={vmid} {sense}=1 td=$&{label}{chain}{k - 1}")
            lines.append(f"meas tran d{chain}{k} trig v(tap0) val={vmid} {first}=1 td={start:g} "
                         f"targ v(tap{k}) val={vmid} {sense}=1 td=$&{label}{chain}{k - 1}")
        lines.append(f"print {label}{chain}0 " + " ".join(f"d{chain}{k}" for k in range(1, STAGES + 1)))
    return lines


def deck(corner, netlist, vctrl, periods):
    params = corner["params"]
    period = 1 / params["fclk"]
    vmid = corner["vdd"] / 2
    # the chains start three periods before the end, which holds a slow end of up to two periods
    start = (periods - 3) * period
    head = [
        f"* rc line study, {corner['name']}",
        sizing.model_lines("sky130", corner),
        f".param vdd={corner['vdd']} fclk={params['fclk']} tap_load={params['tap_load']} "
        f"ctrl_margin={params['ctrl_margin']}",
        f".temp {corner['temp']}",
        f'.include "{netlist}"',
        line_body(),
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        # from the operating point at the top of the range, as the benches start, the control set after one period
        f"stop when time = {period:g}",
        f"tran 2p {periods * period:g} 0 10p",
        f"alter vctrl dc = {vctrl:.6f}",
        "resume",
        *chains(vmid, start, "e"),
        ".endc",
        ".end",
    ]
    return "\n".join(head) + "\n"


EDGE = re.compile(r"(e[rf]0|d[rf]\d+) = (.*)")


def edges(text):
    """The two chains of 17 edge times read from ngspice's output, each tap as tap 0's edge plus its delay; a missing
    or unread edge is an error."""
    found = {}
    for line in text.splitlines():
        match = EDGE.fullmatch(line.strip())
        if not match:
            continue
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise StudyError(f"edge {match[1]} was not measured: {match[2]!r}") from None
    names = [name for c in ("r", "f") for name in [f"e{c}0"] + [f"d{c}{k}" for k in range(1, STAGES + 1)]]
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"no edge {', '.join(missing[:4])}{' and more' if len(missing) > 4 else ''} in the output")
    return {f"e{c}": [found[f"e{c}0"]] + [found[f"e{c}0"] + found[f"d{c}{k}"] for k in range(1, STAGES + 1)]
            for c in ("r", "f")}


def run(corner, netlist, vctrl, periods):
    """Edge times and the ngspice CPU per period of one run; ngspice works in a folder of its own, so the netlist is
    named by its whole path."""
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise StudyError(f"no netlist {netlist}")
    with tempfile.TemporaryDirectory() as workdir:
        path = Path(workdir) / "deck.sp"
        path.write_text(deck(corner, netlist, vctrl, periods))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True, text=True,
                                timeout=7200)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    if result.returncode != 0:
        raise StudyError(f"ngspice failed on {netlist}: {(result.stdout + result.stderr)[-600:]}")
    try:
        return edges(result.stdout), cpu / periods
    except StudyError as error:
        raise StudyError(f"{netlist} at {vctrl:.4f} V over {periods} periods: {error}") from None


def line_delay(found):
    return found["er"][STAGES] - found["er"][0]


def worst_shift(first, second, period):
    """The largest move of an edge of taps 1 to 16, relative to its tap 0 edge, in % of the period, and where."""
    worst = (-1.0, None)
    for chain in ("er", "ef"):
        for k in range(1, STAGES + 1):
            shift = abs((second[chain][k] - second[chain][0]) - (first[chain][k] - first[chain][0])) / period * 100
            if shift > worst[0]:
                worst = (shift, f"tap {k} after a {'rising' if chain == 'er' else 'falling'} tap 0")
    return worst


def passes(shift):
    return shift <= LIMIT * 100


def corner_named(name):
    found = [c for c in sizing.corners("sky130") if c["name"] == name]
    if not found:
        raise StudyError(f"no corner {name} in the sky130 limits")
    return found[0]


def shares(netlist, corner, jobs):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"no RC netlist {netlist}")
    top = corner["vdd"] - corner["params"]["ctrl_margin"]
    models = fingers.mos_models("sky130")
    with tempfile.TemporaryDirectory() as folder:
        variants = {"as extracted": netlist}
        for name, patterns in GROUPS.items():
            text, count = short_nets(netlist.read_text(), models, patterns)
            path = Path(folder) / f"{name.split()[0]}.spice"
            path.write_text(text)
            variants[f"{name} shorted ({count} resistors)"] = path
        with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
            futures = {name: pool.submit(run, corner, path, top, PERIODS["top"]) for name, path in variants.items()}
            results = {name: future.result() for name, future in futures.items()}
    base = line_delay(results["as extracted"][0])
    rows = ["| netlist | fast end (ns) | share (ps) | ngspice CPU per period (s) |", "|---|---|---|---|"]
    for name, (found, cpu) in results.items():
        delay = line_delay(found)
        rows.append(f"| {name} | {delay * 1e9:.4f} | {(base - delay) * 1e12:.0f} | {cpu:.2f} |")
    return "\n".join(rows)


def check(netlist, reduced, corner, lock, jobs):
    for path in (netlist, reduced):
        if not Path(path).is_file():
            raise StudyError(f"no netlist {path}")
    period = 1 / corner["params"]["fclk"]
    margin = corner["params"]["ctrl_margin"]
    points = {"top": corner["vdd"] - margin, "lock": lock, "bottom": margin}
    with concurrent.futures.ProcessPoolExecutor(jobs) as pool:
        futures = {(point, which): pool.submit(run, corner, path, points[point], PERIODS[point])
                   for point in points for which, path in (("full", netlist), ("reduced", reduced))}
        results = {key: future.result() for key, future in futures.items()}
    rows = ["| point | vctrl (V) | line delay, RC (ns) | reduced (ns) | largest edge move (% of period) | edge "
            "| CPU per period, RC (s) | reduced (s) |", "|---|---|---|---|---|---|---|---|"]
    passed = True
    for point, value in points.items():
        (full, full_cpu), (small, small_cpu) = results[(point, "full")], results[(point, "reduced")]
        shift, where = worst_shift(full, small, period)
        passed &= passes(shift)
        rows.append(f"| {point} | {value:.4f} | {line_delay(full) * 1e9:.4f} | {line_delay(small) * 1e9:.4f} | "
                    f"{shift:.3f} | {where} | {full_cpu:.2f} | {small_cpu:.2f} |")
    return "\n".join(rows), passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.studies.rc_line")
    sub = parser.add_subparsers(dest="command", required=True)
    one = sub.add_parser("shares")
    one.add_argument("netlist")
    two = sub.add_parser("check")
    two.add_argument("netlist")
    two.add_argument("reduced")
    two.add_argument("--lock", type=float, required=True, metavar="VOLTS")
    for command in (one, two):
        command.add_argument("--corner", default="ss_n40C_1v62")
        command.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        corner = corner_named(args.corner)
        if args.command == "shares":
            print(shares(args.netlist, corner, args.jobs))
            return 0
        table, passed = check(args.netlist, args.reduced, corner, args.lock, args.jobs)
        print(table)
        if not passed:
            print(f"rc_line: an edge moves by more than {LIMIT * 100:g} % of the period", file=sys.stderr)
            return 1
        return 0
    except (StudyError, ReduceError, sizing.SizingError) as error:
        print(f"rc_line: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
