"""Fixtures shared by the tests of the post scripts."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")


@dataclass
class Result:
    code: int
    out: str
    err: str
    figures: dict = field(default_factory=dict)

    def __getitem__(self, name):
        assert self.code == 0, f"exit {self.code}: {self.err}"
        return self.figures[name]


def header_line(names):
    return "".join(f" {name:<15s}" for name in names)


def row_line(values):
    return "".join(f"{value: .8e} " for value in values)


class Post:
    root = ROOT

    @staticmethod
    def write(path, names, columns, blocks=None):
        """Write columns as ngspice's wrdata does under wr_singlescale and wr_vecnames.

        blocks gives the row count of each block; the header is repeated before each later
        block, as under appendwrite.
        """
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        data = np.column_stack([np.asarray(c, dtype=float) for c in columns])
        sizes = [len(data)] if blocks is None else list(blocks)
        assert sum(sizes) == len(data)
        lines = []
        start = 0
        for size in sizes:
            lines.append(header_line(names))
            lines += [row_line(row) for row in data[start:start + size]]
            start += size
        path.write_text("\n".join(lines) + "\n")
        return path

    @staticmethod
    def replace_line(path, line_number, text):
        """Replace one line (1-based) of a written table."""
        lines = Path(path).read_text().splitlines()
        lines[line_number - 1] = text
        Path(path).write_text("\n".join(lines) + "\n")

    @staticmethod
    def run(script, folder=None, *options, env=None, cwd=ROOT):
        """Run post/<script>.py in a fresh interpreter with no SIGNOFF_* variables but env."""
        environment = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        environment.update(env or {})
        command = [sys.executable, str(ROOT / "post" / f"{script}.py")]
        if folder is not None:
            command.append(str(folder))
        command += [str(option) for option in options]
        done = subprocess.run(command, cwd=cwd, env=environment, capture_output=True, text=True,
                              timeout=120)
        figures = {}
        for line in done.stdout.splitlines():
            match = FIGURE.match(line)
            assert match, f"not a figure line: {line!r}"
            assert match[1] not in figures, f"figure {match[1]} printed twice"
            figures[match[1]] = float(match[2])
        return Result(done.returncode, done.stdout, done.stderr, figures)


@pytest.fixture
def post():
    return Post()
