#!/usr/bin/env python3
"""Command bench step_ho: the analog top stepped from code 64 to the hand-over code."""

import decks
import gen_edges

START = 64
AT = "5e-6"


def code_sources(start, end):
    lines = []
    for bit in range(8):
        before, after = (start >> bit) & 1, (end >> bit) & 1
        points = ["0 {vdd*%d}" % before, "{%s} {vdd*%d}" % (AT, before)]
        if after != before:
            points += gen_edges.edge(AT, before, after)
        lines.append("vd%d d%ds 0 PWL(%s)" % (bit, bit, " ".join(points)))
    return lines


def body():
    hand_over = decks.hand_over_code()
    folder = decks.run_all([decks.Deck("step_code.sp", "run_step.sp", "step.dat",
                                       code_sources(START, hand_over))])
    decks.post("step", str(folder))


if __name__ == "__main__":
    decks.main("step_ho.py", body)
