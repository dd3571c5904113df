#!/usr/bin/env python3
# ==============================================================================
# run_times.py       CPU time of each bench from a sign-off run
# ==============================================================================
"""run_times.py SPEC_FOLDER: runs, mean and total minutes of each bench.

Each run is one single-threaded ngspice, or one command bench that runs its
simulations one after the other, so the time from its deck's or command's writing to
its log's last change is taken as its CPU time. The flow's command bench runs the
router on several threads, and its figure is its wall time.
"""

STARTS = {"run.sp": "run.log", "command.log.cmd": "command.log"}

import sys
from pathlib import Path


def table(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise SystemExit(f"run_times: no folder {folder}")
    lines = ["| bench | runs | minutes a run | minutes in all |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        spans = []
        for start, end in STARTS.items():
            for run in sorted(path for path in bench.rglob(start)):
                log = run.with_name(end)
                if log.is_file():
                    spans.append((log.stat().st_mtime - run.stat().st_mtime) / 60)
        if spans:
            total += sum(spans)
            lines.append(f"| {bench.name} | {len(spans)} | {sum(spans) / len(spans):.1f} | {sum(spans):.1f} |")
    if total == 0:
        raise SystemExit(f"run_times: no timed run under {folder}")
    lines.append(f"| all benches | | | {total:.0f} |")
    return lines, total


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_times.py SPEC_FOLDER")
    print("\n".join(table(sys.argv[1])[0]))
