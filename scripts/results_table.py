#!/usr/bin/env python3
# ==============================================================================
# results_table.py   README results table from a sign-off run
# ==============================================================================
"""results_table.py TABLE.md RUN: the sign-off's own table of rows, with each row's name."""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def names():
    found = {}
    for file in ("signoff/mooringhold.limits.toml", "signoff/mooringhold.toml"):
        for row in tomllib.loads((ROOT / file).read_text()).get("spec", []):
            found[row.get("about", row["name"])] = row["name"]
    return found


def main(table, run):
    known = names()
    lines = [line for line in Path(table).read_text().split("\n") if line.startswith("|")]
    if len(lines) < 3:
        sys.exit(f"results_table: no rows in {table}")
    print(f"The table gives each row's worst figure in {run}, over the corners and samples that the row names.")
    print()
    print("| row | limit | worst | unit | where | status |")
    print("|---|---|---|---|---|---|")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) < 8:
            sys.exit(f"results_table: a row of {table} has {len(cells)} cells: {line}")
        about, limit, worst, unit, where, _, _, status = cells[:8]
        print(f"| {known.get(about, about)} | {limit} | {worst} | {unit} | {where} | {status} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py TABLE.md RUN")
    main(*sys.argv[1:])
