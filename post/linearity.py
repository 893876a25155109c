"""INL and DNL from the linearity bench."""

import sys

import numpy as np

import table

FIRST, LAST = 8, 255


MAX_BUF_STEP = 2e-3


def codes_and_values(path, column):
    data = table.read_table(path)
    return data.scale(), data.column(column), data.names[0]


def compose(folder):
    """VOUT at each code of lin_tap.dat, read off the buffer's transfer in lin_buf.dat."""
    sweep, vtap, _ = codes_and_values(folder / "lin_tap.dat", "v(vtap)")
    vin, vout, name = codes_and_values(folder / "lin_buf.dat", "v(vout)")
    if vin.size < 2:
        table.fail("lin_buf.dat: fewer than 2 points")
    steps = np.diff(vin)
    if np.any(steps <= 0):
        table.fail(f"lin_buf.dat: the input sweep ({name}) does not rise at every point")
    if np.max(steps) > MAX_BUF_STEP:
        table.fail(f"lin_buf.dat: the input sweep steps by up to {np.max(steps) * 1e3:.3g} mV "
                   f"(at most {MAX_BUF_STEP * 1e3:.3g} mV)")
    if vtap.min() < vin[0] or vtap.max() > vin[-1]:
        table.fail(f"lin_buf.dat: the input sweep {vin[0]:.6g} .. {vin[-1]:.6g} V does not span "
                   f"the taps {vtap.min():.6g} .. {vtap.max():.6g} V")
    return sweep, np.interp(vtap, vin, vout), vtap


def endpoint(sweep, vout, label):
    codes = np.rint(sweep)
    off = np.abs(sweep - codes)
    if np.any(off > 0.01):
        i = int(np.argmax(off))
        table.fail(f"{label}: sweep value {sweep[i]:.6g} is not within 0.01 of a code")
    codes = codes.astype(int)
    wanted = np.arange(FIRST, LAST + 1)
    v = np.empty(wanted.size)
    for n, code in enumerate(wanted):
        rows = np.nonzero(codes == code)[0]
        if rows.size != 1:
            table.fail(f"{label}: code {code} is present {rows.size} times "
                       f"(each of {FIRST} to {LAST} must be present once)")
        v[n] = vout[rows[0]]
    slope = (v[-1] - v[0]) / (LAST - FIRST)
    if not slope > 0:
        table.fail(f"{label}: the output does not rise from code {FIRST} ({v[0]:.6g} V) "
                   f"to code {LAST} ({v[-1]:.6g} V)")
    line = v[0] + slope * (wanted - FIRST)
    inl = (v - line) / slope
    dnl = np.diff(v) / slope - 1.0
    return wanted, v, slope, inl, dnl


def measure(args, composed):
    if composed:
        sweep, vout, vtap = compose(args.dir)
        label = "lin_tap.dat"
    else:
        data = table.read_table(args.dir / "linearity.dat")
        sweep, vout, vtap = data.scale(), data.column("v(vout)"), None
        label = "linearity.dat"
    wanted, v, slope, inl, dnl = endpoint(sweep, vout, label)
    worst_inl = int(np.argmax(np.abs(inl)))
    worst_dnl = int(np.argmax(np.abs(dnl)))
    lsb = args.vref / 256.0
    return [
        ("inl_lsb", float(abs(inl[worst_inl]))),
        ("inl_code", float(wanted[worst_inl])),
        ("dnl_lsb", float(abs(dnl[worst_dnl]))),
        ("dnl_code", float(wanted[worst_dnl + 1])),
        ("gain_err_pct", (slope / lsb - 1.0) * 100.0),
        ("offset_mv", (v[0] - slope * FIRST) * 1e3),
    ] + ([("tap_inl_lsb", float(np.max(np.abs(endpoint(sweep, vtap, label)[3]))))]
         if composed else [])


def run():
    argv = sys.argv[1:]
    composed = "--composed" in argv
    argv = [a for a in argv if a != "--composed"]
    return measure(table.arguments(__doc__.splitlines()[0], vref=True, argv=argv), composed)


if __name__ == "__main__":
    table.main(run)
