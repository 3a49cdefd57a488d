"""IHP SG13G2 (ihp-sg13g2): layers, rule values, devices and units.

Rule values are those that the kit's KLayout DRC deck under $PDK_ROOT/ihp-sg13g2/libs.tech prints with each
rule, from its main and extra rule sets, and are keyed by the deck's rule names. Layer numbers are those of the
deck's layer definitions, which the kit's KLayout LVS deck and Magic's GDS tables share. The module states them
only. DRC is the kit's own deck, run by sign-off.
"""

NAME = "sg13g2"

# database unit and manufacturing grid, um
DBU = 0.001
GRID = 0.005

# W and L in the models, and the name of the finger count
UNIT = "m"
UNIT_SCALE = 1e-6
FINGERS = "ng"
# instance count of a merged device
MULTIPLIERS = ("m",)

# the kit has one thin-oxide nfet, which also takes the low-Vt role
DEVICES = {
    "nch": "sg13_lv_nmos",
    "pch": "sg13_lv_pmos",
    "nchlvt": "sg13_lv_nmos",
    "rpoly": "rhigh",
    "cmim": "cap_cmim",
}

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "MIM": (36, 0),
    "Substrate": (40, 0),
    "ThickGateOx": (44, 0),
    "PWell": (46, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
}

# text and pin purposes of the routing layers; Magic takes a label on either as the net's name
LABELS = {
    "Metal1": (8, 25),
    "Metal2": (10, 25),
    "Metal3": (30, 25),
    "Metal4": (50, 25),
    "Metal5": (67, 25),
    "TopMetal1": (126, 25),
}
PINS = {
    "Metal1": (8, 2),
    "Metal2": (10, 2),
    "Metal3": (30, 2),
    "Metal4": (50, 2),
    "Metal5": (67, 2),
    "TopMetal1": (126, 2),
}

# conductors from substrate up, each with the cut that joins it to the next
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
CUTS = {
    ("Metal1", "Metal2"): "Via1",
    ("Metal2", "Metal3"): "Via2",
    ("Metal3", "Metal4"): "Via3",
    ("Metal4", "Metal5"): "Via4",
    ("Metal5", "TopMetal1"): "TopVia1",
}

# um, except areas in um^2
RULES = {
    # nwell
    "NW.a": 0.62,
    "NW.b": 0.62,
    "NW.b1": 1.80,
    "NW.c": 0.31,
    "NW.d": 0.31,
    "NW.e": 0.24,
    "NW.f": 0.24,
    # activ
    "Act.a": 0.15,
    "Act.b": 0.21,
    "Act.c": 0.23,
    "Act.d": 0.122,
    "Act.e": 0.15,
    # gate poly
    "Gat.a": 0.13,
    "Gat.a1": 0.13,
    "Gat.a2": 0.13,
    "Gat.b": 0.18,
    "Gat.c": 0.18,
    "Gat.d": 0.07,
    "Gat.e": 0.09,
    # p+ implant
    "pSD.a": 0.31,
    "pSD.b": 0.31,
    "pSD.c": 0.18,
    "pSD.c1": 0.03,
    "pSD.d": 0.18,
    "pSD.d1": 0.03,
    "pSD.i": 0.30,
    "pSD.j": 0.30,
    "pSD.k": 0.25,
    "pSD.l": 0.25,
    # contact
    "Cnt.a": 0.16,
    "Cnt.b": 0.18,
    "Cnt.c": 0.07,
    "Cnt.d": 0.07,
    "Cnt.e": 0.14,
    "Cnt.f": 0.11,
    "Cnt.g1": 0.09,
    "Cnt.g2": 0.09,
    # arrays of more than 4 by 4 contacts, in one direction
    "Cnt.b1": 0.20,
    # metal 1; M1.c1 holds on one pair of opposite sides, M1.c on the other
    "M1.a": 0.16,
    "M1.b": 0.18,
    "M1.c": 0.0,
    "M1.c1": 0.05,
    "M1.d": 0.09,
    # spacing beside a line wider than 0.3 over a run of more than 1.0
    "M1.e": 0.22,
    # spacing beside a line wider than 10 over a run of more than 10
    "M1.f": 0.60,
    "V1.a": 0.19,
    "V1.b": 0.22,
    "V1.c": 0.01,
    "V1.c1": 0.05,
    # arrays of more than 3 by 3 vias, in one direction
    "V1.b1": 0.29,
    # metal 2 to metal 5; Mn.e beside a line wider than 0.39 over a run of more than 1.0
    "M2.a": 0.20,
    "M2.b": 0.21,
    "M2.c": 0.005,
    "M2.c1": 0.05,
    "M2.d": 0.144,
    "M2.e": 0.24,
    "M2.f": 0.60,
    "V2.a": 0.19,
    "V2.b": 0.22,
    "V2.b1": 0.29,
    "V2.c": 0.005,
    "V2.c1": 0.05,
    "M3.a": 0.20,
    "M3.b": 0.21,
    "M3.c": 0.005,
    "M3.c1": 0.05,
    "M3.d": 0.144,
    "M3.e": 0.24,
    "M3.f": 0.60,
    "V3.a": 0.19,
    "V3.b": 0.22,
    "V3.b1": 0.29,
    "V3.c": 0.005,
    "V3.c1": 0.05,
    "M4.a": 0.20,
    "M4.b": 0.21,
    "M4.c": 0.005,
    "M4.c1": 0.05,
    "M4.d": 0.144,
    "M4.e": 0.24,
    "M4.f": 0.60,
    "V4.a": 0.19,
    "V4.b": 0.22,
    "V4.b1": 0.29,
    "V4.c": 0.005,
    "V4.c1": 0.05,
    "M5.a": 0.20,
    "M5.b": 0.21,
    "M5.c": 0.005,
    "M5.c1": 0.05,
    "M5.d": 0.144,
    "M5.e": 0.24,
    "M5.f": 0.60,
    # top via and top metal 1
    "TV1.a": 0.42,
    "TV1.b": 0.42,
    "TV1.c": 0.10,
    "TV1.d": 0.42,
    "TM1.a": 1.64,
    "TM1.b": 1.64,
    # mim capacitor; the deck takes Vmim over MIM as TopVia1, so the TV1 rules hold for it too
    "MIM.a": 1.14,
    "MIM.b": 0.60,
    "MIM.c": 0.60,
    "MIM.d": 0.36,
    "MIM.e": 0.60,
    "MIM.f": 1.30,
    "MIM.g": 5625.0,
}

# rules with no value: Cont on GatPoly over Activ, Cont outside Activ and GatPoly, Cont not under Metal1
FORBIDDEN = ("Cnt.j", "Cnt.g", "Cnt.h")

# per conductor: width, spacing, min area; and per cut: size, spacing, enclosure
# below and above (all round, one of two opposite pairs of sides)
ROUTING = {
    "Metal1": {"width": "M1.a", "space": "M1.b", "area": "M1.d"},
    "Metal2": {"width": "M2.a", "space": "M2.b", "area": "M2.d"},
    "Metal3": {"width": "M3.a", "space": "M3.b", "area": "M3.d"},
    "Metal4": {"width": "M4.a", "space": "M4.b", "area": "M4.d"},
    "Metal5": {"width": "M5.a", "space": "M5.b", "area": "M5.d"},
    "TopMetal1": {"width": "TM1.a", "space": "TM1.b"},
}
VIAS = {
    "Via1": {"size": "V1.a", "space": "V1.b", "below": ("V1.c", "V1.c1"), "above": ("M2.c", "M2.c1")},
    "Via2": {"size": "V2.a", "space": "V2.b", "below": ("V2.c", "V2.c1"), "above": ("M3.c", "M3.c1")},
    "Via3": {"size": "V3.a", "space": "V3.b", "below": ("V3.c", "V3.c1"), "above": ("M4.c", "M4.c1")},
    "Via4": {"size": "V4.a", "space": "V4.b", "below": ("V4.c", "V4.c1"), "above": ("M5.c", "M5.c1")},
    "TopVia1": {"size": "TV1.a", "space": "TV1.b", "below": ("TV1.c", "TV1.c"), "above": ("TV1.d", "TV1.d")},
}

# the kit's DRC deck states no rule on what lies under a MIM: its MIM rules, MIM.a to MIM.h, bound the MIM,
# its Metal5 plate, TopMetal1 beside it and the vias on it; so no UNDER_MIM is stated, and the layout check
# refuses to judge the layers under a MIM here
UNDER_MIM = None

# the cells' plan, um: width of the route1 rails, the route1 gap each side of the stage's in/out track, and the
# local gap from the stage's in pad to its out column's cut
# with 0.48 um of local gap, a pad width past M1.b, the extracted stage carried 2.67 fF on in and out, against
# 2.85 fF at 0.18, 2.74 fF at 0.33, 2.68 fF at 0.63 and 2.72 fF at 0.78 um
PLAN = {"rail": 0.30, "io_gap": 0.625, "in_clearance": 0.48}

# no rhigh is drawn on this kit, no rule bounds Cont on GatPoly against pSD, and none bounds a via under the MIM
LACKS = (
    "resistor_body", "resistor_implant", "resistor_implant.width", "resistor_implant.poly_enclosure",
    "pplus.resistor_enclosure", "contact.slot_width", "contact.slot_length", "contact.pad_implant_space",
    "mim.cut_below_space",
)

# the generators' layer and rule roles, each with the layer or rule of this kit that takes it
ROLES = {
    # front end; taps are Activ, n-type where no pSD covers them
    "diffusion": "Activ",
    "diffusion.space": "Act.b",
    "diffusion.beyond_gate": "Act.c",
    "tap": "Activ",
    "poly": "GatPoly",
    "poly.width": "Gat.a",
    "poly.space": "Gat.b",
    "poly.endcap": "Gat.c",
    "nwell": "NWell",
    "nwell.space": "NW.b",
    "nwell.diffusion_enclosure": "NW.c",
    "nwell.tap_enclosure": "NW.e",
    "nwell.substrate_tap_space": "NW.f",
    "low_vt": None,
    "low_vt.gate_enclosure": None,
    "low_vt.gate_space": None,

    # implants
    "nplus": None,
    "nplus.space": None,
    "nplus.diffusion_enclosure": None,
    "nplus.tap_enclosure": None,
    "pplus": "pSD",
    "pplus.space": "pSD.b",
    "pplus.diffusion_enclosure": "pSD.c",
    "pplus.tap_enclosure": "pSD.c1",
    "pplus.resistor_enclosure": None,
    "pplus.gate_enclosure": "pSD.i",
    "pplus.nfet_gate_space": "pSD.j",
    "pplus.ntap_space": "pSD.d1",
    "poly_block": None,
    "poly_block.space": None,
    "poly_block.contact_enclosure": None,
    "poly_block.resistor_enclosure": None,

    # contacts to diffusion, tap and poly
    "contact": "Cont",
    "contact.size": "Cnt.a",
    "contact.space": "Cnt.b",
    "contact.diffusion_enclosure": "Cnt.c",
    "contact.diffusion_enclosure_end": "Cnt.c",
    "contact.tap_enclosure_end": "Cnt.c",
    "contact.poly_enclosure": "Cnt.d",
    "contact.poly_enclosure_end": "Cnt.d",
    "contact.gate_space": "Cnt.f",
    "contact.pad_diffusion_space": "Cnt.e",
    "contact.pad_implant_space": None,
    "contact.enclosure_above_end": "M1.c1",
    "contact.slot_width": None,
    "contact.slot_length": None,

    # poly resistor
    "resistor_body": None,
    "resistor_implant": None,
    "resistor_implant.width": None,
    "resistor_implant.poly_enclosure": None,

    # the stack by level, as STACK, CUTS, ROUTING and VIAS give it
    "local": "Metal1",
    "local.width": "M1.a",
    "local.space": "M1.b",
    "local.area": "M1.d",
    "cut1": "Via1",
    "cut1.size": "V1.a",
    "cut1.space": "V1.b",
    "cut1.enclosure_below": "V1.c",
    "cut1.enclosure_below_end": "V1.c1",
    "cut1.enclosure_above": "M2.c",
    "cut1.enclosure_above_end": "M2.c1",
    "route1": "Metal2",
    "route1.width": "M2.a",
    "route1.space": "M2.b",
    "route1.area": "M2.d",
    "route1.wide_space": "M2.f",
    "cut2": "Via2",
    "cut2.size": "V2.a",
    "cut2.space": "V2.b",
    "cut2.enclosure_below": "V2.c",
    "cut2.enclosure_below_end": "V2.c1",
    "cut2.enclosure_above": "M3.c",
    "cut2.enclosure_above_end": "M3.c1",
    "route2": "Metal3",
    "route2.width": "M3.a",
    "route2.space": "M3.b",
    "route2.area": "M3.d",
    "cut3": "Via3",
    "cut3.size": "V3.a",
    "cut3.space": "V3.b",
    "cut3.enclosure_below": "V3.c",
    "cut3.enclosure_below_end": "V3.c1",
    "cut3.enclosure_above": "M4.c",
    "cut3.enclosure_above_end": "M4.c1",
    "route3": "Metal4",
    "route3.width": "M4.a",
    "route3.space": "M4.b",
    "route3.area": "M4.d",
    "cut4": "Via4",
    "cut4.size": "V4.a",
    "cut4.space": "V4.b",
    "cut4.enclosure_below": "V4.c",
    "cut4.enclosure_below_end": "V4.c1",
    "cut4.enclosure_above": "M5.c",
    "cut4.enclosure_above_end": "M5.c1",
    "route4": "Metal5",
    "route4.width": "M5.a",
    "route4.space": "M5.b",
    "route4.area": "M5.d",
    "cut5": "TopVia1",
    "cut5.size": "TV1.a",
    "cut5.space": "TV1.b",
    "cut5.enclosure_below": "TV1.c",
    "cut5.enclosure_below_end": "TV1.c",
    "cut5.enclosure_above": "TV1.d",
    "cut5.enclosure_above_end": "TV1.d",
    "route5": "TopMetal1",
    "route5.width": "TM1.a",
    "route5.space": "TM1.b",
    "route5.area": None,

    # mim capacitor; Vmim lands on the MIM as the kit's own cap_cmim draws it, and TopVia1 joins Metal5 to
    # TopMetal1 elsewhere
    "mim_bottom": "Metal5",
    # a plate is at least MIM.a + 2 MIM.c (2.34) each way, past M5.e's width of 0.39 and run of 1.0, so M5.e
    # bounds the space between plates
    "mim_bottom.space": "M5.e",
    "mim": "MIM",
    "mim.width": "MIM.a",
    "mim.space": "MIM.b",
    "mim.enclosure_below": "MIM.c",
    "mim.cut_below_space": None,
    "mim.unrelated_metal_space": "MIM.e",
    "mim_cut": "Vmim",
    "mim_cut.size": "TV1.a",
    "mim_cut.space": "TV1.b",
    "mim_cut.enclosure_below": "MIM.d",
    "mim_cut.enclosure_above": "TV1.d",
    "mim_top": "TopMetal1",
}
