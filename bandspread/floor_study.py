"""Study of the floor of the delay line's bias at the bottom of the control range.

python -m bandspread.floor_study --kit sky130 [--corners NAME,...] [--jobs N] VARIANT...

A variant takes the place of the bias's floor:
  design            the floor of the size table
  current:I         an ideal current of I uA from vbp to vss (a probe of the stage, never a design)
  series:L:LN       the xhigh_po resistor of length L um in series with an nfet of length LN um held on
  clock:N:REF       an ideal current N C f V, with C the stage's load capacitor at the corner's model,
                    f the clock and V the supply (REF vdd) or the Vgs of a starving nfet finger at 1 uA (REF vgs)
  charge:N          N load capacitors charged from vbp through a transmission gate while clk is low
  dump:N            N load capacitors charged to vdd while clk is low and emptied into the low-Vt diode
  follow:N          N load capacitors charged from a follower held one Vgs above vss, whose current is mirrored

Every run holds vctrl at the bottom of the range for a hundred periods and prints the delay from tap 0 to tap 16
on the third rising edge and on two edges of the last periods, and the swing of the last stage node there.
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
MIM = "sky130_fd_pr__cap_mim_m3_1"
FLOOR = ("floor_n", "charge_p", "dump_n", "floor_cap", "dump_d")


def mos(name, d, g, s, b, model, w, l, nf=1):
    return sizing.mos_line(name, d, g, s, b, model, {"w": w, "l": l, "nf": nf})


def capacitors(name, top, count, unit):
    return [f"X{name}{k} {top} vss {MIM} w={unit['w']:g} l={unit['l']:g}" for k in range(count)]


def floor_leg(variant, unit):
    """Lines of a floor variant inside delay_bias; None for the table's own floor."""
    kind, *values = variant.split(":")
    if kind == "design" and not values:
        return None
    if kind == "clock" and len(values) == 2 and values[1] in ("vdd", "vgs"):
        count = float(values[0])
        size = f"(sw_cap_mim_ca*({unit['w']}+sw_cap_mim_dw*1e6)*({unit['l']}+sw_cap_mim_dw*1e6))"
        if values[1] == "vdd":
            return f"Bfloor vbp vss i={count:g}*{size}*{{fclk}}*v(vdd)"
        return "\n".join([f"Bfloor vbp vss i={count:g}*{size}*{{fclk}}*v(gref)",
                          mos("gref", "gref", "gref", "vss", "vss", NFET, 2.0, 0.3),
                          "Igref vdd gref 1u"])
    numbers = [float(value) for value in values]
    if kind == "current" and len(numbers) == 1:
        return f"Ifloor vbp vss {numbers[0]:g}u"
    if kind == "series" and len(numbers) == 2:
        return (f"Xfloor_res vbp fm vss {RESISTOR} w=0.35 l={numbers[0]:g}\n"
                + mos("floor_n", "fm", "vdd", "vss", "vss", NFET, 0.42, numbers[1]))
    if len(numbers) != 1 or numbers[0] != int(numbers[0]) or numbers[0] < 1:
        raise ValueError(f"unknown floor variant {variant!r}")
    count = int(numbers[0])
    if kind == "charge":
        return "\n".join([mos("ckp", "clkb", "clk", "vdd", "vdd", PFET, 0.84, 0.15),
                          mos("ckn", "clkb", "clk", "vss", "vss", NFET, 0.42, 0.15),
                          mos("gatep", "fx", "clk", "vbp", "vdd", PFET, 2.0, 0.15),
                          mos("gaten", "fx", "clkb", "vbp", "vss", NFET, 2.0, 0.15),
                          mos("empty", "fx", "clk", "vss", "vss", NFET, 2.0, 0.15)]
                         + capacitors("fcap", "fx", count, unit))
    if kind == "dump":
        return "\n".join([mos("charge_p", "fx", "clk", "vdd", "vdd", PFET, 2.0, 0.15),
                          mos("dump_n", "fx", "clk", "fd", "vss", NFET, 2.0, 0.15),
                          mos("dump_d", "fd", "fd", "vss", "vss", NFET_LVT, 5.0, 1.0, 2),
                          mos("floor_n", "vbp", "fd", "vss", "vss", NFET_LVT, 5.0, 1.0, 2)]
                         + capacitors("fcap", "fx", count, unit))
    if kind == "follow":
        # rb sits one regular and one low-Vt Vgs above vss; the follower, matched to the low-Vt diode, holds ra at the regular one
        return "\n".join([mos("ckp", "clkb", "clk", "vdd", "vdd", PFET, 0.84, 0.15),
                          mos("ckn", "clkb", "clk", "vss", "vss", NFET, 0.42, 0.15),
                          mos("gaten", "fx", "clk", "ra", "vss", NFET, 4.0, 0.15),
                          mos("gatep", "fx", "clkb", "ra", "vdd", PFET, 4.0, 0.15),
                          mos("empty", "fx", "clkb", "vss", "vss", NFET, 4.0, 0.15),
                          mos("source", "rb", "vss", "vdd", "vdd", PFET, 0.42, 4.0),
                          mos("shift", "rb", "rb", "g", "vss", NFET_LVT, 2.0, 0.3),
                          mos("reference", "g", "g", "vss", "vss", NFET, 2.0, 0.3),
                          mos("follower", "rc", "rb", "ra", "vss", NFET_LVT, 2.0, 0.3, 3),
                          mos("hold", "vdd", "ra", "vdd", "vdd", PFET, 10.0, 5.0),
                          mos("rc_p", "rc", "rc", "vdd", "vdd", PFET_LVT, 2.0, 0.5),
                          mos("copy_p", "fd", "rc", "vdd", "vdd", PFET_LVT, 2.0, 0.5),
                          mos("fd_n", "fd", "fd", "vss", "vss", NFET, 2.0, 0.5),
                          mos("floor_n", "vbp", "fd", "vss", "vss", NFET, 2.0, 0.5)]
                         + capacitors("fcap", "fx", count, unit))
    raise ValueError(f"unknown floor variant {variant!r}")


def with_floor(text, leg):
    """The deck with the bias's floor devices replaced by `leg`."""
    match = re.search(r"^\.subckt delay_bias .*?^\.ends", text, re.M | re.S)
    if not match:
        raise sizing.SizingError("no delay_bias in the deck")
    bias = match.group(0).splitlines()
    kept = [line for line in bias if not re.match(rf"X({'|'.join(FLOOR)})(_?\d+)? ", line)]
    if len(kept) == len(bias):
        raise sizing.SizingError("the floor of the bias was not found in the deck")
    if not bias[0].split()[2:].count("clk") and "clk" in leg:
        raise sizing.SizingError("the bias has no clk port for a floor that takes the clock")
    kept[-1:-1] = leg.splitlines()
    return text[:match.start()] + "\n".join(kept) + text[match.end():]


def run(kit, corner, variant, allowance=sizing.ALLOWANCE, table=None):
    table = table or sizing.sizes(kit)
    leg = floor_leg(variant, table["load_cap"])
    text = sizing.deck(kit, corner, sizing.line_netlist(allowance), sizing.end_control(corner, sizing.BOTTOM), table)
    if leg is not None:
        text = with_floor(text, leg)
    with tempfile.TemporaryDirectory() as workdir:
        found = sizing.figures(sizing.run_ngspice(text, workdir))
    swing = found.get("swing_n16", [math.nan, math.nan])
    end = {key: sizing.first(found, key) for key in ("third", "late", "last")}
    period = 1 / corner["params"]["fclk"]
    return {"corner": corner["name"], "variant": variant, "third": end["third"],
            "settled": sizing.settled(end, period), "last": end["last"], "low": swing[0], "high": swing[-1]}


def report(results):
    rows = ["| variant | corner | third edge (ns) | settled (ns) | n16 swing (V) |", "|---|---|---|---|---|"]
    for r in results:
        settled = f"{r['settled'] * 1e9:.3f}" if not math.isnan(r["settled"]) else f"not settled ({r['last'] * 1e9:.3f})"
        rows.append(f"| {r['variant']} | {r['corner']} | {r['third'] * 1e9:.3f} | {settled} | "
                    f"{r['low']:.2f} to {r['high']:.2f} |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.floor_study")
    sizing.study_arguments(parser)
    parser.add_argument("variants", nargs="+")
    args = parser.parse_args(argv)
    table = sizing.table_with(args.kit, args.set, parser.error)
    for variant in args.variants:
        floor_leg(variant, table["load_cap"])
    chosen = sizing.chosen_corners(args.kit, args.corners)
    jobs = [(args.kit, corner, variant, args.allowance * 1e-15, table)
            for variant in args.variants for corner in chosen]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, *zip(*jobs)))
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
