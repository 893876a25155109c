#!/usr/bin/env python3
"""Command bench model: the real-number model against the connected analog top."""

import os

import decks
import gen_edges
import model_params

PARAMS = "nutrad_model.params"

# Four decks side by side with the parameter decks, each from power-down: its first code
# until its first hold ends (us), then the next codes. The wake-up leaves a slow tail: held
# 20 us, a deck's first codes read up to 0.19 LSB off the model (code 173), so a deck that does
# not start at code 8 holds its first code 60 us. A code is held HOLD_US, and CARRY_HOLD_US where
# six or more bits change (a multiple of 32): with 2 us everywhere, code 128 still moved
# 0.082 LSB between its last two windows and every other code under 0.04 LSB. The transistor
# side sets the bench's time in CI. The upper codes take the longest to simulate with the
# boosted summing stage (one deck of codes 173 to 255 ran past signoff's 30 minutes in CI), so
# they are split in two.
PARTS = [(8, 90, 30), (91, 172, 60), (173, 213, 60), (214, 255, 60)]
HOLD_US, CARRY_HOLD_US = 2.0, 4.0

SOURCES = ["model/tb_model_codes.sv", "model/nutrad_model.sv", "rtl/nutrad_seq.sv"]
RECORDS = ["model_codes.dat", "model_wake.dat", "model_step.dat"]


def top_decks():
    made = []
    for part, (first, last, first_us) in enumerate(PARTS, start=1):
        schedule, start = [(0, first)], first_us
        for code in range(first + 1, last + 1):
            schedule.append((start * 1e-6, code))
            start += CARRY_HOLD_US if code % 32 == 0 else HOLD_US
        stop = start * 1e-6
        made.append(decks.Deck("model_top.sp", f"run_top_{part}.sp", f"model_top_{part}.dat",
                               [f".csparam part = {part}", f".csparam tstop = {stop:.9g}",
                                *gen_edges.code_sources(schedule)]))
    return made


def setting(name):
    text = os.environ.get(name, "")
    try:
        return float(text)
    except ValueError:
        raise decks.DeckError(f"{name} = '{text}' is not a number") from None


def run_model(folder):
    """Compile the model with its testbench and run it in the run folder."""
    for record in RECORDS:
        (folder / record).unlink(missing_ok=True)
    decks.run_tool(["iverilog", "-g2012", "-s", "tb_model_codes", "-o", "tb_model_codes.vvp",
                    *[str(decks.ROOT / source) for source in SOURCES]], folder, "iverilog.log")
    decks.run_tool(["vvp", "-n", "tb_model_codes.vvp", f"+vref={setting('SIGNOFF_VREF'):.9g}",
                    f"+fclk={setting('SIGNOFF_FCLK'):.9g}"], folder, "vvp.log")
    for record in RECORDS:
        if not (folder / record).is_file():
            raise decks.DeckError(f"the model's testbench wrote no {record} (see vvp.log)")


def body():
    folder, _, _ = decks.environment()
    model_params.write_params(folder / PARAMS, together=top_decks())
    run_model(folder)
    decks.post("model", str(folder))


if __name__ == "__main__":
    decks.main("model.py", body)
