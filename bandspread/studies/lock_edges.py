"""The lock on both edges of tap 16 against a first-order estimate from the rising-edge lock of the same sample.

python -m bandspread.studies.lock_edges RUN [--out DIR]

RUN is the folder of one run of the lock bench that signoff left (build/signoff/delay_line_sky130/spec/lock/
ss_125C_1v62_sample_12, say), whose header, cells and log the study reads, with the .spiceinit of that signoff run.
It locks that sample twice in folders of its own, on both edges as the bench does and on the rising edge of tap 16
alone, and the first must give the control and tap 16 figures that the bench printed in the sign-off. Moving the rising-edge lock until the
mean of the two tap 16 errors is zero moves tap k by k/16 of that mean, to first order, and the study holds the
lock on both edges to that estimate.
"""

import argparse
import concurrent.futures
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from bandspread.bench import edges, line as bench
from bandspread.bench.edges import SENSES, STAGES
from bandspread.studies import sizing

# largest difference allowed on any tap edge, in % of the period
LIMIT = 0.15
# the lock on both edges against the bench's run of the same sample: control in V, tap 16 errors in %
SAME = {"vctrl_lock": 1e-6, "tap16_rise_pct": 1e-3, "tap16_fall_pct": 1e-3}
SAMPLE = re.compile(r"^(?P<corner>\w+?)(_sample_(?P<sample>\d+))?$")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
TARGETS = {"both": edges.lock_delays, "rising": edges.rising_delays}


class SplitError(RuntimeError):
    pass


def checked(signed):
    """The signed errors of both senses as arrays of 16 finite values."""
    found = {}
    for sense in SENSES:
        if sense not in signed:
            raise SplitError(f"no {sense} errors")
        values = np.asarray(signed[sense], dtype=float)
        if values.shape != (STAGES,) or not np.all(np.isfinite(values)):
            raise SplitError(f"the {sense} errors are not {STAGES} finite values: {signed[sense]!r}")
        found[sense] = values
    return found


def estimate(rising):
    """Signed errors of the lock on both edges from those of the rising-edge lock: tap k less k/16 of the mean of
    the two tap 16 errors."""
    rising = checked(rising)
    mean = (rising["rise"][-1] + rising["fall"][-1]) / 2
    share = np.arange(1, STAGES + 1) / STAGES
    return {sense: rising[sense] - share * mean for sense in SENSES}


def largest_difference(first, second):
    """Largest magnitude of first less second over every tap edge, with its tap and sense."""
    first, second = checked(first), checked(second)
    values = np.concatenate([first[sense] - second[sense] for sense in SENSES])
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), index % STAGES + 1, SENSES[index // STAGES]


def compare(both, rising):
    """The largest difference between the lock on both edges and the estimate from the rising-edge lock, its tap
    and sense, and whether it lies within LIMIT."""
    difference, tap, sense = largest_difference(both, estimate(rising))
    return difference, tap, sense, difference <= LIMIT


def sample_run(folder):
    """Corner, sample and files of one run of the lock bench: header, cells, log and the run's .spiceinit."""
    folder = Path(folder)
    match = SAMPLE.match(folder.name)
    if not folder.is_dir() or not match:
        raise SplitError(f"{folder} is not the folder of one run of the lock bench")
    files = {"header": folder / "header.spice", "cells": folder / "cells.spice", "log": folder / "command.log",
             "init": folder.resolve().parents[2] / "spice" / ".spiceinit"}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise SplitError(f"no {', '.join(missing)}")
    return match["corner"], match["sample"], files


def printed(log):
    """The figures of SAME that the bench printed in a log, each once."""
    found = {}
    for name, value in FIGURE.findall(Path(log).read_text()):
        if name in SAME:
            if name in found:
                raise SplitError(f"{log} prints {name} more than once")
            try:
                found[name] = float(value)
            except ValueError:
                raise SplitError(f"{log}: {name} is not a number: {value!r}") from None
    missing = [name for name in SAME if name not in found]
    if missing:
        raise SplitError(f"{log} prints no {', '.join(missing)}")
    return found


def reproduced(run, bench_figures):
    """The names of SAME on which a lock on both edges differs from the bench's figures."""
    ours = {"vctrl_lock": run["control"], "tap16_rise_pct": run["signed"]["rise"][-1],
            "tap16_fall_pct": run["signed"]["fall"][-1]}
    return [name for name, tolerance in SAME.items() if not abs(ours[name] - bench_figures[name]) <= tolerance]


def lock_once(corner, files, target, workdir):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(files["init"].read_text())
    settings = bench.corner_run(corner, workdir, files["header"].resolve(), files["cells"].resolve())
    return bench.signed_lock(settings, f"delay line lock on {target} edges", target=TARGETS[target])


def report(corner, sample, runs, guess):
    lines = [f"corner {corner}, sample {sample or 'none'}; signed tap errors in % of the period", "",
             "| tap | edge of tap 0 | rising-edge lock | estimate | lock on both edges | difference |",
             "|---|---|---|---|---|---|"]
    for sense in SENSES:
        for k in range(STAGES):
            both = runs["both"]["signed"][sense][k]
            lines.append(f"| {k + 1} | {sense} | {runs['rising']['signed'][sense][k]:+.3f} | {guess[sense][k]:+.3f} | "
                         f"{both:+.3f} | {both - guess[sense][k]:+.3f} |")
    lines.append("")
    for name in ("rising", "both"):
        run = runs[name]
        worst = max(max(abs(x) for x in run["signed"][sense]) for sense in SENSES)
        lines.append(f"{name}: lock at {run['control']:.6f} V in {run['periods']:.0f} periods, worst {worst:.3f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.studies.lock_edges")
    parser.add_argument("run", help="folder of one run of the lock bench, as signoff left it")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", help="folder for the two runs")
    args = parser.parse_args(argv)
    try:
        name, sample, files = sample_run(args.run)
        signed_off = printed(files["log"])
        corners = {corner["name"]: corner for corner in sizing.corners(args.kit)}
        if name not in corners:
            raise SplitError(f"no corner {name} in the limits of kit {args.kit}")
        out = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="lock_edges_"))
        with concurrent.futures.ProcessPoolExecutor(2) as pool:
            futures = {target: pool.submit(lock_once, corners[name], files, target, out / target)
                       for target in TARGETS}
            runs = {target: future.result() for target, future in futures.items()}
        for target, run in runs.items():
            if not run["locked"]:
                raise SplitError(f"the lock on {target} edges did not lock: {run['reason']}")
        differing = reproduced(runs["both"], signed_off)
        if differing:
            raise SplitError(f"the lock on both edges differs from the bench's run in {', '.join(differing)}")
        guess = estimate(runs["rising"]["signed"])
        difference, tap, sense, within = compare(runs["both"]["signed"], runs["rising"]["signed"])
    except (SplitError, bench.BenchError, edges.EdgeError, sizing.SizingError) as error:
        print(f"bandspread.studies.lock_edges: {error}", file=sys.stderr)
        return 1
    print(report(name, sample, runs, guess))
    print(f"largest difference {difference:.3f} % at tap {tap} after a {sense} of tap 0, "
          f"{'within' if within else 'over'} {LIMIT} %; runs in {out}")
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
