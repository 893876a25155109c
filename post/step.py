"""Settling time of a code step, from the step bench."""

import numpy as np

import table


def figures(path, lsb):
    """Settling time, step height and final value of the step recorded in path."""
    name = path.name
    data = table.read_table(path)
    t = data.column("time")
    vout = data.column("v(vout)")
    dstep = data.column("v(dstep)")
    if len(t) < 3:
        table.fail(f"{name}: only {len(t)} rows")
    table.need_increasing(t, f"{name}: time")
    low, high = float(np.min(dstep)), float(np.max(dstep))
    if high <= low:
        table.fail(f"{name}: v(dstep) is constant: no step")
    cross = table.crossings(t, dstep, 0.5 * (low + high))
    if len(cross) != 1:
        table.fail(f"{name}: v(dstep) crosses half of its swing {len(cross)} times (once expected)")
    t0 = cross[0][0]
    before = np.nonzero(t < t0)[0]
    if before.size == 0:
        table.fail(f"{name}: no sample before the step")
    final = table.settled_final(t, vout, lsb, name)
    settled = table.last_exit(t, vout, t0, final, 0.5 * lsb, name)
    return [
        ("settle_us", (settled - t0) * 1e6),
        ("step_mv", (final - vout[before[-1]]) * 1e3),
        ("final_mv", final * 1e3),
    ]


def measure(args):
    return figures(args.dir / "step.dat", args.vref / 256.0)


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0], vref=True)))
