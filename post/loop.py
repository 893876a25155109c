"""Unity-gain frequency and phase margin over the input range, from the loop bench."""

import numpy as np

import table

UNIT = 1e-4          # levels are rounded to 0.1 mV
EDGE = 0.05          # the range runs from EDGE to vdd - EDGE
MAX_GAP = 105        # 10.5 mV in UNITs
CENTRE = 5000        # 0.5 V in UNITs
MIN_POINTS = 3


def one_level(f, t, level):
    name = f"level {level:.4f} V"
    order = np.argsort(f, kind="stable")
    f, t = f[order], t[order]
    if f.size < MIN_POINTS:
        table.fail(f"loop.dat: {name} has {f.size} frequencies (at least {MIN_POINTS})")
    if np.any(f <= 0):
        table.fail(f"loop.dat: {name} has a frequency that is not positive")
    if np.any(np.diff(f) <= 0):
        table.fail(f"loop.dat: {name} repeats a frequency (one block per level)")
    mag = np.abs(t)
    if np.any(mag == 0):
        table.fail(f"loop.dat: {name}: T is zero at some frequency")
    db = 20.0 * np.log10(mag)
    phase = np.degrees(np.unwrap(np.angle(t)))
    if db[0] <= 0:
        table.fail(f"loop.dat: {name}: |T| = {mag[0]:.4g} at the lowest frequency, not above 1")
    if t[0].real <= 0:
        table.fail(f"loop.dat: {name}: the phase of T at the lowest frequency is {phase[0]:.1f} deg; "
                   "T must be real and positive there (check the sign of the loop gain)")
    logf = np.log10(f)
    cross = table.crossings(logf, db, 0.0)
    if len(cross) != 1 or cross[0][1] != -1:
        table.fail(f"loop.dat: {name}: |T| crosses 1 {len(cross)} times; it must cross once, "
                   "going down (widen the sweep, or the loop gain is not what it should be)")
    at = cross[0][0]
    ugf = 10.0 ** at
    pm = 180.0 + table.interpolate(logf, phase, at)
    return ugf, pm, float(db[0])


def measure(args):
    data = table.read_table(args.dir / "loop.dat")
    freq = data.column("frequency")
    vin = data.column("vin")
    t = data.column("tre") + 1j * data.column("tim")
    units = np.rint(vin / UNIT).astype(np.int64)
    levels = np.unique(units)
    results = {}
    for unit in levels:
        rows = units == unit
        results[int(unit)] = one_level(freq[rows], t[rows], unit * UNIT)
    low = int(round(EDGE / UNIT))
    high = int(round((args.vdd - EDGE) / UNIT))
    if levels[0] > low or levels[-1] < high:
        table.fail(f"loop.dat: the levels run from {levels[0] * UNIT:.4f} V to {levels[-1] * UNIT:.4f} V; "
                   f"they must cover {EDGE:.2f} V to {args.vdd - EDGE:.4f} V (vdd = {args.vdd:g} V)")
    gaps = np.diff(levels)
    if gaps.size and np.max(gaps) > MAX_GAP:
        i = int(np.argmax(gaps))
        table.fail(f"loop.dat: a gap of {gaps[i] * UNIT * 1e3:.1f} mV between {levels[i] * UNIT:.4f} V "
                   f"and {levels[i + 1] * UNIT:.4f} V (at most {MAX_GAP * UNIT * 1e3:.1f} mV)")
    near = [u for u in (CENTRE - 1, CENTRE, CENTRE + 1) if u in results]
    if not near:
        table.fail("loop.dat: 0.5 V is not one of the levels (within 0.1 mV)")
    centre = min(near, key=lambda u: abs(u - CENTRE))
    ugf0 = results[centre][0]
    ordered = sorted(results)
    dev = {u: abs(results[u][0] / ugf0 - 1.0) * 100.0 for u in ordered}
    worst_dev = max(ordered, key=lambda u: (dev[u], -u))
    worst_pm = min(ordered, key=lambda u: (results[u][1], u))
    worst_a0 = min(ordered, key=lambda u: (results[u][2], u))
    ugfs = [results[u][0] for u in ordered]
    return [
        ("ugf_dev_pct", dev[worst_dev]),
        ("ugf_dev_at_v", worst_dev * UNIT),
        ("pm_deg", results[worst_pm][1]),
        ("pm_at_v", worst_pm * UNIT),
        ("ugf_khz", ugf0 / 1e3),
        ("ugf_min_khz", min(ugfs) / 1e3),
        ("ugf_max_khz", max(ugfs) / 1e3),
        ("a0_min_db", results[worst_a0][2]),
        ("a0_at_v", worst_a0 * UNIT),
    ]


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0], vdd=True)))
