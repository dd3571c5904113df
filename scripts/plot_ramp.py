#!/usr/bin/env python3
# ==============================================================================
# plot_ramp.py       transfer and INL plot of a ramp run
# ==============================================================================
"""plot_ramp.py RAMP.dat OUT.png RUN: read-out samples against the input window mean, and each channel's INL.

RUN names the run in the title. The netlist is read from the cells.spice beside RAMP.dat.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet_tables import simulated  # noqa: E402
from measure import benches, fit, table, timing  # noqa: E402

START, SLOTS = 50e-9, 64


def main(source, target, run):
    data = table.read(source, ["vin", "vout", "chan0", "chan1"])
    good, _ = benches._samples(data, START, START + SLOTS * 10e-9)
    figure, (transfer, inl) = plt.subplots(1, 2, figsize=(9, 3.6))
    for cell, (x, y) in sorted(benches._channels(good).items()):
        gain, offset = fit.line(x, y)
        transfer.plot(x, y, "o", markersize=3, label=f"channel {cell}")
        inl.plot(x, 100 * fit.input_residuals(x, y, gain, offset) / fit.FULL_SCALE, "o-", markersize=3, label=f"channel {cell}")
    transfer.set_xlabel("input window mean (V, differential)")
    transfer.set_ylabel("output 8 ns after select (V, differential)")
    transfer.grid(True, alpha=0.3)
    transfer.legend(fontsize=7)
    inl.set_xlabel("input window mean (V, differential)")
    inl.set_ylabel("deviation from own line (% FS)")
    inl.grid(True, alpha=0.3)
    folder = Path(source).parent
    source_netlist = simulated(folder.glob("cells.spice"))
    if not source_netlist:
        sys.exit(f"plot_ramp: no cells.spice beside {source} tells the netlist")
    figure.suptitle(f"ramp at {folder.name}, {source_netlist}, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target} from {len(good)} samples")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_ramp.py RAMP.dat OUT.png RUN")
    main(*sys.argv[1:])
