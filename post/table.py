"""Reading of ngspice wrdata tables and waveform measures shared by the post scripts."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class PostError(Exception):
    """A problem that makes the figures of a run worthless."""


def fail(message):
    raise PostError(message)


class Table:
    """Columns of one data file, selected by name, case-insensitively."""

    def __init__(self, path, names, data):
        self.path = Path(path)
        self.names = names
        self.data = data

    def __len__(self):
        return self.data.shape[0]

    def scale(self):
        return self.data[:, 0]

    def column(self, name):
        wanted = name.lower()
        hits = [i for i, have in enumerate(self.names) if have.lower() == wanted]
        if not hits:
            fail(f"{self.path.name}: no column '{name}' (columns: {' '.join(self.names)})")
        if len(hits) > 1:
            fail(f"{self.path.name}: column '{name}' appears {len(hits)} times; "
                 "write complex vectors as separate real and imaginary vectors")
        return self.data[:, hits[0]]


def _number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value


def read_table(path):
    """Read one wrdata file. Blank lines are allowed; repeated headers are skipped."""
    path = Path(path)
    if not path.is_file():
        fail(f"missing data file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"{path.name}: cannot be read ({error})")
    header = None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if header is None:
            if any(_number(word) is not None for word in words):
                fail(f"{path.name}:{number}: the first line is not a header of column names "
                     "(write with 'set wr_vecnames')")
            if len(words) < 2:
                fail(f"{path.name}:{number}: the header names only one column")
            header = words
            continue
        if [w.lower() for w in words] == [h.lower() for h in header]:
            continue
        if len(words) != len(header):
            fail(f"{path.name}:{number}: {len(words)} fields where the header names "
                 f"{len(header)}: '{line.strip()}'")
        values = [_number(word) for word in words]
        if any(value is None for value in values):
            fail(f"{path.name}:{number}: not a row of numbers: '{line.strip()}'")
        if not all(math.isfinite(value) for value in values):
            fail(f"{path.name}:{number}: a value is not finite: '{line.strip()}'")
        rows.append(values)
    if header is None:
        fail(f"{path.name}: the file is empty")
    if not rows:
        fail(f"{path.name}: the file has a header and no data rows")
    return Table(path, header, np.array(rows, dtype=float))


# COMMAND LINE AND ENVIRONMENT

def arguments(description, vref=False, vdd=False, argv=None):
    """DIR (else $SIGNOFF_DIR), and --vref / --vdd overriding SIGNOFF_VREF / SIGNOFF_VDD."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("dir", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    if vref:
        parser.add_argument("--vref", type=float, help="reference voltage (default: $SIGNOFF_VREF)")
    if vdd:
        parser.add_argument("--vdd", type=float, help="supply voltage (default: $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    folder = args.dir if args.dir is not None else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("no run folder: give DIR or set SIGNOFF_DIR")
    args.dir = Path(folder)
    if not args.dir.is_dir():
        fail(f"run folder {args.dir} does not exist")
    if vref:
        args.vref = _setting(args.vref, "SIGNOFF_VREF", "--vref")
    if vdd:
        args.vdd = _setting(args.vdd, "SIGNOFF_VDD", "--vdd")
    return args


def _setting(given, variable, option):
    if given is None:
        text = os.environ.get(variable)
        if text is None or not text.strip():
            fail(f"{variable} is not set (or give {option})")
        given = _number(text.strip())
        if given is None:
            fail(f"{variable} = '{text}' is not a number")
    if not math.isfinite(given) or given <= 0:
        fail(f"{option.lstrip('-')} = {given} must be a positive number")
    return given


def emit(figures):
    """Print figures as 'name = number', all or none."""
    for name, value in figures:
        if not math.isfinite(value):
            fail(f"figure {name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.9g}")


def main(body):
    """Run body(); on PostError print the message on stderr and exit 1."""
    program = Path(sys.argv[0]).name
    try:
        figures = body()
        emit(figures)
    except PostError as error:
        print(f"{program}: {error}", file=sys.stderr)
        sys.exit(1)


# WAVEFORM MEASURES

def need_increasing(t, what, strict=False):
    steps = np.diff(t)
    bad = (steps <= 0) if strict else (steps < 0)
    if np.any(bad):
        i = int(np.argmax(bad))
        fail(f"{what} does not increase at row {i + 2} ({t[i]:.9g} then {t[i + 1]:.9g})")


def crossings(t, y, level):
    """Times where y crosses level, by linear interpolation, and their direction (+1 up, -1 down).

    A point counts as high when y >= level, so a signal that touches the level and turns
    back is not a crossing.
    """
    high = y >= level
    found = []
    for i in np.nonzero(high[1:] != high[:-1])[0]:
        y0, y1 = y[i], y[i + 1]
        t0, t1 = t[i], t[i + 1]
        when = t0 + (level - y0) * (t1 - t0) / (y1 - y0)
        found.append((float(when), 1 if high[i + 1] else -1))
    return found


def interpolate(t, y, when):
    return float(np.interp(when, t, y))


def window_mean(t, y, start, what):
    """Time-weighted (trapezoidal) mean of y over t >= start; at least 3 samples."""
    inside = t >= start
    count = int(np.count_nonzero(inside))
    if count < 3:
        fail(f"{what}: only {count} samples in the averaging window from {start:.6g}; "
             "at least 3 are needed (limit the time step)")
    tw, yw = t[inside], y[inside]
    span = tw[-1] - tw[0]
    if span <= 0:
        fail(f"{what}: the averaging window has no duration")
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / (2.0 * span))


# A tail that still drifts this fast at the end of a record is not taken for a final value. A
# drift of 0.02 LSB/us stays within 0.1 LSB over the last 5 us of a 50 us record, and its
# exponential tail (tau 20 us) still holds 0.4 LSB.
DRIFT_MAX_LSB_PER_US = 0.005


def settled_final(t, y, lsb, what):
    """Final value: mean over the last 2 % of the record, which must have settled.

    Settled means every sample of the last 10 % of the record lies within 0.1 LSB of it, and
    the least-squares slope over those 10 % is at most DRIFT_MAX_LSB_PER_US.
    """
    length = t[-1] - t[0]
    if length <= 0:
        fail(f"{what}: the record has no duration")
    final = window_mean(t, y, t[-1] - 0.02 * length, what)
    start = t[-1] - 0.10 * length
    tail = t >= start
    worst = float(np.max(np.abs(y[tail] - final)))
    if worst > 0.1 * lsb:
        fail(f"{what}: not settled at the end of the record: over its last 10 % it strays "
             f"{worst / lsb:.3g} LSB from the final {final:.6g} V (0.1 LSB allowed); lengthen the run")
    drift = tail_slope(t, y, start) / lsb * 1e-6
    if abs(drift) > DRIFT_MAX_LSB_PER_US:
        fail(f"{what}: not settled at the end of the record: over its last 10 % it drifts "
             f"{drift:+.3g} LSB/us ({DRIFT_MAX_LSB_PER_US:g} allowed); lengthen the run")
    return final


def tail_slope(t, y, start, points=400):
    """Least-squares slope of y over t >= start, on a uniform grid, so that the solver's dense
    steps at edges weigh no more than the rest (units of y per second)."""
    grid = np.linspace(start, t[-1], points)
    values = np.interp(grid, t, y)
    return float(np.polyfit(grid - start, values, 1)[0])


def last_exit(t, y, after, final, band, what):
    """The last time after `after` that |y - final| > band, interpolated to the band's edge.

    Fails when y never leaves the band after `after`.
    """
    error = np.abs(y - final)
    outside = np.nonzero((t > after) & (error > band))[0]
    if outside.size == 0:
        fail(f"{what}: the output never leaves the {band:.4g} V band around its final value after "
             f"{after:.6g} s: no step was seen")
    i = int(outside[-1])
    if i + 1 >= len(t):
        fail(f"{what}: the output is still outside the band at the end of the record")
    # Enter the band between sample i (outside) and i + 1 (inside), on the side i is on.
    edge = final + band if y[i] > final else final - band
    y0, y1 = y[i], y[i + 1]
    if y1 == y0:
        return float(t[i + 1])
    when = t[i] + (edge - y0) * (t[i + 1] - t[i]) / (y1 - y0)
    return float(min(max(when, t[i]), t[i + 1]))


def logic_level(table, name, reference=None):
    """Half of the column's own maximum, the threshold of a digital signal.

    With a reference level (another signal's high), the column's high must reach at least
    half of it, so that noise on a line that never rises is not read as a logic level.
    """
    y = table.column(name)
    high = float(np.max(y))
    if high <= 0:
        fail(f"{table.path.name}: {name} never goes above 0 V")
    if reference is not None and high < 0.5 * reference:
        fail(f"{table.path.name}: {name} never rises: its highest value {high:.4g} V is below half "
             f"of the logic high {reference:.4g} V")
    return y, 0.5 * high
