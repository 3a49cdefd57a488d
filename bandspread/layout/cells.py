"""The cells that the library builds, their ports, and the build of a cell's GDS."""

from pathlib import Path

from bandspread import kits
from bandspread.layout.delay_bias import delay_bias
from bandspread.layout.delay_line import STAGES, delay_line
from bandspread.layout.delay_stage import delay_stage
from bandspread.layout.drawing import LayoutError


CELLS = ("delay_stage", "delay_bias")
LAYOUTS = CELLS + ("delay_line",)


BUILDERS = {"delay_stage": delay_stage, "delay_bias": delay_bias, "delay_line": delay_line}
PORTS = {"delay_stage": ("in", "out", "tap", "vbn", "vbp", "vdd", "vss"),
         "delay_bias": ("clk", "vctrl", "vbn", "vbp", "vdd", "vss"),
         "delay_line": ("clk", "vctrl", *(f"tap{k}" for k in range(STAGES + 1)), "vdd", "vss")}
# nets labelled in the top cell besides the ports, so that benches can probe them
PROBES = {"delay_line": ("vbn", "vbp")}


def draw(kit_name, cell):
    kit = kits.load(kit_name)
    if cell not in BUILDERS:
        raise LayoutError(f"unknown cell {cell!r}; cells: {', '.join(BUILDERS)}")
    return BUILDERS[cell](kit)


def build(kit, cell, out="build"):
    drawing = draw(kit, cell)
    path = Path(out) / kit / "gds" / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.write(path)
    return path
