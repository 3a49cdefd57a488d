"""Study of the floor of the delay line's bias at the bottom of the control range.

python -m bandspread.studies.floor_study --kit KIT [--corners NAME,...] [--jobs N] VARIANT...

A variant takes the place of the bias's floor:
  design            the floor of the size table
  current:I         an ideal current of I uA from vbp to vss (a probe of the stage, never a design)
  series:L:LN       the xhigh_po resistor of length L um in series with an nfet of length LN um held on (sky130 only)
  clock:N:REF       an ideal current N C f V, with C one MIM unit of the load capacitor's size at the corner's model,
                    f the clock and V the supply (REF vdd) or the Vgs of a starving nfet finger at 1 uA (REF vgs)
  charge:N          N load capacitors charged from vbp through a transmission gate while clk is low
  dump:N            N load capacitors charged to vdd while clk is low and emptied into the low-Vt diode
  follow:N          N load capacitors charged from a follower held one Vgs above vss, whose current is mirrored
                    (needs a low-Vt pfet, sky130 only)

Every run holds vctrl at the bottom of the range for 100 periods on sky130 and 200 on sg13g2 and prints the
delay from tap 0 to tap 16 on the third rising edge and on two edges of the last periods, and the swing of the
last stage node there.
"""

import argparse
import concurrent.futures
import math
import re
import sys
import tempfile

from bandspread.studies import sizing
from bandspread.kits import load

FLOOR = ("floor_n", "charge_p", "dump_n", "floor_cap", "dump_d")

# capacitance of one MIM unit of w x l um in the kit's model parameters, as a B-source expression.
# The sg13g2 cmim also carries a fixed 40 aF/um sidewall term that no parameter holds, so it is left out here.
MIM_CAPACITANCE = {
    "sky130": "(sw_cap_mim_ca*({w}+sw_cap_mim_dw*1e6)*({l}+sw_cap_mim_dw*1e6))",
    "sg13g2": "(cap_carea*{w}*{l})",
}

# devices some variants need beyond the kit's own placeholders
SERIES_RESISTOR = {"sky130": "sky130_fd_pr__res_xhigh_po"}
LOW_VT_PFET = {"sky130": "sky130_fd_pr__pfet_01v8_lvt"}


class VariantError(ValueError):
    pass


def mos(kit, name, d, g, s, b, kind, w, l, nf=1):
    model = LOW_VT_PFET[kit] if kind == "pchlvt" else load(kit).DEVICES[kind]
    return sizing.mos_line(kit, name, d, g, s, b, model, {"w": w, "l": l, "nf": nf})


def capacitors(kit, name, top, count, unit):
    return [sizing.cap_line(kit, f"{name}{k}", top, "vss", unit) for k in range(count)]


def needs(kit, table, kind, variant):
    if kit not in table:
        raise VariantError(f"variant {variant!r} needs {kind}, which kit {kit} does not have")
    return table[kit]


def floor_leg(kit, variant, unit):
    """Lines of a floor variant inside delay_bias; None for the table's own floor."""
    load(kit)
    kind, *values = variant.split(":")
    if kind == "design" and not values:
        return None
    if kind == "clock" and len(values) == 2 and values[1] in ("vdd", "vgs"):
        count = float(values[0])
        size = needs(kit, MIM_CAPACITANCE, "a MIM capacitance parameter", variant).format(**unit)
        if values[1] == "vdd":
            return f"Bfloor vbp vss i={count:g}*{size}*{{fclk}}*v(vdd)"
        return "\n".join([f"Bfloor vbp vss i={count:g}*{size}*{{fclk}}*v(gref)",
                          mos(kit, "gref", "gref", "gref", "vss", "vss", "nch", 2.0, 0.3),
                          "Igref vdd gref 1u"])
    numbers = [float(value) for value in values]
    if kind == "current" and len(numbers) == 1:
        return f"Ifloor vbp vss {numbers[0]:g}u"
    if kind == "series" and len(numbers) == 2:
        resistor = needs(kit, SERIES_RESISTOR, "an xhigh_po resistor", variant)
        return (f"Xfloor_res vbp fm vss {resistor} w=0.35 l={numbers[0]:g}\n"
                + mos(kit, "floor_n", "fm", "vdd", "vss", "vss", "nch", 0.42, numbers[1]))
    if len(numbers) != 1 or numbers[0] != int(numbers[0]) or numbers[0] < 1:
        raise ValueError(f"unknown floor variant {variant!r}")
    count = int(numbers[0])
    if kind == "charge":
        return "\n".join([mos(kit, "ckp", "clkb", "clk", "vdd", "vdd", "pch", 0.84, 0.15),
                          mos(kit, "ckn", "clkb", "clk", "vss", "vss", "nch", 0.42, 0.15),
                          mos(kit, "gatep", "fx", "clk", "vbp", "vdd", "pch", 2.0, 0.15),
                          mos(kit, "gaten", "fx", "clkb", "vbp", "vss", "nch", 2.0, 0.15),
                          mos(kit, "empty", "fx", "clk", "vss", "vss", "nch", 2.0, 0.15)]
                         + capacitors(kit, "fcap", "fx", count, unit))
    if kind == "dump":
        return "\n".join([mos(kit, "charge_p", "fx", "clk", "vdd", "vdd", "pch", 2.0, 0.15),
                          mos(kit, "dump_n", "fx", "clk", "fd", "vss", "nch", 2.0, 0.15),
                          mos(kit, "dump_d", "fd", "fd", "vss", "vss", "nchlvt", 5.0, 1.0, 2),
                          mos(kit, "floor_n", "vbp", "fd", "vss", "vss", "nchlvt", 5.0, 1.0, 2)]
                         + capacitors(kit, "fcap", "fx", count, unit))
    if kind == "follow":
        needs(kit, LOW_VT_PFET, "a low-Vt pfet", variant)
        # rb sits one regular and one low-Vt Vgs above vss; the follower, matched to the low-Vt diode, holds ra at the regular one
        return "\n".join([mos(kit, "ckp", "clkb", "clk", "vdd", "vdd", "pch", 0.84, 0.15),
                          mos(kit, "ckn", "clkb", "clk", "vss", "vss", "nch", 0.42, 0.15),
                          mos(kit, "gaten", "fx", "clk", "ra", "vss", "nch", 4.0, 0.15),
                          mos(kit, "gatep", "fx", "clkb", "ra", "vdd", "pch", 4.0, 0.15),
                          mos(kit, "empty", "fx", "clkb", "vss", "vss", "nch", 4.0, 0.15),
                          mos(kit, "source", "rb", "vss", "vdd", "vdd", "pch", 0.42, 4.0),
                          mos(kit, "shift", "rb", "rb", "g", "vss", "nchlvt", 2.0, 0.3),
                          mos(kit, "reference", "g", "g", "vss", "vss", "nch", 2.0, 0.3),
                          mos(kit, "follower", "rc", "rb", "ra", "vss", "nchlvt", 2.0, 0.3, 3),
                          mos(kit, "hold", "vdd", "ra", "vdd", "vdd", "pch", 10.0, 5.0),
                          mos(kit, "rc_p", "rc", "rc", "vdd", "vdd", "pchlvt", 2.0, 0.5),
                          mos(kit, "copy_p", "fd", "rc", "vdd", "vdd", "pchlvt", 2.0, 0.5),
                          mos(kit, "fd_n", "fd", "fd", "vss", "vss", "nch", 2.0, 0.5),
                          mos(kit, "floor_n", "vbp", "fd", "vss", "vss", "nch", 2.0, 0.5)]
                         + capacitors(kit, "fcap", "fx", count, unit))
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


def run(kit, corner, variant, allowance=None, table=None):
    table = table or sizing.sizes(kit)
    leg = floor_leg(kit, variant, table["load_cap"])
    wiring = sizing.kit_allowance(kit) if allowance is None else allowance
    text = sizing.deck(kit, corner, sizing.line_netlist(wiring), sizing.end_control(corner, sizing.BOTTOM[kit]), table)
    if leg is not None:
        text = with_floor(text, leg)
    with tempfile.TemporaryDirectory() as workdir:
        found = sizing.figures(sizing.run_ngspice(kit, text, workdir))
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
    parser = argparse.ArgumentParser(prog="python -m bandspread.studies.floor_study")
    sizing.study_arguments(parser)
    parser.add_argument("variants", nargs="+")
    args = parser.parse_args(argv)
    table = sizing.table_with(args.kit, args.set, parser.error)
    for variant in args.variants:
        try:
            floor_leg(args.kit, variant, table["load_cap"])
        except ValueError as error:
            parser.error(str(error))
    chosen = sizing.chosen_corners(args.kit, args.corners)
    jobs = [(args.kit, corner, variant, sizing.kit_allowance(args.kit, args.allowance), table)
            for variant in args.variants for corner in chosen]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, *zip(*jobs)))
    print(report(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
