#!/usr/bin/env python3
# ==============================================================================
# sigma_bounds.py    sigma and its 95% bounds over mismatch samples
# ==============================================================================
"""sigma_bounds.py RUN BENCH FIGURE...: sigma of each figure over the samples that
`signoff sim --samples N --out RUN` left in RUN/spec/BENCH/CORNER_sample_K/post.log."""

import math
import re
import sys
from pathlib import Path

from statistics import NormalDist


def chi2_quantile(p, dof):
    # Wilson and Hilferty: within 0.5% of the exact quantile from 15 degrees of freedom up
    z = NormalDist().inv_cdf(p)
    return dof * (1 - 2 / (9 * dof) + z * math.sqrt(2 / (9 * dof))) ** 3


def read(run, bench):
    samples = {}
    for folder in sorted((Path(run) / "spec" / bench).glob("*_sample_*")):
        corner, number = re.fullmatch(r"(.+)_sample_(\d+)", folder.name).groups()
        post = folder / "post.log"
        figures = {}
        if post.exists():
            for line in post.read_text().splitlines():
                match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
                if match:
                    figures[match[1]] = float(match[2])
        samples.setdefault(corner, []).append((int(number), figures))
    return samples


def main(run, bench, names):
    samples = read(run, bench)
    if not samples:
        sys.exit(f"sigma_bounds: no samples of {bench} in {run}")
    status = 0
    print(f"{'corner':<10} {'figure':<16} {'n':>4} {'failed':>6} {'mean':>9} {'sigma':>9} {'low 95%':>9} {'high 95%':>9}")
    for corner, runs in samples.items():
        for name in names:
            values = [figures[name] for _, figures in runs if name in figures]
            failed = len(runs) - len(values)
            if failed:
                status = 1
            if len(values) < 2:
                print(f"{corner:<10} {name:<16} {len(values):>4} {failed:>6}   too few samples to judge")
                status = 1
                continue
            n = len(values)
            mean = sum(values) / n
            sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
            if n < 16:
                print(f"{corner:<10} {name:<16} {n:>4} {failed:>6} {mean:>9.4f} {sigma:>9.4f}   bounds need 16 samples")
                continue
            low = sigma * math.sqrt((n - 1) / chi2_quantile(0.975, n - 1))
            high = sigma * math.sqrt((n - 1) / chi2_quantile(0.025, n - 1))
            print(f"{corner:<10} {name:<16} {n:>4} {failed:>6} {mean:>9.4f} {sigma:>9.4f} {low:>9.4f} {high:>9.4f}")
    return status


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
