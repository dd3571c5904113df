# ==============================================================================
# table.py           ngspice wrdata tables
# ==============================================================================
"""Reads a table written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """The input can't be measured: missing, garbled or too short."""


def read(path, needed=()):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no table at {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    if len(names) < 2 or any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line holds no vector names")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header names {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {_short(name): data[:, column] for column, name in enumerate(names)}
    if np.any(np.diff(table[_short(names[0])]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    table["time"] = table.pop(_short(names[0]))
    missing = [name for name in needed if name not in table]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _short(name):
    """v(xdut.cp0) is cp0, v(outp) is outp; plain names stay."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name.split(".")[-1]
