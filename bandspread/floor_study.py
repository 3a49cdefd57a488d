"""Study of the floor leg of the delay line's bias at the bottom of the control range.

python -m bandspread.floor_study --kit sky130 [--corners NAME,...] [--jobs N] VARIANT...

A variant is one of:
  current:I         an ideal current of I uA from vbp to vss (a probe of the stage, never a design)
  resistor:L        the xhigh_po resistor of length L um from vbp to vss
  series:L:LN       the resistor in series with an nfet of length LN um held on
  reference:L       a threshold-referenced loop with low-Vt devices and the resistor of length L um

Each variant takes the place of the bias's floor referenced to the clock, charge_p to floor_n. Every run holds
vctrl at the bottom of the range and prints the delay from tap 0 to tap 16 on the third and on
the fifteenth rising edge, and the swing of the last stage node over the last ten nanoseconds.
"""

import argparse
import concurrent.futures
import math
import re
import sys
import tempfile

from bandspread import sizing

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_xhigh_po"


def floor_leg(variant):
    kind, *values = variant.split(":")
    numbers = [float(value) for value in values]
    if kind == "current" and len(numbers) == 1:
        return f"Ifloor vbp vss {numbers[0]:g}u"
    if kind == "resistor" and len(numbers) == 1:
        return f"Xfloor_res vbp vss vss {RESISTOR} w=0.35 l={numbers[0]:g}"
    if kind == "series" and len(numbers) == 2:
        return (f"Xfloor_res vbp fm vss {RESISTOR} w=0.35 l={numbers[0]:g}\n"
                f"Xfloor_n fm vdd vss vss {NFET} w=0.42 l={numbers[1]:g} nf=1")
    if kind == "reference" and len(numbers) == 1:
        # the start-up pulls rc down only while ra is low, so it is off once the loop runs
        return "\n".join([
            f"Xref1 rb ra vss vss {NFET_LVT} w=5 l=1 nf=1",
            f"Xrefr ra vss vss {RESISTOR} w=0.35 l={numbers[0]:g}",
            f"Xref2 rc rb ra vss {NFET} w=1 l=0.5 nf=1",
            f"Xrefp1 rc rc vdd vdd {PFET_LVT} w=4 l=0.5 nf=1",
            f"Xrefp2 rb rc vdd vdd {PFET_LVT} w=4 l=0.5 nf=1",
            f"Xfloor vbp ra vss vss {NFET_LVT} w=5 l=1 nf=1",
            f"Xsp rd vss vdd vdd {PFET} w=0.42 l=8 nf=1",
            f"Xsn rd ra vss vss {NFET_LVT} w=5 l=0.5 nf=1",
            f"Xst rc rd vss vss {NFET} w=0.42 l=8 nf=1",
        ])
    raise ValueError(f"unknown floor variant {variant!r}")


def control(corner):
    vmid = corner["vdd"] / 2
    lines = ["tran 5p 40n 0 5p"]
    for edge in (3, 15):
        lines += [f"meas tran r0_{edge} when v(tap0)={vmid} rise={edge}",
                  f"meas tran r16_{edge} when v(tap16)={vmid} rise={edge}",
                  f"let d{edge} = r16_{edge} - r0_{edge}",
                  f"echo delay{edge} = $&d{edge}"]
    lines += ["meas tran low min v(n16) from=30n to=40n",
              "meas tran high max v(n16) from=30n to=40n",
              "echo swing = $&low",
              "echo swing = $&high"]
    return "\n".join(lines)


def run(kit, corner, variant, allowance=sizing.ALLOWANCE, table=None):
    leg = floor_leg(variant)
    text = sizing.deck(kit, corner, sizing.line_netlist(allowance), control(corner), table)
    text, count = re.subn(r"^Xcharge_p .*\n(?:.*\n)*?Xfloor_n .*$", lambda _: leg, text, flags=re.M)
    if count != 1:
        raise sizing.SizingError("the floor leg of the bias was not found in the deck")
    with tempfile.TemporaryDirectory() as workdir:
        found = sizing.figures(sizing.run_ngspice(text, workdir))
    swing = found.get("swing", [math.nan, math.nan])
    return {"corner": corner["name"], "variant": variant,
            "first": found.get("delay3", [math.nan])[0], "late": found.get("delay15", [math.nan])[0],
            "low": swing[0], "high": swing[-1]}


def report(results):
    rows = ["| variant | corner | third edge (ns) | fifteenth edge (ns) | n16 swing (V) |",
            "|---|---|---|---|---|"]
    for r in results:
        rows.append(f"| {r['variant']} | {r['corner']} | {r['first'] * 1e9:.3f} | {r['late'] * 1e9:.3f} | "
                    f"{r['low']:.2f} to {r['high']:.2f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.floor_study")
    sizing.study_arguments(parser)
    parser.add_argument("variants", nargs="+")
    args = parser.parse_args(argv)
    table = sizing.table_with(args.kit, args.set, parser.error)
    for variant in args.variants:
        floor_leg(variant)
    chosen = sizing.chosen_corners(args.kit, args.corners)
    jobs = [(args.kit, corner, variant, args.allowance * 1e-15, table)
            for variant in args.variants for corner in chosen]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, *zip(*jobs)))
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
