"""INL and DNL from the linearity bench (linearity.dat).

The first column is the code (a DC sweep of the code source), the column v(vout) the output.
Codes 8 to 255 must each be present exactly once; other codes are ignored. The endpoint line
through codes 8 and 255 gives the measured LSB (its slope):
    INL(k) = (V(k) - line(k)) / slope          k = 8 .. 255
    DNL(k) = (V(k) - V(k-1)) / slope - 1        k = 9 .. 255
Prints inl_lsb, inl_code, dnl_lsb, dnl_code (largest magnitudes and their codes, the first
code on a tie), gain_err_pct = (slope / (vref/256) - 1) * 100 and offset_mv = line(0) in mV.
"""

import numpy as np

import table

FIRST, LAST = 8, 255


def measure(args):
    data = table.read_table(args.dir / "linearity.dat")
    sweep = data.scale()
    vout = data.column("v(vout)")
    codes = np.rint(sweep)
    off = np.abs(sweep - codes)
    if np.any(off > 0.01):
        i = int(np.argmax(off))
        table.fail(f"linearity.dat: sweep value {sweep[i]:.6g} ({data.names[0]}) is not within "
                   "0.01 of a code")
    codes = codes.astype(int)
    wanted = np.arange(FIRST, LAST + 1)
    v = np.empty(wanted.size)
    for n, code in enumerate(wanted):
        rows = np.nonzero(codes == code)[0]
        if rows.size != 1:
            table.fail(f"linearity.dat: code {code} is present {rows.size} times "
                       f"(each of {FIRST} to {LAST} must be present once)")
        v[n] = vout[rows[0]]
    slope = (v[-1] - v[0]) / (LAST - FIRST)
    if not slope > 0:
        table.fail(f"linearity.dat: the output does not rise from code {FIRST} ({v[0]:.6g} V) "
                   f"to code {LAST} ({v[-1]:.6g} V)")
    line = v[0] + slope * (wanted - FIRST)
    inl = (v - line) / slope
    dnl = np.diff(v) / slope - 1.0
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
    ]


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0], vref=True)))
