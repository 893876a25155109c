#!/usr/bin/env python3
"""Command bench wake: the macro's wake-up at codes 255, 8 and 176, one ngspice run a code.

Each code is benches/wake.sp with `.param code = N`; the three records run side by side, then
post/wake.py prints wake_us, ready_err_lsb and overshoot_lsb (worst of the three, then each).
"""

import decks

CODES = (255, 8, 176)


def body():
    folder = decks.run_all([decks.Deck("wake.sp", f"run_{code}.sp", f"wake_{code}.dat",
                                       [f".param code = {code}"]) for code in CODES])
    decks.post("wake", str(folder))


if __name__ == "__main__":
    decks.main("wake.py", body)
