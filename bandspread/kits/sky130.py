"""SkyWater SKY130 (sky130A): layers, rule values, devices and units.

Values are taken from the kit's Magic technology file and KLayout DRC deck under
$PDK_ROOT/sky130A/libs.tech, keyed by the names of the SkyWater periphery rules.
The module states them only. DRC is the kit's own decks, run by sign-off.
"""

NAME = "sky130"

# database unit and manufacturing grid, um
DBU = 0.001
GRID = 0.005

# W and L in the models
UNIT = "um"
UNIT_SCALE = 1.0
FINGERS = "nf"
# instance counts of a merged device; the models divide mismatch by sqrt(mult), which m leaves at 1, as the
# kit's own schematic symbols write both
MULTIPLIERS = ("m", "mult")

DEVICES = {
    "nch": "sky130_fd_pr__nfet_01v8",
    "pch": "sky130_fd_pr__pfet_01v8",
    "nchlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "rpoly": "sky130_fd_pr__res_xhigh_po",
    "cmim": "sky130_fd_pr__cap_mim_m3_1",
}

# GDS layer, datatype
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "poly_rs": (66, 13),
    "licon1": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "capm": (89, 44),
    "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvtp": (78, 44),
    "lvtn": (125, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
}

# text and pin purposes of the routing layers
LABELS = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# conductors from substrate up, each with the cut that joins it to the next
STACK = ("li1", "met1", "met2", "met3", "met4")
CUTS = {
    ("li1", "met1"): "mcon",
    ("met1", "met2"): "via",
    ("met2", "met3"): "via2",
    ("met3", "met4"): "via3",
}

# um, except areas in um^2
RULES = {
    # wells
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nwell.5": 0.40,
    "nwell.6": 1.03,
    "nwell.7": 4.50,
    # the KLayout deck prints these two as dnwell.1 and dnwell.2
    "dnwell.2": 3.00,
    "dnwell.3": 6.30,
    # diffusion and tap
    "difftap.1": 0.15,
    "difftap.2": 0.42,
    "difftap.3": 0.27,
    "difftap.8": 0.18,
    "difftap.9": 0.34,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    # implants
    "nsd.1": 0.38,
    "nsd.2": 0.38,
    "nsd.5a": 0.125,
    "nsd.5b": 0.125,
    "nsd.7": 0.13,
    "psd.1": 0.38,
    "psd.2": 0.38,
    "psd.5a": 0.125,
    "psd.5b": 0.125,
    "psd.7": 0.13,
    # low-Vt implant; Magic checks lvtn.3a and lvtn.3b between gates, as the rule plus lvtn.4b
    "lvtn.1a": 0.38,
    "lvtn.2": 0.38,
    "lvtn.3a": 0.18,
    "lvtn.3b": 0.235,
    "lvtn.4b": 0.18,
    # poly
    "poly.1a": 0.15,
    "poly.2": 0.21,
    "poly.4": 0.075,
    "poly.5": 0.055,
    "poly.7": 0.25,
    "poly.8": 0.13,
    "poly.9": 0.48,
    # precision resistor; urpm, used by xhigh_po, takes the rpm values
    "rpm.1a": 1.27,
    "rpm.2": 0.84,
    "rpm.3": 0.20,
    "rpm.4": 0.11,
    "rpm.5": 0.095,
    "rpm.6": 0.20,
    "rpm.7": 0.20,
    "npc.1": 0.27,
    "npc.2": 0.27,
    "npc.4": 0.09,
    # licon
    "licon.1": 0.17,
    "licon.1b": 0.19,
    "licon.1c": 2.00,
    "licon.2": 0.17,
    "licon.2b": 0.35,
    "licon.5a": 0.04,
    "licon.5c": 0.06,
    "licon.7": 0.12,
    "licon.8": 0.05,
    "licon.8a": 0.08,
    "licon.9": 0.11,
    "licon.11": 0.055,
    "licon.13": 0.09,
    "licon.14": 0.19,
    "licon.15": 0.10,
    # local interconnect
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,
    "li.6": 0.0561,
    "ct.1": 0.17,
    "ct.2": 0.19,
    "ct.4": 0.0,
    # metal 1
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    # route1 wider than 3 um
    "m1.3b": 0.28,
    "m1.6": 0.083,
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,
    "via.5a": 0.085,
    # metal 2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,
    "m2.5": 0.085,
    "m2.6": 0.0676,
    "via2.1a": 0.20,
    "via2.2": 0.20,
    "via2.4": 0.04,
    "via2.5": 0.085,
    # metal 3
    "m3.1": 0.30,
    "m3.2": 0.30,
    "m3.4": 0.065,
    "m3.6": 0.24,
    "via3.1": 0.20,
    "via3.2": 0.20,
    "via3.4": 0.06,
    "via3.5": 0.09,
    # metal 4
    "m4.1": 0.30,
    "m4.2": 0.30,
    "m4.3": 0.065,
    "m4.4a": 0.24,
    "m4.5ab": 0.40,
    # mim capacitor
    "capm.1": 1.00,
    "capm.2a": 0.84,
    "capm.2b": 1.20,
    "capm.3": 0.14,
    "capm.4": 0.14,
    "capm.5": 0.14,
    # only Magic checks capm.8, as 0.10 from via2 grown by via2.4
    "capm.8": 0.14,
    # unrelated met3, as Magic's capm.11; the KLayout deck's capm.11 is 0.5, but its capm.2b_a comes to 1.34 too
    "capm.11": 1.34,
}

# per conductor: width, spacing, min area; and per cut: size, spacing, enclosure
# below and above (all round, one of two adjacent sides)
ROUTING = {
    "li1": {"width": "li.1", "space": "li.3", "area": "li.6"},
    "met1": {"width": "m1.1", "space": "m1.2", "area": "m1.6"},
    "met2": {"width": "m2.1", "space": "m2.2", "area": "m2.6"},
    "met3": {"width": "m3.1", "space": "m3.2", "area": "m3.6"},
    "met4": {"width": "m4.1", "space": "m4.2", "area": "m4.4a"},
}
VIAS = {
    "mcon": {"size": "ct.1", "space": "ct.2", "below": ("ct.4", "ct.4"), "above": ("m1.4", "m1.5")},
    "via": {"size": "via.1a", "space": "via.2", "below": ("via.4a", "via.5a"), "above": ("m2.4", "m2.5")},
    "via2": {"size": "via2.1a", "space": "via2.2", "below": ("via2.4", "via2.5"), "above": ("m3.4", "m3.4")},
    "via3": {"size": "via3.1", "space": "via3.2", "below": ("via3.4", "via3.5"), "above": ("m4.3", "m4.3")},
}

# xhigh_po: sheet resistance in ohm per square, the body widths the models accept, and the
# number of contact slots in each head at those widths (rpm.1g to rpm.1k)
RESISTOR = {
    "sheet": 2000.0,
    "widths": (0.35, 0.69, 1.41, 2.85, 5.73),
    "slots": (1, 1, 2, 4, 8),
}

# capm.10, which neither sign-off deck checks: each of these layers lies wholly under capm or not at all
UNDER_MIM = {"rule": "capm.10", "layers": ("nwell", "diff", "tap", "poly", "li1", "met1")}

# the cells' plan, um: width of the route1 rails, the route1 gap each side of the stage's in/out track, and the
# local gap from the stage's in pad to its out column's cut
PLAN = {"rail": 0.34, "io_gap": 0.625, "in_clearance": 0.17}

# psdm and nsdm are both drawn here, so the p implant keeps no spacing of its own to n diffusion or nfet gates,
# and it encloses a pfet gate as it does the diffusion
LACKS = ("pplus.gate_enclosure", "pplus.nfet_gate_space", "pplus.ntap_space")

# the generators' layer and rule roles, each with the layer or rule of this kit that takes it
ROLES = {
    # front end
    "diffusion": "diff",
    "diffusion.space": "difftap.3",
    "diffusion.beyond_gate": "poly.7",
    "tap": "tap",
    "poly": "poly",
    "poly.width": "poly.1a",
    "poly.space": "poly.2",
    "poly.endcap": "poly.8",
    "nwell": "nwell",
    "nwell.space": "nwell.2a",
    "nwell.diffusion_enclosure": "difftap.8",
    "nwell.tap_enclosure": "difftap.10",
    "nwell.substrate_tap_space": "difftap.11",
    "low_vt": "lvtn",
    "low_vt.gate_enclosure": "lvtn.4b",
    "low_vt.gate_space": "lvtn.3a",

    # implants
    "nplus": "nsdm",
    "nplus.space": "nsd.2",
    "nplus.diffusion_enclosure": "nsd.5a",
    "nplus.tap_enclosure": "nsd.5b",
    "pplus": "psdm",
    "pplus.space": "psd.2",
    "pplus.diffusion_enclosure": "psd.5a",
    "pplus.tap_enclosure": "psd.5b",
    "pplus.resistor_enclosure": "rpm.4",
    "pplus.gate_enclosure": None,
    "pplus.nfet_gate_space": None,
    "pplus.ntap_space": None,
    "poly_block": "npc",
    "poly_block.space": "npc.2",
    "poly_block.contact_enclosure": "licon.15",
    "poly_block.resistor_enclosure": "rpm.5",

    # contacts to diffusion, tap and poly
    "contact": "licon1",
    "contact.size": "licon.1",
    "contact.space": "licon.2",
    "contact.diffusion_enclosure": "licon.5a",
    "contact.diffusion_enclosure_end": "licon.5c",
    "contact.tap_enclosure_end": "licon.7",
    "contact.poly_enclosure": "licon.8",
    "contact.poly_enclosure_end": "licon.8a",
    "contact.gate_space": "licon.11",
    "contact.pad_diffusion_space": "licon.14",
    "contact.pad_implant_space": "licon.9",
    "contact.enclosure_above_end": "li.5",
    "contact.slot_width": "licon.1b",
    "contact.slot_length": "licon.1c",

    # poly resistor
    "resistor_body": "poly_rs",
    "resistor_implant": "urpm",
    "resistor_implant.width": "rpm.1a",
    "resistor_implant.poly_enclosure": "rpm.3",

    # the stack by level, as STACK, CUTS, ROUTING and VIAS give it
    "local": "li1",
    "local.width": "li.1",
    "local.space": "li.3",
    "local.area": "li.6",
    "cut1": "mcon",
    "cut1.size": "ct.1",
    "cut1.space": "ct.2",
    "cut1.enclosure_below": "ct.4",
    "cut1.enclosure_below_end": "ct.4",
    "cut1.enclosure_above": "m1.4",
    "cut1.enclosure_above_end": "m1.5",
    "route1": "met1",
    "route1.width": "m1.1",
    "route1.space": "m1.2",
    "route1.area": "m1.6",
    "route1.wide_space": "m1.3b",
    "cut2": "via",
    "cut2.size": "via.1a",
    "cut2.space": "via.2",
    "cut2.enclosure_below": "via.4a",
    "cut2.enclosure_below_end": "via.5a",
    "cut2.enclosure_above": "m2.4",
    "cut2.enclosure_above_end": "m2.5",
    "route2": "met2",
    "route2.width": "m2.1",
    "route2.space": "m2.2",
    "route2.area": "m2.6",
    "cut3": "via2",
    "cut3.size": "via2.1a",
    "cut3.space": "via2.2",
    "cut3.enclosure_below": "via2.4",
    "cut3.enclosure_below_end": "via2.5",
    "cut3.enclosure_above": "m3.4",
    "cut3.enclosure_above_end": "m3.4",
    "route3": "met3",
    "route3.width": "m3.1",
    "route3.space": "m3.2",
    "route3.area": "m3.6",
    "cut4": "via3",
    "cut4.size": "via3.1",
    "cut4.space": "via3.2",
    "cut4.enclosure_below": "via3.4",
    "cut4.enclosure_below_end": "via3.5",
    "cut4.enclosure_above": "m4.3",
    "cut4.enclosure_above_end": "m4.3",
    "route4": "met4",
    "route4.width": "m4.1",
    "route4.space": "m4.2",
    "route4.area": "m4.4a",

    # mim capacitor; via3 both lands on capm and joins met3 to met4 here
    "mim_bottom": "met3",
    "mim_bottom.space": "capm.2b",
    "mim": "capm",
    "mim.width": "capm.1",
    "mim.space": "capm.2a",
    "mim.enclosure_below": "capm.3",
    "mim.cut_below_space": "capm.8",
    "mim.unrelated_metal_space": "capm.11",
    "mim_cut": "via3",
    "mim_cut.size": "via3.1",
    "mim_cut.space": "via3.2",
    "mim_cut.enclosure_below": "capm.4",
    "mim_cut.enclosure_above": "m4.3",
    "mim_top": "met4",
}
