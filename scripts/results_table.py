#!/usr/bin/env python3
# ==============================================================================
# results_table.py   README result and run-time tables from sign-off
# ==============================================================================
"""results_table.py REPORT TARGET.md: rewrites the marked tables of TARGET.md from a sign-off run.

REPORT is the run's folder (build/signoff/mooringhold). Its spec/table.md gives each row's
worst figure and status, spec/values.csv every figure with its corner, and the run folders
under spec/ the CPU time of each bench. A ci_times.txt beside spec/, written by .ci/run,
gives the run's date, wall time and cores.
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run_times  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIGS = ("signoff/mooringhold.limits.toml", "signoff/mooringhold.toml")
MARK = "<!-- {0} {1}: written by make results from the sign-off report -->"


def rows():
    found = {}
    for file in CONFIGS:
        for row in tomllib.loads((ROOT / file).read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def markdown_rows(path):
    lines = [line for line in path.read_text().split("\n") if line.startswith("|")]
    if len(lines) < 3:
        raise SystemExit(f"results_table: no rows in {path}")
    table = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise SystemExit(f"results_table: a row of {path} has {len(cells)} cells: {line}")
        table.append(cells)
    return table


def typical(values, row):
    """The row's figure at tt, the worse one where the row sweeps a parameter there."""
    figures = [float(value) for where, value in values.get(row["name"], []) if re.match(r"tt\b", where)]
    if not figures:
        return ""
    pick = min if "min" in row and "max" not in row else max
    return f"{pick(figures):.5g}"


def results(report):
    known = rows()
    by_about = {row.get("about", name): row for name, row in known.items()}
    values = {}
    with open(report / "spec" / "values.csv", newline="") as handle:
        for entry in csv.DictReader(handle):
            values.setdefault(entry["row"], []).append((entry["where"], entry["value"]))
    lines = ["| row | limit | typical | worst | unit | where worst | status | what it is |",
             "|---|---|---|---|---|---|---|---|"]
    for about, limit, worst, unit, where, _, _, status in markdown_rows(report / "spec" / "table.md"):
        row = by_about.get(about)
        if row is None:
            raise SystemExit(f"results_table: no row of the configuration reads '{about}'")
        lines.append(f"| {row['name']} | {limit} | {typical(values, row)} | {worst} | {unit} | {where} | {status} | {about} |")
    return lines


def run_facts(report):
    path = report / "ci_times.txt"
    if not path.is_file():
        raise SystemExit(f"results_table: no {path}; it is written by .ci/run")
    facts = dict(line.split("=", 1) for line in path.read_text().split() if "=" in line)
    for name in ("date", "commit", "wall_s", "cores"):
        if name not in facts:
            raise SystemExit(f"results_table: {path} gives no {name}")
    return facts


def times(report, facts):
    lines, total = run_times.table(report / "spec")
    wall = float(facts["wall_s"]) / 60
    cores = int(facts["cores"])
    text = f"The whole CI run took {wall:.0f} minutes of wall time on {cores} cores"
    if "cpu_s" in facts:
        # every process of the run shares the cores, so two cores take at least half its CPU time
        cpu = float(facts["cpu_s"]) / 60
        text += (f" and {cpu:.0f} CPU-minutes, the planted faults and the tests included. "
                 f"On 2 cores it would take at least {cpu / 2:.0f} minutes.")
    else:
        # the benches dominate; on two cores they take total / 2 with the rest of the run as it was
        other = max(0.0, wall - total / cores)
        text += (f". On 2 cores its benches alone would take about {total / 2:.0f} minutes, "
                 f"so the run would take about {total / 2 + other:.0f} minutes there.")
    return lines + ["", text]


def replace(text, name, lines, mark=MARK, gap=""):
    """Put lines between the begin and end markers of name; reStructuredText wants a blank gap."""
    begin, end = mark.format("begin", name), mark.format("end", name)
    if begin not in text or end not in text:
        raise SystemExit(f"{Path(sys.argv[0]).stem}: the target has no {name} markers")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + begin + "\n" + gap + "\n".join(lines) + "\n" + gap + end + tail


def main(report, target):
    report, target = Path(report), Path(target)
    facts = run_facts(report)
    text = target.read_text()
    intro = [f"The table gives each row's figure at tt and its worst over the corners and samples that "
             f"the row names, from the CI run of commit {facts['commit']} on {facts['date']}.", ""]
    text = replace(text, "results", intro + results(report))
    text = replace(text, "run times", times(report, facts))
    target.write_text(text)
    print(f"results_table: {target} from {report}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: results_table.py REPORT TARGET.md")
    main(*sys.argv[1:])
