#!/usr/bin/env python3
# ==============================================================================
# pcell.py       one IHP SG13G2 PCell written to GDS
# ==============================================================================
"""pcell.py NAME OUT.gds KEY=VALUE ...: run under $PYTHON_EXE, which has the klayout module."""

import os
import sys

KLAYOUT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT, os.path.join(KLAYOUT, "pycell4klayout-api/source/python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library


def main(name, target, *pairs):
    params = {}
    for pair in pairs:
        key, value = pair.split("=")
        params[key] = int(value) if key == "ng" else float(value)
    layout = pya.Layout()
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        sys.exit(f"pcell.py: no PCell {name} in SG13_dev")
    top = layout.create_cell("device")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(target, pya.SaveLayoutOptions())


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: pcell.py NAME OUT.gds KEY=VALUE ...")
    main(*sys.argv[1:])
