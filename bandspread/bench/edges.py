"""Edge arithmetic of the delay line benches, on sampled tap waveforms."""

from pathlib import Path

import numpy as np

STAGES = 16
TAPS = STAGES + 1
SENSES = ("rise", "fall")
# full swing: the tap comes within this share of the supply of the rail it is heading for
SWING_SHARE = 0.1


class EdgeError(RuntimeError):
    pass


def read_waveforms(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    return Waveforms(path, names).read()


class Waveforms:
    """A wrdata file that ngspice writes anew at every stop of one transient, read by name.

    Rows already read are kept, and a later read parses only the rows after them, as long as the file still holds
    the last of them unchanged; otherwise it reads the whole file again.
    """

    def __init__(self, path, names, scale="time"):
        self.path = Path(path)
        self.names = list(names)
        self.scale = scale
        self.header = None
        self.last = None
        self.data = np.empty((0, 0))

    def read(self):
        path = self.path
        if not path.is_file():
            raise EdgeError(f"no data file {path}")
        lines = path.read_text().splitlines()
        if not lines:
            raise EdgeError(f"data file {path} is empty")
        header = [name.lower() for name in lines[0].split()]
        missing = [name for name in (self.scale, *self.names) if name.lower() not in header]
        if missing:
            raise EdgeError(f"data file {path} has no column {', '.join(missing)}")
        known = len(self.data)
        if header != self.header or not known or len(lines) <= known or lines[known] != self.last:
            known = 0
        rows = []
        for number, line in enumerate(lines[1 + known:], start=2 + known):
            fields = line.split()
            if len(fields) != len(header):
                raise EdgeError(f"{path}, line {number}: {len(fields)} fields where the header names {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise EdgeError(f"{path}, line {number}: not a number in {line.strip()!r}") from None
        added = np.array(rows, dtype=float).reshape(len(rows), len(header))
        if not np.all(np.isfinite(added)):
            raise EdgeError(f"data file {path} holds a value that is not finite")
        data = np.concatenate([self.data, added]) if known else added
        if len(data) < 2:
            raise EdgeError(f"data file {path} holds fewer than two samples")
        if np.any(np.diff(data[max(known - 1, 0):, 0]) <= 0):
            raise EdgeError(f"data file {path}: {self.scale} does not rise on every row")
        self.header, self.data, self.last = header, data, lines[len(data)]
        return {name: data[:, header.index(name.lower())] for name in (self.scale, *self.names)}


def crossings(time, values, level):
    """Rising and falling crossings of `level`, linear between samples."""
    time = np.asarray(time, float)
    values = np.asarray(values, float) - level
    before, after = values[:-1], values[1:]
    rising = np.flatnonzero((before < 0) & (after >= 0))
    falling = np.flatnonzero((before > 0) & (after <= 0))

    def at(index):
        share = before[index] / (before[index] - after[index])
        return time[index] + share * (time[index + 1] - time[index])

    return {"rise": at(rising), "fall": at(falling)}


def tap_sense(k, sense):
    """The sense of the edge of tap k that an edge of tap 0 causes: odd taps are inverted."""
    if k % 2 == 0:
        return sense
    return "fall" if sense == "rise" else "rise"


def paired(edges, period):
    """Edge times of every tap, one row per edge of tap 0, for each sense of tap 0.

    The n-th edge of tap k is the n-th of its sense, counted from the start. Rows run only as far as every
    tap has an edge, and each stage must switch after the tap before it and within half a period of it,
    so a tap that misses or adds an edge is refused rather than paired a period off.
    """
    if len(edges) != TAPS:
        raise EdgeError(f"{len(edges)} taps where the line has {TAPS}")
    result = {}
    for sense in SENSES:
        missing = [k for k in range(TAPS) if tap_sense(k, sense) not in edges[k]]
        if missing:
            raise EdgeError(f"tap {missing[0]} has no {tap_sense(missing[0], sense)} edges")
        columns = [np.asarray(edges[k][tap_sense(k, sense)], float) for k in range(TAPS)]
        count = min(len(column) for column in columns)
        table = np.array([column[:count] for column in columns]).T.reshape(count, TAPS)
        steps = np.diff(table, axis=1)
        bad = np.argwhere((steps <= 0) | (steps >= period / 2))
        if len(bad):
            row, stage = bad[0]
            raise EdgeError(f"{sense} edge {row + 1} of tap 0: tap {stage + 1} switches {steps[row, stage] * 1e12:.1f} ps "
                            f"after tap {stage}, outside 0 to half a period, so a tap missed or added an edge")
        result[sense] = table
    return result


def line_delays(table):
    return table[:, STAGES] - table[:, 0]


def rising_delays(table):
    """Tap 0 to tap 16 delay of every rising edge of tap 0."""
    return line_delays(table["rise"])


def lock_delays(table):
    """Mean of the rising-edge and falling-edge delays from tap 0 to tap 16, each against the tap 0 edge of its own
    sense, for every row that both senses have reached."""
    missing = [sense for sense in SENSES if sense not in table]
    if missing:
        raise EdgeError(f"no {missing[0]} edges in the table")
    rows = min(len(table[sense]) for sense in SENSES)
    return (line_delays(table["rise"][:rows]) + line_delays(table["fall"][:rows])) / 2


def settled(delays, residual, first=0, runs=1):
    """Index of the first delay, from `first` on, that ends `runs` successive agreements within `residual` with
    the delay before it, the first of them from `first` on; None if none."""
    start = max(first, 1)
    for index in range(start + runs - 1, len(delays)):
        if all(abs(delays[k] - delays[k - 1]) <= residual for k in range(index - runs + 1, index + 1)):
            return index
    return None


def deviations(table, rows, period):
    """(t_k - t_0) - k T/16 in % of the period, for k = 1..16, one line for each of `rows`."""
    chosen = table[list(rows)]
    ideal = np.arange(1, TAPS) * period / STAGES
    return ((chosen[:, 1:] - chosen[:, :1]) - ideal) / period * 100


def tap_errors(table, rows, period):
    """Magnitude of the deviation of every tap, the greater over `rows`."""
    return np.max(np.abs(deviations(table, rows, period)), axis=0)


def signed_errors(table, rows, period):
    """Deviation of every tap with its sign, the mean over `rows`."""
    return np.mean(deviations(table, rows, period), axis=0)


def duty(rises, falls, start, stop):
    """High share of [start, stop] in %, from the crossings of one tap; start and stop on whole periods."""
    if stop <= start:
        raise EdgeError(f"no window: {start:g} to {stop:g}")
    marks = sorted([(t, 1) for t in rises if start < t < stop] + [(t, 0) for t in falls if start < t < stop])
    if not marks:
        raise EdgeError(f"no edge between {start:g} and {stop:g}")
    for (_, a), (_, b) in zip(marks, marks[1:]):
        if a == b:
            raise EdgeError("two edges of one sense in a row")
    high = 0.0
    level = 0 if marks[0][1] == 1 else 1
    previous = start
    for time, rising in marks:
        if level:
            high += time - previous
        level, previous = rising, time
    if level:
        high += stop - previous
    return high / (stop - start) * 100


def mean(time, values, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoidal, with the ends interpolated."""
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    if not time[0] <= start < stop <= time[-1]:
        raise EdgeError(f"window {start:g} to {stop:g} is outside the data, {time[0]:g} to {time[-1]:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, values)], values[inside], [np.interp(stop, time, values)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def full_swing(time, values, start, stop, vdd, share=SWING_SHARE):
    """True if between every two crossings of vdd/2 inside [start, stop] the tap reaches its rail within share * vdd.

    A window with fewer than three crossings is not a full swing.
    """
    time = np.asarray(time, float)
    values = np.asarray(values, float)
    edges = crossings(time, values, vdd / 2)
    marks = sorted([(t, "rise") for t in edges["rise"] if start <= t <= stop] +
                   [(t, "fall") for t in edges["fall"] if start <= t <= stop])
    if len(marks) < 3:
        return False
    for (t0, sense), (t1, _) in zip(marks, marks[1:]):
        part = values[(time > t0) & (time < t1)]
        if not len(part):
            return False
        if sense == "rise" and part.max() < (1 - share) * vdd:
            return False
        if sense == "fall" and part.min() > share * vdd:
            return False
    return True
