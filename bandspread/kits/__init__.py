import importlib


class KitError(ValueError):
    pass


class RoleError(KitError):
    pass


KITS = ("sky130", "sg13g2")
TABLES = ("NAME", "GRID", "LAYERS", "STACK", "CUTS", "RULES", "ROUTING", "VIAS")


def check(kit):
    absent = [table for table in TABLES if not hasattr(kit, table)]
    if absent:
        raise KitError(f"kit module {kit.__name__} lacks the tables {', '.join(absent)}")

    rules = set()
    for spec in list(kit.ROUTING.values()) + list(kit.VIAS.values()):
        for value in spec.values():
            rules.update(value if isinstance(value, tuple) else (value,))
    layers = set(kit.STACK) | set(kit.CUTS.values())

    gaps = {
        "rules": sorted(rules - set(kit.RULES)),
        "layers": sorted(layers - set(kit.LAYERS)),
        "routing rows": sorted(set(kit.STACK) - set(kit.ROUTING)),
        "via rows": sorted(set(kit.CUTS.values()) - set(kit.VIAS)),
    }
    found = [f"{what} {', '.join(names)}" for what, names in gaps.items() if names]
    if found:
        raise KitError(f"kit {kit.NAME} lacks the {'; the '.join(found)}")

    # a role table, where the kit has one, names only roles and only layers and rules that the kit states
    table = getattr(kit, "ROLES", {})
    layer_roles, rule_roles = roles(kit)
    unknown = sorted(set(table) - set(layer_roles) - set(rule_roles))
    dangling = sorted(f"{role} ({name})" for role, name in table.items() if name is not None and
                      name not in (kit.LAYERS if role in layer_roles else kit.RULES) and role not in unknown)
    stated = sorted(role for role in lacks(kit) if table.get(role) is not None)
    if unknown or dangling or stated:
        found = [f"unknown roles {', '.join(unknown)}"] if unknown else []
        found += [f"roles {', '.join(dangling)} on layers or rules it does not state"] if dangling else []
        found += [f"roles {', '.join(stated)} that it lacks"] if stated else []
        raise KitError(f"kit {kit.NAME} maps {'; '.join(found)}")


# layers the generators draw by role; the conductors and cuts of the stack follow from each kit's STACK
LAYER_ROLES = (
    "diffusion", "tap", "poly", "contact", "nwell", "nplus", "pplus", "poly_block", "low_vt",
    "resistor_body", "resistor_implant", "mim_bottom", "mim", "mim_cut", "mim_top",
)

# rule values the generators read by role, in um (areas in um^2)
RULE_ROLES = (
    "diffusion.space", "diffusion.beyond_gate",
    "poly.width", "poly.space", "poly.endcap",
    "contact.size", "contact.space", "contact.diffusion_enclosure", "contact.diffusion_enclosure_end",
    "contact.tap_enclosure_end", "contact.poly_enclosure", "contact.poly_enclosure_end", "contact.gate_space",
    "contact.pad_diffusion_space", "contact.pad_implant_space", "contact.enclosure_above_end",
    "contact.slot_width", "contact.slot_length",
    "nwell.space", "nwell.diffusion_enclosure", "nwell.tap_enclosure", "nwell.substrate_tap_space",
    "nplus.space", "nplus.diffusion_enclosure", "nplus.tap_enclosure",
    "pplus.space", "pplus.diffusion_enclosure", "pplus.tap_enclosure", "pplus.resistor_enclosure",
    "pplus.gate_enclosure", "pplus.nfet_gate_space", "pplus.ntap_space",
    "poly_block.space", "poly_block.contact_enclosure", "poly_block.resistor_enclosure",
    "low_vt.gate_enclosure", "low_vt.gate_space",
    "resistor_implant.width", "resistor_implant.poly_enclosure",
    "mim.width", "mim.space", "mim.enclosure_below", "mim.cut_below_space", "mim.unrelated_metal_space",
    "mim_bottom.space", "route1.wide_space",
    "mim_cut.size", "mim_cut.space", "mim_cut.enclosure_below", "mim_cut.enclosure_above",
)
CONDUCTOR_RULES = ("width", "space", "area")
CUT_RULES = ("size", "space", "enclosure_below", "enclosure_below_end", "enclosure_above", "enclosure_above_end")

# a kit may lack these layers: it maps them and their rules to None, and nothing is drawn for them;
# a level without a minimum area maps its area rule to None
OPTIONAL = ("nplus", "poly_block", "low_vt")


def lacks(kit):
    """Roles that a kit names in LACKS: layers and rules it does not have, each mapped to None."""
    return tuple(getattr(kit, "LACKS", ()))


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    kit = importlib.import_module(f"bandspread.kits.{name}")
    check(kit)
    return kit


def conductor(level):
    """Role of the conductor on a level of the stack, the local conductor over the contacts being level 0."""
    return "local" if level == 0 else f"route{level}"


def cut(level):
    """Role of the cut from the level below up to `level`."""
    return f"cut{level}"


def name_of(kit):
    return getattr(kit, "NAME", getattr(kit, "__name__", repr(kit)))


def roles(kit):
    """Layer roles and rule roles that a kit answers: the named ones and those of every level of its stack."""
    levels = range(len(getattr(kit, "STACK", ())))
    layers = LAYER_ROLES + tuple(conductor(k) for k in levels) + tuple(cut(k) for k in levels if k)
    rules = (RULE_ROLES + tuple(f"{conductor(k)}.{rule}" for k in levels for rule in CONDUCTOR_RULES)
             + tuple(f"{cut(k)}.{rule}" for k in levels if k for rule in CUT_RULES))
    return layers, rules


def _mapped(kit, role, kind):
    layers, rules = roles(kit)
    if role not in (layers if kind == "layer" else rules):
        raise RoleError(f"{role!r} is no {kind} role of kit {name_of(kit)}")
    table = getattr(kit, "ROLES", {})
    if role not in table:
        raise RoleError(f"kit {name_of(kit)} maps no {kind} to the role {role!r}")
    return table[role]


def layer_name(kit, role):
    """The kit's name of the layer that takes a role, or None where the kit lacks an optional layer."""
    name = _mapped(kit, role, "layer")
    if name is None:
        if role not in OPTIONAL and role not in lacks(kit):
            raise RoleError(f"kit {name_of(kit)} maps the role {role!r} to no layer; only "
                            f"{', '.join(OPTIONAL + lacks(kit))} may be left out")
        return None
    if name not in getattr(kit, "LAYERS", {}):
        raise RoleError(f"kit {name_of(kit)} maps the role {role!r} to {name!r}, a layer it does not state")
    return name


def layer(kit, role):
    """GDS layer and datatype of a role, or None."""
    name = layer_name(kit, role)
    return None if name is None else kit.LAYERS[name]


def rule_name(kit, role):
    """The kit's name of the rule behind a role, or None for a rule of an optional layer or an area that it lacks."""
    name = _mapped(kit, role, "rule")
    if name is None:
        owner, quantity = role.split(".")
        if quantity == "area" and owner in roles(kit)[0] or role in lacks(kit):
            return None
        if owner not in OPTIONAL or layer_name(kit, owner) is not None:
            raise RoleError(f"kit {name_of(kit)} maps the role {role!r} to no rule")
        return None
    if name not in getattr(kit, "RULES", {}):
        raise RoleError(f"kit {name_of(kit)} maps the role {role!r} to {name!r}, a rule it does not state")
    return name


def rule(kit, role):
    """Value of a role's rule; a rule of a layer that the kit lacks, or a missing area, holds nothing and reads 0."""
    name = rule_name(kit, role)
    return 0.0 if name is None else kit.RULES[name]


def level(kit, role):
    """Level in the kit's stack of the conductor that a role maps to."""
    name = layer_name(kit, role)
    stack = getattr(kit, "STACK", ())
    if name not in stack:
        raise RoleError(f"kit {name_of(kit)} maps the role {role!r} to {name!r}, which is not in its stack")
    return stack.index(name)
