#!/usr/bin/env python3
"""Command bench linearity: the string and tree alone, then the buffer alone, composed."""

import decks


def body():
    folder = decks.run_all([decks.Deck("lin_tap.sp", "run_tap.sp", "lin_tap.dat"),
                            decks.Deck("lin_buf.sp", "run_buf.sp", "lin_buf.dat")])
    decks.post("linearity", "--composed", str(folder))


if __name__ == "__main__":
    decks.main("linearity.py", body)
