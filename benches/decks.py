"""Deck composition and ngspice runs for the command benches."""

import os
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class DeckError(Exception):
    """A composed deck that did not run through."""


@dataclass
class Deck:
    template: str                     # file name under benches/
    run: str                          # composed deck, written in the run folder
    data: str                         # file that the deck must write
    extra: list = field(default_factory=list)

    @property
    def log(self):
        return self.run[:-3] + ".log"


def environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
                Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise DeckError(f"{missing.args[0]} is not set (run by signoff as a command bench)")


def compose(deck, folder, header, netlist):
    lines = (ROOT / "benches" / deck.template).read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}", *deck.extra]
    text += [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]
    (folder / deck.run).write_text("\n".join(text) + "\n")
    (folder / deck.data).unlink(missing_ok=True)


def run_all(decks):
    """Compose every deck, run them side by side, and raise DeckError on any failure."""
    folder, header, netlist = environment()
    for deck in decks:
        compose(deck, folder, header, netlist)
    running = []
    for deck in decks:
        log = open(folder / deck.log, "w")
        running.append((deck, log, subprocess.Popen(["ngspice", "-b", deck.run], cwd=folder,
                                                    stdout=log, stderr=subprocess.STDOUT)))
    problems = []
    for deck, log, process in running:
        code = process.wait()
        log.close()
        if code != 0:
            problems.append(f"ngspice on {deck.run} exited with {code} (see {deck.log})")
        elif not (folder / deck.data).is_file():
            problems.append(f"ngspice on {deck.run} wrote no {deck.data} (see {deck.log})")
    if problems:
        raise DeckError("; ".join(problems))
    return folder


def run_tool(command, folder, log, append=False):
    """Run a tool in folder with its output in log; raise DeckError if it is missing or fails."""
    if shutil.which(command[0]) is None:
        raise DeckError(f"{command[0]} is not on PATH")
    with open(folder / log, "a" if append else "w") as out:
        code = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
    if code != 0:
        raise DeckError(f"{command[0]} exited with {code} (see {log})")


def post(script, *arguments):
    """Run post/<script>.py, pass its figures through and return them (name: value); raise
    DeckError if it fails."""
    done = subprocess.run([sys.executable, str(ROOT / "post" / f"{script}.py"), *arguments],
                          capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    if done.returncode != 0:
        raise DeckError(f"post/{script}.py failed")
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise DeckError(f"post/{script}.py printed a line that is no figure: {line!r}") from None
    sys.stdout.write(done.stdout)
    return figures


def hand_over_code():
    """The code at the start of the buffer's hand-over at this corner: the handover deck's
    sweep, read by post/handover_code.py (figures vin_ho_v and code_ho, printed too)."""
    folder = run_all([Deck("handover.sp", "run_handover.sp", "handover_op.dat")])
    return int(post("handover_code", str(folder))["code_ho"])


def main(name, body):
    try:
        body()
    except DeckError as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)
