#!/usr/bin/env python3
# ==============================================================================
# run_times.py       CPU time of each bench from a sign-off run
# ==============================================================================
"""run_times.py SPEC_FOLDER: runs, mean and total minutes of each bench.

Each run is one single-threaded ngspice, so the time from its deck's writing to its
log's last change is taken as its CPU time.
"""

import sys
from pathlib import Path


def main(folder):
    folder = Path(folder)
    if not folder.is_dir():
        sys.exit(f"run_times: no folder {folder}")
    print("| bench | runs | minutes a run | minutes in all |")
    print("|---|---|---|---|")
    total = 0.0
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        spans = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            deck, log = run / "run.sp", run / "run.log"
            if deck.is_file() and log.is_file():
                spans.append((log.stat().st_mtime - deck.stat().st_mtime) / 60)
        if spans:
            total += sum(spans)
            print(f"| {bench.name} | {len(spans)} | {sum(spans) / len(spans):.1f} | {sum(spans):.1f} |")
    print(f"| all benches | | | {total:.0f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: run_times.py SPEC_FOLDER")
    main(sys.argv[1])
