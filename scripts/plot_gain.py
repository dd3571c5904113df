#!/usr/bin/env python3
# ==============================================================================
# plot_gain.py       gain against frequency beside the boxcar response
# ==============================================================================
"""plot_gain.py SWEEP_FOLDER OUT.png RUN: the sine bench's gain at each input frequency.

SWEEP_FOLDER holds one run folder of the sine40 deck for each frequency (signoff sim --at
fsig=...), each with its sine40.dat, run.sp and cells.spice. RUN names the runs in the title.
"""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import simulated  # noqa: E402
from measure import benches, fit, table  # noqa: E402
from measure.__main__ import NEEDED  # noqa: E402

WINDOW = 10e-9
PARAM = re.compile(r"^\.param\s+fsig\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)


def frequency(run):
    """The last fsig that the run's deck sets, which is the one ngspice uses."""
    found = [float(match.group(1)) for line in (run / "run.sp").read_text().split("\n")
             if (match := PARAM.match(line.strip()))]
    if not found:
        sys.exit(f"plot_gain: {run / 'run.sp'} sets no numeric fsig")
    return found[-1]


def main(folder, target, run_name):
    runs = sorted(path.parent for path in Path(folder).glob("*/sine40.dat"))
    if len(runs) < 2:
        sys.exit(f"plot_gain: fewer than two runs with sine40.dat under {folder}")
    points = []
    for run in runs:
        data = table.read(run / "sine40.dat", NEEDED)
        hertz = frequency(run)
        figures = benches.sine40(data, dc_start=50e-9, dc_slots=10, sine_start=151e-9, sine_slots=30, frequency=hertz)
        points.append((hertz, figures["gain_db"]))
        print(f"{hertz / 1e6:g} MHz: gain {figures['gain_db']:.3f} dB, against the boxcar {figures['gain_err_db']:+.3f} dB")
    points.sort()
    source = simulated(run / "cells.spice" for run in runs)
    if not source:
        sys.exit(f"plot_gain: no cells.spice under {folder} tells the netlist")

    hertz = np.array([point[0] for point in points])
    gain = np.array([point[1] for point in points])
    curve = np.linspace(0.5e6, 50e6, 200)
    boxcar = np.array([fit.boxcar_db(value, WINDOW) for value in curve])
    figure, (response, error) = plt.subplots(1, 2, figsize=(9, 3.4))
    response.plot(curve / 1e6, boxcar, "-", label="sin(pi f T)/(pi f T), T = 10 ns")
    response.plot(hertz / 1e6, gain, "o", label="sampler, read-out samples")
    response.set_xlabel("input frequency (MHz)")
    response.set_ylabel("gain relative to DC (dB)")
    response.grid(True, alpha=0.3)
    response.legend(fontsize=7)
    error.plot(hertz / 1e6, gain - np.array([fit.boxcar_db(value, WINDOW) for value in hertz]), "o-")
    for bound in (-0.5, 0.5):
        error.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    error.set_xlabel("input frequency (MHz)")
    error.set_ylabel("gain less the boxcar's (dB)")
    error.set_ylim(-0.7, 0.7)
    error.grid(True, alpha=0.3)
    tags = {path.name.split("_")[0] for path in runs}
    figure.suptitle(f"sine bench at {', '.join(sorted(tags))}, {source}, {run_name}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target} from {len(points)} runs")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_gain.py SWEEP_FOLDER OUT.png RUN")
    main(*sys.argv[1:])
