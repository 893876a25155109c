#!/usr/bin/env python3
"""Types doc/crossings.md out from the runs that `make crossings` leaves under build/crossings."""

import csv
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")
VERDICT = re.compile(r"^row ([A-Za-z_]\w*), ([^:]+): ")
SIGNOFF_TRAILER = "Not a sign-off."
CONDITIONS = "* run at "
LOW_CODES = [("loop", "a0_db_code8"), ("loop", "a0_db_code255"), ("linearity", "offset_mv"),
             ("linearity", "inl_lsb")]


class CrossingsError(Exception):
    """A run's files that can't be read as signoff wrote them."""


def fail(message):
    raise CrossingsError(message)


@dataclass
class Limit:
    low: float | None
    high: float | None
    locked: bool
    stretch: bool

    def text(self):
        if self.low is not None and self.high is not None:
            words = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            words = f">= {self.low:g}"
        else:
            words = f"<= {self.high:g}"
        if self.stretch:
            words += ", stretch"
        return words if self.locked else f"{words}, project"


@dataclass
class Run:
    crossing: str
    bench: str
    status: int | None = None
    commit: str = ""
    date: str = ""
    figures: list = field(default_factory=list)
    rows: list = field(default_factory=list)
    verdicts: dict = field(default_factory=dict)
    messages: list = field(default_factory=list)


# LIMITS
def read_limits(config, root):
    """Every [[spec]] row reachable from config through its includes, by name."""
    limits = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads((root / path).read_text())
        except FileNotFoundError:
            fail(f"{path}: no such configuration")
        except tomllib.TOMLDecodeError as error:
            fail(f"{path}: not TOML ({error})")
        includes = data.get("include", [])
        pending += [Path(p) for p in ([includes] if isinstance(includes, str) else includes)]
        for spec in data.get("spec", []):
            low, high = spec.get("min"), spec.get("max")
            if low is None and high is None:
                fail(f"{path}: row {spec.get('name')} has neither min nor max")
            limits[spec["name"]] = Limit(low, high, path.name.endswith(".limits.toml"),
                                        bool(spec.get("stretch")))
    return limits


# ONE RUN
def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUES_HEADER:
            fail(f"{path}: header {header} is not {','.join(VALUES_HEADER)}")
        rows = []
        for line in reader:
            if len(line) != len(VALUES_HEADER):
                fail(f"{path}: line {reader.line_num} has {len(line)} fields")
            try:
                value = float(line[2])
            except ValueError:
                fail(f"{path}: line {reader.line_num}: value '{line[2]}' is not a number")
            rows.append((line[0], value, line[3], line[4]))
    return rows


def read_log(run, path):
    prefix = f"{run.bench} "
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith(SIGNOFF_TRAILER):
            continue
        verdict = VERDICT.match(line)
        if verdict:
            run.verdicts[verdict[1]] = verdict[2]
            continue
        if line.startswith(prefix) and ": " in line:
            where, _, listed = line[len(prefix):].partition(": ")
            pairs = [FIGURE.match(item) for item in listed.split(", ")]
            if all(pairs):
                run.figures += [(name, text) for name, text in (p.groups() for p in pairs)]
                continue
        run.messages.append(line)


def read_run(folder, crossing, bench):
    run = Run(crossing, bench)
    base = folder / crossing / bench
    status = base.with_suffix(".rc")
    if not status.exists():
        return run
    try:
        run.status = int(status.read_text().strip())
    except ValueError:
        fail(f"{status}: '{status.read_text().strip()}' is not an exit status")

    stamp = base.with_suffix(".commit")
    if not stamp.exists():
        fail(f"{stamp}: missing")
    words = stamp.read_text().split()
    if len(words) != 2 or not re.fullmatch(r"\d{4}-\d\d-\d\d", words[1]):
        fail(f"{stamp}: not a commit and a date")
    run.commit, run.date = words

    log = base.with_suffix(".log")
    if not log.exists():
        fail(f"{log}: missing")
    read_log(run, log)

    values = base / "spec" / "values.csv"
    if values.exists():
        run.rows = read_values(values)
    elif run.status == 0:
        fail(f"{values}: missing although signoff exited 0")
    for row, *_ in run.rows:
        if row not in run.verdicts:
            fail(f"{log}: no verdict for row {row} of {values}")
    return run


# TABLE
def cell(text):
    return text.replace("|", "\\|")


def row_text(run, limits):
    """Each judged row with its value, and each row that signoff judged with no value."""
    measured = {name: f"{value:.4g} {unit}" for name, value, unit, _ in run.rows}
    parts = []
    for name in dict.fromkeys([*measured, *run.verdicts]):
        if name not in limits:
            fail(f"row {name} of {run.crossing}/{run.bench} is in no configuration")
        value = f"{measured[name]} " if name in measured else ""
        parts.append(f"{name} {value}({limits[name].text()}): {run.verdicts[name]}")
    if parts:
        return "; ".join(parts)
    return "no row" if run.status == 0 else "-"


def conditions(folder, crossing):
    """signoff's own title line of the first deck it wrote for the crossing."""
    for deck in sorted((folder / crossing).glob("*/spec/*/*/run.sp")):
        with open(deck) as handle:
            title = handle.readline().strip()
        if title.startswith(CONDITIONS):
            return title[len(CONDITIONS):]
    return "the configuration's corner; its bench's decks carry no conditions line"


def low_codes(runs):
    """The loop gain at codes 8 and 255 and the linearity bench's offset, where they ran."""
    lines = []
    for crossing in dict.fromkeys(run.crossing for run in runs):
        found = []
        for bench, name in LOW_CODES:
            for run in runs:
                if run.crossing == crossing and run.bench == bench:
                    value = (dict(run.figures).get(name, "no figure")
                             if run.status is not None else "not run")
                    found.append(f"{bench} {name} = {value}")
        if found:
            lines.append(f"| {crossing} | {', '.join(found)} |")
    return lines


def problems(run, limits):
    if run.status is None:
        return ["not run"]
    found = []
    if run.status != 0:
        found.append(f"signoff exited {run.status}")
    for name, verdict in run.verdicts.items():
        if not verdict.startswith("met"):
            stretch = name in limits and limits[name].stretch
            found.append(f"{name} {verdict}" + (" (stretch, gates nothing)" if stretch else ""))
    if not run.figures:
        found.append("no figure printed")
    return found


def document(runs, commands, limits, folder):
    done = [run for run in runs if run.status is not None]
    commits = sorted({run.commit for run in done})
    if len(commits) > 1:
        fail(f"the runs come from {len(commits)} commits ({', '.join(commits)}): "
             "run them again from one")
    dates = sorted({run.date for run in done})

    lines = ["# Crossings", ""]
    lines += ["The shortest bench of each block and the linearity bench were run once at every "
              "crossing below, outside CI, with `signoff sim` (`make crossings`): buf_in and "
              "buf_out extracted, the other blocks as schematics. Each crossing moves one "
              "of signoff's corners by supply and temperature (`--at`) or takes a corner of "
              "mk/crossings.toml, which crosses the passives against the transistors. The "
              "figures are as the benches printed them; the limits are the locked rows, or the "
              "project's own where marked.", "",
              "Supply and temperature go in two `--at` flags, because commas make a sweep: "
              "`--at vdd=1.32,temp=85` is refused with 'SIGNOFF ERROR: at.vdd takes numbers'. "
              "The fast corner itself is listed only for the linearity bench, as the reference "
              "for the low codes.", ""]
    if done:
        lines += [f"Run on {' and '.join(dates)} from commit {commits[0]}.", ""]
    else:
        lines += ["No crossing has been run yet.", ""]

    lines += ["## Crossings", ""]
    lines += [f"- {name} ({conditions(folder, name)}): `signoff sim {command} BENCH`"
              for name, command in commands]
    lines += ["", "## Results", ""]
    lines += ["| crossing | bench | figures | rows against limits |", "|---|---|---|---|"]
    for run in runs:
        figures = ", ".join(f"{name} = {text}" for name, text in run.figures) or "-"
        rows = row_text(run, limits) if run.status is not None else "not run"
        lines.append(f"| {run.crossing} | {run.bench} | {cell(figures)} | {cell(rows)} |")

    notes = []
    for run in runs:
        found = problems(run, limits)
        if found:
            said = "; ".join(run.messages[-3:])
            notes.append(f"- {run.crossing}, {run.bench}: {', '.join(found)}."
                         + (f" signoff printed: {said}" if said else ""))
    lines += ["", "## Failed or not run", ""]
    lines += notes or ["Every run printed its figures and met its rows."]

    low = low_codes(runs)
    if low:
        lines += ["", "## Low codes", ""]
        lines += ["The buffer's offset at low codes (review case FR7) shows in the loop gain at "
                  "code 8 and in the linearity bench's offset (the endpoint line through codes 8 "
                  "and 255, taken at code 0), at every crossing where those benches ran.", ""]
        lines += ["| crossing | figures |", "|---|---|"] + low
    return "\n".join(lines) + "\n"


def parse(argv):
    if len(argv) < 2:
        fail("usage: crossings.py RUNS NAME=COMMAND:BENCH[,BENCH...] ...")
    folder = Path(argv[0])
    plan = []
    for item in argv[1:]:
        name, equals, rest = item.partition("=")
        command, colon, benches = rest.rpartition(":")
        if not (name and equals and command.strip() and colon and benches):
            fail(f"'{item}' is not NAME=COMMAND:BENCH[,BENCH...]")
        plan.append((name, command.strip(), benches.split(",")))
    return folder, plan


def main(argv, root=Path.cwd()):
    folder, plan = parse(argv)
    if not folder.is_dir():
        fail(f"{folder}: no such folder")
    limits = {}
    for _, command, _ in plan:
        limits.update(read_limits(command.split()[0], root))
    runs = [read_run(folder, name, bench) for name, _, benches in plan for bench in benches]
    return document(runs, [(name, command) for name, command, _ in plan], limits, folder)


if __name__ == "__main__":
    try:
        sys.stdout.write(main(sys.argv[1:]))
    except CrossingsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
