import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from bandspread import kits
from bandspread.netlist.spice import spice_number
from bandspread.studies.sizing import SizingError, kit_allowance

NETLIST = Path("build/extracted/delay_stage.spice")
STAGE_PORTS = ("out", "in")


class WiringError(RuntimeError):
    pass


@dataclass
class Capacitor:
    name: str
    nets: frozenset
    farads: float


@dataclass
class StageNodes:
    cell: str
    out: float
    input: float
    coupling: float

    @property
    def total(self):
        # in the line this stage's out and the next stage's in are one node; the out-to-in capacitor of one
        # stage joins two neighbouring nodes, so each of them carries it in full
        return self.out + self.input


def farads(text):
    value = spice_number(text, "f")
    if value < 0:
        raise ValueError(text)
    return value


def net_of(node):
    # with rc extraction the pieces of net NET are named NET__*
    return node.lower().split("__", 1)[0]


def statements(path):
    """(line number, tokens) of every statement, continuations joined and comments dropped."""
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].startswith("+"):
            if not found:
                raise WiringError(f"{path}:{number}: a continuation line with no statement before it")
            rest = [tokens[0][1:]] if tokens[0] != "+" else []
            found[-1][1].extend(rest + tokens[1:])
        else:
            found.append((number, tokens))
    return found


def read(path):
    """Cell name, ports and capacitors of a flat extracted subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"no extracted netlist {path}")
    cell, ports, capacitors, inside, closed = None, [], [], False, False
    for number, tokens in statements(path):
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if cell is not None:
                raise WiringError(f"{path}:{number}: a second .subckt; the extracted netlist must be one flat cell")
            if len(tokens) < 2:
                raise WiringError(f"{path}:{number}: .subckt without a name")
            cell, ports, inside = tokens[1], [port.lower() for port in tokens[2:]], True
        elif keyword == ".ends":
            inside, closed = False, cell is not None
        elif keyword.startswith("c"):
            if not inside:
                raise WiringError(f"{path}:{number}: capacitor {tokens[0]} outside the subcircuit")
            if len(tokens) != 4:
                raise WiringError(f"{path}:{number}: unparsed capacitor line {' '.join(tokens)!r}; "
                                  "expected NAME NODE NODE VALUE")
            try:
                value = farads(tokens[3])
            except ValueError:
                raise WiringError(f"{path}:{number}: unreadable capacitor value {tokens[3]!r} of {tokens[0]}") from None
            capacitors.append(Capacitor(tokens[0], frozenset(map(net_of, tokens[1:3])), value))
    if cell is None:
        raise WiringError(f"{path}: no .subckt")
    if not closed:
        raise WiringError(f"{path}: .subckt {cell} has no .ends, so the file may be cut short")
    return cell, ports, capacitors


def stage_nodes(path):
    cell, ports, capacitors = read(path)
    missing = [port for port in STAGE_PORTS if port not in ports]
    if missing:
        raise WiringError(f"{path}: .subckt {cell} has no port {', '.join(missing)}")

    sums = {port: 0.0 for port in STAGE_PORTS}
    counts = {port: 0 for port in STAGE_PORTS}
    coupling = 0.0
    for capacitor in capacitors:
        for port in STAGE_PORTS:
            if port in capacitor.nets:
                sums[port] += capacitor.farads
                counts[port] += 1
        if capacitor.nets == frozenset(STAGE_PORTS):
            coupling += capacitor.farads

    bare = [port for port in STAGE_PORTS if not counts[port]]
    if bare:
        raise WiringError(f"{path}: no capacitor on {' or '.join(bare)}; an extraction without wiring "
                          "capacitance can't be held to the allowance")
    return StageNodes(cell, sums["out"], sums["in"], coupling)


def table(nodes):
    rows = [("out", nodes.out), ("in", nodes.input), ("out to in", nodes.coupling), ("out + in", nodes.total)]
    lines = [f"{'node':<10} {'wiring fF':>10}"]
    lines += [f"{name:<10} {value * 1e15:>10.3f}" for name, value in rows]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.studies.wiring",
                                     description="wiring capacitance of the extracted stage against the sizing allowance")
    parser.add_argument("--kit", required=True)
    parser.add_argument("netlist", nargs="?", default=str(NETLIST))
    args = parser.parse_args(argv)

    try:
        kits.load(args.kit)
        allowance = kit_allowance(args.kit)
        nodes = stage_nodes(Path(args.netlist))
    except (WiringError, kits.KitError, SizingError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2

    print(f"{nodes.cell} in {args.netlist}, allowance {allowance * 1e15:.3f} fF per stage node")
    print(table(nodes))
    if nodes.total > allowance:
        print(f"wiring: stage node out + in of {nodes.cell} carries {nodes.total * 1e15:.3f} fF, "
              f"over the {allowance * 1e15:.3f} fF allowance of the sizing study", file=sys.stderr)
        return 1
    print(f"stage node out + in within the allowance by {(allowance - nodes.total) * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
