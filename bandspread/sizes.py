"""Size tables of the delay line, one per kit.

Every MOS entry gives the width of one finger, the length and the number of
fingers, in micrometres, and a capacitor entry the width and length of one MIM
unit and the number of units. The layout generators and the netlist mapping both
read this table, so the two views cannot drift apart.
"""

SIZES = {
    "sky130": {
        # stage
        "inv_n": {"w": 0.84, "l": 0.15, "nf": 2},
        "inv_p": {"w": 1.68, "l": 0.15, "nf": 2},
        "starve_n": {"w": 2.0, "l": 0.3, "nf": 8},
        "starve_p": {"w": 4.0, "l": 0.3, "nf": 8},
        "buf_n": {"w": 1.26, "l": 0.15, "nf": 1},
        "buf_p": {"w": 2.52, "l": 0.15, "nf": 1},
        "load_cap": {"w": 1.06, "l": 1.06},
        # bias
        "ctrl_n": {"w": 2.0, "l": 0.5, "nf": 2},
        "diode_p": {"w": 4.0, "l": 0.3, "nf": 2},
        "mirror_p": {"w": 4.0, "l": 0.3, "nf": 2},
        "diode_n": {"w": 1.6, "l": 0.3, "nf": 2},
        # floor referenced to the clock
        "charge_p": {"w": 2.0, "l": 0.15, "nf": 1},
        "dump_n": {"w": 2.0, "l": 0.15, "nf": 1},
        "floor_cap": {"w": 1.5, "l": 1.5, "count": 4},
        "dump_d": {"w": 5.0, "l": 1.0, "nf": 2},
        "floor_n": {"w": 5.0, "l": 3.0, "nf": 4},
    },
    "sg13g2": {
        # stage; no load capacitor, since every fF on a stage node costs about 43 ps of fast end
        "inv_n": {"w": 3.5, "l": 0.13, "nf": 1},
        "inv_p": {"w": 5.5, "l": 0.13, "nf": 1},
        "starve_n": {"w": 3.0, "l": 0.13, "nf": 12},
        "starve_p": {"w": 6.0, "l": 0.13, "nf": 12},
        "buf_n": {"w": 0.3, "l": 0.13, "nf": 1},
        "buf_p": {"w": 0.45, "l": 0.13, "nf": 1},
        "load_cap": {"w": 1.5, "l": 1.5, "count": 0},
        # bias; diodes of the starving devices' length, one to thirty-six
        "ctrl_n": {"w": 2.0, "l": 0.13, "nf": 2},
        "diode_p": {"w": 2.0, "l": 0.13, "nf": 1},
        "mirror_p": {"w": 2.0, "l": 0.13, "nf": 1},
        "diode_n": {"w": 1.0, "l": 0.13, "nf": 1},
        # floor referenced to the clock; floor_n is far longer than its diode, so the kit's reverse short-channel
        # effect raises the floor at the cold corners, where the stage needs more current, and its 1.5 um sets
        # that rise between ss_n40C_1v08 and ff_n40C_1v20
        "charge_p": {"w": 1.0, "l": 0.13, "nf": 1},
        "dump_n": {"w": 1.0, "l": 0.13, "nf": 1},
        "floor_cap": {"w": 1.15, "l": 1.15, "count": 4},
        "dump_d": {"w": 10.0, "l": 0.13, "nf": 4},
        "floor_n": {"w": 1.6, "l": 1.5, "nf": 2},
    },
}


def sizes(kit):
    from bandspread.kits import KitError, KITS
    if kit not in SIZES:
        raise KitError(f"no delay line sizes for kit {kit!r}; known kits: {', '.join(KITS)}")
    return SIZES[kit]


def params(kit):
    """The size table flattened to parameter names, as the schematics use them (inv_n_w, floor_cap_count, ...)."""
    flat = {}
    for device, values in sizes(kit).items():
        for key, value in values.items():
            flat[f"{device}_{key}"] = value
    return flat
