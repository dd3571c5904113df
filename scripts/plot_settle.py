#!/usr/bin/env python3
# ==============================================================================
# plot_settle.py     mux output settling after each select edge
# ==============================================================================
"""plot_settle.py SETTLE.dat OUT.png RUN: the output after each select edge of the settle bench.

Each trace is the differential output less its value 9 ns after the select edge, before the
next select starts to move it, referred to the input through the read-out gain, over the
alternating full-scale steps. RUN names the run in the title; the netlist is read from the
cells.spice beside SETTLE.dat.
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
from measure.__main__ import NEEDED  # noqa: E402

START, STOP, REFERENCE = 52e-9, 122e-9, 9e-9


def main(source, target, run):
    data = table.read(source, NEEDED)
    samples, _ = benches._samples(data, START, STOP, steps=True)
    shown = [sample for sample in samples if np.isfinite(sample.readout_time)]
    if len(shown) < 4:
        sys.exit(f"plot_settle: only {len(shown)} read-outs between {START:g} and {STOP:g} s")
    gain, _ = fit.line([sample.mean_in for sample in shown], [sample.out for sample in shown])
    folder = Path(source).parent
    source_netlist = simulated(folder.glob("cells.spice"))
    if not source_netlist:
        sys.exit(f"plot_settle: no cells.spice beside {source} tells the netlist")

    figure, (wave, error) = plt.subplots(1, 2, figsize=(9, 3.4))
    inside = (data["time"] > START) & (data["time"] < STOP + 10e-9)
    wave.plot(data["time"][inside] * 1e9, data["vout"][inside], "-", linewidth=0.8)
    wave.set_xlabel("time (ns)")
    wave.set_ylabel("outp - outn (V)")
    wave.grid(True, alpha=0.3)
    for sample in shown:
        edge = sample.readout_time - timing.READOUT_DELAY
        wave.axvline(edge * 1e9, color="grey", linewidth=0.5)
        span = (data["time"] >= edge) & (data["time"] <= edge + REFERENCE)
        final = timing.value_at(data, "vout", edge + REFERENCE)
        error.plot((data["time"][span] - edge) * 1e9, 100 * (data["vout"][span] - final) / abs(gain) / fit.FULL_SCALE,
                   "-", linewidth=0.8, label=f"channel {sample.cell}")
    for bound in (-0.1, 0.1):
        error.axhline(bound, color="grey", linestyle="--", linewidth=0.8)
    error.axvline(timing.READOUT_DELAY * 1e9, color="red", linewidth=0.8)
    error.set_ylim(-0.5, 0.5)
    error.set_xlabel("time after select (ns)")
    error.set_ylabel("output error, referred to input (% FS)")
    error.grid(True, alpha=0.3)
    figure.suptitle(f"settle bench at {folder.name}, {source_netlist}, {run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target} from {len(shown)} read-outs")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_settle.py SETTLE.dat OUT.png RUN")
    main(*sys.argv[1:])
