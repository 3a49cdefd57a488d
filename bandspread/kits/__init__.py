import importlib


class KitError(ValueError):
    pass


KITS = ("sky130", "sg13g2")


def load(name):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; known kits: {', '.join(KITS)}")
    return importlib.import_module(f"bandspread.kits.{name}")
