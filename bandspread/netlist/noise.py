"""Pieces of the line's flat extracted netlist for its noise benches: one stage cut out on its own nets, the bias
devices by role, and a copy of the line with a sampled noise current source on every stage output and bias role.

Nets are told apart by their names before any `__` suffix, so the C and the RC extraction both serve. A hierarchical
netlist (the schematic) has no stage nets at the top of the line and is refused.
"""

from bandspread.bench.edges import STAGES

# the stage whose switching point sets the stage density
STAGE = 8
STAGE_PORTS = ("in", "out", "vbn", "vbp", "vdd", "vss")
RAILS = ("vdd", "vss")
# role: gate net and the two channel nets; the source goes from the channel net that is not a rail to the rail
ROLES = {
    "ctrl_n": ("vctrl", ("vbp", "vss")),
    "diode_p": ("vbp", ("vbp", "vdd")),
    "mirror_p": ("vbp", ("vbn", "vdd")),
    "diode_n": ("vbn", ("vbn", "vss")),
    "dump_d": ("xbias_fd", ("xbias_fd", "vss")),
    "floor_n": ("xbias_fd", ("vbp", "vss")),
}
# front stage, sixteen stages, load stage
OUTPUTS = ("n0", *(f"n{k}" for k in range(1, STAGES + 1)), "nload")
SOURCES = ("stage", *ROLES)


class NoiseNetlistError(ValueError):
    pass


def base(net):
    return net.split("__", 1)[0]


def joined(text):
    """Lines with their '+' continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Ports and body lines of subcircuit `name`."""
    lines = joined(text)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            for end in range(index + 1, len(lines)):
                if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                    return fields[2:], lines[index + 1:end]
            raise NoiseNetlistError(f"subcircuit {name} has no .ends")
    raise NoiseNetlistError(f"no subcircuit {name}")


class Element:
    """One element line: name, nets, model (X lines) and the parameters as written."""

    def __init__(self, line):
        fields = line.split()
        self.name = fields[0]
        self.kind = self.name[0].lower()
        if self.kind == "x":
            named = [i for i, field in enumerate(fields) if "=" in field]
            end = named[0] if named else len(fields)
            if end < 4:
                raise NoiseNetlistError(f"no nets and model in {line.strip()!r}")
            self.nets, self.model, self.rest = fields[1:end - 1], fields[end - 1], fields[end:]
        elif self.kind in "cr":
            if len(fields) < 4:
                raise NoiseNetlistError(f"no value in {line.strip()!r}")
            self.nets, self.model, self.rest = fields[1:3], None, fields[3:]
        else:
            raise NoiseNetlistError(f"{self.name}: an element of a kind that the cut does not know")

    @property
    def device(self):
        return self.kind == "x" and len(self.nets) == 4

    def line(self, nets, name=None):
        return " ".join([name or self.name, *nets, *([self.model] if self.model else []), *self.rest])


def line_elements(text):
    _, body = subckt(text, "delay_line")
    parts = [Element(line) for line in body if line.split() and not line.split()[0].startswith(("*", "."))]
    names = {base(net) for part in parts for net in part.nets}
    missing = [net for net in ("vbp", "vbn", "xbias_fd", *OUTPUTS) if net not in names]
    if missing:
        raise NoiseNetlistError(f"the line has no net {', '.join(missing)} at its top; the benches need the flat "
                                "extracted line")
    return parts


def cut_stage(text, k=STAGE):
    """Subcircuit `stage_cut`: every element on a net of stage k. The stage's input, the bias nets and the rails
    become ports; the far net of a fanout gate goes to that device's bulk, and that of a capacitor or resistor to vss."""
    if not 1 <= k <= STAGES:
        raise NoiseNetlistError(f"stage {k} is not one of 1 to {STAGES}")
    parts = line_elements(text)
    own = {f"n{k}", f"x{k}_np", f"x{k}_nn", f"tap{k}"}
    ports = {f"n{k - 1}": "in", "vbp": "vbp", "vbn": "vbn", "vdd": "vdd", "vss": "vss"}

    def local(net):
        if net == f"n{k}":
            return "out"
        return net if base(net) in own else ports.get(base(net))

    kept = []
    for part in parts:
        if not any(base(net) in own for net in part.nets):
            continue
        far = local(part.nets[3]) if part.device else "vss"
        nets = [local(net) or far for net in part.nets]
        if nets[0] == nets[1] and not part.device:
            continue
        kept.append(part.line(nets))
    for inner in (f"x{k}_np", f"x{k}_nn"):
        channels = [part for part in parts if part.device and inner in (base(part.nets[0]), base(part.nets[2]))]
        if len(channels) < 2:
            raise NoiseNetlistError(f"stage {k}: {len(channels)} devices on {inner}, where the stage has a starving "
                                    "and an inverter device")
    return "\n".join([f".subckt stage_cut {' '.join(STAGE_PORTS)}", *kept, ".ends stage_cut"])


def roles(text):
    """The bias devices of each role and the net that the role's noise source drives."""
    parts = line_elements(text)
    found = {}
    for role, (gate, channel) in ROLES.items():
        members = [part for part in parts if part.device and base(part.nets[1]) == gate
                   and sorted((base(part.nets[0]), base(part.nets[2]))) == sorted(channel)]
        if not members:
            raise NoiseNetlistError(f"no {role}: no device with its gate on {gate} between {' and '.join(channel)}")
        found[role] = members
    return found


def drain(role):
    return [net for net in ROLES[role][1] if net not in RAILS][0]


def rail(role):
    return [net for net in ROLES[role][1] if net in RAILS][0]


def role_test(text, role):
    """Subcircuit `<role>_test` with ports d g s b: the role's devices in parallel, a diode's gate on d."""
    gate = ROLES[role][0]

    def port(net, position):
        if position == 3:
            return "b"
        if base(net) == drain(role):
            return "d"
        return "g" if base(net) == gate else "s"

    lines = [f".subckt {role}_test d g s b"]
    for part in roles(text)[role]:
        lines.append(part.line([port(net, i) for i, net in enumerate(part.nets)]))
    lines.append(f".ends {role}_test")
    return "\n".join(lines)


def sources():
    """Every noise source of the line: name, its parameter group, the net that it drives and that net's rail."""
    found = [(net, "stage", net, "vss") for net in OUTPUTS]
    return found + [(role, role, drain(role), rail(role)) for role in ROLES]


def source_lines(name, group, net, rail_net):
    """A sampled source read from noise_NAME.txt in the run folder, as a current of one ampere a volt, switched by
    the parameter on_GROUP."""
    return [f"a_noise_{name} %vd([nz_{name} 0]) noise_{name}",
            f"g_noise_{name} {net} {rail_net} nz_{name} 0 {{on_{group}}}"]


def source_model(name):
    return (f'.model noise_{name} filesource (file="noise_{name}.txt" amploffset=[0] amplscale=[1] timeoffset=0 '
            "timescale=1 timerelative=false amplstep=false)")


def noisy_line(text):
    """The netlist with a noise source on every stage output and from each bias role's drain net to its rail inside
    delay_line, and the sources' models after it."""
    roles(text)
    added = [line for source in sources() for line in source_lines(*source)]
    out, inside = [], False
    for line in joined(text):
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt" and fields[1] == "delay_line":
            inside = True
        elif inside and fields[:1] and fields[0].lower() == ".ends":
            out.extend(added)
            inside = False
        out.append(line)
    out += [source_model(name) for name, *_ in sources()]
    return "\n".join(out) + "\n"


def quiet_params():
    """A .param line that leaves every source off."""
    return ".param " + " ".join(f"on_{group}=0" for group in SOURCES)
