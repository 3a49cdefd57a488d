"""Spread of the stage delay under device mismatch, at a fixed control voltage.

python -m bandspread.studies.mismatch_probe --kit KIT --seeds 1,2,3 CORNER:VCTRL ...

Each sample is one transient of the line with the kit's mismatch models. The delay of every stage is read on
one rising and one falling edge of its input, 32 values a sample, and their spread is printed as a share of the
clock period. With both ends of the line held by the lock, the middle tap moves by about twice the spread of
one stage.
"""

import argparse
import concurrent.futures
import math
import statistics
import sys
import tempfile

from bandspread.studies import sizing


def control(corner):
    period = 1 / corner["params"]["fclk"]
    vmid = corner["vdd"] / 2
    start = sizing.SETTLE * period
    lines = [f"tran 5p {start + 3 * period:g} 0 5p"]
    # one rising and one falling edge of n0 after the line has settled, each followed along the line
    for edge, first in (("a", "rise"), ("b", "fall")):
        lines.append(f"meas tran {edge}0 when v(n0)={vmid} {first}=1 td={start:g}")
        for k in range(1, sizing.STAGES + 1):
            sense = first if k % 2 == 0 else ("fall" if first == "rise" else "rise")
            lines.append(f"meas tran {edge}{k} when v(n{k})={vmid} {sense}=1 td=$&{edge}{k - 1}")
    for k in range(0, sizing.STAGES + 1):
        lines.append(f"echo edge {k} $&a{k} $&b{k}")
    return "\n".join(lines)


def sample(kit, corner, vctrl, seed, nominal=False, table=None, allowance=None):
    mismatch = corner if nominal else dict(corner, mismatch=True)
    wiring = sizing.kit_allowance(kit) if allowance is None else allowance
    text = sizing.deck(kit, mismatch, sizing.line_netlist(wiring), control(corner), table)
    text = text.replace(f"ctrl={corner['params']['ctrl_margin']}", f"ctrl={vctrl:.5f}")
    text = text.replace(".option method=gear", f".option method=gear seed={seed}")
    with tempfile.TemporaryDirectory() as workdir:
        out = sizing.run_ngspice(kit, text, workdir)
    times = {}
    for line in out.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "edge":
            times[int(parts[1])] = (float(parts[2]), float(parts[3]))
    if sorted(times) != list(range(sizing.STAGES + 1)):
        raise sizing.SizingError(f"{corner['name']} seed {seed}: not every stage node crossed")
    return {(k % 2, edge): [times[j][edge] - times[j - 1][edge] for j in range(1, sizing.STAGES + 1) if j % 2 == k % 2]
            for k in (0, 1) for edge in (0, 1)}


def spread(groups):
    """Pooled sigma of the stage delays about the mean of their own edge, so rise and fall imbalance is left out."""
    deviations = [value - statistics.mean(values) for values in groups for value in values]
    return math.sqrt(sum(d * d for d in deviations) / (len(deviations) - len(groups)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.studies.mismatch_probe")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--seeds", default="1,2,3")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--nominal", action="store_true", help="the same runs without the mismatch models")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.KEY=VALUE")
    parser.add_argument("--allowance", type=float, metavar="FF",
                        help="wiring capacitance on every stage node, in fF (3.1 on sky130, 3.0 on sg13g2)")
    parser.add_argument("points", nargs="+", metavar="CORNER:VCTRL")
    args = parser.parse_args(argv)
    table = sizing.table_with(args.kit, args.set, parser.error)
    corners = {c["name"]: c for c in sizing.corners(args.kit)}
    seeds = [int(seed) for seed in args.seeds.split(",")]
    jobs = []
    for point in args.points:
        name, vctrl = point.split(":")
        if name not in corners:
            parser.error(f"no corner {name}")
        jobs += [(args.kit, corners[name], float(vctrl), seed, args.nominal, table,
                  sizing.kit_allowance(args.kit, args.allowance))
                 for seed in seeds]
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        delays = list(pool.map(sample, *zip(*jobs)))

    print("| corner | vctrl (V) | samples | stage delay (ps) | sigma (ps) | sigma (% of period) |")
    print("|---|---|---|---|---|---|")
    for point in args.points:
        name, vctrl = point.split(":")
        groups = [values for job, sampled in zip(jobs, delays) if job[1]["name"] == name for values in sampled.values()]
        period = 1 / corners[name]["params"]["fclk"]
        sigma = spread(groups)
        mean = statistics.mean(value for values in groups for value in values)
        print(f"| {name} | {float(vctrl):.3f} | {len(seeds)} | {mean * 1e12:.1f} | "
              f"{sigma * 1e12:.2f} | {100 * sigma / period:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
