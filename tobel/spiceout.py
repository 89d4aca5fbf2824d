"""Readers for what our ngspice decks write."""

import math
import re
import sys
from pathlib import Path

import numpy as np


class SpiceOutputError(RuntimeError):
    """An ngspice output file is missing, cut short or not what the deck writes."""


NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_wrdata(path, wanted=()):
    """Columns of a file written by wrdata with wr_vecnames and wr_singlescale set, by vector name.

    Every row must hold as many finite numbers as the header has names, and every name in
    wanted must be there.
    """
    path = Path(path)
    if not path.is_file():
        raise SpiceOutputError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise SpiceOutputError(f"{path}: no data under the header")
    names = lines[0]
    if any(NUMBER.match(name) for name in names):
        raise SpiceOutputError(f"{path}: the first line is no header of vector names (set wr_vecnames)")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names) or not all(NUMBER.match(word) for word in words):
            raise SpiceOutputError(f"{path}:{number}: expected {len(names)} numbers, read {' '.join(words)[:80]!r}")
        row = [float(word) for word in words]
        if not all(math.isfinite(value) for value in row):
            raise SpiceOutputError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    missing = [name for name in wanted if name.lower() not in columns]
    if missing:
        raise SpiceOutputError(f"{path}: no column {', '.join(missing)} (read {', '.join(names)})")
    return columns


def read_values(text, wanted=()):
    """The 'name = number' lines of a log, by lower-case name (the last one of each name wins)."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and NUMBER.match(match[2]):
            found[match[1].lower()] = float(match[2])
    missing = [name for name in wanted if name.lower() not in found]
    if missing:
        raise SpiceOutputError(f"no value printed for {', '.join(missing)}")
    return found


def print_figures(found, bench):
    """Print a bench's figures as 'name = number' lines, or an error if one is not finite.

    Returns the exit status: 0 when every figure was printed, 1 otherwise.
    """
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        print(f"error: {bench}: no finite value for {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0
