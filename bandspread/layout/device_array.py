"""The device array primitive: rows of unit devices in a pattern, with a dummy at each end of every row."""

import klayout.db as db

from bandspread.layout.drawing import Drawing, Finger, LayoutError, device_line
from bandspread.layout.mos import strapped_row


def array_fingers(pattern, unit, rail, nets):
    """Fingers of one row of a pattern such as DABBAD: every letter a unit device, D a dummy tied to `rail`.

    Units share diffusion where their touching terminals are on one net; a row end that is not the
    rail gets a break and a dummy of its own.
    """
    core = pattern.strip("D")
    if not core or "D" in core:
        raise LayoutError(f"pattern {pattern!r} must hold dummies only at its ends")
    kind, w, l = unit["type"], unit["w"], unit["l"]
    fingers = []
    previous = None
    for letter in core:
        net = nets[letter]
        # orient each unit so it shares its source with the neighbour where it can
        if previous is None:
            left, right = net["s"], net["d"]
        elif previous in (net["s"],):
            left, right = net["s"], net["d"]
        elif previous == net["d"]:
            left, right = net["d"], net["s"]
        else:
            left, right = net["s"], net["d"]
        brk = previous is not None and previous != left
        fingers.append(Finger(net["g"], left, right, w, l, device=letter, kind=kind, pad="below", brk=brk))
        previous = right
    # dummies at both ends
    head = Finger(rail, rail, rail, w, l, kind=kind, pad="below", brk=False)
    tail = Finger(rail, rail, rail, w, l, kind=kind, pad="below", brk=False)
    if fingers[0].left != rail:
        # flip the first unit if its other side is the rail
        if fingers[0].right == rail and (len(fingers) == 1 or fingers[1].brk):
            fingers[0].left, fingers[0].right = fingers[0].right, fingers[0].left
        else:
            fingers[0].brk = True
    if fingers[-1].right != rail:
        if fingers[-1].left == rail and (len(fingers) == 1 or fingers[-1].brk):
            fingers[-1].left, fingers[-1].right = fingers[-1].right, fingers[-1].left
        else:
            tail.brk = True
    return [head] + fingers + [tail]


def device_array(kit, pattern, unit, rows=1, nets=None, rail=None, name="device_array"):
    """Rows of unit devices in `pattern` (such as DABBAD), with a dummy at each end of every row.

    unit: {"type": "nch" or "pch", "w": um per unit, "l": um}; nets: per letter {"d", "g", "s"};
    rail: the net of the dummies (vss for nfets, vdd for pfets by default).
    """
    kind = unit["type"]
    rail = rail or ("vdd" if kind == "pch" else "vss")
    letters = sorted(set(pattern) - {"D"})
    nets = nets or {letter: {"d": f"d{letter.lower()}", "g": f"g{letter.lower()}", "s": "s"} for letter in letters}
    d = Drawing(kit, name)
    pitch_y = None
    all_lines = {}
    for index in range(rows):
        fingers = array_fingers(pattern, unit, rail, nets)
        sub = Drawing(kit, f"{name}_row{index}", d.layout)
        row = strapped_row(sub, kind, fingers, rail)
        if pitch_y is None:
            apart = d.r("nwell.space" if kind == "pch" else "diffusion.space")
            pitch_y = sub.cell.bbox().height() + apart + 2 * d.r("route2.space")
        d.cell.insert(db.CellInstArray(sub.cell.cell_index(), db.Trans(0, index * pitch_y)))
        for gate in row.gates:
            finger = gate.finger
            if finger.dummy:
                continue
            entry = all_lines.setdefault(finger.device, 0)
            all_lines[finger.device] = entry + 1
    d.cell.flatten(True)
    body = rail
    for letter, count in all_lines.items():
        net = nets[letter]
        d.netlist.append(device_line(kit, letter, net["d"], net["g"], net["s"], body, kind,
                                     unit["w"], unit["l"], count))
    return d.result()
