import importlib


class KitError(ValueError):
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


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    kit = importlib.import_module(f"bandspread.kits.{name}")
    check(kit)
    return kit
