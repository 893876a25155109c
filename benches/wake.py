#!/usr/bin/env python3
"""Command bench wake: the macro's wake-up at codes 255, 8 and the hand-over code."""

import decks


def body():
    hand_over = decks.hand_over_code()
    if hand_over in (8, 255):
        raise decks.DeckError(f"the hand-over code {hand_over} is one of the fixed codes")
    codes = (255, 8, hand_over)
    folder = decks.run_all([decks.Deck("wake.sp", f"run_{code}.sp", f"wake_{code}.dat",
                                       [f".param code = {code}"]) for code in codes])

    # FIGURES OF THE HAND-OVER RECORD UNDER A FIXED NAME
    (folder / f"wake_{hand_over}.dat").rename(folder / "wake_ho.dat")
    decks.post("wake", str(folder))


if __name__ == "__main__":
    decks.main("wake.py", body)
