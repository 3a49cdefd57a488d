"""Search for the control voltage that locks the delay line to one period, and its start table."""

import csv
import math
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ("corner", "vctrl_low", "delay_low_ns", "vctrl_high", "delay_high_ns")
# settled delays at one control voltage differ by up to about the tolerance, so points closer in delay than
# this many tolerances give no slope
NOISE = 4
# the start table's partner point lies this many times NOISE tolerances from the lock in delay, so that its slope is
# the local one and not a chord to the search's first points
PARTNER = 2


class SearchError(RuntimeError):
    pass


@dataclass
class Search:
    control: float = None
    delay: float = None
    points: list = field(default_factory=list)
    reason: str = ""

    @property
    def locked(self):
        return self.control is not None


def clamp(value, low, high):
    return min(max(value, low), high)


def latest_slope(points, slope, spread):
    """The slope from the latest point to the latest earlier one whose delay differs from it by more than `spread`,
    or `slope` without one; None where that is flat or not finite."""
    last_v, last_d = points[-1]
    for v, d in reversed(points[:-1]):
        if abs(d - last_d) > spread and v != last_v:
            slope = (last_d - d) / (last_v - v)
            break
    if slope is None or slope == 0 or not math.isfinite(slope):
        return None
    return slope


def next_control(points, slope, low, high, target, step, spread=0.0):
    """The next control voltage from the points measured so far, clamped to [low, high]; None if the lock lies outside.

    The step runs from the latest point along the slope to the latest earlier point whose delay differs from it
    by more than `spread`, since closer points give a slope of settling noise; without one it takes the start
    slope, or without that `step` volts, upwards when the line is too slow, since a higher control makes the
    line faster. A step that would leave the nearest points on either side of the target interpolates
    between them instead.
    """
    last_v, last_d = points[-1]
    slope = latest_slope(points, slope, spread)
    if slope is None:
        guess = last_v + (step if last_d > target else -step)
    else:
        guess = last_v + (target - last_d) / slope
    above = [p for p in points if p[1] > target]
    below = [p for p in points if p[1] < target]
    if above and below:
        near_above = min(above, key=lambda p: p[1] - target)
        near_below = min(below, key=lambda p: target - p[1])
        ends = sorted((near_above[0], near_below[0]))
        if not ends[0] < guess < ends[1]:
            guess = through(near_above, near_below, target)
            if guess is None:
                return None
    if not math.isfinite(guess):
        return None
    chosen = clamp(guess, low, high)
    if chosen != guess and any(v == chosen for v, _ in points):
        return None
    return chosen


def through(first, second, target):
    """Where the line through two (control, delay) points meets the target; None if it is flat or vertical."""
    (v0, d0), (v1, d1) = first, second
    if v1 == v0 or d1 == d0:
        return None
    return v0 + (target - d0) * (v1 - v0) / (d1 - d0)


def partner_control(points, slope, low, high, target, spread):
    """A control voltage whose delay should lie PARTNER spreads from the target, along the latest slope, on the
    faster side unless that leaves the range; None without a slope."""
    last_v, last_d = points[-1]
    slope = latest_slope(points, slope, spread)
    if slope is None:
        return None
    for sign in (-1, 1):
        control = last_v + (target + sign * PARTNER * spread - last_d) / slope
        if low <= control <= high:
            return control
    return None


def search(measure, start, slope, low, high, target, tolerance, count, step=None, partner=False):
    """Lock the line: measure(v) gives the settled line delay at v, or None when it did not settle.

    With `partner`, a locked search measures one more control near the lock, so that the start table's pair gives the
    local slope.
    """
    step = (high - low) / 8 if step is None else step
    result = Search()
    control = clamp(start, low, high)
    for _ in range(count):
        delay = measure(control)
        if delay is None:
            result.reason = f"the line did not settle at vctrl {control:.4f} V within its count"
            return result
        result.points.append((control, delay))
        if abs(delay - target) <= tolerance:
            result.control, result.delay = control, delay
            near = partner_control(result.points, slope, low, high, target, NOISE * tolerance) if partner else None
            if near is not None:
                found = measure(near)
                if found is not None:
                    result.points.append((near, found))
            return result
        following = next_control(result.points, slope, low, high, target, step, NOISE * tolerance)
        if following is None:
            result.reason = (f"the lock lies outside the control range {low:.3f} to {high:.3f} V: "
                             f"{delay * 1e9:.4f} ns at {control:.4f} V against {target * 1e9:.4f} ns")
            return result
        control = following
    worst = min(abs(d - target) for _, d in result.points)
    result.reason = f"no lock within {count} control voltages: the residual is still {worst * 1e12:.2f} ps"
    return result


def start_row(path, corner):
    """The start of the search at a corner: the control between the table's pair, and their slope."""
    path = Path(path)
    if not path.is_file():
        raise SearchError(f"no lock start table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise SearchError(f"{path}: the columns are {reader.fieldnames}, not {', '.join(COLUMNS)}")
    for row in reader:
        if row["corner"] != corner:
            continue
        try:
            v0, d0, v1, d1 = (float(row[name]) for name in COLUMNS[1:])
        except (TypeError, ValueError):
            raise SearchError(f"{path}: the row of {corner} is not four numbers") from None
        if v0 == v1 or d0 == d1:
            raise SearchError(f"{path}: the row of {corner} gives no slope")
        return v0, d0 * 1e-9, v1, d1 * 1e-9
    raise SearchError(f"{path} has no row for corner {corner}")


def start_point(row, target):
    """Control voltage and slope (s/V) that the table's pair gives for the target delay."""
    v0, d0, v1, d1 = row
    slope = (d1 - d0) / (v1 - v0)
    return v0 + (target - d0) / slope, slope


def bracket(points, target, spread=0.0):
    """The measured point nearest the target and a partner for the slope, in order of control voltage.

    The partner is the point nearest the target among those whose delay differs from the first by more than
    `spread`, so that the slope between them holds more than settling noise.
    """
    if len(points) < 2:
        raise SearchError("a start pair needs two measured points")
    nearest = min(points, key=lambda p: abs(p[1] - target))
    others = [p for p in points if abs(p[1] - nearest[1]) > spread and p[0] != nearest[0]]
    if not others:
        raise SearchError(f"no two measured points differ in delay by more than {spread * 1e12:.1f} ps")
    partner = min(others, key=lambda p: abs(p[1] - target))
    return sorted([nearest, partner])
