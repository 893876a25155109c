#!/usr/bin/env python3
"""Command bench seq: the sequencer's self-checking bench around the model, and its reset test."""

import os
from pathlib import Path

import decks
import model_params

ROOT = decks.ROOT
GATES = ROOT / "build" / "seq" / "nutrad_seq_gates.v"


def kit_cells():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise decks.DeckError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    cells = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for path in cells:
        if not path.is_file():
            raise decks.DeckError(f"the kit's cell model {path.name} is missing")
    return cells


def icarus(folder, name, sources, defines=()):
    """Compile and run one testbench; its output goes to NAME.log."""
    for path in sources:
        if not Path(path).is_file():
            raise decks.DeckError(f"{path} is missing (make seq builds the gate netlist)")
    command = ["iverilog", "-g2012", "-o", f"{name}.vvp"]
    command += [f"-D{define}" for define in defines] + [str(path) for path in sources]
    decks.run_tool(command, folder, f"{name}.log")
    decks.run_tool(["vvp", "-n", f"{name}.vvp"], folder, f"{name}.log", append=True)


def body():
    folder, _, _ = decks.environment()
    params = folder / "nutrad_model.params"
    model_params.write_params(params)

    icarus(folder, "seq_check",
           [ROOT / "benches" / "seq_check.sv", ROOT / "model" / "nutrad_model.sv",
            ROOT / "rtl" / "nutrad_seq.sv"],
           defines=[f'NUTRAD_PARAMS="{params}"'])
    icarus(folder, "seq_reset",
           [ROOT / "benches" / "seq_reset.sv", ROOT / "rtl" / "nutrad_seq.sv", GATES, *kit_cells()])
    decks.post("seq", str(folder))


if __name__ == "__main__":
    decks.main("seq.py", body)
