import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NOTE = re.compile(r"stretch row (?P<row>[^,\s]+), (?P<status>[a-z ]+?):(?: (?P<text>.*))?", re.S)
STATUSES = {"not measured", "measured", "met", "missed"}
NOT_BUILT = re.compile(r"there is no \[\[bench\]\] named \S+ yet|\S+ has no layout yet")


class StretchError(RuntimeError):
    pass


@dataclass
class Stretch:
    config: str
    row: str
    status: str
    text: str
    figure: float = None
    figure_name: str = ""
    listed: str = ""

    @property
    def key(self):
        return f"{self.config}:spec:{self.row}"

    @property
    def not_built(self):
        # signoff refuses a pending row for a stretch row, because it never fails; a bench or layout that does
        # not exist yet is printed as such, while a bench that ran and gave no figure stays a miss
        return self.figure is None and NOT_BUILT.fullmatch(self.text.strip()) is not None

    @property
    def missing(self):
        return self.figure is None and not self.listed and not self.not_built

    def line(self):
        if self.figure is not None:
            still = f", still listed under {self.listed}" if self.listed else ""
            return f"{self.key}  measured {self.figure:.6g} ({self.figure_name}, {self.status}){still}"
        if self.listed:
            return f"{self.key}  listed under {self.listed}, not measured: {self.text}"
        if self.not_built:
            return f"{self.key}  not built: {self.text}"
        return f"{self.key}  missing, not measured and not in pending: {self.text}"


def glob(pattern, name):
    # only * is special, as signoff reads the list
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending_keys(path):
    """(key, name, check, item) of every row; an item left out stands for every item."""
    path = Path(path)
    if not path.is_file():
        raise StretchError(f"no pending list {path}")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key = line.split()[0]
        name, check, item = (key.split(":", 2) + ["", ""])[:3]
        rows.append((key, name, check, item or "*"))
    return rows


def listed_by(rows, config, row):
    # NAME:* names no check, so signoff lets it cover nothing
    for key, name, check, item in rows:
        if check == "spec" and glob(name, config) and glob(item, row):
            return key
    return ""


def load(path):
    path = Path(path)
    if not path.is_file():
        raise StretchError(f"no report {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise StretchError(f"{path} is not a readable report: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("name"), str) or not isinstance(report.get("checks"), dict):
        raise StretchError(f"{path} is not a signoff report: it needs a name and its checks")
    return report


def spec_section(path, report):
    spec = report["checks"].get("spec")
    if spec is None:
        raise StretchError(f"{path}: {report['name']} has no spec section, so its stretch rows were never judged")
    if not (isinstance(spec, dict) and isinstance(spec.get("notes"), list) and isinstance(spec.get("figures"), dict)
            and isinstance(spec.get("items"), list)):
        raise StretchError(f"{path}: the spec section of {report['name']} lacks its items, figures or notes")
    for item in spec["items"]:
        if isinstance(item, dict) and item.get("name") == "run" and item.get("status") == "error":
            raise StretchError(f"{path}: the spec check of {report['name']} did not finish ({item.get('text', '')}), "
                               "so its stretch rows are unknown")
    return spec


def figure_of(path, spec, row):
    # a row measured only before layout carries the suffix .schematic
    for name in (f"spec.{row}", f"spec.{row}.schematic"):
        if name in spec["figures"]:
            entry = spec["figures"][name]
            value = entry.get("value") if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StretchError(f"{path}: the figure {name} is not a number: {entry!r}")
            return name, value
    return "", None


def stretch_rows(path, pending):
    report = load(path)
    spec = spec_section(path, report)
    found = []
    for note in spec["notes"]:
        if not isinstance(note, str) or not note.startswith("stretch row "):
            continue
        match = NOTE.fullmatch(note)
        status = match and match["status"].removesuffix(" on the schematic")
        if not match or status not in STATUSES:
            raise StretchError(f"{path}: unparsed note {note!r}")
        row = Stretch(report["name"], match["row"], match["status"], match["text"] or "")
        row.figure_name, row.figure = figure_of(path, spec, row.row)
        row.listed = listed_by(pending, row.config, row.row)
        found.append(row)
    return report["name"], found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m bandspread.checks.stretch",
                                     description="fail on a stretch row of a signoff report that has no figure and is not pending")
    parser.add_argument("reports", nargs="+", metavar="REPORT")
    parser.add_argument("--pending", required=True)
    args = parser.parse_args(argv)

    try:
        pending = pending_keys(args.pending)
    except StretchError as error:
        print(f"stretch: {error}", file=sys.stderr)
        return 2

    unread, missing = False, []
    for path in args.reports:
        try:
            config, rows = stretch_rows(path, pending)
        except StretchError as error:
            print(f"stretch: {error}", file=sys.stderr)
            unread = True
            continue
        if not rows:
            print(f"{config}: no stretch row")
        for row in rows:
            print(row.line())
        missing += [row.key for row in rows if row.missing]
    if missing:
        print(f"stretch: no figure and not pending: {', '.join(missing)}", file=sys.stderr)
    return 2 if unread else 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
