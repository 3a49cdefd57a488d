"""Reduction of Magic's RC netlist of the line for its benches (python -m bandspread.netlist.reduce).

Magic names every node of a net NET__SUFFIX and gives each finger its own terminal nodes. The reduction

- merges equal fingers: fingers of one model, width and length whose four terminals lie on the same four nets
  become one device with m, and the nodes that they join are one node, so their terminal resistors stand in
  parallel; fingers whose drain, gate and source lie on one net (shorted dummies) are left out, since their
  terminals lie along a rail;
- collapses resistors of the named nets below a value into one node, where the layout has made them negligible;
- opens resistors of the named nets at or above a value whose ends stay joined by lower ones, the high-valued
  branches that Magic's mesh of a rail holds in parallel with its metal;
- joins parallel resistors and capacitors, and drops those whose ends are one node.

Every capacitor is kept, so the reduced netlist holds Magic's capacitance. What it costs in accuracy is measured by a
second simulation against the unreduced netlist (delay line datasheet, Extraction).
"""

import argparse
import fnmatch
import math
import sys
from collections import OrderedDict
from pathlib import Path

from bandspread.netlist import fingers
from bandspread.netlist.fingers import FingerError
from bandspread.netlist.spice import format_number, spice_number


class ReduceError(ValueError):
    pass


def net(node):
    return node.split("__", 1)[0]


class Nodes:
    """Union of node names; a class is named by its plainest member (a net's own name before a suffixed node)."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        root = node
        while self.parent.get(root, root) != root:
            root = self.parent[root]
        while node != root:
            self.parent[node], node = root, self.parent.get(node, node)
        return root

    def join(self, a, b):
        a, b = self.find(a), self.find(b)
        if a == b:
            return
        first, second = sorted((a, b), key=lambda n: ("__" in n, len(n), n))
        self.parent[second] = first


def named(name, patterns):
    return any(fnmatch.fnmatchcase(name, pattern) for pattern in patterns)


def number(text, where):
    try:
        return spice_number(text)
    except ValueError:
        raise ReduceError(f"{where}: {text!r} is not a number") from None


def parse(text, models):
    """The subcircuit's header, its elements as (kind, name, nodes, rest) and its closing line."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if len(starts) != 1:
        raise ReduceError("the netlist must hold exactly one .subckt")
    start = starts[0]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if not ends or ends[0] < start:
        raise ReduceError("the .subckt has no .ends")
    elements = []
    for number_, line in enumerate(lines[start + 1:ends[0]], start + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if line.startswith("+"):
            raise ReduceError(f"line {number_}: continuation lines are not read")
        kind = fields[0][0].upper()
        if kind in "RC":
            if len(fields) != 4:
                raise ReduceError(f"line {number_}: {fields[0]} is not NAME NODE NODE VALUE")
            elements.append((kind, fields[0], fields[1:3], [number(fields[3], f"line {number_}")]))
        elif kind == "X" and len(fields) >= 6 and fields[5] in models:
            elements.append(("M", fields[0], fields[1:5], fields[5:]))
        elif kind == "X":
            nodes = [f for f in fields[1:] if "=" not in f]
            if len(nodes) < 2:
                raise ReduceError(f"line {number_}: {fields[0]} names no model")
            elements.append(("X", fields[0], nodes[:-1], nodes[-1:] + [f for f in fields[1:] if "=" in f]))
        else:
            raise ReduceError(f"line {number_}: {fields[0]} is an element that the reduction does not read")
    return lines[:start + 1], elements, lines[ends[0]:]


def finger_groups(elements, nodes):
    """Joins the terminal nodes of equal fingers; the count of fingers merged and of shorted dummies left out."""
    groups = OrderedDict()
    dummies = 0
    for kind, name, terminals, rest in elements:
        if kind != "M":
            continue
        drain, gate, source, body = terminals
        nets = [net(n) for n in terminals]
        if nets[0] == nets[1] == nets[2]:
            dummies += 1
            continue
        if nets[0] == nets[2]:
            continue
        sizes = {item.split("=", 1)[0].lower(): item.split("=", 1)[1] for item in rest[1:] if "=" in item}
        if nets[2] < nets[0]:
            drain, source = source, drain
            nets[0], nets[2] = nets[2], nets[0]
        key = (rest[0], sizes.get("w"), sizes.get("l"), tuple(nets))
        groups.setdefault(key, []).append((drain, gate, source, body))
    merged = 0
    for members in groups.values():
        if len(members) < 2:
            continue
        merged += len(members)
        first = members[0]
        for member in members[1:]:
            for a, b in zip(first, member):
                nodes.join(a, b)
    return merged, dummies


def reduce(text, models, nets=(), below=0.0, open_nets=(), above=math.inf, multipliers=("m",)):
    """The reduced netlist and a summary of what was done."""
    header, elements, footer = parse(text, models)
    if not any(kind == "M" for kind, *_ in elements):
        raise ReduceError(f"the netlist holds no device of {', '.join(sorted(models))}")
    nodes = Nodes()
    merged, dummies = finger_groups(elements, nodes)
    collapsed = 0
    for kind, name, (a, b), rest in (e for e in elements if e[0] == "R"):
        if named(net(a), nets) and named(net(b), nets) and rest[0] < below:
            nodes.join(a, b)
            collapsed += 1

    opened = open_resistors(elements, nodes, open_nets, above)

    pairs = OrderedDict()
    devices = []
    for kind, name, terminals, rest in elements:
        ends = [nodes.find(n) for n in terminals]
        if kind == "R" and name in opened:
            continue
        if kind in "RC":
            if ends[0] == ends[1]:
                continue
            key = (kind, *sorted(ends))
            pairs.setdefault(key, []).append(rest[0])
        elif kind == "M":
            if len({net(n) for n in terminals[:3]}) == 1:
                continue
            devices.append(" ".join([name, *ends, *rest]))
        else:
            devices.append(" ".join([name, *ends, *rest]))
    body = list(devices)
    counts = {"R": 0, "C": 0}
    for (kind, a, b), values in pairs.items():
        counts[kind] += 1
        value = 1 / sum(1 / v for v in values) if kind == "R" else sum(values)
        body.append(f"{kind}{counts[kind]} {a} {b} {format_number(value)}")
    text = "\n".join(header + body + footer) + "\n"
    try:
        text, before, after = fingers.merge(text, models, multipliers)
    except FingerError as error:
        raise ReduceError(str(error)) from None
    return text, {"fingers": before + dummies, "devices": after, "dummies": dummies, "equal_fingers": merged,
                  "collapsed": collapsed, "opened": len(opened), "resistors": counts["R"], "capacitors": counts["C"],
                  "resistors_before": sum(1 for e in elements if e[0] == "R")}


def short_nets(text, models, patterns):
    """The netlist with every resistor of the named nets shorted and nothing else changed, for a study of what each
    group of resistors costs; the count of resistors shorted."""
    header, elements, footer = parse(text, models)
    nodes = Nodes()
    shorted = 0
    for kind, name, (a, b), rest in (e for e in elements if e[0] == "R"):
        if named(net(a), patterns) and named(net(b), patterns):
            nodes.join(a, b)
            shorted += 1
    if not shorted:
        raise ReduceError(f"no resistor of {' '.join(patterns)} in the netlist")
    body = []
    for kind, name, terminals, rest in elements:
        ends = [nodes.find(n) for n in terminals]
        if kind in "RC":
            if ends[0] != ends[1]:
                body.append(f"{name} {ends[0]} {ends[1]} {format_number(rest[0])}")
        else:
            body.append(" ".join([name, *ends, *rest]))
    return "\n".join(header + body + footer) + "\n", shorted


def open_resistors(elements, nodes, nets, above):
    """Names of the resistors of the named nets at `above` ohm or more whose ends stay joined by lower ones: the
    high-valued branches that Magic's mesh of a rail holds in parallel with its metal.

    Parallel resistors count as one. Pairs of nodes are taken from the lowest resistance up, and one that would
    join two parts not yet joined is kept whatever its value, so no node loses its path to the rest of its net.
    """
    if not nets or above == math.inf:
        return set()
    pairs = {}
    for kind, name, ends, rest in elements:
        if kind == "R" and named(net(ends[0]), nets) and named(net(ends[1]), nets):
            a, b = sorted((nodes.find(ends[0]), nodes.find(ends[1])))
            if a != b:
                conductance, names = pairs.get((a, b), (0.0, []))
                pairs[(a, b)] = (conductance + 1 / rest[0], names + [name])
    joined = Nodes()
    opened = set()
    for (a, b), (conductance, names) in sorted(pairs.items(), key=lambda item: (1 / item[1][0], item[0])):
        if 1 / conductance >= above and joined.find(a) == joined.find(b):
            opened.update(names)
        joined.join(a, b)
    return opened


def write(kit, source, target, nets=(), below=0.0, open_nets=(), above=math.inf):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise ReduceError(f"no extracted netlist {source}")
    try:
        models = fingers.mos_models(kit)
        multipliers = fingers.multipliers(kit)
    except FingerError as error:
        raise ReduceError(str(error)) from None
    text, summary = reduce(source.read_text(), models, nets, below, open_nets, above, multipliers)
    target.parent.mkdir(parents=True, exist_ok=True)
    collapse = f", resistors of {' '.join(nets)} under {below:g} ohm collapsed" if nets and below > 0 else ""
    if open_nets and above < math.inf:
        collapse += f", {summary['opened']} resistors of {' '.join(open_nets)} at {above:g} ohm or more opened"
    target.write_text(f"* generated by python -m bandspread.netlist.reduce from {source}: {summary['fingers']} fingers "
                      f"as {summary['devices']} devices, {summary['resistors_before']} resistors as "
                      f"{summary['resistors']}{collapse}\n" + text)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.netlist.reduce")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--collapse", default="", metavar="NET,NET",
                        help="nets whose resistors under --below are collapsed")
    parser.add_argument("--below", type=float, default=0.0, metavar="OHM")
    parser.add_argument("--open", default="", metavar="NET,NET",
                        help="nets whose resistors at --above or more are opened where lower ones join their ends")
    parser.add_argument("--above", type=float, default=math.inf, metavar="OHM")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    nets = tuple(n for n in args.collapse.split(",") if n)
    open_nets = tuple(n for n in args.open.split(",") if n)
    try:
        if nets and args.below <= 0:
            raise ReduceError("--collapse needs a --below above 0 ohm")
        if open_nets and not 0 < args.above < math.inf:
            raise ReduceError("--open needs an --above in ohm")
        summary = write(args.kit, args.source, args.target, nets, args.below, open_nets, args.above)
    except ReduceError as error:
        print(f"bandspread.netlist.reduce: {error}", file=sys.stderr)
        return 1
    print(f"{args.target}: {summary['fingers']} fingers as {summary['devices']} devices "
          f"({summary['dummies']} shorted dummies left out), {summary['resistors_before']} resistors as "
          f"{summary['resistors']}, {summary['capacitors']} capacitors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
