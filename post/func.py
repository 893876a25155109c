"""Whole-DAC function error from the func bench."""

import numpy as np

import table

STEADY = 0.01        # a code is constant within this, and within this of an integer
LAST_PART = 0.05     # the part of a segment that is averaged
LOW, HIGH = 8, 255
READY_LOW_ERR = 256.0


def segments(t, code):
    """(first, last) sample indices of the runs of constant code."""
    runs = []
    i = 0
    while i < len(t):
        j = i
        while j + 1 < len(t) and abs(code[j + 1] - code[i]) <= STEADY:
            j += 1
        if j > i:
            runs.append((i, j))
        i = j + 1
    return runs


def measure(args):
    data = table.read_table(args.dir / "func.dat")
    t = data.column("time")
    vout = data.column("v(vout)")
    code = data.column("v(code)")
    if len(t) < 3:
        table.fail(f"func.dat: only {len(t)} rows")
    table.need_increasing(t, "func.dat: time")
    ready, level = table.logic_level(data, "v(ready)")
    rises = [when for when, sense in table.crossings(t, ready, level) if sense > 0]
    if not rises:
        table.fail("func.dat: READY never rises")
    start = int(np.searchsorted(t, rises[0], side="left"))
    judged = []
    for first, last in segments(t[start:], code[start:]):
        first += start
        last += start
        value = float(np.mean(code[first:last + 1]))
        k = int(np.rint(value))
        if abs(value - k) > STEADY or not 0 <= k <= 255:
            table.fail(f"func.dat: code {value:.4g} from {t[first]:.6g} s is not an integer 0 to 255")
        if k == 0:
            continue
        ts, te = t[first], t[last]
        inside = slice(first, last + 1)
        what = f"func.dat: code {k} segment {ts:.6g} s to {te:.6g} s"
        begin = te - LAST_PART * (te - ts)
        v = table.window_mean(t[inside], vout[inside], begin, what)
        window = (t >= begin) & (np.arange(len(t)) >= first) & (np.arange(len(t)) <= last)
        high = bool(np.all(ready[window] >= level))
        judged.append((k, v, high))
    codes = [k for k, _, _ in judged]
    for need in (LOW, HIGH):
        if need not in codes:
            table.fail(f"func.dat: code {need} never appears after READY rises")
    if not set(codes) - {LOW, HIGH}:
        table.fail(f"func.dat: no code besides {LOW} and {HIGH} after READY rises")
    v_low = [v for k, v, _ in judged if k == LOW][-1]
    v_high = [v for k, v, _ in judged if k == HIGH][-1]
    slope = (v_high - v_low) / (HIGH - LOW)
    if not slope > 0:
        table.fail(f"func.dat: the output at code {HIGH} ({v_high:.6g} V) is not above that at "
                   f"code {LOW} ({v_low:.6g} V)")
    errors = []
    for k, v, high in judged:
        errors.append(abs(v - (v_low + slope * (k - LOW))) / slope if high else READY_LOW_ERR)
    worst = int(np.argmax(errors))
    figures = [("err_lsb", errors[worst]), ("err_code", float(judged[worst][0])),
               ("slope_mv", slope * 1e3)]
    seen = {}
    for k, v, _ in judged:
        seen[k] = seen.get(k, 0) + 1
        suffix = "" if seen[k] == 1 else f"_{seen[k]}"
        figures.append((f"vout_{k}{suffix}_mv", v * 1e3))
    return figures


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0])))
