# ==============================================================================
# model_residue.py   model against transistors after full-scale steps
# ==============================================================================
"""python3 -B scripts/model_residue.py RESIDUE_TABLE PARAMS FOLDER

Runs the model on the residue bench's input, slot lines and reset phases, reads its output
where the transistors' is read, and prints the residue bench's step figures of both. Each
read-out of both is listed in FOLDER/residue.compare.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
from measure import benches, table, timing  # noqa: E402
from measure.__main__ import NEEDED  # noqa: E402
from measure.table import MeasureError  # noqa: E402

START = 50e-9
SLOTS = 23


def modelled(data, folder, params, name):
    """The residue table with the model's differential output in place of the transistors'."""
    vddl = max(float(np.max(data[f"slot{k}"])) for k in range(4))
    grid = np.arange(0, data["time"][-1], model_bench.STEP)
    events = [(float(when), 0, float(value)) for when, value in zip(grid, np.interp(grid, data["time"], data["vin"]))]
    events += model_bench.crossing_events(data, [f"slot{k}" for k in range(4)], 1, vddl / 2)
    events += model_bench.crossing_events(data, [f"rst_ph{k}" for k in range(4)], 2, vddl / 2)
    events += [(float(when), 3, 0) for when in data["time"][1:]]
    out = model_bench.run_model(folder, params, events, name)
    if len(out) != len(data["time"]) - 1:
        raise MeasureError(f"the model gave {len(out)} outputs for {len(data['time']) - 1} instants")
    copy = dict(data)
    copy["vout"] = np.concatenate(([out[0][1]], [value for _, value, _ in out]))
    return copy


def main(argv):
    if len(argv) != 3:
        raise MeasureError(__doc__.split("\n")[0])
    source, params, folder = Path(argv[0]), Path(argv[1]), Path(argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    data = table.read(source, NEEDED + [f"c{side}{k}" for side in "pn" for k in range(4)]
                      + [f"{line}{k}" for line in ("slot", "rst_ph") for k in range(4)])
    mine = modelled(data, folder, params, "residue")
    for name, figures in (("transistors", benches.residue(data, START, SLOTS)), ("model", benches.residue(mine, START, SLOTS))):
        print(f"{name}_step_error_pct = {figures['step_error_pct']:.6g}")
        print(f"{name}_tail_pct = {figures['tail_pct']:.6g}")

    # each read-out of both
    span = timing.in_span(timing.windows(data), START, START + SLOTS * 10e-9)
    theirs = timing.read_out(data, span)
    ours = timing.read_out(mine, timing.in_span(timing.windows(mine), START, START + SLOTS * 10e-9))
    rows = [f"{1e9 * one.start:8.2f} {one.cell} {one.mean_in:+.5f} {one.out:+.6f} {other.out:+.6f}"
            for one, other in zip(theirs, ours)]
    (folder / "residue.compare").write_text("# window start ns, cell, window mean V, transistors V, model V\n"
                                            + "\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (model_bench.BenchError, MeasureError) as error:
        print(f"model_residue failed: {error}", file=sys.stderr)
        sys.exit(1)
