#!/usr/bin/env python3
# ==============================================================================
# sigma_bounds.py    sigma and its 95% bounds over mismatch samples
# ==============================================================================
"""sigma_bounds.py RUN BENCH FIGURE...: sigma of each figure over the samples that
`signoff sim --samples N --out RUN` left in RUN/spec/BENCH/CORNER_sample_K/post.log
(or run.log, for a deck that prints its figures itself).

A figure written NAME_ch*_UNIT is pooled over the four channels: each sample's
channels are taken from their own mean, which leaves 3 degrees of freedom a
sample, and the sigma is that of one channel's offset from the ideal."""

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
        if not post.exists():
            post = folder / "run.log"
        figures = {}
        if post.exists():
            for line in post.read_text().splitlines():
                match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
                if not match:
                    continue
                # an unreadable or non-finite figure counts as a failed sample
                try:
                    value = float(match[2])
                except ValueError:
                    continue
                if math.isfinite(value):
                    figures[match[1]] = value
        samples.setdefault(corner, []).append((int(number), figures))
    return samples


def pooled(runs, name, channels=4):
    """Values of each channel less the mean of the channels, per complete sample, and the failed count."""
    deviations, failed = [], 0
    for _, figures in runs:
        values = [figures.get(name.replace("*", str(channel))) for channel in range(channels)]
        if any(value is None for value in values):
            failed += 1
            continue
        mean = sum(values) / channels
        deviations.append([value - mean for value in values])
    return deviations, failed


def bounds(sigma, dof):
    return (sigma * math.sqrt(dof / chi2_quantile(0.975, dof)),
            sigma * math.sqrt(dof / chi2_quantile(0.025, dof)))


def main(run, bench, names):
    samples = read(run, bench)
    if not samples:
        sys.exit(f"sigma_bounds: no samples of {bench} in {run}")
    status = 0
    print(f"{'corner':<10} {'figure':<16} {'n':>4} {'failed':>6} {'mean':>9} {'sigma':>9} {'low 95%':>9} {'high 95%':>9}")
    for corner, runs in samples.items():
        for name in names:
            if "*" in name:
                deviations, failed = pooled(runs, name)
                status |= bool(failed)
                if len(deviations) < 2:
                    print(f"{corner:<10} {name:<16} {len(deviations):>4} {failed:>6}   too few samples to judge")
                    status = 1
                    continue
                dof = 3 * len(deviations)
                sigma = math.sqrt(sum(d * d for sample in deviations for d in sample) / dof)
                low, high = bounds(sigma, dof)
                print(f"{corner:<10} {name:<16} {len(deviations):>4} {failed:>6} {'-':>9} {sigma:>9.4f} {low:>9.4f} {high:>9.4f}")
                continue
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
            low, high = bounds(sigma, n - 1)
            print(f"{corner:<10} {name:<16} {n:>4} {failed:>6} {mean:>9.4f} {sigma:>9.4f} {low:>9.4f} {high:>9.4f}")
    return status


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    sys.exit(main(sys.argv[1], sys.argv[2], sys.argv[3:]))
