"""The record of a line's sign-off on its RC extraction, and its check against the build.

    python -m bandspread.checks.rc_record write REPORT LOG LAYOUT RECORD     after make signoff-rc
    python -m bandspread.checks.rc_record check NAME RECORD LAYOUT --pending signoff/pending [--config CONFIG]

write reads signoff's report of the RC run and its timed log, and writes the record: the commit, the digest of the
layout's shapes, the verdict, the CPU and wall time, and every check, row and stretch row with its worst figure.

check fails
- on a garbled record, or one that names no digest or another configuration;
- when the record is missing or its digest differs from the layout just built, unless a pending row
  bandspread:rc_acceptance covers the configuration whole;
- when the record matches the build and a row that it shows missed, or open as not judged, or a binding row of the
  configuration that it does not hold at all, is not listed as bandspread:rc_acceptance:NAME/ROW;
- when the record matches the build and a listed row is met, or a whole row still stands.
"""

import argparse
import hashlib
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from bandspread.checks.stretch import NOTE, StretchError, glob, load, pending_keys, spec_section

GENERATOR = "python -m bandspread.checks.rc_record write"
PENDING = ("bandspread", "rc_acceptance")
STATUS = {"pass": "met", "n/a": "met", "open": "open"}
TIMES = re.compile(r"cpu (?P<user>[0-9.]+) s user, (?P<sys>[0-9.]+) s sys, wall (?P<wall>[0-9.]+) s")
VERDICT = re.compile(r"SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b.*")
DIGEST = re.compile(r"sha256:[0-9a-f]{64}")


class RecordError(RuntimeError):
    pass


def layout_digest(path):
    """sha256 over the top cell's shapes, flattened and merged on each layer as the longest outline edges, and its
    labels: equal for equal geometry however cells, shapes and layers are ordered or split in the file."""
    import klayout.db as db

    from bandspread.checks.layout import CheckError, read

    try:
        layout = read(path)
    except CheckError as error:
        raise RecordError(str(error)) from None
    top = layout.top_cells()[0]
    lines = [f"cell {top.name}", f"dbu {layout.dbu:.6g}"]
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layer = f"{info.layer}/{info.datatype}"
        edges = db.Region(top.begin_shapes_rec(index)).merged().edges().merged()
        lines += [f"{layer} edge {e}" for e in edges.each()]
        lines += [f"{layer} text {t}" for t in db.Texts(top.begin_shapes_rec(index)).each()]
    if len(lines) == 2:
        raise RecordError(f"{path} holds no shape")
    return "sha256:" + hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()


def run_times(log):
    """Verdict, CPU and wall seconds of the timed signoff run in its log."""
    log = Path(log)
    if not log.is_file():
        raise RecordError(f"no log {log}")
    text = log.read_text()
    verdicts = [m.group(0).strip() for m in VERDICT.finditer(text)]
    times = list(TIMES.finditer(text))
    if not verdicts or not times:
        raise RecordError(f"{log} holds no {'verdict' if not verdicts else 'time'} of a signoff run")
    found = times[-1]
    return verdicts[-1], float(found["user"]) + float(found["sys"]), float(found["wall"])


def rows_of(path):
    """(kind, name, status, worst, text) of every check, spec row and stretch row of a report."""
    try:
        report = load(path)
        spec = spec_section(path, report)
    except StretchError as error:
        raise RecordError(str(error)) from None
    rows = []
    for check, entry in report["checks"].items():
        if check == "spec":
            continue
        status = entry.get("status") if isinstance(entry, dict) else None
        if not isinstance(status, str):
            raise RecordError(f"{path}: the check {check} has no status")
        rows.append(("check", check, STATUS.get(status, "missed"), None, status))
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or item.get("status") not in (
                "pass", "fail", "error", "n/a"):
            raise RecordError(f"{path}: unread spec item {item!r}")
        status = "met" if item["status"] in ("pass", "n/a") else "open" if "pending" in item else "missed"
        rows.append(("spec", item["name"], status, figure(path, spec, item["name"]), item.get("text", "")))
    for note in spec["notes"]:
        if isinstance(note, str) and note.startswith("stretch row "):
            match = NOTE.fullmatch(note)
            if not match:
                raise RecordError(f"{path}: unparsed note {note!r}")
            status = {"met": "met", "missed": "missed"}.get(match["status"], "open")
            rows.append(("stretch", match["row"], status, figure(path, spec, match["row"]), match["text"] or ""))
    return report, rows


def figure(path, spec, row):
    entry = spec["figures"].get(f"spec.{row}")
    if entry is None:
        return None
    value = entry.get("value") if isinstance(entry, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise RecordError(f"{path}: the figure spec.{row} is not a number: {entry!r}")
    return float(value)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"no git commit: {error}") from None
    return head + ("+changed" if dirty else "")


def quoted(text):
    return '"' + str(text).replace("\\", "\\\\").replace('"', '\\"').replace("\n", " ") + '"'


def record_text(report_path, log, layout):
    report, rows = rows_of(report_path)
    verdict, cpu, wall = run_times(log)
    lines = [f"# generated by {GENERATOR} {report_path} {log} {layout}; do not edit",
             f"name = {quoted(report['name'])}", f"commit = {quoted(commit())}",
             f"layout = {quoted(layout)}", f"digest = {quoted(layout_digest(layout))}",
             f"verdict = {quoted(verdict)}", f"cpu_s = {cpu:.1f}", f"wall_s = {wall:.1f}"]
    for kind, name, status, worst, text in rows:
        lines += ["", "[[row]]", f"kind = {quoted(kind)}", f"name = {quoted(name)}", f"status = {quoted(status)}"]
        if worst is not None:
            lines.append(f"worst = {worst:.6g}")
        lines.append(f"text = {quoted(text)}")
    return "\n".join(lines) + "\n"


def read_record(path):
    path = Path(path)
    try:
        record = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} is not a readable record: {error}") from None
    if not isinstance(record.get("digest"), str) or not DIGEST.fullmatch(record["digest"]):
        raise RecordError(f"{path} names no layout digest")
    for key in ("name", "commit", "verdict"):
        if not isinstance(record.get(key), str) or not record[key]:
            raise RecordError(f"{path} has no {key}")
    rows = record.get("row")
    if not isinstance(rows, list) or not rows:
        raise RecordError(f"{path} has no rows")
    for row in rows:
        if not isinstance(row, dict) or row.get("status") not in ("met", "missed", "open") or not isinstance(
                row.get("name"), str) or row.get("kind") not in ("check", "spec", "stretch"):
            raise RecordError(f"{path}: unread row {row!r}")
    return record


def binding_rows(path, root="."):
    """Names of the binding spec rows of a configuration and the files that it includes, whose paths are taken
    from the project's root as signoff takes them."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None
    names = []
    included = data.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        names += binding_rows(Path(root) / other, root)
    for row in data.get("spec", []):
        if not isinstance(row, dict) or not isinstance(row.get("name"), str):
            raise RecordError(f"{path}: unread spec row {row!r}")
        if not row.get("stretch", False):
            names.append(row["name"])
    return names


def covers_whole(item, name):
    return glob(item, name) or glob(item, f"{name}/*")


def check(name, record_path, layout, pending, rows=()):
    """Lines to print and the faults found; an empty list of faults passes. `rows` are the binding rows of the
    configuration, which the record must hold or the pending list name."""
    listed = [(key, item) for key, owner, kind, item in pending if (owner, kind) == PENDING]
    whole = [key for key, item in listed if covers_whole(item, name)]
    narrowed = [(key, item) for key, item in listed if not covers_whole(item, name) and item.startswith(f"{name}/")]
    record_path = Path(record_path)
    if not record_path.is_file():
        if whole:
            return [f"{name}: no RC record; listed under {whole[0]}"], []
        return [], [f"{name}: no RC record {record_path} and no pending row bandspread:rc_acceptance covers it"]
    record = read_record(record_path)
    if record["name"] != name:
        raise RecordError(f"{record_path} is the record of {record['name']}, not {name}")
    built = layout_digest(layout)
    if record["digest"] != built:
        if whole:
            return [f"{name}: the RC record of {record['commit']} does not match {layout}; listed under {whole[0]}"], []
        return [], [f"{name}: the RC record of {record['commit']} does not match {layout} ({record['digest']} against "
                    f"{built}) and no pending row bandspread:rc_acceptance covers it"]
    lines = [f"{name}: the RC record of {record['commit']} matches {layout}; {record['verdict']}"]
    faults = [f"{name}: the RC record matches the build, so {key} must be narrowed to the rows it misses"
              for key in whole]
    missed = [row for row in record["row"] if row["status"] in ("missed", "open") and row["kind"] != "stretch"]
    held = {row["name"] for row in record["row"] if row["kind"] == "spec"}
    missed += [{"name": row, "status": "absent", "kind": "spec"} for row in rows if row not in held]
    for row in missed:
        keys = [key for key, item in narrowed if glob(item, f"{name}/{row['name']}")]
        worst = f" {row['worst']:.6g}" if "worst" in row else ""
        state = {"missed": "missed", "absent": "not in the record"}.get(row["status"], "not judged")
        if keys:
            lines.append(f"{name}/{row['name']} {state} on RC{worst}, listed under {keys[0]}")
        else:
            faults.append(f"{name}/{row['name']} is {state} on RC{worst} and not listed as "
                          f"bandspread:rc_acceptance:{name}/{row['name']}")
    for key, item in narrowed:
        if not any(glob(item, f"{name}/{row['name']}") for row in missed):
            faults.append(f"{key} is listed, but the RC record shows no such row missed or open")
    return lines, faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.checks.rc_record")
    sub = parser.add_subparsers(dest="command", required=True)
    write = sub.add_parser("write")
    for arg in ("report", "log", "layout", "record"):
        write.add_argument(arg)
    held = sub.add_parser("check")
    for arg in ("name", "record", "layout"):
        held.add_argument(arg)
    held.add_argument("--pending", required=True)
    held.add_argument("--config", help="the configuration whose binding rows the record must hold or the list name")
    args = parser.parse_args(argv)
    try:
        if args.command == "write":
            text = record_text(args.report, args.log, args.layout)
            Path(args.record).parent.mkdir(parents=True, exist_ok=True)
            Path(args.record).write_text(text)
            print(f"wrote {args.record}")
            return 0
        rows = binding_rows(args.config) if args.config else ()
        lines, faults = check(args.name, args.record, args.layout, pending_keys(args.pending), rows)
    except (RecordError, StretchError) as error:
        print(f"rc_record: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    for fault in faults:
        print(f"rc_record: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
