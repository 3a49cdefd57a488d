"""A second simulation of the line for the bench figures: a plain ngspice deck with a DC control voltage from the
operating point, measured with .meas, each tap edge found as the next crossing after the tap before it.

usage: python3 benches/meas_check.py RUN_FOLDER CONTROL PERIODS DECK   with RUN_FOLDER a lock or range run of signoff
"""

import sys
import tomllib
from pathlib import Path

run, control, periods, out = Path(sys.argv[1]).resolve(), float(sys.argv[2]), int(sys.argv[3]), Path(sys.argv[4])
corner = next(c for c in tomllib.load(open("signoff/delay_line_sky130.limits.toml", "rb"))["corner"]
              if c["name"] == run.name.split("_sample")[0])
period, vdd = 1 / corner["params"]["fclk"], corner["vdd"]
level = vdd / 2
body = Path("benches/line.sp").read_text().splitlines()[1:-1]
lines = [f"* second simulation of the line, {run.name}, vctrl {control} V from the operating point",
         f'.include "{run / "header.spice"}"', f'.include "{run / "cells.spice"}"', *body]
lines = [line.replace(".param ctrl = {vdd - ctrl_margin}", f".param ctrl = {control}") for line in lines]
lines.remove(".endc")
start = (periods - 3) * period
lines.append(f"tran 2p {periods * period:g} 0 2p")
lines.append(f"meas tran line trig v(tap0) val={level} rise=1 td={start:g} targ v(tap16) val={level} rise=1 td={start:g}")
lines.append(f"meas tran supply avg i(vdd) from={start:g} to={start + 2 * period:g}")
lines.append("let current = -supply * 1e3")
lines.append("echo check idd_ma = $&current")
for sense in ("rise", "fall"):
    lines.append(f"meas tran {sense}_0 when v(tap0)={level} {sense}=1 td={start:g}")
    for k in range(1, 17):
        tap_sense = sense if k % 2 == 0 else ("fall" if sense == "rise" else "rise")
        lines.append(f"meas tran {sense}_{k} when v(tap{k})={level} {tap_sense}=1 td=$&{sense}_{k - 1}")
        lines.append(f"let e = abs({sense}_{k} - {sense}_0 - {k} * {period / 16:g}) / {period:g} * 100")
        lines.append(f"echo check tap_error_pct {sense} {k} = $&e")
for k in range(17):
    lines.append(f"meas tran high{k} when v(tap{k})={level} rise=1 td={start:g}")
    lines.append(f"meas tran low{k} when v(tap{k})={level} fall=1 td=$&high{k}")
    lines.append(f"meas tran next{k} when v(tap{k})={level} rise=1 td=$&low{k}")
    lines.append(f"let h = (low{k} - high{k}) / (next{k} - high{k}) * 100")
    lines.append(f"echo check duty_pct {k} = $&h")
lines += [".endc", ".end"]
out.write_text("\n".join(lines) + "\n")
