"""Figures of the sequencer's Icarus benches, from seq_check.log and seq_reset.log.

seq_check.log is the self-checking bench around the model: lines 'seq_check: checks = N' and
'seq_check: failures = N', then 'seq_check: done'. seq_reset.log is the reset test: lines
'seq_reset: wakeups_rtl = N', 'wakeups_gates = N', 'unknown_outputs = N', then
'seq_reset: done'. A log that stops before its done line, lacks a count, or repeats one is a
bench that did not run. A reset test with no unknown output but fewer wake-ups than it drives
proves nothing (a netlist stuck in reset shows no X), so that fails too.
"""

import re

import table

WAKEUPS = 3   # complete wake-ups that benches/seq_reset.sv drives in each netlist
COUNT = re.compile(r"^(seq_check|seq_reset): (\w+) = (-?\d+)\s*$")


def counts(path, bench, names):
    if not path.is_file():
        table.fail(f"{path.name}: missing")
    found = {}
    done = False
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.strip() == f"{bench}: done":
            done = True
            continue
        match = COUNT.match(line)
        if not match or match[1] != bench or match[2] not in names:
            continue
        if match[2] in found:
            table.fail(f"{path.name}:{number}: {match[2]} given twice")
        found[match[2]] = int(match[3])
    if not done:
        table.fail(f"{path.name}: no '{bench}: done' line (the bench stopped early)")
    for name in names:
        if name not in found:
            table.fail(f"{path.name}: no '{bench}: {name} = N' line")
        if found[name] < 0:
            table.fail(f"{path.name}: {name} = {found[name]} is negative")
    return found


def measure(args):
    check = counts(args.dir / "seq_check.log", "seq_check", ("checks", "failures"))
    if check["checks"] == 0:
        table.fail("seq_check.log: no check was made")
    if check["failures"] > check["checks"]:
        table.fail(f"seq_check.log: {check['failures']} failures in {check['checks']} checks")
    reset = counts(args.dir / "seq_reset.log", "seq_reset",
                   ("wakeups_rtl", "wakeups_gates", "unknown_outputs"))
    if reset["unknown_outputs"] == 0:
        for name in ("wakeups_rtl", "wakeups_gates"):
            if reset[name] != WAKEUPS:
                table.fail(f"seq_reset.log: {name} = {reset[name]}, not {WAKEUPS}, with no "
                           "unknown output: the netlist did not run through its wake-ups")
    return [("failures", float(check["failures"])), ("checks", float(check["checks"])),
            ("unknown_outputs", float(reset["unknown_outputs"]))]


if __name__ == "__main__":
    table.main(lambda: measure(table.arguments(__doc__.splitlines()[0])))
