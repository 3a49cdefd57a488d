"""IHP SG13G2 (ihp-sg13g2): devices and units.

Layers and rule values follow, taken from the kit's KLayout DRC deck and Magic technology file under
$PDK_ROOT/ihp-sg13g2/libs.tech and keyed by the kit's own rule names.
"""

NAME = "sg13g2"

# database unit and manufacturing grid, um
DBU = 0.001
GRID = 0.005

# W and L in the models, and the name of the finger count
UNIT = "m"
UNIT_SCALE = 1e-6
FINGERS = "ng"

# the kit has one thin-oxide nfet, which also takes the low-Vt role
DEVICES = {
    "nch": "sg13_lv_nmos",
    "pch": "sg13_lv_pmos",
    "nchlvt": "sg13_lv_nmos",
    "rpoly": "rhigh",
    "cmim": "cap_cmim",
}
