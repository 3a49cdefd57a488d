"""Schematic sizing study of the delay line at the specification's corners (python -m bandspread.studies.sizing)."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

from bandspread.sizes import sizes
from bandspread.kits import load

ROOT = Path(__file__).resolve().parents[2]
STAGES = 16
# wiring on every stage node: the drawn stage's out and in together extract at 3.122 fF on sky130 and
# 2.956 fF on sg13g2 (make wiring)
ALLOWANCE = {"sky130": 3.2e-15, "sg13g2": 3.0e-15}
SWEEP_POINTS = 13
# periods before the sweep and the lock run read the line, and the length of the runs at either end
SETTLE = 20
TOP = 20
# the floor starts from nothing and slews the starving gates at a few uA, which takes longer at 1 GHz
BOTTOM = {"sky130": 100, "sg13g2": 200}
# simulator options after method=gear; sky130 picks a multi-finger device's model bin by the width of one finger
# only with wnflag, and the sg13g2 operating point at the top of the range fails at ss_n40C_1v20 without a
# shunt, where 1 Tohm on every node carries about a pA
OPTIONS = {"sky130": " wnflag=1", "sg13g2": " rshunt=1e12"}
# two successive periods agree within this share of the period once the line has settled
RESIDUAL = 0.001

LIBRARIES = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}

# sg13g2 model files, one per device group, and the corner names of their sections
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
SG13G2_GROUPS = {"mos": "cornerMOSlv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
SG13G2_PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SG13G2_LEVELS = ("typ", "bcs", "wcs")
SKY130_LEVELS = ("high", "low")

# drain and source extension of the hand-made ad/as; sg13g2's subcircuits compute their own when as=0
DIFFUSION = {"sky130": 0.29}


class SizingError(RuntimeError):
    pass


def corners(kit):
    limits = tomllib.loads((ROOT / "signoff" / f"delay_line_{kit}.limits.toml").read_text())
    return limits["corner"]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the model library of the kit cannot be found")
    return Path(root)


def library(kit):
    """The kit's combined model library under PDK_ROOT."""
    if kit not in LIBRARIES:
        raise SizingError(f"kit {kit} has no combined model library")
    path = pdk_root() / LIBRARIES[kit]
    if not path.is_file():
        raise SizingError(f"no model library {path} (PDK_ROOT={pdk_root()})")
    return path


def corner_key(corner, key, known, default):
    value = corner.get(key, default)
    if value not in known:
        raise SizingError(f"corner {corner.get('name')}: {key} {value!r} is none of {', '.join(known)}")
    return value


def sections(kit, corner):
    """Model sections of a corner: the process section and the resistor and capacitor levels."""
    mismatch = corner.get("mismatch", False)
    if kit == "sky130":
        process = corner.get("process")
        res, cap = (corner_key(corner, kind, SKY130_LEVELS + ("nom",), "nom") for kind in ("res", "cap"))
        return {"process": f"{process}_mm" if mismatch else process, "res": res, "cap": cap}
    if kit == "sg13g2":
        process = corner_key(corner, "process", SG13G2_PROCESSES, None)
        res, cap = (corner_key(corner, kind, SG13G2_LEVELS, "typ") for kind in ("res", "cap"))
        suffix = "_mismatch" if mismatch else ""
        return {"mos": f"mos_{process}{suffix}", "res": f"res_{res}{suffix}", "cap": f"cap_{cap}{suffix}"}
    raise SizingError(f"no models for kit {kit!r}")


def model_lines(kit, corner):
    """The model lines of the corner: sky130's section with its levels put in, or the sg13g2 .lib calls."""
    chosen = sections(kit, corner)
    if kit == "sg13g2":
        folder = pdk_root() / SG13G2_MODELS
        lines = []
        for group, name in SG13G2_GROUPS.items():
            path = folder / name
            if not path.is_file():
                raise SizingError(f"no model library {path} (PDK_ROOT={pdk_root()})")
            if not re.search(rf"^\.lib {chosen[group]}\s*$", path.read_text(), re.M | re.I):
                raise SizingError(f"no section {chosen[group]} in {path}")
            lines.append(f'.lib "{path}" {chosen[group]}')
        return "\n".join(lines)

    library_path = library(kit)
    text = library_path.read_text()
    process = chosen["process"]
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}", text, re.M | re.S)
    if not match:
        raise SizingError(f"no section {process} in {library_path}")
    section = match.group(1)
    for kind in ("res", "cap"):
        section = section.replace(f"parameters_{kind}_nom", f"parameters_{kind}_{chosen[kind]}")
    return re.sub(r"^\.include (\S+)", lambda m: f'.include "{library_path.parent / m.group(1)}"', section, flags=re.M)


def spiceinit(kit):
    """The run folder's .spiceinit: sg13g2's OSDI models with PDK_ROOT expanded, and its model folder."""
    if kit != "sg13g2":
        return None
    root = pdk_root()
    source = root / SG13G2_SPICEINIT
    if not source.is_file():
        raise SizingError(f"no {source} (PDK_ROOT={root})")
    lines = []
    for raw in source.read_text().splitlines():
        tokens = raw.split(None, 1)
        if not tokens or tokens[0] != "osdi":
            continue
        path = tokens[1].strip().strip("'\"").replace("$PDK_ROOT", str(root)).replace("$PDK", "ihp-sg13g2")
        if "$" in path:
            raise SizingError(f"cannot expand {raw.strip()!r} in {source}")
        if not Path(path).is_file():
            raise SizingError(f"no OSDI model {path}, which {source} loads")
        lines.append(f"osdi '{path}'")
    if not lines:
        raise SizingError(f"no osdi line in {source}")
    return "\n".join([f"setcs sourcepath = ( $sourcepath {root / SG13G2_MODELS} )", *lines]) + "\n"


def mos_line(kit, name, d, g, s, b, model, size):
    module = load(kit)
    w = size["w"] * size["nf"]
    line = (f"X{name} {d} {g} {s} {b} {model} w={w * module.UNIT_SCALE:g} l={size['l'] * module.UNIT_SCALE:g} "
            f"{module.FINGERS}={size['nf']}")
    if kit not in DIFFUSION:
        return line
    diff = DIFFUSION[kit]
    area = diff * w
    perimeter = 2 * (w + diff * size["nf"])
    return f"{line} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"


def cap_line(kit, name, top, bottom, size):
    module = load(kit)
    return (f"X{name} {top} {bottom} {module.DEVICES['cmim']} w={size['w'] * module.UNIT_SCALE:g} "
            f"l={size['l'] * module.UNIT_SCALE:g}")


def load_lines(kit, load_cap):
    """The stage's load capacitor: one without a count, every unit of a count, a comment for a count of 0."""
    count = load_cap.get("count")
    if count is None:
        return [cap_line(kit, "load_cap", "out", "vss", load_cap)]
    if count == 0:
        return [f"* load_cap not placed on {kit}: its size row gives a count of 0"]
    return [cap_line(kit, f"load_cap_{k}", "out", "vss", load_cap) for k in range(count)]


def cells_netlist(kit, table=None):
    table = table or sizes(kit)
    dev = load(kit).DEVICES
    stage = [
        ".subckt delay_stage in out tap vbn vbp vdd vss",
        mos_line(kit, "starve_p", "np", "vbp", "vdd", "vdd", dev["pch"], table["starve_p"]),
        mos_line(kit, "inv_p", "out", "in", "np", "vdd", dev["pch"], table["inv_p"]),
        mos_line(kit, "inv_n", "out", "in", "nn", "vss", dev["nch"], table["inv_n"]),
        mos_line(kit, "starve_n", "nn", "vbn", "vss", "vss", dev["nch"], table["starve_n"]),
        mos_line(kit, "buf_p", "tap", "out", "vdd", "vdd", dev["pch"], table["buf_p"]),
        mos_line(kit, "buf_n", "tap", "out", "vss", "vss", dev["nch"], table["buf_n"]),
        *load_lines(kit, table["load_cap"]),
        ".ends",
    ]
    cap = table["floor_cap"]
    bias = [
        ".subckt delay_bias clk vctrl vbn vbp vdd vss",
        mos_line(kit, "ctrl_n", "vbp", "vctrl", "vss", "vss", dev["nch"], table["ctrl_n"]),
        mos_line(kit, "diode_p", "vbp", "vbp", "vdd", "vdd", dev["pch"], table["diode_p"]),
        mos_line(kit, "mirror_p", "vbn", "vbp", "vdd", "vdd", dev["pch"], table["mirror_p"]),
        mos_line(kit, "diode_n", "vbn", "vbn", "vss", "vss", dev["nch"], table["diode_n"]),
        mos_line(kit, "charge_p", "fx", "clk", "vdd", "vdd", dev["pch"], table["charge_p"]),
        mos_line(kit, "dump_n", "fx", "clk", "fd", "vss", dev["nchlvt"], table["dump_n"]),
        *(cap_line(kit, f"floor_cap_{k}", "fx", "vss", cap) for k in range(cap["count"])),
        mos_line(kit, "dump_d", "fd", "fd", "vss", "vss", dev["nchlvt"], table["dump_d"]),
        mos_line(kit, "floor_n", "vbp", "fd", "vss", "vss", dev["nchlvt"], table["floor_n"]),
        ".ends",
    ]
    return "\n".join(stage + bias) + "\n"


def line_netlist(allowance):
    lines = ["Xbias clk vctrl vbn vbp vdd 0 delay_bias",
             "Xfront clk n0 tap0 vbn vbp vdd 0 delay_stage"]
    for k in range(1, STAGES + 1):
        lines.append(f"X{k} n{k - 1} n{k} tap{k} vbn vbp vdd 0 delay_stage")
    lines.append(f"Xload n{STAGES} nload tapload vbn vbp vdd 0 delay_stage")
    for k in range(STAGES + 1):
        lines.append(f"Cw{k} n{k} 0 {allowance:g}")
        lines.append(f"Ct{k} tap{k} 0 {{tap_load}}")
    lines.append(f"Cwload nload 0 {allowance:g}")
    return "\n".join(lines) + "\n"


def deck(kit, corner, body, control, table=None):
    params = corner.get("params", {})
    period = 1 / params["fclk"]
    vdd = corner["vdd"]
    head = [
        f"* delay line sizing, {kit}, {corner['name']}",
        model_lines(kit, corner),
        cells_netlist(kit, table),
        f".param vdd={vdd} fclk={params['fclk']} tap_load={params['tap_load']} ctrl={params['ctrl_margin']}",
        f".temp {corner['temp']}",
        f".option method=gear{OPTIONS[kit]}",
        "Vdd vdd 0 {vdd}",
        "Vctrl vctrl 0 {ctrl}",
        f"Vclk clk 0 pulse(0 {vdd} 0.2n 20p 20p {period / 2 - 20e-12:g} {period:g})",
        body,
        ".control",
        "set num_threads=1",
        control,
        ".endc",
        ".end",
    ]
    return "\n".join(head) + "\n"


def run_ngspice(kit, text, workdir):
    init = spiceinit(kit)
    if init is not None:
        (Path(workdir) / ".spiceinit").write_text(init)
    path = Path(workdir) / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir, capture_output=True,
                            text=True, timeout=1800)
    out = result.stdout + result.stderr
    if result.returncode != 0:
        raise SizingError(f"ngspice failed in {workdir}:\n{out[-2000:]}")
    return out


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name.lower(), []).append(float(value))
    return found


def chain(vmid, label, start):
    """Delay from the first rise of tap 0 after `start` to the crossing that it causes at tap 16.

    Each tap is read at its next crossing after the tap before it, so the figure needs no edge count
    and holds while the line is still dropping edges after the operating point.
    """
    lines = [f"meas tran {label}_0 when v(tap0)={vmid} rise=1 td={start:g}"]
    for k in range(1, STAGES + 1):
        sense = "fall" if k % 2 else "rise"
        lines.append(f"meas tran {label}_{k} when v(tap{k})={vmid} {sense}=1 td=$&{label}_{k - 1}")
    lines += [f"let {label} = {label}_{STAGES} - {label}_0", f"echo {label} = $&{label}"]
    return lines


def sweep_control(corner, points):
    period = 1 / corner["params"]["fclk"]
    vmid = corner["vdd"] / 2
    stop = (SETTLE + 3) * period
    body = []
    for index, value in enumerate(points):
        body += [f"alterparam ctrl = {value:.5f}", "reset", f"tran 2p {stop:g} 0 5p"]
        body += chain(vmid, f"sweep{index}", SETTLE * period)
    return "\n".join(body)


def lock_control(corner):
    period = 1 / corner["params"]["fclk"]
    vmid = corner["vdd"] / 2
    start = SETTLE * period
    stop = start + 4 * period
    body = [f"tran 2p {stop + period:g} 0 5p"]
    body += chain(vmid, "delay", start) + chain(vmid, "delay_next", start + period)
    body += [
        f"meas tran a8 when v(n8)={vmid} rise=1 td={start:g}",
        f"meas tran b9 when v(n9)={vmid} fall=1 td=$&a8",
        f"meas tran c8 when v(n8)={vmid} fall=1 td={start:g}",
        f"meas tran e9 when v(n9)={vmid} rise=1 td=$&c8",
        "let tfall = b9 - a8",
        "let trise = e9 - c8",
        "echo stage_fall = $&tfall",
        "echo stage_rise = $&trise",
        f"meas tran idd avg i(vdd) from={start:g} to={stop:g}",
        "let iddp = -idd",
        "echo supply = $&iddp",
    ]
    for k in (0, 1, 8, 15, 16):
        body += [
            f"meas tran hu{k} when v(tap{k})={vmid} rise=1 td={start:g}",
            f"meas tran hd{k} when v(tap{k})={vmid} fall=1 td={start:g}",
            f"echo high{k} = $&hu{k}",
            f"echo low{k} = $&hd{k}",
        ]
    return "\n".join(body)


def end_control(corner, periods):
    """One end of the range: the third edge, two settled edges and the swing of the last stage in the last periods."""
    period = 1 / corner["params"]["fclk"]
    vmid = corner["vdd"] / 2
    stop = periods * period
    last = stop - 4 * period
    body = [f"tran 2p {stop:g} 0 5p"]
    body += chain(vmid, "third", 2 * period) + chain(vmid, "late", last - period) + chain(vmid, "last", last)
    body += [
        f"meas tran lo16 min v(n16) from={last:g} to={stop:g}",
        f"meas tran hi16 max v(n16) from={last:g} to={stop:g}",
        f"meas tran lot min v(tap16) from={last:g} to={stop:g}",
        f"meas tran hit max v(tap16) from={last:g} to={stop:g}",
        "echo swing_n16 = $&lo16",
        "echo swing_n16 = $&hi16",
        "echo swing_tap16 = $&lot",
        "echo swing_tap16 = $&hit",
        f"meas tran gate_p avg v(vbp) from={last:g} to={stop:g}",
        f"meas tran gate_n avg v(vbn) from={last:g} to={stop:g}",
        "echo gate_p = $&gate_p",
        "echo gate_n = $&gate_n",
    ]
    return "\n".join(body)


def lock_point(sweep, period):
    """Control voltage where the line delay falls through one period, linear between sweep points; None if it never does."""
    for (v0, d0), (v1, d1) in zip(sweep, sweep[1:]):
        if any(math.isnan(x) for x in (d0, d1)):
            continue
        if d0 >= period >= d1 and d0 > d1:
            return v0 + (v1 - v0) * (d0 - period) / (d0 - d1)
    return None


def duty(rise, fall, period):
    """High time of a tap as a share of the period, from one rising and the next falling crossing in either order."""
    return ((fall - rise) % period) / period


def settled(end, period):
    """The settled delay of one end of the range, or nan when two successive periods differ by more than the lock residual."""
    late, last = end["late"], end["last"]
    if any(math.isnan(x) for x in (late, last)) or abs(late - last) > RESIDUAL * period:
        return math.nan
    return last


def first(found, name):
    return found.get(name, [math.nan])[0]


def run_end(kit, corner, body, vctrl, periods, table, workdir):
    text = deck(kit, corner, body, end_control(corner, periods), table)
    text = text.replace(f"ctrl={corner['params']['ctrl_margin']}", f"ctrl={vctrl:.5f}")
    found = figures(run_ngspice(kit, text, workdir))
    return {"third": first(found, "third"), "late": first(found, "late"), "last": first(found, "last"),
            "swing_n16": found.get("swing_n16", [math.nan, math.nan]),
            "swing_tap16": found.get("swing_tap16", [math.nan, math.nan]),
            "gate_p": first(found, "gate_p"), "gate_n": first(found, "gate_n")}


def study(kit, corner, table=None, allowance=None, keep=None):
    vdd = corner["vdd"]
    margin = corner["params"]["ctrl_margin"]
    low, high = margin, vdd - margin
    period = 1 / corner["params"]["fclk"]
    points = [low + (high - low) * i / (SWEEP_POINTS - 1) for i in range(SWEEP_POINTS)]
    body = line_netlist(kit_allowance(kit) if allowance is None else allowance)
    with tempfile.TemporaryDirectory(dir=keep) as workdir:
        found = figures(run_ngspice(kit, deck(kit, corner, body, sweep_control(corner, points), table), workdir))
        delays = [first(found, f"sweep{i}") for i in range(len(points))]
        result = {"corner": corner["name"], "sweep": list(zip(points, delays))}
        result["top"] = run_end(kit, corner, body, high, TOP, table, workdir)
        result["bottom"] = run_end(kit, corner, body, low, BOTTOM[kit], table, workdir)
        result["delay_fast"] = settled(result["top"], period)
        result["delay_slow"] = settled(result["bottom"], period)
        lock = lock_point(result["sweep"], period)
        result["vctrl_lock"] = lock
        if lock is not None:
            text = deck(kit, corner, body, lock_control(corner), table)
            text = text.replace(f"ctrl={margin}", f"ctrl={lock:.5f}")
            found = figures(run_ngspice(kit, text, workdir))
            for key in ("delay", "delay_next", "stage_fall", "stage_rise", "supply"):
                result[key] = first(found, key)
            result["duty"] = [duty(found[f"high{k}"][0], found[f"low{k}"][0], period)
                              if f"low{k}" in found and f"high{k}" in found else math.nan
                              for k in (0, 1, 8, 15, 16)]
    return result


def table_with(kit, changes, error):
    """The kit's size table with DEVICE.KEY=VALUE changes, for a study of sizes other than the table's."""
    table = {device: dict(values) for device, values in sizes(kit).items()}
    for item in changes:
        name, _, value = item.partition("=")
        device, _, key = name.partition(".")
        if device not in table or key not in table[device] or not value:
            error(f"no size {name} in the {kit} table")
        table[device][key] = int(value) if key in ("nf", "count") else float(value)
    return table


def share(value, reference, period):
    return (value - reference) / period * 100


def report(results, kit):
    rows = ["| corner | fast (ns) | fast, third edge (% of period) | slow (ns) | slow, third edge (% of period) "
            "| tap 16 at bottom (V) | top, vbp and vdd - vbn (V) | lock vctrl (V) | rise - fall (ps) | supply (mA) "
            "| duty (%) |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    by_name = {corner["name"]: corner for corner in corners(kit)}
    for r in results:
        corner = by_name[r["corner"]]
        period = 1 / corner["params"]["fclk"]
        imbalance = (r.get("stage_rise", math.nan) - r.get("stage_fall", math.nan)) * 1e12
        duty = r.get("duty") or [math.nan]
        lock = r["vctrl_lock"]
        swing = r["bottom"]["swing_tap16"]
        gates = f"{r['top'].get('gate_p', math.nan):.3f}, {corner['vdd'] - r['top'].get('gate_n', math.nan):.3f}"
        rows.append(
            f"| {r['corner']} | {r['delay_fast'] * 1e9:.3f} | {share(r['top']['third'], r['delay_fast'], period):+.2f} | "
            f"{r['delay_slow'] * 1e9:.3f} | {share(r['bottom']['third'], r['delay_slow'], period):+.2f} | "
            f"{swing[0]:.2f} to {swing[1]:.2f} | {gates} | {'none' if lock is None else f'{lock:.3f}'} | {imbalance:.1f} | "
            f"{r.get('supply', math.nan) * 1e3:.3f} | {min(duty) * 100:.1f} to {max(duty) * 100:.1f} |")
    return "\n".join(rows)


def study_arguments(parser):
    """Options shared by the studies of the line: kit, corners, workers, wiring allowance and size changes."""
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--corners", default="")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--allowance", type=float, metavar="FF",
                        help="wiring capacitance on every stage node, in fF (3.1 on sky130, 3.0 on sg13g2)")
    parser.add_argument("--set", action="append", default=[], metavar="DEVICE.KEY=VALUE",
                        help="try a size other than the table's, e.g. starve_n.l=0.6")


def kit_allowance(kit, femtofarads=None):
    """The wiring allowance in farads: the option's value in fF, or the kit's own."""
    if femtofarads is not None:
        return femtofarads * 1e-15
    if kit not in ALLOWANCE:
        raise SizingError(f"no wiring allowance for kit {kit!r}")
    return ALLOWANCE[kit]


def chosen_corners(kit, names):
    chosen = [c for c in corners(kit) if not names or c["name"] in names.split(",")]
    unknown = set(names.split(",")) - {c["name"] for c in chosen} if names else set()
    if unknown:
        raise SizingError(f"no corner {', '.join(sorted(unknown))} in the {kit} limits")
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.studies.sizing")
    study_arguments(parser)
    args = parser.parse_args(argv)
    table = table_with(args.kit, args.set, parser.error)
    chosen = chosen_corners(args.kit, args.corners)
    with concurrent.futures.ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(study, [args.kit] * len(chosen), chosen, [table] * len(chosen),
                                [kit_allowance(args.kit, args.allowance)] * len(chosen)))
    print(report(results, args.kit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
