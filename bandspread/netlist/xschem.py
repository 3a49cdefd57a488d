"""Netlists of the block schematics, mapped from xschem's placeholders to a kit's devices.

python -m bandspread netlist --kit sky130 delay_line
"""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from bandspread.kits import load
from bandspread.netlist.spice import format_number
from bandspread.sizes import params, sizes

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "xschem"
RCFILE = SCHEMATICS / "xschemrc"
XSCHEM_TIMEOUT = 120

UNITS = {"um": 1.0, "m": 1e-6}

# placeholder models: element letter, pins, size keys
PLACEHOLDERS = {
    "nch": ("M", 4, ("w", "l", "nf")),
    "pch": ("M", 4, ("w", "l", "nf")),
    "nchlvt": ("M", 4, ("w", "l", "nf")),
    "rpoly": ("R", 3, ("w", "l")),
    "cmim": ("C", 2, ("w", "l")),
}
ELEMENTS = "X" + "".join(sorted({letter for letter, _, _ in PLACEHOLDERS.values()}))

PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")

# one unit of a row that the table gives as a count, as xschem writes a vector instance (Cfloor_cap[2])
UNIT = re.compile(r"^(\w+)\[(\d+)\]$")


class NetlistError(RuntimeError):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    values: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


def kit_devices(kit):
    """Placeholder to device names, the factor from the table's micrometres to the model unit, and the finger name."""
    module = load(kit)
    devices = getattr(module, "DEVICES", None)
    unit = getattr(module, "UNIT", None)
    scale = getattr(module, "UNIT_SCALE", None)
    fingers = getattr(module, "FINGERS", None)
    if devices is None or unit is None or scale is None or not fingers:
        raise NetlistError(f"kit {kit} states no DEVICES, UNIT, UNIT_SCALE or FINGERS")
    if unit not in UNITS:
        raise NetlistError(f"kit {kit} gives W and L in {unit!r}; known units: {', '.join(UNITS)}")

    # UNIT_SCALE does not say which way it converts, so it must agree with the unit's name
    if abs(scale - UNITS[unit]) > 1e-9 * UNITS[unit]:
        raise NetlistError(f"kit {kit} scales micrometres by {scale} for {unit!r}, expected {UNITS[unit]}")
    missing = sorted(set(PLACEHOLDERS) - set(devices))
    if missing:
        raise NetlistError(f"kit {kit} has no device for placeholder {', '.join(missing)}")
    return devices, scale, fingers


def run_xschem(cell, directory):
    schematic = SCHEMATICS / f"{cell}.sch"
    if not schematic.is_file():
        raise NetlistError(f"no schematic {schematic}")
    if shutil.which("xschem") is None:
        raise NetlistError("xschem is not on PATH")

    # xschem exits without a netlist when $HOME/.xschem is missing
    home = Path(os.environ.get("HOME") or Path.home())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    directory = directory.resolve()
    directory.mkdir(parents=True, exist_ok=True)
    target = directory / f"{cell}.spice"
    target.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(RCFILE), "--tcl", "set undo_type memory",
               "-o", str(directory), "-N", target.name, str(schematic)]
    try:
        result = subprocess.run(command, cwd=directory, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise NetlistError(f"xschem did not finish {cell} within {XSCHEM_TIMEOUT} s") from None
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0:
        raise NetlistError(f"xschem exited with {result.returncode} on {schematic}:\n{log[-2000:]}")
    if not target.is_file() or not target.read_text().strip():
        raise NetlistError(f"xschem wrote no netlist for {schematic}:\n{log[-2000:]}")
    return target


def logical_lines(text):
    """Numbered lines with comments dropped and '+' continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if "IS MISSING" in line:
            # xschem leaves an unresolved symbol out of the netlist and only says so in a comment
            raise NetlistError(f"line {number}: xschem found no symbol: {line}")
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse(text):
    """The subcircuits of an xschem netlist, in the order written."""
    subcircuits = {}
    current = None
    for number, line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"line {number}: .subckt inside {current.name}")
            if len(tokens) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            name = tokens[1]
            if name in subcircuits:
                raise NetlistError(f"line {number}: {name} is defined twice")
            if any("=" in token for token in tokens[2:]):
                raise NetlistError(f"line {number}: parameters on .subckt {name}")
            current = Subcircuit(name, tokens[2:])
            subcircuits[name] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            current = None
        elif keyword == ".end":
            break
        elif tokens[0][0].upper() in ELEMENTS and len(tokens[0]) > 1:
            if current is None:
                raise NetlistError(f"line {number}: {tokens[0]} outside any subcircuit "
                                   f"(top_is_subckt not set in {RCFILE.name}?)")
            current.elements.append(element(number, tokens))
        else:
            raise NetlistError(f"line {number}: cannot parse {line!r}")
    if current is not None:
        raise NetlistError(f"{current.name} has no .ends")
    if not subcircuits:
        raise NetlistError("no subcircuit in the netlist")
    return subcircuits


def element(number, tokens):
    positional = []
    values = {}
    for token in tokens[1:]:
        match = PARAMETER.match(token)
        if match:
            if match.group(1) in values:
                raise NetlistError(f"line {number}: {match.group(1)} given twice on {tokens[0]}")
            values[match.group(1)] = match.group(2)
        elif "=" in token or values:
            raise NetlistError(f"line {number}: cannot parse {token!r} on {tokens[0]}")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"line {number}: {tokens[0]} has no nodes or no model")
    return Element(tokens[0], positional[:-1], positional[-1], values, number)


def units(subcircuit):
    """Count of the units of every row that the subcircuit writes as a vector instance."""
    counted = {}
    for item in subcircuit.elements:
        match = UNIT.match(item.name[1:])
        if match:
            counted[match.group(1)] = counted.get(match.group(1), 0) + 1
    return counted


def map_device(item, table, kit, counted, left_out):
    if item.model not in PLACEHOLDERS:
        raise NetlistError(f"line {item.line}: unknown placeholder model {item.model!r} on {item.name}")
    letter, pins, keys = PLACEHOLDERS[item.model]
    if item.name[0].upper() != letter:
        raise NetlistError(f"line {item.line}: {item.model} on {item.name}, which is no {letter} element")
    if len(item.nodes) != pins:
        raise NetlistError(f"line {item.line}: {item.name} has {len(item.nodes)} nodes, {item.model} takes {pins}")
    if set(item.values) != set(keys):
        raise NetlistError(f"line {item.line}: {item.name} gives {' '.join(sorted(item.values)) or 'nothing'}, "
                           f"{item.model} takes {' '.join(keys)}")

    device, index = item.name[1:], None
    match = UNIT.match(device)
    if match:
        device, index = match.groups()
    count = table.get(f"{device}_count")
    if count == 0:
        # a row the kit does not place: all of its units go, and the netlist says so once
        if device in left_out:
            return None
        left_out.add(device)
        return f"* {device} not placed on {kit}: its size row gives a count of 0"
    if count is None and index is not None:
        raise NetlistError(f"line {item.line}: {item.name} is a unit of {device}, whose entry gives no count")
    if count is not None and index is None:
        raise NetlistError(f"line {item.line}: {item.name} is one instance, but {device}_count is {count}; "
                           f"draw it as the vector {item.name}[{count - 1}:0]")
    if count is not None and counted.get(device) != count:
        raise NetlistError(f"line {item.line}: the schematic has {counted.get(device)} units of {device}, "
                           f"but {device}_count is {count}")
    name = device if index is None else f"{device}_{index}"

    size = {}
    for key in keys:
        placeholder = item.values[key]
        if placeholder not in table:
            raise NetlistError(f"line {item.line}: unknown size parameter {placeholder!r} on {item.name}")
        if placeholder != f"{device}_{key}":
            raise NetlistError(f"line {item.line}: {item.name} takes {key} from {placeholder}, "
                               f"not from its own entry {device}_{key}")
        size[key] = table[placeholder]

    devices, factor, finger_name = kit_devices(kit)
    nodes = " ".join(item.nodes)
    model = devices[item.model]
    if "nf" not in keys:
        return f"X{name} {nodes} {model} w={format_number(size['w'] * factor)} l={format_number(size['l'] * factor)}"
    fingers = size["nf"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise NetlistError(f"{device}_nf is {fingers!r}, not a whole number of fingers")
    width = size["w"] * fingers * factor
    return f"X{name} {nodes} {model} w={format_number(width)} l={format_number(size['l'] * factor)} {finger_name}={fingers}"


def map_netlist(text, kit, cell):
    """The kit's netlist of CELL from xschem's text: .param lines, then the subcircuits, CELL last."""
    kit_devices(kit)
    table = params(kit)
    subcircuits = parse(text)
    if cell not in subcircuits:
        raise NetlistError(f"the netlist defines no .subckt {cell} "
                           f"(xschem writes the top cell as a comment unless top_is_subckt is set)")

    body = []
    for subcircuit in sorted(subcircuits.values(), key=lambda item: item.name == cell):
        if not subcircuit.elements:
            raise NetlistError(f"{subcircuit.name} contains no device or instance")
        body.append(f".subckt {subcircuit.name} {' '.join(subcircuit.ports)}")
        counted = units(subcircuit)
        left_out = set()
        for item in subcircuit.elements:
            if item.name[0].upper() == "X":
                callee = subcircuits.get(item.model)
                if callee is None:
                    raise NetlistError(f"line {item.line}: {item.name} calls {item.model}, which is not defined")
                if item.values:
                    raise NetlistError(f"line {item.line}: parameters on subcircuit call {item.name}")
                if len(item.nodes) != len(callee.ports):
                    raise NetlistError(f"line {item.line}: {item.name} has {len(item.nodes)} nodes, "
                                       f"{callee.name} has {len(callee.ports)} ports")
                body.append(f"{item.name} {' '.join(item.nodes)} {item.model}")
            else:
                line = map_device(item, table, kit, counted, left_out)
                if line is not None:
                    body.append(line)
        body.append(".ends")
        body.append("")

    head = [f"* {cell} for {kit}, mapped from the xschem netlist of xschem/{cell}.sch",
            "* size table (finger width, length, fingers or units, um)"]
    for device, values in sizes(kit).items():
        head.append(".param " + " ".join(f"{device}_{key}={format_number(value)}" for key, value in values.items()))
    return "\n".join(head + [""] + body)


def write(kit, cell, out="build"):
    out = Path(out)
    raw = run_xschem(cell, out / kit / "xschem")
    text = map_netlist(raw.read_text(), kit, cell)
    target = out / kit / "netlist" / f"{cell}.spice"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    return target
