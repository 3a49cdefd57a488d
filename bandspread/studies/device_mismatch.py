"""Mismatch of the delay line's starving devices, inverter and tap buffer, on the kit's mismatch models.

python -m bandspread.studies.device_mismatch --kit sky130 [--copies 40] [--seed 1] [--jobs N]
    [--current CORNER=NFET_UA,PFET_UA ...]

Every figure comes from one ngspice deck that holds N copies of one geometry, each with its own draw of the
mismatch models. A starving device is held at a drain-source voltage of half the supply and at the Vgs that
gives the lock current on the corner's plain models, and the spread of the copies' drain currents is printed as
a share of their mean. The switching threshold of an inverter or buffer is the input at which its output equals
its input, found for every copy from one DC sweep of the shared input.
"""

import argparse
import concurrent.futures
import math
import re
import statistics
import sys
import tempfile

from bandspread.kits import load
from bandspread.sizes import sizes
from bandspread.studies import sizing

KITS = ("sky130",)
CORNERS = ("ss_n40C_1v62", "ss_125C_1v62", "ff_n40C_1v80")

# candidate starving devices: kind, width of one finger, fingers and length in um
STARVING = (
    ("nch", 2.0, 8, 0.30),
    ("nch", 2.0, 8, 0.5),
    ("nch", 2.0, 8, 1.0),
    ("nch", 4.0, 8, 1.0),
    ("nch", 2.0, 8, 2.0),
    ("pch", 4.0, 8, 0.30),
    ("pch", 4.0, 8, 0.5),
    ("pch", 4.0, 8, 1.0),
    ("pch", 8.0, 8, 1.0),
)
# a placeholder until the lock currents of the line are measured
DEFAULT_CURRENT = {"nch": 40e-6, "pch": 40e-6}

# steps of the Vgs sweep on the plain models and of the input sweep of the threshold
GATE_STEP = 1e-3
INPUT_STEP = 1e-3


class MismatchError(sizing.SizingError):
    pass


def check_kit(kit):
    if kit not in KITS:
        raise MismatchError(f"kit {kit!r} is not supported: the device mismatch study runs on {', '.join(KITS)} only")


def spread(values):
    """Mean and sample sigma of the copies, the sigma as a percentage of the mean."""
    if len(values) < 2:
        raise MismatchError(f"a spread needs at least two copies, not {len(values)}")
    mean = statistics.mean(values)
    if not mean > 0:
        raise MismatchError(f"mean current {mean:g} A is not positive")
    return mean, 100 * statistics.stdev(values) / mean


def gate_voltage(gate, current, target):
    """Vgs at which a rising current sweep reaches the target, linear between points, and gm/Id of that step."""
    if len(gate) != len(current) or len(gate) < 2:
        raise MismatchError(f"a Vgs sweep of {len(gate)} points and {len(current)} currents")
    if current[0] >= target:
        raise MismatchError(f"the current at Vgs {gate[0]:g} V is already {current[0]:g} A, "
                            f"above the target of {target:g} A")
    for k in range(1, len(gate)):
        if current[k] >= target:
            step = current[k] - current[k - 1]
            value = gate[k - 1] + (gate[k] - gate[k - 1]) * (target - current[k - 1]) / step
            return value, step / (gate[k] - gate[k - 1]) / target
    raise MismatchError(f"the target current {target:g} A is not reached: the sweep ends at "
                        f"{current[-1]:g} A at Vgs {gate[-1]:g} V")


def threshold(inputs, outputs):
    """Input voltage at which the output falls through the input, linear between sweep points."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise MismatchError(f"an input sweep of {len(inputs)} points and {len(outputs)} outputs")
    difference = [out - vin for vin, out in zip(inputs, outputs)]
    found = []
    for k in range(len(difference) - 1):
        if difference[k] > 0 >= difference[k + 1]:
            share = difference[k] / (difference[k] - difference[k + 1])
            found.append(inputs[k] + (inputs[k + 1] - inputs[k]) * share)
    if len(found) != 1:
        raise MismatchError(f"the output crosses the input {len(found)} times in the sweep "
                            f"from {inputs[0]:g} to {inputs[-1]:g} V, not once")
    return found[0]


VECTOR = re.compile(r"^(\w+) =(.*)$", re.M)


def vectors(text, names, length):
    """The echoed vectors NAME = v1 v2 ... of an ngspice run; every name once, with `length` finite values."""
    found = {}
    for name, values in VECTOR.findall(text):
        if name in names:
            if name in found:
                raise MismatchError(f"ngspice printed {name} twice")
            found[name] = values
    result = {}
    for name in names:
        if name not in found:
            raise MismatchError(f"ngspice printed no {name}")
        tokens = found[name].split()
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            raise MismatchError(f"ngspice printed a garbled {name}: {found[name][:80]!r}") from None
        if len(values) != length or not all(math.isfinite(value) for value in values):
            raise MismatchError(f"ngspice printed {name} with {len(values)} values, "
                                f"not {length} finite ones: {found[name][:80]!r}")
        result[name] = values
    return result


def head(kit, corner, seed):
    return [
        f"* device mismatch, {kit}, {corner['name']}",
        sizing.model_lines(kit, corner),
        f".temp {corner['temp']}",
        f".option method=gear{sizing.OPTIONS[kit]} seed={seed}",
        f"Vdd vdd 0 {corner['vdd']}",
    ]


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


def starving_deck(kit, corner, kind, size, copies, seed, gate=None):
    """Copies of a starving device at Vds of half the supply; a Vgs sweep without `gate`, else one point."""
    model = load(kit).DEVICES[kind]
    lines = head(kit, corner, seed)
    lines.append(f"Vdrain drain 0 {corner['vdd'] / 2:g}")
    # the pfet's gate source sits between vdd and the gate, so the sweep runs over Vsg as the nfet's over Vgs
    value = 0 if gate is None else gate
    lines.append(f"Vgate g 0 {value:.6f}" if kind == "nch" else f"Vgate vdd g {value:.6f}")
    source = "0" if kind == "nch" else "vdd"
    for k in range(copies):
        if kind == "nch":
            lines.append(f"Vcopy{k} drain d{k} 0")
        else:
            lines.append(f"Vcopy{k} d{k} drain 0")
        lines.append(sizing.mos_line(kit, f"copy{k}", f"d{k}", "g", source, source, model, size))
    if gate is None:
        run = [f"dc Vgate 0 {corner['vdd']:g} {GATE_STEP:g}",
               "let gate = v(g)" if kind == "nch" else "let gate = v(vdd) - v(g)", "echo gate = $&gate"]
    else:
        run = ["op"]
    run += [f"echo current{k} = $&vcopy{k}#branch" for k in range(copies)]
    return "\n".join(lines + control(run)) + "\n"


def starving(kit, corner, kind, size, current, copies, seed):
    """Vgs, gm/Id and the current spread of one starving geometry at one corner."""
    with tempfile.TemporaryDirectory() as workdir:
        text = sizing.run_ngspice(kit, starving_deck(kit, corner, kind, size, 1, seed), workdir)
        points = round(corner["vdd"] / GATE_STEP) + 1
        sweep = vectors(text, ["gate", "current0"], points)
        gate, gm_over_id = gate_voltage(sweep["gate"], sweep["current0"], current)
        deck = starving_deck(kit, dict(corner, mismatch=True), kind, size, copies, seed, gate)
        names = [f"current{k}" for k in range(copies)]
        found = vectors(sizing.run_ngspice(kit, deck, workdir), names, 1)
    mean, sigma = spread([found[name][0] for name in names])
    return {"corner": corner["name"], "kind": kind, "size": size, "current": current, "gate": gate,
            "gm_over_id": gm_over_id, "mean": mean, "sigma": sigma}


def threshold_deck(kit, corner, cell, copies, seed):
    """Copies of an inverter on one shared input, swept from 0 to the supply."""
    devices = load(kit).DEVICES
    lines = head(kit, corner, seed)
    lines.append("Vin in 0 0")
    for k in range(copies):
        lines.append(sizing.mos_line(kit, f"n{k}", f"out{k}", "in", "0", "0", devices["nch"], cell["n"]))
        lines.append(sizing.mos_line(kit, f"p{k}", f"out{k}", "in", "vdd", "vdd", devices["pch"], cell["p"]))
    run = [f"dc Vin 0 {corner['vdd']:g} {INPUT_STEP:g}", "let input = v(in)", "echo input = $&input"]
    for k in range(copies):
        run += [f"let output{k} = v(out{k})", f"echo output{k} = $&output{k}"]
    return "\n".join(lines + control(run)) + "\n"


def switching(kit, corner, cell, copies, seed):
    """Mean and sigma of the switching threshold of one inverter geometry at one corner."""
    deck = threshold_deck(kit, dict(corner, mismatch=True), cell, copies, seed)
    names = ["input"] + [f"output{k}" for k in range(copies)]
    with tempfile.TemporaryDirectory() as workdir:
        found = vectors(sizing.run_ngspice(kit, deck, workdir), names, round(corner["vdd"] / INPUT_STEP) + 1)
    levels = [threshold(found["input"], found[name]) for name in names[1:]]
    return {"corner": corner["name"], "cell": cell, "mean": statistics.mean(levels),
            "sigma": statistics.stdev(levels)}


def cells(kit):
    """Today's inverter and tap buffer from the size table, and the buffer at twice and four times both widths."""
    table = sizes(kit)
    found = [{"name": "inverter", "n": table["inv_n"], "p": table["inv_p"]},
             {"name": "tap buffer", "n": table["buf_n"], "p": table["buf_p"]}]
    for factor in (2, 4):
        found.append({"name": f"tap buffer x{factor}",
                      **{side: dict(table[f"buf_{side}"], w=table[f"buf_{side}"]["w"] * factor) for side in "np"}})
    return found


def lock_currents(items, names, error):
    """Lock currents by corner from CORNER=NFET_UA,PFET_UA items, in A."""
    currents = {}
    for item in items:
        name, _, values = item.partition("=")
        parts = values.split(",")
        if name not in names:
            error(f"no corner {name!r} in the study; its corners are {', '.join(names)}")
        try:
            nfet, pfet = (float(part) * 1e-6 for part in parts)
        except ValueError:
            error(f"--current {item!r} is not CORNER=NFET_UA,PFET_UA")
        if not (nfet > 0 and pfet > 0):
            error(f"--current {item!r} gives a current that is not positive")
        currents[name] = {"nch": nfet, "pch": pfet}
    return currents


def geometry(size):
    return f"{size['w']:g} x {size['nf']} / {size['l']:g}"


def report(kit, command, starved, thresholds, measured, copies, seed):
    table = sizes(kit)
    devices = load(kit).DEVICES
    names = [corner for corner in CORNERS if corner not in measured]
    lines = [
        f"<!-- generated by {command} ; do not edit -->",
        "",
        f"Every row comes from one ngspice deck of {copies} copies of one geometry on the {kit} mismatch models "
        f"(seed {seed}). With {copies} copies a sigma carries a sampling error of about "
        f"{100 / math.sqrt(2 * (copies - 1)):.0f} %. The seed gives every deck the same sequence of draws, so the "
        "rows compare the geometries on the same samples, and their ratios carry far less sampling error than the "
        "sigmas themselves.",
        "",
        "A starving device is held at a drain-source voltage of half the supply and at the Vgs (Vsg for the pfet) "
        "that gives the lock current on the corner's plain models. Geometry is the width of one finger, the number "
        "of fingers and the length in um, and the device is written with its total width and nf. The sigma of the "
        "drain current is given as a share of the copies' mean current, gm/Id is read from a 1 mV step of Vgs on "
        "the plain models, and the sigma divided by gm/Id is the Vgs spread that it amounts to.",
    ]
    if names:
        listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
        lines += ["", f"The lock currents at {listed} are placeholders of "
                      f"{DEFAULT_CURRENT['nch'] * 1e6:g} uA for the nfet and {DEFAULT_CURRENT['pch'] * 1e6:g} uA "
                      f"for the pfet, not measured currents of the line."]
    lines += ["",
              "| corner | device | geometry (um) | lock current (uA) | Vgs (V) | gm/Id (1/V) | sigma Id (% of mean) "
              "| sigma Id / (gm/Id) (mV) |",
              "|---|---|---|---|---|---|---|---|"]
    for r in starved:
        device = devices[r["kind"]]
        own = "starve_n" if r["kind"] == "nch" else "starve_p"
        label = f"{device} ({own})" if r["size"] == table[own] else device
        lines.append(f"| {r['corner']} | {label} | {geometry(r['size'])} | {r['current'] * 1e6:g} | "
                     f"{r['gate']:.3f} | {r['gm_over_id']:.2f} | {r['sigma']:.2f} | "
                     f"{10 * r['sigma'] / r['gm_over_id']:.2f} |")
    lines += ["",
              "The switching threshold VM is the input voltage at which a copy's output equals its input, read from "
              "a DC sweep of the shared input in 1 mV steps. The sizes give the width of one finger, the length and "
              "the number of fingers in um.",
              "",
              "| corner | cell | nfet w / l, nf | pfet w / l, nf | mean VM (V) | sigma VM (mV) |",
              "|---|---|---|---|---|---|"]
    for r in thresholds:
        cell = r["cell"]
        sides = [f"{cell[side]['w']:g} / {cell[side]['l']:g}, {cell[side]['nf']}" for side in "np"]
        lines.append(f"| {r['corner']} | {cell['name']} | {sides[0]} | {sides[1]} | {r['mean']:.3f} | "
                     f"{r['sigma'] * 1e3:.2f} |")
    return "\n".join(lines)


def task(job):
    function, *arguments = job
    return function(*arguments)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    prog = "python -m bandspread.studies.device_mismatch"
    parser = argparse.ArgumentParser(prog=prog)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--copies", type=int, default=40)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--current", action="append", default=[], metavar="CORNER=NFET_UA,PFET_UA",
                        help="lock currents of the starving nfet and pfet at a corner, in uA")
    args = parser.parse_args(argv)
    try:
        check_kit(args.kit)
    except MismatchError as error:
        parser.error(str(error))
    if args.copies < 2:
        parser.error("--copies must be at least 2")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    measured = lock_currents(args.current, CORNERS, parser.error)

    by_name = {corner["name"]: corner for corner in sizing.corners(args.kit)}
    absent = [name for name in CORNERS if name not in by_name]
    if absent:
        raise MismatchError(f"no corner {', '.join(absent)} in the {args.kit} limits")
    starving_jobs, threshold_jobs = [], []
    for name in CORNERS:
        currents = measured.get(name, DEFAULT_CURRENT)
        for kind, width, fingers, length in STARVING:
            size = {"w": width, "l": length, "nf": fingers}
            starving_jobs.append((starving, args.kit, by_name[name], kind, size, currents[kind], args.copies,
                                  args.seed))
        for cell in cells(args.kit):
            threshold_jobs.append((switching, args.kit, by_name[name], cell, args.copies, args.seed))
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(task, starving_jobs + threshold_jobs))

    command = " ".join([prog, *argv])
    print(report(args.kit, command, results[:len(starving_jobs)], results[len(starving_jobs):], measured,
                 args.copies, args.seed))
    return 0


if __name__ == "__main__":
    sys.exit(main())
