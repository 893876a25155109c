#!/usr/bin/env python3
"""Command bench linearity: the string and tree, then the buffer, each in a deck of its own.

The analog top as one DC sweep needed gmin stepping at almost every code, and with both halves
in one deck (either powered down) the sweep did not converge at the slow corner; each half alone
sweeps quickly (doc/failures.md). The buffer's input draws no DC current, so VOUT(code) =
VOUT(VTAP(code)); benches/lincheck.sp holds that to the connected top at five codes. The two
decks run side by side, then post/linearity.py --composed prints the figures.
"""

import decks


def body():
    folder = decks.run_all([decks.Deck("lin_tap.sp", "run_tap.sp", "lin_tap.dat"),
                            decks.Deck("lin_buf.sp", "run_buf.sp", "lin_buf.dat")])
    decks.post("linearity", "--composed", str(folder))


if __name__ == "__main__":
    decks.main("linearity.py", body)
