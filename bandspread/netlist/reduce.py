"""Reduction of Magic's RC netlist of the line for its benches (python -m bandspread.netlist.reduce).

Magic's mesh of a wide wire holds many resistors in parallel with far stronger ones. The reduction drops a resistor
whose conductance is below FRACTION of the total resistor conductance at each of its two nodes, and only where the
resistors kept already join its ends: the candidates are taken from the strongest down, and one that would join two
parts not yet joined is kept, so no node loses its path. Every node, device and capacitor is kept as Magic wrote it.
What it costs in accuracy is measured by a second simulation against the unreduced netlist (make rc-check; delay line
datasheet, Extraction).
"""

import argparse
import fnmatch
import sys
from collections import defaultdict
from pathlib import Path

from bandspread.netlist import fingers
from bandspread.netlist.fingers import FingerError
from bandspread.netlist.spice import format_number, spice_number

FRACTION = 1e-3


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


def prune(text, models, fraction=FRACTION):
    """The netlist with weak resistors dropped, and a summary of the counts before and after."""
    if not 0 < fraction < 1:
        raise ReduceError(f"the fraction must lie between 0 and 1, not {fraction:g}")
    header, elements, footer = parse(text, models)
    if not any(kind == "M" for kind, *_ in elements):
        raise ReduceError(f"the netlist holds no device of {', '.join(sorted(models))}")
    resistors = [(name, a, b, value) for kind, name, (a, b, *_), (value, *_) in
                 (e for e in elements if e[0] == "R")]
    names = [r[0] for r in resistors]
    if len(set(n.lower() for n in names)) != len(names):
        raise ReduceError("two resistors share a name")
    total = defaultdict(float)
    for name, a, b, value in resistors:
        if not value > 0:
            raise ReduceError(f"{name} is not a positive resistance: {value:g}")
        if a != b:
            total[a] += 1 / value
            total[b] += 1 / value
    weak = [r for r in resistors if r[1] != r[2] and 1 / r[3] < fraction * min(total[r[1]], total[r[2]])]
    candidates = {r[0] for r in weak}
    joined = Nodes()
    for name, a, b, value in resistors:
        if name not in candidates:
            joined.join(a, b)
    dropped = set()
    for name, a, b, value in sorted(weak, key=lambda r: (r[3], r[0])):
        if joined.find(a) == joined.find(b):
            dropped.add(name)
        else:
            joined.join(a, b)
    body = [line for line in text.splitlines() if not line.split() or line.split()[0] not in dropped]
    nodes = {n for kind, name, terminals, rest in elements for n in terminals}
    return "\n".join(body) + "\n", {
        "nodes": len(nodes), "devices": sum(1 for e in elements if e[0] in "MX"),
        "capacitors": sum(1 for e in elements if e[0] == "C"),
        "resistors_before": len(resistors), "resistors": len(resistors) - len(dropped)}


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


def write(kit, source, target, fraction=FRACTION):
    source, target = Path(source), Path(target)
    if not source.is_file():
        raise ReduceError(f"no extracted netlist {source}")
    try:
        models = fingers.mos_models(kit)
    except FingerError as error:
        raise ReduceError(str(error)) from None
    text, summary = prune(source.read_text(), models, fraction)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by python -m bandspread.netlist.reduce --fraction {fraction:g} from {source}: "
                      f"{summary['resistors_before']} resistors as {summary['resistors']}, {summary['nodes']} nodes, "
                      f"{summary['devices']} devices and {summary['capacitors']} capacitors kept\n" + text)
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.netlist.reduce")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--fraction", type=float, default=FRACTION,
                        help="a resistor below this share of the conductance at both its nodes is dropped")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        summary = write(args.kit, args.source, args.target, args.fraction)
    except ReduceError as error:
        print(f"bandspread.netlist.reduce: {error}", file=sys.stderr)
        return 1
    print(f"{args.target}: {summary['resistors_before']} resistors as {summary['resistors']}; "
          f"{summary['nodes']} nodes, {summary['devices']} devices and {summary['capacitors']} capacitors kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
