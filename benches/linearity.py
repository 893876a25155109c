#!/usr/bin/env python3
"""Command bench linearity: the string and tree, then the buffer, each in a deck of its own.

The analog top as one DC sweep needed gmin stepping at almost every code, and with both halves
in one deck (either powered down) the sweep did not converge at the slow corner; each half alone
sweeps quickly (docs/failures.md). The buffer's input draws no DC current, so VOUT(code) =
VOUT(VTAP(code)); benches/lincheck.sp holds that to the connected top at five codes.

For each corner and sample, signoff sets SIGNOFF_DIR, SIGNOFF_HEADER (models, corner, seed,
params) and SIGNOFF_NETLIST (the cells). This writes run_tap.sp and run_buf.sp in SIGNOFF_DIR
from benches/lin_tap.sp and benches/lin_buf.sp (title, header, cells, the deck), runs ngspice on
each, and then post/linearity.py --composed, whose figures it prints. Any failure exits non-zero.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = [("lin_tap.sp", "run_tap.sp", "lin_tap.dat"), ("lin_buf.sp", "run_buf.sp", "lin_buf.dat")]


def fail(message):
    print(f"linearity.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        fail(f"{missing.args[0]} is not set (run by signoff as a command bench)")
    for deck, run, data in DECKS:
        lines = (ROOT / "benches" / deck).read_text().splitlines()
        text = [lines[0], f".include {header}", f".include {netlist}"]
        text += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
        (folder / run).write_text("\n".join(text) + "\n")
        (folder / data).unlink(missing_ok=True)
        with open(folder / (run[:-3] + ".log"), "w") as log:
            done = subprocess.run(["ngspice", "-b", run], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            fail(f"ngspice on {run} exited with {done.returncode} (see {run[:-3]}.log)")
        if not (folder / data).is_file():
            fail(f"ngspice on {run} wrote no {data} (see {run[:-3]}.log)")
    done = subprocess.run([sys.executable, str(ROOT / "post" / "linearity.py"), "--composed",
                           str(folder)], capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        fail("post/linearity.py --composed failed")
    sys.stdout.write(done.stdout)


if __name__ == "__main__":
    main()
