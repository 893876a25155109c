"""The real-number model's parameter file, from block runs at the corner that signoff passes."""

import math
import os
import sys

import numpy as np

import decks
import gen_edges

sys.path.insert(0, str(decks.ROOT / "post"))
import table  # noqa: E402

FIRST, LAST = 8, 255

# SCHEDULE OF THE DYNAMICS DECK
# OFF, BIAS, then SETTLE and ON at code 255; a step down and a step up of 0.5 V, a small step
# of 4 LSB, and back to OFF through the clamp.
EN_RISE, CLAMP_FALL, OFF_AGAIN, STOP = 2e-6, 10e-6, 46e-6, 50e-6
DOWN_AT, UP_AT, SMALL_AT = 26e-6, 34e-6, 42e-6
EN = [(0, 0), (EN_RISE, 1), (OFF_AGAIN, 0)]
CLAMP = [(0, 1), (CLAMP_FALL, 0), (OFF_AGAIN, 1)]
CODES = [(0, 255), (20e-6, 192), (DOWN_AT, 64), (UP_AT, 192), (SMALL_AT, 196)]

# Current windows: OFF and BIAS at their ends, SETTLE over the rise to code 255 and its
# settling, ON once settled there.
WINDOWS = {
    "idd_off_a": (0.5e-6, EN_RISE),
    "idd_bias_a": (EN_RISE + 4e-6, CLAMP_FALL),
    "idd_settle_a": (CLAMP_FALL, 20e-6),
    "idd_on_a": (17e-6, 20e-6),
}
SETTLED = 2e-6        # the level before a step: mean over this long before it
SMALL_SETTLED = 1e-6  # the small step's final level: mean over its last microsecond

KEYS = ("vref_table_v", "slew_up_v_per_s", "slew_down_v_per_s", "ugf_hz", "tau_clamp_s",
        "idd_off_a", "idd_bias_a", "idd_settle_a", "idd_on_a")


def dynamics_sources():
    return ["ven en_s 0 PWL(%s)" % gen_edges.levels(EN),
            "vcl clamp_s 0 PWL(%s)" % gen_edges.levels(CLAMP),
            *gen_edges.code_sources(CODES)]


# MEASURES

def mean_between(t, y, start, end, what):
    """Time-weighted mean of y over start <= t <= end; at least 3 samples."""
    if t[0] > start or t[-1] < end:
        table.fail(f"{what}: the record runs from {t[0]:.6g} to {t[-1]:.6g} s, not over the whole "
                   f"window from {start:.6g} to {end:.6g} s")
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 3:
        table.fail(f"{what}: fewer than 3 samples from {start:.6g} to {end:.6g} s")
    tw, yw = t[inside], y[inside]
    return float(np.sum((yw[1:] + yw[:-1]) * np.diff(tw)) / (2.0 * (tw[-1] - tw[0])))


def first_crossing(t, y, level, after, what):
    for when, _ in table.crossings(t, y, level):
        if when > after:
            return when
    table.fail(f"{what}: VOUT never crosses {level:.6g} V after {after:.6g} s")


def code_step(at):
    """The change of code at time `at` of the schedule."""
    times = [when for when, _ in CODES]
    i = times.index(at)
    return CODES[i][1] - CODES[i - 1][1]


def step_times(t, v, at, end, lsb, low_share, high_share, what):
    """Level before and after the step at `at`, and the times at which VOUT passes the two
    shares of the way between them."""
    before = mean_between(t, v, at - SETTLED, at, what)
    after = mean_between(t, v, end - SMALL_SETTLED, end, what)

    # Ripple alone crosses the levels of a step that never came, so VOUT must move at least
    # half of the code step, in its direction.
    expected = lsb * code_step(at)
    if not (after - before) / expected >= 0.5:
        table.fail(f"{what}: VOUT moves {after - before:.6g} V where the code step calls for "
                   f"{expected:.6g} V")
    t_low = first_crossing(t, v, before + low_share * (after - before), at, what)
    t_high = first_crossing(t, v, before + high_share * (after - before), at, what)
    if not t_high > t_low:
        table.fail(f"{what}: VOUT passes {high_share:.0%} of the step before {low_share:.0%}")
    return before, after, t_low, t_high


def slew(t, v, at, end, lsb, what):
    """Slew rate over the middle of a large step: 30 % to 70 % of the way (V/s)."""
    before, after, t30, t70 = step_times(t, v, at, end, lsb, 0.3, 0.7, what)
    return 0.4 * abs(after - before) / (t70 - t30)


def dynamics(path):
    """Slew rates, UGF, clamp time constant and mode currents from the dynamics record."""
    data = table.read_table(path)
    t, v, i = data.column("time"), data.column("v(vout)"), data.column("itot")
    table.need_increasing(t, f"{path.name}: time")
    if t[-1] < STOP * (1 - 1e-6):
        table.fail(f"{path.name}: the record stops at {t[-1]:.6g} s, before {STOP:.6g} s")
    values = {name: mean_between(t, i, *window, f"{path.name}: {name}")
              for name, window in WINDOWS.items()}

    # LSB from VOUT settled at code 255
    full = mean_between(t, v, *WINDOWS["idd_on_a"], f"{path.name}: code 255")
    if not full > 0:
        table.fail(f"{path.name}: VOUT at code 255 is {full:.6g} V, not above 0 V")
    lsb = full / 255

    values["slew_down_v_per_s"] = slew(t, v, DOWN_AT, UP_AT, lsb, f"{path.name}: step down")
    values["slew_up_v_per_s"] = slew(t, v, UP_AT, SMALL_AT, lsb, f"{path.name}: step up")

    # A single pole rises from 10 % to 90 % in tau ln 9.
    _, _, t10, t90 = step_times(t, v, SMALL_AT, OFF_AGAIN, lsb, 0.1, 0.9,
                                f"{path.name}: small step")
    values["ugf_hz"] = math.log(9.0) / (2.0 * math.pi * (t90 - t10))

    # The clamp's time constant: from the start of the OFF edge to 1/e of VOUT there.
    start = mean_between(t, v, OFF_AGAIN - SMALL_SETTLED, OFF_AGAIN, f"{path.name}: clamp")
    values["tau_clamp_s"] = first_crossing(t, v, start / math.e, OFF_AGAIN,
                                           f"{path.name}: clamp") - OFF_AGAIN
    for name in ("slew_up_v_per_s", "slew_down_v_per_s", "ugf_hz", "tau_clamp_s"):
        if not values[name] > 0:
            table.fail(f"{path.name}: {name} = {values[name]:.6g} is not positive")
    return values


def taps(path):
    """Tap voltage at every code FIRST to LAST, from the string-and-tree sweep."""
    data = table.read_table(path)
    sweep, vtap = data.scale(), data.column("v(vtap)")
    codes = np.rint(sweep)
    if np.any(np.abs(sweep - codes) > 0.01):
        table.fail(f"{path.name}: a sweep value is not within 0.01 of a code")
    found = {}
    for code, value in zip(codes.astype(int), vtap):
        if code in found:
            table.fail(f"{path.name}: code {code} is present twice")
        found[code] = float(value)
    missing = [code for code in range(FIRST, LAST + 1) if code not in found]
    if missing:
        table.fail(f"{path.name}: code {missing[0]} is missing")
    return [(code, found[code]) for code in range(FIRST, LAST + 1)]


def transfer(path):
    """The lone buffer's VOUT against VIN, VIN rising."""
    data = table.read_table(path)
    vin, vout = data.scale(), data.column("v(vout)")
    if len(vin) < 2 or np.any(np.diff(vin) <= 0):
        table.fail(f"{path.name}: the input sweep does not rise at every point")
    return list(zip(vin.tolist(), vout.tolist()))


def parameter_text(vref, values, tap_rows, buffer_rows, corner):
    lines = [f"# Nutrad model parameters at corner {corner}: written by benches/model_params.py",
             "# from lin_tap.sp (tap), lin_buf.sp (buf) and model_dyn.sp (the rest); SI units",
             f"vref_table_v {vref:.9g}"]
    lines += [f"{name} {values[name]:.9g}" for name in KEYS[1:]]
    lines += [f"tap {code} {value:.9g}" for code, value in tap_rows]
    lines += [f"buf {vin:.9g} {vout:.9g}" for vin, vout in buffer_rows]
    return "\n".join(lines) + "\n"


def write_params(path, together=()):
    """Run the block decks in $SIGNOFF_DIR, with any decks given in together side by side, and
    write the model's parameter file at path."""
    vref_text = os.environ.get("SIGNOFF_VREF", "")
    try:
        vref = float(vref_text)
    except ValueError:
        raise decks.DeckError(f"SIGNOFF_VREF = '{vref_text}' is not a number") from None
    if not (math.isfinite(vref) and vref > 0):
        raise decks.DeckError(f"SIGNOFF_VREF = '{vref_text}' is not a positive number")
    folder = decks.run_all([
        decks.Deck("lin_tap.sp", "run_tap.sp", "lin_tap.dat"),
        decks.Deck("lin_buf.sp", "run_buf.sp", "lin_buf.dat"),
        decks.Deck("model_dyn.sp", "run_dyn.sp", "model_dyn.dat", dynamics_sources()),
        *together,
    ])
    try:
        text = parameter_text(vref, dynamics(folder / "model_dyn.dat"), taps(folder / "lin_tap.dat"),
                              transfer(folder / "lin_buf.dat"),
                              os.environ.get("SIGNOFF_CORNER", "unknown"))
    except table.PostError as problem:
        raise decks.DeckError(str(problem)) from None
    with open(path, "w") as out:
        out.write(text)
