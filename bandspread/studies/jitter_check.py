"""A second simulation of the line's jitter at one corner, on a deck written apart from the jitter bench (make
jitter-check).

It runs the jitter bench at the corner under signoff sim, then takes the bench's lock control and printed densities
into a deck of its own: the line held at that control from its operating point, an ngspice trnoise source on every
stage output and bias device with its amplitude worked out in the deck's .param lines, one transient with all sources
and one with the stage sources alone. trnoise draws anew on every run, where the bench's sources come from fixed
seeds, so the two agree only within the spread of the estimate. Tap 16 is read at half the supply and each sense is held against its own ideal
clock in windows of 100 edges, as in the bench. The jitter of this longer record is printed beside the bench's figures.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/delay_line_sky130.toml"
OUT = "build/jitter-check"
CORNER = "tt_n40C_1v80"
STEP = "20p"
SETTLE = 60
PERIODS = 200
# edges of both senses in one window, each sense against its own mean in each
WINDOW = 100
OUTPUTS = ["n0", *(f"n{k}" for k in range(1, 17)), "nload"]
# bias devices: printed name, the net that the source drives, its rail
BIAS = {"ctrl_n": ("vbp", "vss"), "diode_p": ("vbp", "vdd"), "mirror_p": ("vbn", "vdd"), "diode_n": ("vbn", "vss"),
        "dump_d": ("xbias_fd", "vss"), "floor_n": ("vbp", "vss")}
PRINTED = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class CheckError(RuntimeError):
    pass


def printed(log):
    if not log.is_file():
        raise CheckError(f"no log {log}")
    found = {}
    for name, value in PRINTED.findall(log.read_text()):
        found.setdefault(name, float(value))
    return found


def amplitude_params(group, figures):
    """.param lines that turn the bench's printed densities back into trnoise amplitudes."""
    try:
        white, flicker, alpha = (figures[f"{group}_{name}"] for name in ("white_pa", "flicker_pa", "alpha"))
    except KeyError as error:
        raise CheckError(f"the bench printed no {error.args[0]}") from None
    return [f".param w_{group}={(white * 1e-12) ** 2:.6e} a_{group}={(flicker * 1e-12) ** 2 * 1e9 ** alpha:.6e} "
            f"x_{group}={alpha:g}",
            f".param na_{group}={{sqrt(w_{group}/(2*nt))}} "
            f"namp_{group}={{sqrt(a_{group}*pow(2*3.14159265*nt, x_{group})/(2*nt))}}"]


def with_sources(netlist):
    """The netlist with trnoise current sources put in before the line's .ends."""
    lines = [f"in_{net} {net} vss dc 0 trnoise({{na_stage*on_stage}} {{nt}} {{x_stage}} {{namp_stage*on_stage}})"
             for net in OUTPUTS]
    lines += [f"ib_{role} {net} {rail} dc 0 trnoise({{na_{role}*on_bias}} {{nt}} {{x_{role}}} {{namp_{role}*on_bias}})"
              for role, (net, rail) in BIAS.items()]
    head, found, tail = netlist.partition("\n.ends")
    if not found or ".subckt delay_line " not in head:
        raise CheckError("the netlist has no delay_line subcircuit")
    return head + "\n" + "\n".join(lines) + found + tail


def deck(header, netlist, figures, period):
    stop = (SETTLE + PERIODS + 2) * period
    lines = ["* delay line jitter, a second simulation", f'.include "{header}"', f'.include "{netlist}"',
             "xdut clk vctrl " + " ".join(f"tap{k}" for k in range(17)) + " vdd vss delay_line",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vctrl vctrl 0 dc {figures['vctrl_lock']:.6f}",
             "vclk clk 0 pulse(0 {vdd} {0.1 / fclk} 20p 20p {0.5 / fclk - 20p} {1 / fclk})",
             *(f"c{k} tap{k} 0 {{tap_load}}" for k in range(17)),
             f".param nt={STEP} on_stage=1 on_bias=1"]
    for group in ("stage", *BIAS):
        lines += amplitude_params(group, figures)
    lines += [".option method=gear", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 2p {stop:.6e} 0 10p", "linearize v(tap16)", "wrdata all.txt v(tap16)",
              "alterparam on_bias=0", "reset",
              f"tran 2p {stop:.6e} 0 10p", "linearize v(tap16)", "wrdata stage.txt v(tap16)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rms_jitter(path, vdd, period):
    """rms of tap 16's edges after the settling, each sense against its own clock of the period in each window."""
    data = np.loadtxt(path, skiprows=1)
    time, values = data[:, 0], data[:, 1] - vdd / 2
    deviations = []
    for sign in (1, -1):
        index = np.flatnonzero((sign * values[:-1] < 0) & (sign * values[1:] >= 0))
        edges = time[index] - values[index] * (time[index + 1] - time[index]) / (values[index + 1] - values[index])
        edges = edges[edges > SETTLE * period]
        if len(edges) < PERIODS - 2 or np.any(np.abs(np.diff(edges) - period) > period / 4):
            raise CheckError(f"{path}: {len(edges)} edges, or one a period off")
        for start in range(0, len(edges) - WINDOW // 2 + 1, WINDOW // 2):
            offsets = edges[start:start + WINDOW // 2] - period * np.arange(WINDOW // 2)
            deviations.append(offsets - offsets.mean())
    deviations = np.concatenate(deviations)
    return float(np.sqrt(np.mean(deviations ** 2))), len(deviations)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bandspread.studies.jitter_check")
    parser.add_argument("--corner", default=CORNER)
    args = parser.parse_args(argv)
    run = subprocess.run(["signoff", "sim", CONFIG, "jitter", "--samples", "0", "--out", OUT, "--corner", args.corner],
                         cwd=ROOT, text=True, capture_output=True)
    folder = ROOT / OUT / "spec" / "jitter" / args.corner
    try:
        figures = printed(folder / "command.log")
        if "jitter_rms_raw_ps" not in figures:
            raise CheckError(f"the bench printed no jitter at {args.corner}: {run.stderr[-1000:]}")
        header = folder / "header.spice"
        vdd = float(re.search(r"^\.param vdd=([-+0-9.eE]+)", header.read_text(), re.M).group(1))
        period = 1 / float(re.search(r"^\.param fclk=([-+0-9.eE]+)", header.read_text(), re.M).group(1))
        work = ROOT / OUT / "second"
        work.mkdir(parents=True, exist_ok=True)
        (work / ".spiceinit").write_text((ROOT / OUT / "spice" / ".spiceinit").read_text())
        netlist = work / "line.spice"
        netlist.write_text(with_sources((folder / "cells.spice").read_text()))
        (work / "second.sp").write_text(deck(header, netlist, figures, period))
        sim = subprocess.run(["ngspice", "-b", "second.sp"], cwd=work, text=True, capture_output=True)
        (work / "second.log").write_text(sim.stdout + sim.stderr)
        if sim.returncode:
            raise CheckError(f"ngspice ended with {sim.returncode}; see {work / 'second.log'}")
        total, count = rms_jitter(work / "all.txt", vdd, period)
        stage, _ = rms_jitter(work / "stage.txt", vdd, period)
    except (CheckError, OSError, ValueError, AttributeError) as error:
        print(f"jitter-check: {error}", file=sys.stderr)
        return 1
    print(f"| figure at {args.corner} | jitter bench | second simulation |")
    print("|---|---|---|")
    print(f"| edges | {figures['edges']:.0f} | {count} |")
    print(f"| rms, all sources (ps) | {figures['jitter_rms_raw_ps']:.3f} | {total * 1e12:.3f} |")
    print(f"| rms, stage sources alone (ps) | {figures['jitter_stage_ps']:.3f} | {stage * 1e12:.3f} |")
    print(f"| bias share (ps) | {figures['jitter_bias_ps']:.3f} | {math.sqrt(max(total ** 2 - stage ** 2, 0)) * 1e12:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
