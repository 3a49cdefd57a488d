"""Tap error budget of the SKY130 delay line at one corner (python -m bandspread.studies.tap_budget).

python -m bandspread.studies.tap_budget --corner ss_n40C_1v62 [--netlist NETLIST] [--seeds 1-16] [--jobs 7]

Every run is the lock bench's search on the extracted line, with the signed error of every tap edge read at the
lock. The systematic part comes from the nominal line, with the floor's charge pulse measured apart by a run in
which a DC current of the floor's own average replaces it. The random part comes from one device group at a time:
the devices outside the group take a mult so large that the kit's models give them no mismatch, since sky130
divides each device's mismatch by sqrt(l w mult) and uses mult nowhere else. One seed draws the same numbers for
every device whichever group is on, so the groups of one seed add up to the run with every group on.
"""

import argparse
import concurrent.futures
import json
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

from bandspread.bench import line as bench
from bandspread.bench.edges import SENSES, STAGES
from bandspread.studies import sizing

GROUPS = ("starve_n", "starve_p", "inverter", "load_cap", "buffer", "bias")
# the groups whose mismatch each stage carries on its own; the bias moves every stage at once
STAGE_GROUPS = ("starve_n", "starve_p", "inverter", "load_cap")
SILENT = "1e12"
# worst of 40 samples, in sigma; the lock on both edges leaves each edge of tap 16 half the walk of 32 stage edges,
# a sigma of sqrt(8) edges, and tap error is read between two buffers
SPREAD = 2.5
EDGES = 8
BUFFERS = 2

FLOOR_NET = "xbias_fx"
DUMP_NET = "xbias_fd"
PROBE = "vfloor"
SAVES = ("v(xdut.vbn)", "v(xdut.vbp)", f"v.xdut.{PROBE}#branch")

NETLIST = sizing.ROOT / "build" / "sky130" / "extracted" / "delay_line.spice"
MOS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
INTERNAL = re.compile(r"^x\w+_n[np]$")
STAGE_NODE = re.compile(r"^n(\d+|load)$")
TAP = re.compile(r"^tap(\d+|load)$")


class BudgetError(RuntimeError):
    pass


def element(line):
    """Name, nodes and model of an X line, or None for any other line."""
    fields = line.split()
    if not fields or fields[0][0] not in "Xx":
        return None
    plain = [field for field in fields[1:] if "=" not in field]
    if len(plain) < 3:
        raise BudgetError(f"cannot read the element {line.strip()!r}")
    return fields[0], plain[:-1], plain[-1]


def group_of(nodes, model):
    if model == CAPACITOR:
        return "load_cap" if any(STAGE_NODE.match(node) for node in nodes) else "bias"
    if model not in MOS:
        raise BudgetError(f"unknown model {model}")
    drain, gate, source, _ = nodes
    if len({drain, gate, source}) == 1:
        return None
    channel = {drain, source}
    if any(TAP.match(node) for node in channel):
        return "buffer"
    if any(INTERNAL.match(node) for node in channel):
        if gate == "vbn":
            return "starve_n"
        if gate == "vbp":
            return "starve_p"
        return "inverter"
    return "bias"


def classify(text):
    """Group of every device line, by line number; shorted dummies have none."""
    groups = {}
    for number, line in enumerate(text.splitlines()):
        found = element(line)
        if found is not None:
            groups[number] = group_of(found[1], found[2])
    empty = [group for group in GROUPS if group not in groups.values()]
    if empty:
        raise BudgetError(f"the netlist holds no device of the groups {', '.join(empty)}")
    return groups


def with_mismatch(text, keep):
    """The netlist with every device outside the groups `keep` silenced."""
    lines = text.splitlines()
    for number, group in classify(text).items():
        if group in keep:
            continue
        line = lines[number]
        if element(line)[2] == CAPACITOR:
            if "mult=" in line:
                raise BudgetError(f"a capacitor already carries mult: {line.strip()!r}")
            lines[number] = f"{line} mult={SILENT}"
        elif re.search(r"\bmult=\S+", line):
            lines[number] = re.sub(r"\bmult=\S+", f"mult={SILENT}", line)
        else:
            raise BudgetError(f"a merged device carries no mult, so its mismatch cannot be set: {line.strip()!r}")
    return "\n".join(lines) + "\n"


def switches(text):
    found = []
    for number, line in enumerate(text.splitlines()):
        parts = element(line)
        if parts is not None and parts[2] in MOS and parts[1][1] == "clk" and FLOOR_NET in parts[1]:
            found.append((number, parts))
    return found


def with_probe(text):
    """The netlist with a 0 V source between the dump switch and the floor diode."""
    lines = text.splitlines()
    dump = [(number, parts) for number, parts in switches(text) if DUMP_NET in parts[1]]
    if len(dump) != 1:
        raise BudgetError(f"expected one switch from {FLOOR_NET} to {DUMP_NET}, found {len(dump)}")
    number, (name, nodes, model) = dump[0]
    fields = lines[number].split()
    index = fields.index(DUMP_NET, 1)
    fields[index] = f"{DUMP_NET}_probe"
    lines[number] = " ".join(fields)
    return before_ends(lines, f"{PROBE} {DUMP_NET}_probe {DUMP_NET} 0")


def with_dc_floor(text, current):
    """The netlist with the clocked floor, its capacitors and every element on its node left out, and a DC current
    of `current` into the floor diode in their place."""
    if not switches(text):
        raise BudgetError(f"no clocked switch on {FLOOR_NET}")
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] in "XxCcRr" and FLOOR_NET in fields[1:]:
            continue
        lines.append(line)
    return before_ends(lines, f"ifloor vdd {DUMP_NET} dc {current:.6e}")


def before_ends(lines, added):
    """The netlist text with `added` as the last line of its last subcircuit."""
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends:
        raise BudgetError("the netlist has no .ends")
    lines.insert(ends[-1], added)
    return "\n".join(lines) + "\n"


def header(kit, corner, seed):
    """Models, seed, temperature and parameters as signoff writes them for a run of the lock bench."""
    lines = [sizing.model_lines(kit, corner), f".option seed={seed}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def run(kit, corner, netlist, seed, mismatch, extra, workdir):
    """One lock search; the signed error of every tap edge in % of the period, and the extra vectors' means."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "header.spice").write_text(header(kit, dict(corner, mismatch=mismatch), seed))
    (workdir / "netlist.spice").write_text(netlist)
    settings = bench.corner_run(corner, workdir, workdir / "header.spice", workdir / "netlist.spice")
    return {"seed": seed, **bench.signed_lock(settings, "delay line tap budget", extra)}


def stage_edges(signed):
    """Deviation of every stage edge from T/16, in % of the period: tap k less tap k - 1, both senses."""
    errors = np.array([signed[sense] for sense in SENSES])
    return np.diff(np.concatenate([np.zeros((len(SENSES), 1)), errors], axis=1), axis=1)


def pooled(samples):
    """Sigma of each column about its own mean over the samples (rows), pooled over the columns."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 2 or values.shape[0] < 2:
        raise BudgetError("a sigma needs at least two samples")
    deviations = values - values.mean(axis=0)
    return float(math.sqrt(np.sum(deviations ** 2) / (values.size - values.shape[1])))


def tap_sigmas(runs):
    """Sigma of every tap edge over the samples, 32 values."""
    values = np.array([np.concatenate([run["signed"][sense] for sense in SENSES]) for run in runs])
    if values.shape[0] < 2:
        raise BudgetError("a sigma needs at least two samples")
    return values.std(axis=0, ddof=1)


def predicted(systematic, edge, buffer, common=0.0):
    """Worst tap error over 40 samples, in % of the period, from the systematic worst and the sigmas of one stage
    edge, one tap buffer and the common term."""
    for name, value in (("systematic", systematic), ("edge", edge), ("buffer", buffer), ("common", common)):
        if not math.isfinite(value) or value < 0:
            raise BudgetError(f"the {name} term must be a finite magnitude, not {value!r}")
    return systematic + SPREAD * math.sqrt(EDGES * edge ** 2 + BUFFERS * buffer ** 2 + common ** 2)


def worst(values):
    """Largest magnitude and its index."""
    magnitudes = np.abs(np.asarray(values, dtype=float))
    if magnitudes.size == 0 or not np.all(np.isfinite(magnitudes)):
        raise BudgetError("no finite value to take the worst of")
    index = int(np.argmax(magnitudes))
    return float(magnitudes[index]), index


def edge_name(index):
    sense, k = SENSES[index // STAGES], index % STAGES + 1
    return f"tap {k} after a {'rising' if sense == 'rise' else 'falling'} tap 0"


def systematic_terms(nominal, dc):
    """The nominal worst and its shares: floor pulse, rise and fall imbalance on odd taps, front and load stages."""
    errors = np.concatenate([nominal["signed"][sense] for sense in SENSES])
    edges = stage_edges(nominal["signed"])
    # stage k's output falls in the rising path when k is odd; interior stages exclude the first and the last
    falls, rises = [], []
    for path in range(len(SENSES)):
        for k in range(2, STAGES):
            (falls if (k % 2 == 1) == (path == 0) else rises).append(edges[path, k - 1])
    imbalance = (np.mean(falls) - np.mean(rises)) / 2

    def excess(k):
        values = []
        for path in range(len(SENSES)):
            falling = (k % 2 == 1) == (path == 0)
            values.append(edges[path, k - 1] - np.mean(falls if falling else rises))
        magnitude, index = worst(values)
        return magnitude * np.sign(values[index])

    floor = errors - np.concatenate([dc["signed"][sense] for sense in SENSES])
    nominal_worst, where = worst(errors)
    odd = np.array([imbalance if k % 2 else 0.0 for k in range(1, STAGES + 1)])
    rest = errors - np.concatenate([odd, -odd])
    return {"worst": nominal_worst, "where": edge_name(where), "floor": worst(floor)[0],
            "floor_where": edge_name(worst(floor)[1]), "imbalance": float(imbalance), "front": float(excess(1)),
            "load": float(excess(STAGES)), "without_imbalance": worst(rest)[0]}


def group_terms(name, runs):
    """Sigma of one stage edge and the largest tap edge sigma of one group's runs."""
    locked = [run for run in runs if run["locked"]]
    if len(locked) < 2:
        raise BudgetError(f"group {name}: {len(locked)} of {len(runs)} samples locked")
    largest, where = worst(tap_sigmas(locked))
    return {"samples": len(locked), "of": len(runs), "edge": pooled([stage_edges(run["signed"]).ravel()
                                                                    for run in locked]),
            "tap": largest, "tap_where": edge_name(where)}


def random_terms(groups):
    """Per group its terms, and the terms of the prediction."""
    missing = [group for group in GROUPS if group not in groups]
    if missing:
        raise BudgetError(f"no runs of the groups {', '.join(missing)}")
    terms = {group: group_terms(group, groups[group]) for group in GROUPS}
    edge = math.sqrt(sum(terms[group]["edge"] ** 2 for group in STAGE_GROUPS))
    # tap k less tap k - 1 carries two buffers' errors when only the buffers differ
    buffer = terms["buffer"]["edge"] / math.sqrt(2)
    return terms, {"edge": edge, "buffer": buffer, "common": terms["bias"]["tap"]}


def seeds(text):
    found = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        try:
            found += list(range(int(first), int(last or first) + 1))
        except ValueError:
            raise BudgetError(f"cannot read the seeds {text!r}") from None
    if len(found) < 2:
        raise BudgetError("a sigma needs at least two seeds")
    return found


def report(corner, systematic, terms, total, prediction, everything=None):
    lines = [f"corner {corner['name']}, lock at {systematic['control']:.4f} V, figures in % of the period", "",
             "| systematic term | figure (%) | edge |", "|---|---|---|",
             f"| nominal worst | {systematic['worst']:.3f} | {systematic['where']} |",
             f"| floor pulse against its DC average | {systematic['floor']:.3f} | {systematic['floor_where']} |",
             f"| rise and fall imbalance on odd taps | {systematic['imbalance']:+.3f} | every odd tap |",
             f"| front dummy's stage 1 excess | {systematic['front']:+.3f} | stage 1 |",
             f"| load dummy's stage 16 excess | {systematic['load']:+.3f} | stage 16 |",
             f"| nominal worst without the imbalance | {systematic['without_imbalance']:.3f} | |", "",
             "| group | samples locked | sigma of one stage edge (%) | largest tap edge sigma (%) | edge |",
             "|---|---|---|---|---|"]
    for group in GROUPS:
        term = terms[group]
        lines.append(f"| {group} | {term['samples']} of {term['of']} | {term['edge']:.4f} | {term['tap']:.4f} | "
                     f"{term['tap_where']} |")
    if everything is not None:
        lines.append(f"| every group | {everything['samples']} of {everything['of']} | {everything['edge']:.4f} | "
                     f"{everything['tap']:.4f} | {everything['tap_where']} |")
    lines += ["", "| prediction term | figure (%) |", "|---|---|",
              f"| s_edge, stage groups together | {total['edge']:.4f} |",
              f"| s_buffer, one tap buffer | {total['buffer']:.4f} |",
              f"| bias, largest tap edge sigma | {total['common']:.4f} |",
              f"| random, {SPREAD} sqrt({EDGES} s_edge² + {BUFFERS} s_buffer²) | "
              f"{predicted(0, total['edge'], total['buffer']):.3f} |",
              f"| worst of 40, systematic + random | {predicted(systematic['worst'], total['edge'], total['buffer']):.3f} |",
              f"| worst of 40 with the bias term | {prediction:.3f} |"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.studies.tap_budget")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--seeds", default="1-16")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--every", action="store_true", help="also run every group at once on the same seeds")
    parser.add_argument("--out", help="folder for the runs and their results (runs.json)")
    args = parser.parse_args(argv)
    try:
        if args.kit != "sky130":
            raise BudgetError(f"the budget reads the extracted sky130 line; no line for kit {args.kit!r}")
        corners = {corner["name"]: corner for corner in sizing.corners(args.kit)}
        if args.corner not in corners:
            raise BudgetError(f"no corner {args.corner}")
        corner = corners[args.corner]
        path = Path(args.netlist)
        if not path.is_file():
            raise BudgetError(f"no netlist {path}; make extracted writes it")
        text = path.read_text()
        classify(text)
        chosen = seeds(args.seeds)
        out = Path(args.out) if args.out else Path(tempfile.mkdtemp(prefix="tap_budget_"))
        probed = with_probe(text)

        jobs = {("nominal", 0): (probed, 1, False, SAVES)}
        for group in GROUPS + (("every",) if args.every else ()):
            netlist = with_mismatch(text, GROUPS if group == "every" else (group,))
            for seed in chosen:
                jobs[(group, seed)] = (netlist, seed, True, ())
        results = {}
        with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
            futures = {pool.submit(run, args.kit, corner, netlist, seed, mismatch, extra, out / f"{key[0]}_{key[1]}"): key
                       for key, (netlist, seed, mismatch, extra) in jobs.items()}
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
            nominal = results[("nominal", 0)]
            if not nominal["locked"]:
                raise BudgetError(f"the nominal line did not lock: {nominal['reason']}")
            current = nominal["means"][SAVES[2]]
            if not current > 0:
                raise BudgetError(f"the floor's average current reads {current!r}")
            results[("floor_dc", 0)] = pool.submit(run, args.kit, corner, with_dc_floor(text, current), 1, False, (),
                                                   out / "floor_dc").result()
        if not results[("floor_dc", 0)]["locked"]:
            raise BudgetError(f"the line with a DC floor did not lock: {results[('floor_dc', 0)]['reason']}")

        systematic = systematic_terms(nominal, results[("floor_dc", 0)])
        systematic["control"] = nominal["control"]
        groups = {group: [results[(group, seed)] for seed in chosen] for group in GROUPS}
        terms, total = random_terms(groups)
        everything = None
        if args.every:
            everything = group_terms("every", [results[("every", seed)] for seed in chosen])
        prediction = predicted(systematic["worst"], total["edge"], total["buffer"], total["common"])
        (out / "runs.json").write_text(json.dumps({"corner": corner["name"], "netlist": str(path),
                                                   "floor_current": current,
                                                   "runs": {f"{name}_{seed}": value
                                                            for (name, seed), value in results.items()}}, indent=1))
    except (BudgetError, bench.BenchError, sizing.SizingError) as error:
        print(f"bandspread.studies.tap_budget: {error}", file=sys.stderr)
        return 1
    print(report(corner, systematic, terms, total, prediction, everything))
    print(f"\nfloor current {current * 1e6:.3f} uA, vbn {nominal['means'][SAVES[0]]:.4f} V, "
          f"vbp {nominal['means'][SAVES[1]]:.4f} V; runs in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
