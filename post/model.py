"""The real-number model against the connected analog top, and the model's own figures."""

import re

import numpy as np

import linearity
import step
import table
import wake

CPU = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")


WINDOW = 0.5e-6   # VOUT at a code: mean over the last WINDOW of its hold
SETTLED = 0.05    # LSB: largest change between the hold's last two windows


def top_codes(folder, lsb):
    """VOUT at each code held in the transistor records (model_top_*.dat).

    A hold is a run of samples whose v(code) stays within 0.01 of one integer; its value is
    the time-weighted mean over its last WINDOW, which may differ from the mean over the
    WINDOW before by at most SETTLED.
    """
    paths = sorted(folder.glob("model_top_*.dat"))
    if not paths:
        table.fail(f"no model_top_*.dat in {folder}")
    found = {}
    for path in paths:
        data = table.read_table(path)
        t, code, vout = data.column("time"), data.column("v(code)"), data.column("v(vout)")
        table.need_increasing(t, f"{path.name}: time")
        whole = np.rint(code)
        steady = np.abs(code - whole) <= 0.01
        i = 0
        while i < len(t):
            if not steady[i]:
                i += 1
                continue
            j = i
            while j + 1 < len(t) and steady[j + 1] and whole[j + 1] == whole[i]:
                j += 1
            number = int(whole[i])
            if linearity.FIRST <= number <= linearity.LAST and j > i:
                if number in found:
                    table.fail(f"{path.name}: code {number} is held twice")
                found[number] = hold_value(t[i:j + 1], vout[i:j + 1], lsb,
                                           f"{path.name}: code {number}")
            i = j + 1
    missing = [c for c in range(linearity.FIRST, linearity.LAST + 1) if c not in found]
    if missing:
        table.fail(f"model_top_*.dat: code {missing[0]} is never held")
    codes = np.arange(linearity.FIRST, linearity.LAST + 1)
    return codes.astype(float), np.array([found[c] for c in codes])


def hold_value(t, v, lsb, what):
    if t[-1] - t[0] < 2 * WINDOW:
        table.fail(f"{what}: held for {(t[-1] - t[0]) * 1e6:.3g} us, under {2e6 * WINDOW:.3g} us")
    last = table.window_mean(t, v, t[-1] - WINDOW, what)
    inside = t <= t[-1] - WINDOW
    before = table.window_mean(t[inside], v[inside], t[-1] - 2 * WINDOW, what)
    if abs(last - before) > SETTLED * lsb:
        table.fail(f"{what}: VOUT moved {abs(last - before) / lsb:.3g} LSB between the last two "
                   f"{WINDOW * 1e6:.3g} us of its hold ({SETTLED} LSB allowed)")
    return last


def model_codes(path, lsb):
    data = table.read_table(path)
    change = data.column("v(change)")
    worst = int(np.argmax(np.abs(change)))
    if abs(change[worst]) > 0.01 * lsb:
        table.fail(f"{path.name}: VOUT still moved {abs(change[worst]) / lsb:.3g} LSB over the last "
                   f"microsecond at code {data.scale()[worst]:.6g} (0.01 LSB allowed)")
    return data.scale(), data.column("v(vout)")


def inl_difference(model_inl, top_inl, codes):
    """Worst code-by-code difference of the two INL curves: its size and its code."""
    difference = model_inl - top_inl
    worst = int(np.argmax(np.abs(difference)))
    return float(abs(difference[worst])), float(codes[worst])


def settle(path, lsb):
    """Settling to 0.5 LSB after the code step, as the step bench measures it (us)."""
    return dict(step.figures(path, lsb))["settle_us"]


def currents(path):
    """IDD in ON (READY high) and in OFF (PD high before it falls), means of the samples (A)."""
    data = table.read_table(path)
    pd, ready, idd = data.column("v(pd)"), data.column("v(ready)"), data.column("idd")
    on = ready > 0.5 * float(np.max(pd))
    falls = np.nonzero((pd[:-1] > 0.5 * float(np.max(pd))) & ~(pd[1:] > 0.5 * float(np.max(pd))))[0]
    if falls.size != 1:
        table.fail(f"{path.name}: PD falls {falls.size} times (once expected)")
    off = np.arange(len(pd)) <= falls[0]
    if np.count_nonzero(on) < 3 or np.count_nonzero(off) < 3:
        table.fail(f"{path.name}: fewer than 3 samples in ON or in OFF")
    return float(np.mean(idd[on])), float(np.mean(idd[off]))


def cpu_time(folder):
    """ngspice's analysis time (CPU seconds) summed over the transistor decks' logs."""
    paths = sorted(folder.glob("run_top_*.log"))
    if not paths:
        table.fail(f"no run_top_*.log in {folder}")
    total = 0.0
    for path in paths:
        times = [CPU.match(line) for line in path.read_text(errors="replace").splitlines()]
        times = [match[1] for match in times if match]
        if len(times) != 1:
            table.fail(f"{path.name}: {len(times)} lines of 'Total analysis time' (one expected)")
        try:
            total += float(times[0])
        except ValueError:
            table.fail(f"{path.name}: 'Total analysis time' reads '{times[0]}', not a number")
    return total


def measure(args):
    lsb = args.vref / 256.0
    folder = args.dir
    codes, top_v, _, top_inl, top_dnl = linearity.endpoint(*top_codes(folder, lsb), "model_top_*.dat")
    sweep, vout = model_codes(folder / "model_codes.dat", lsb)
    _, model_v, _, model_inl, model_dnl = linearity.endpoint(sweep, vout, "model_codes.dat")
    error, error_code = inl_difference(model_inl, top_inl, codes)
    iq, ipd = currents(folder / "model_wake.dat")
    return [
        ("inl_err_lsb", error),
        ("inl_err_code", error_code),
        ("inl_lsb", float(np.max(np.abs(model_inl)))),
        ("dnl_lsb", float(np.max(np.abs(model_dnl)))),
        ("top_inl_lsb", float(np.max(np.abs(top_inl)))),
        ("top_dnl_lsb", float(np.max(np.abs(top_dnl)))),
        ("offset_err_mv", (model_v[0] - top_v[0]) * 1e3),
        ("settle_us", settle(folder / "model_step.dat", lsb)),
        ("wake_us", wake.one_file(folder / "model_wake.dat", lsb)["wake_us"]),
        ("iq_ua", iq * 1e6),
        ("ipd_na", ipd * 1e9),
        ("top_cpu_s", cpu_time(folder)),
    ]


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0], vref=True)))
