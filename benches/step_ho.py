#!/usr/bin/env python3
"""Command bench step_ho: the analog top stepped from code 64 to the hand-over code."""

import decks
import gen_edges

START = 64
AT = 5e-6


def body():
    hand_over = decks.hand_over_code()
    folder = decks.run_all([decks.Deck("step_code.sp", "run_step.sp", "step.dat",
                                       gen_edges.code_sources([(0, START), (AT, hand_over)]))])
    decks.post("step", str(folder))


if __name__ == "__main__":
    decks.main("step_ho.py", body)
