"""Wake-up time, READY error and overshoot, from the wake bench."""

import re

import numpy as np

import table


def one_file(path, lsb):
    name = path.name
    data = table.read_table(path)
    t = data.column("time")
    vout = data.column("v(vout)")
    if len(t) < 3:
        table.fail(f"{name}: only {len(t)} rows")
    table.need_increasing(t, f"{name}: time")
    pd, pd_level = table.logic_level(data, "v(pd)")
    ready, ready_level = table.logic_level(data, "v(ready)", reference=float(np.max(pd)))
    falls = [when for when, sense in table.crossings(t, pd, pd_level) if sense < 0]
    if len(falls) != 1:
        table.fail(f"{name}: PD falls {len(falls)} times (once expected)")
    t_pd = falls[0]
    rises = [when for when, sense in table.crossings(t, ready, ready_level) if sense > 0 and when > t_pd]
    if not rises:
        table.fail(f"{name}: READY never rises after PD falls")
    t_rdy = rises[0]
    final = table.settled_final(t, vout, lsb, name)
    t_set = table.last_exit(t, vout, t_pd, final, 0.5 * lsb, name)
    start = table.interpolate(t, vout, t_pd)
    after = vout[t > t_pd]
    if final >= start:
        over = max(0.0, float(np.max(after)) - final)
    else:
        over = max(0.0, final - float(np.min(after)))
    return {
        "wake_us": (max(t_rdy, t_set) - t_pd) * 1e6,
        "ready_err_lsb": abs(table.interpolate(t, vout, t_rdy) - final) / lsb,
        "overshoot_lsb": over / lsb,
    }


FIGURES = ("wake_us", "ready_err_lsb", "overshoot_lsb")


def measure(args):
    paths = sorted(args.dir.glob("wake_*.dat"))
    if not paths:
        table.fail(f"no wake_*.dat in {args.dir}")
    lsb = args.vref / 256.0
    per_file = {}
    for path in paths:
        label = path.name[len("wake_"):-len(".dat")]
        if not re.fullmatch(r"[A-Za-z0-9_]+", label):
            table.fail(f"{path.name}: '{label}' cannot name a figure (letters, digits, _)")
        per_file[label] = one_file(path, lsb)
    figures = [(f, max(r[f] for r in per_file.values())) for f in FIGURES]
    for label, result in per_file.items():
        figures += [(f"{f}_{label}", result[f]) for f in FIGURES]
    return figures


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0], vref=True)))
