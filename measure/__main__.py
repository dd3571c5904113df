# ==============================================================================
# __main__.py        bench figures from the command line
# ==============================================================================
"""python3 -m measure BENCH TABLE [name=value ...] prints the bench's figures as 'name = value'."""

import sys

from . import benches, model, table
from .table import MeasureError

NEEDED = ["vin", "vout", "chan0", "chan1"] + [f"in{cell}" for cell in range(4)] + [f"sel{cell}" for cell in range(4)]
HELD = [f"c{side}{cell}" for side in "pn" for cell in range(4)]
BENCHES = {
    "ramp": (benches.ramp, NEEDED),
    "sine40": (benches.sine40, NEEDED),
    "mismatch": (benches.mismatch, NEEDED),
    "droop": (benches.droop, ["vin"] + [f"in{cell}" for cell in range(4)] + HELD),
    "settle": (benches.settle, NEEDED),
    "residue": (benches.residue, NEEDED),
    "step_memory": (benches.step_memory, ["vin"] + [f"in{cell}" for cell in range(4)] + HELD),
    "front_step": (model.front_step, ["vin", "idiff"]),
    "slots": (benches.slots, [f"{name}{k}" for name in "abepq" for k in range(4)] + ["c0", "c1", "d0", "d1"]),
}


def main(argv):
    if len(argv) < 2 or argv[0] not in BENCHES:
        raise MeasureError(f"usage: python3 -m measure {{{','.join(BENCHES)}}} TABLE [name=value ...]")
    function, needed = BENCHES[argv[0]]
    options = {}
    for word in argv[2:]:
        name, _, value = word.partition("=")
        try:
            options[name] = float(value)
        except ValueError:
            raise MeasureError(f"'{word}' is not name=number") from None
    data = table.read(argv[1], needed)
    try:
        figures = function(data, **options)
    except TypeError as error:
        raise MeasureError(f"{argv[0]}: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
