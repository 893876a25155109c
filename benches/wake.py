#!/usr/bin/env python3
"""Command bench wake: the macro's wake-up at codes 255, 8 and the hand-over code."""

import decks

# The hand-over code's record runs longer: pair 2's branch comes up there from its keep-alive,
# and its tail must have ended before the record's last 10 % for the final value to stand.
STOP_US = 50
STOP_HO_US = 100


def body():
    hand_over = decks.hand_over_code()
    if hand_over in (8, 255):
        raise decks.DeckError(f"the hand-over code {hand_over} is one of the fixed codes")
    stops = {255: STOP_US, 8: STOP_US, hand_over: STOP_HO_US}
    folder = decks.run_all([decks.Deck("wake.sp", f"run_{code}.sp", f"wake_{code}.dat",
                                       [f".param code = {code}", f".param tstop = {stop}e-6"])
                            for code, stop in stops.items()])

    # FIGURES OF THE HAND-OVER RECORD UNDER A FIXED NAME
    (folder / f"wake_{hand_over}.dat").rename(folder / "wake_ho.dat")
    decks.post("wake", str(folder))


if __name__ == "__main__":
    decks.main("wake.py", body)
