#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py     plot of a drawn cell from its GDS polygons
# ==============================================================================
"""plot_layout.py CORE.gds OUT.png [CELL]: the cell flattened, one colour a layer, drawn layers only."""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer, datatype: name, colour, opacity
STYLE = {
    (31, 0): ("NWell", "#b0b0ff", 0.25),
    (1, 0): ("Activ", "#00b000", 0.6),
    (5, 0): ("GatPoly", "#d00000", 0.6),
    (8, 0): ("Metal1", "#3050ff", 0.35),
    (10, 0): ("Metal2", "#c0c000", 0.35),
    (30, 0): ("Metal3", "#ff40ff", 0.35),
    (67, 0): ("Metal5", "#808080", 0.12),
    (36, 0): ("MIM", "#ff8000", 0.25),
    (126, 0): ("TopMetal1", "#00c0c0", 0.3),
    (134, 0): ("TopMetal2", "#8040ff", 0.35),
}


def main(source, target, name="core"):
    cell = next(cell for cell in gdstk.read_gds(source).cells if cell.name == name)
    flat = cell.copy(name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0)))
    for (layer, datatype), (title, colour, alpha) in STYLE.items():
        shapes = [polygon.points for polygon in flat.polygons if (polygon.layer, polygon.datatype) == (layer, datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=title))
    for text in flat.labels:
        axes.text(*text.origin, text.text, fontsize=4, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(fontsize=6, loc="upper right", framealpha=0.8)
    axes.set_title(f"{name}, {x1 - x0:.1f} um x {y1 - y0:.1f} um, drawn layers", fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=150)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py CORE.gds OUT.png [CELL]")
    main(*sys.argv[1:])
