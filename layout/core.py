#!/usr/bin/env python3
# ==============================================================================
# core.py        drawn capacitor core of four cells
# ==============================================================================
"""core.py [OUT.gds]: writes build/layout/core.gds, top cell core, from the sizes in circuits/cell.sp."""

import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/layout"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
SCALE = {"f": 1e-9, "p": 1e-6, "n": 1e-3, "u": 1.0, "m": 1e3}

# ------------------------------------------------------------------------------
# Sizes from the schematic
# ------------------------------------------------------------------------------


def value(text):
    match = re.fullmatch(r"([-+.\deE]+)([fpnum]?)", text)
    if not match:
        sys.exit(f"core.py: cannot read the value {text}")
    return float(match[1]) * SCALE.get(match[2], 1e6)


def cell_devices():
    devices = {}
    for line in (ROOT / "circuits/cell.sp").read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or not words[0].upper().startswith("X"):
            continue
        params = dict(word.split("=") for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        devices[words[0].upper()] = (nodes[:-1], nodes[-1], params)
    return devices


def sizes():
    roles = {"yp": "nsteer", "zp": "psteer", "vrst": "reset"}
    found, units = {}, {"cp": [], "cn": []}
    for nodes, model, params in cell_devices().values():
        if model == "cap_cmim":
            units[nodes[0]].append((value(params["w"]), value(params["l"])))
            continue
        drain, _, source, _ = nodes
        role = roles[source if drain == "cp" else {"yn": "yp", "zn": "zp"}.get(source, source)]
        size = (model, value(params["w"]), value(params["l"]), int(params.get("ng", "1")))
        if found.setdefault(role, size) != size:
            sys.exit(f"core.py: the cp and cn {role} switches differ in cell.sp")
    plates = set(units["cp"] + units["cn"])
    if len(plates) != 1 or len(units["cp"]) != 4 or len(units["cn"]) != 4:
        sys.exit("core.py: the array needs four equal cap_cmim units a side")
    return found, plates.pop()


# ------------------------------------------------------------------------------
# Kit layers and PCells
# ------------------------------------------------------------------------------

TABLE = dict(
    (name, (int(layer), int(datatype)))
    for name, layer, datatype in re.findall(r"<name>([\w.]+)</name>\s*<source>(\d+)/(\d+)</source>", (KIT / "tech/sg13g2.lyp").read_text())
)
LAYER = {key: TABLE[f"{name}.drawing"] for key, name in {
    "activ": "Activ", "poly": "GatPoly", "cont": "Cont", "psd": "pSD", "nwell": "NWell", "tgo": "ThickGateOx",
    "m1": "Metal1", "via1": "Via1", "m2": "Metal2", "via2": "Via2", "m3": "Metal3", "via3": "Via3",
    "m4": "Metal4", "via4": "Via4", "m5": "Metal5", "mim": "MIM", "vmim": "Vmim",
    "topvia1": "TopVia1", "tm1": "TopMetal1", "topvia2": "TopVia2", "tm2": "TopMetal2"}.items()}
PIN = {key: TABLE[f"{name}.pin"] for key, name in {"m2": "Metal2", "m3": "Metal3", "tm2": "TopMetal2"}.items()}
MODEL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def pcell(name, label, **params):
    target = BUILD / f"pcell_{label}.gds"
    pairs = [f"{key}={value}" for key, value in params.items()]
    subprocess.run([PYTHON_EXE, str(ROOT / "layout/pcell.py"), name, str(target), *pairs], check=True)
    source = next(cell for cell in gdstk.read_gds(str(target)).cells if cell.name == "device")
    cell = gdstk.Cell(label)
    kept = set(LAYER.values())
    cell.add(*[polygon for polygon in source.polygons if (polygon.layer, polygon.datatype) in kept])
    return cell


def boxes(cell, key):
    return sorted((tuple(p.bounding_box()[0]) + tuple(p.bounding_box()[1])
                   for p in cell.polygons if (p.layer, p.datatype) == LAYER[key]), key=lambda box: box[0])


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------


def rect(cell, key, x0, y0, x1, y1):
    layer, datatype = LAYER[key]
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=datatype))


def vias(cell, key, x0, y0, x1, y1, size, space, margin):
    """Fills the box, less its margin, with as many cuts as fit, centred."""
    pitch = size + space
    columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            rect(cell, key, x, y, x + size, y + size)


def via12(cell, x0, y0, x1, y1):
    vias(cell, "via1", x0, y0, x1, y1, 0.19, 0.22, 0.035)


def via23(cell, x0, y0, x1, y1):
    vias(cell, "via2", x0, y0, x1, y1, 0.19, 0.22, 0.05)


def stack(cell, x0, y0, x1, y1, top):
    """Pads and cuts from Metal3 up to TopMetal2 (top = "tm2") or Metal5 (top = "m5")."""
    for key in ("m3", "m4", "m5") + (("tm1", "tm2") if top == "tm2" else ()):
        rect(cell, key, x0, y0, x1, y1)
    vias(cell, "via3", x0, y0, x1, y1, 0.19, 0.29, 0.1)
    vias(cell, "via4", x0, y0, x1, y1, 0.19, 0.29, 0.1)
    if top == "tm2":
        vias(cell, "topvia1", x0, y0, x1, y1, 0.42, 0.42, 0.42)
        vias(cell, "topvia2", x0, y0, x1, y1, 0.9, 1.1, 0.5)


def label(cell, key, text, x, y):
    layer, datatype = PIN[key]
    cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=layer, datatype=datatype))
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=datatype))


# ------------------------------------------------------------------------------
# Switch group: reset and P-steer in one NWell, N-steer beside it
# ------------------------------------------------------------------------------


def switch_group(devices, pitch, drop):
    """One side of one cell, drawn in its own coordinates (x from the column's edge, y = 0 at the fingers' foot).

    Returns the cell and the x of its stubs: gate and source of each switch.
    """
    group = gdstk.Cell("switches")
    reset, psteer, nsteer = devices["reset"], devices["psteer"], devices["nsteer"]
    width = {role: boxes(cell, "activ")[-1][2] for role, cell in devices.items()}
    height = {role: max(box[3] for box in boxes(cell, "activ")) for role, cell in devices.items()}
    tap = 0.82
    place = {"reset": tap + 2.0}
    place["psteer"] = place["reset"] + width["reset"] + 1.0
    well = place["psteer"] + width["psteer"] + 0.62
    place["nsteer"] = well + 1.2
    if place["nsteer"] + width["nsteer"] + 1.0 + 0.62 > pitch + tap:
        sys.exit("core.py: the switches of one side are wider than a capacitor column")
    top = height["reset"]
    strap = min(height["psteer"], height["nsteer"]) - 2.0
    rails = {"vdd": (top + 1.0, top + 2.0), "vss": (top + 2.6, top + 3.6)}

    # wells, implant and thick oxide
    rect(group, "nwell", tap - 0.62, -0.62, well, top + 0.62)
    rect(group, "psd", place["reset"] - 0.4, -0.4, well - 0.22, top + 0.4)
    rect(group, "tgo", tap - 0.62, -1.2, pitch + tap - 0.62, top + 0.9)

    # n-well tie to vdd
    rect(group, "activ", tap, 0, tap + 1.0, top)
    vias(group, "cont", tap, 0, tap + 1.0, top, 0.16, 0.18, 0.07)
    rect(group, "m1", tap + 0.05, 0, tap + 0.95, rails["vdd"][1])
    via12(group, tap + 0.05, *rails["vdd"][:1], tap + 0.95, rails["vdd"][1])

    # substrate tie to vss above the N-steer switch
    x0, x1 = place["nsteer"], place["nsteer"] + width["nsteer"]
    y0 = height["nsteer"] + 1.0
    rect(group, "activ", x0, y0, x1, y0 + 0.8)
    rect(group, "psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y0 + 0.9)
    vias(group, "cont", x0, y0, x1, y0 + 0.8, 0.16, 0.18, 0.07)
    rect(group, "m1", x0 + 0.05, y0, x1 - 0.05, rails["vss"][1])
    via12(group, x0 + 0.05, rails["vss"][0], x1 - 0.05, rails["vss"][1])

    stubs = {}
    drains = []
    for role in ("reset", "psteer", "nsteer"):
        cell, x = devices[role], place[role]
        group.add(gdstk.Reference(cell, (x, 0)))
        strips = [(box[0] + box[2]) / 2 + x for box in boxes(cell, "m1")]
        gates = [(box[0] + x, box[2] + x) for box in boxes(cell, "poly")]

        # gate comb: poly bar, contacts and Metal1 below the fingers
        rect(group, "poly", gates[0][0], -0.56, gates[-1][1], -0.16)
        for left, right in gates:
            middle = (left + right) / 2
            rect(group, "cont", middle - 0.08, -0.48, middle + 0.08, -0.32)
        rect(group, "m1", gates[0][0] - 0.02, -0.53, gates[-1][1] + 0.02, -0.27)
        gate = sum(gates[0 if role == "nsteer" else len(gates) // 2]) / 2
        via12(group, gate - 0.15, -0.53, gate + 0.15, -0.27)

        # sources on the even strips, drains on the odd ones
        sources, ends = strips[0::2], strips[1::2]
        drains += ends
        for middle in sources:
            rect(group, "m1", middle - 0.13, 0.6, middle + 0.13, 1.8)
            via12(group, middle - 0.13, 0.6, middle + 0.13, 1.8)
        rect(group, "m2", sources[0] - 0.15, 0.6, sources[-1] + 0.15, 1.8)
        source = sources[-1] if role == "nsteer" else sources[0]
        stubs[role] = (gate, source)
        if role == "reset":
            for middle in ends:
                rect(group, "m1", middle - 0.13, top - 2.0, middle + 0.13, top - 0.8)
                via12(group, middle - 0.13, top - 2.0, middle + 0.13, top - 0.8)
            rect(group, "m2", ends[0] - 0.15, top - 2.0, ends[-1] + 0.15, top - 0.8)
            via23(group, drop - 0.4, top - 2.0, drop + 0.4, top - 0.8)

    # drain strap across the three switches, and the hold node's drop from above
    for middle in drains:
        rect(group, "m1", middle - 0.13, strap, middle + 0.13, strap + 1.2)
        via12(group, middle - 0.13, strap, middle + 0.13, strap + 1.2)
    rect(group, "m2", drains[0] - 0.15, strap, drains[-1] + 0.15, strap + 1.2)
    rect(group, "m3", drop - 0.4, strap, drop + 0.4, top + 4.2)
    via23(group, drop - 0.4, strap, drop + 0.4, strap + 1.2)
    stack(group, drop - 1.0, top + 4.2, drop + 1.0, top + 8.2, "tm2")
    return group, stubs, rails, top + 8.2


# ------------------------------------------------------------------------------
# Core
# ------------------------------------------------------------------------------


def main(target):
    BUILD.mkdir(parents=True, exist_ok=True)
    switches, (side, _) = sizes()
    devices = {role: pcell(MODEL[model], role, w=w * 1e-6, l=length * 1e-6, ng=ng)
               for role, (model, w, length, ng) in switches.items()}
    unit = pcell("cmim", "unit", w=side * 1e-6, l=side * 1e-6)
    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    core = gdstk.Cell("core")

    pitch = side + 2.0
    near, far = side / 2 - pitch / 4, side / 2 + pitch / 4
    columns, rows = 8, 4

    # ---- array: capacitor k of a side owns rows 0-1 of one column and rows 2-3 of its mirror
    def net(column, row):
        if not 0 <= column < columns:
            return "vss"
        cell = column if column < columns // 2 else columns - 1 - column
        return ("cp" if (column < columns // 2) == (row < rows // 2) else "cn") + str(cell)

    assert all(net(c, r) == net(columns - 1 - c, rows - 1 - r) for c in range(columns) for r in range(rows))

    # A unit's top plate is tapped by a TopMetal1 strip under its own line only. A full
    # plate lies 2.6 um from the next column's, and in the middle columns that is the
    # other side of cell 3, which then loads its own differential.
    plate = gdstk.Cell("plate")
    plate.add(*[p for p in unit.polygons if (p.layer, p.datatype) not in (LAYER["tm1"], LAYER["vmim"])])
    tapped = {}
    for name, x in (("near", near), ("far", far)):
        tapped[name] = gdstk.Cell(f"unit_{name}")
        tapped[name].add(gdstk.Reference(plate))
        rect(tapped[name], "tm1", x - 1.5, 0.28, x + 1.5, side - 0.28)
        vias(tapped[name], "vmim", x - 1.5, 0.28, x + 1.5, side - 0.28, 0.42, 0.84, 0.42)

    # The dummy columns are drawn as used columns, lines included, so that the outer
    # columns see the same neighbours as the inner ones. The dummy rows are plain units.
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            cell = tapped["near" if row < rows // 2 else "far"] if 0 <= row < rows else unit
            core.add(gdstk.Reference(cell, (column * pitch, row * pitch)))

    left, right = -pitch - 3.0, columns * pitch + side + 3.0
    bottom, top = -pitch - 3.0, rows * pitch + side + 3.0
    rect(core, "m5", left - 4.0, bottom - 0.6, right + 4.0, top + 0.6)

    # dummy rows: top plates joined in TopMetal1 bands, tied down to the bottom plate at the ends
    bands = ((bottom, -pitch + side - 0.28), (rows * pitch + 0.28, top))
    for y0, y1 in bands:
        rect(core, "tm1", left, y0, right, y1)
        for x0 in (left, right - 2.0):
            vias(core, "topvia1", x0, y0, x0 + 2.0, y1, 0.42, 0.42, 0.42)

    # ---- channel: one TopMetal1 track a hold node, full width, a vss shield on each side
    # Every hold track lies between two shields. Side by side, a track took about 15 fF
    # from the other side of a neighbouring cell, which moves in that cell's reset and
    # window while this one holds, and the held value drooped by 0.14%.
    held = ["cp0", "cn1", "cp2", "cn3", "cp1", "cn0", "cp3", "cn2"]
    order = ["vss"] + [name for hold in held for name in (hold, "vss")]
    track = {}
    for index, name in enumerate(order):
        y1 = bottom - 2.0 - 4.0 * index
        rect(core, "tm1", left, y1 - 2.0, right, y1)
        track.setdefault(name, []).append((y1 - 2.0, y1))
    floor = track["vss"][-1][0]

    # ---- column lines: near line to rows 0-1 and on to the switches, far line to rows 2-3
    group, stubs, rails, reach = switch_group(devices, pitch, near)
    base = floor - 2.0 - reach
    for column in range(-1, columns + 1):
        for offset, rows_of_line in ((near, (0, 1)), (far, (2, 3))):
            name = net(column, rows_of_line[0])
            used = name != "vss"
            x = column * pitch + offset
            low = base + reach - 4.0 if offset == near and used else floor
            rect(core, "tm2", x - 1.0, low, x + 1.0, rows_of_line[1] * pitch + side - 1.0)
            for row in rows_of_line:
                vias(core, "topvia2", x - 1.0, row * pitch + 0.28, x + 1.0, row * pitch + side - 0.28, 0.9, 1.1, 0.5)
            for y0, y1 in track[name] + ([] if used else [bands[0]]):
                vias(core, "topvia2", x - 1.0, y0, x + 1.0, y1, 0.9, 1.1, 0.5)
            if offset == near and used:
                label(core, "tm2", name, x, floor - 1.0)

    # ---- switch row: cp sides of cells 0 to 3, then cn sides of cells 3 to 0, all translated
    for column in range(columns):
        core.add(gdstk.Reference(group, (column * pitch, base)))

    row_left, row_right = left - 4.0, right + 4.0
    for name, (y0, y1) in rails.items():
        x0 = row_left if name == "vss" else 0.0
        x1 = row_right if name == "vss" else columns * pitch
        rect(core, "m2", x0, base + y0, x1, base + y1)
        label(core, "m2", name, x0 + 1.0, base + (y0 + y1) / 2)
    for x0 in (row_left, row_right - 2.0):
        stack(core, x0, base + rails["vss"][0], x0 + 2.0, base + rails["vss"][1], "m5")
        via23(core, x0, base + rails["vss"][0], x0 + 2.0, base + rails["vss"][1])

    # ---- gate lines, then the reset rail and the y and z trees, on Metal3 with Metal2 stubs
    # Every source stub crosses every full-length gate line, and every gate stub runs to
    # the last gate line and no further, so each gate couples equally to y and z. A gate's
    # kick into y or z at the window's edges is part of the charge that a cell holds.
    # A vss shield lies between every two gate lines. Without them each gate took 11 fF
    # from its neighbours, and the one handover between gates that were not neighbours
    # (cell 3 to cell 0) came 11 ps early at ss_cold.
    gates = {f"{kind}{k}": -2.5 - 2 * (4 * i + k) for i, kind in enumerate(("in", "ip", "rb")) for k in range(4)}
    shields = [max(gates.values()) + 1.0 - 2 * index for index in range(len(gates) + 1)]
    level = {name: shields[-1] - 1.0 - index for index, name in enumerate(("vrst", "y1", "y2", "z1", "z2"))}

    def hline(y, x0, x1, name=None, width=0.5):
        rect(core, "m3", x0 - 0.25, base + y - width / 2, x1 + 0.25, base + y + width / 2)
        if name:
            label(core, "m3", name, x0, base + y)

    def stub(x, y_from, y_to):
        rect(core, "m2", x - 0.15, base + y_to - 0.25, x + 0.15, base + y_from)
        via23(core, x - 0.15, base + y_to - 0.25, x + 0.15, base + y_to + 0.25)

    for column in range(columns):
        origin = column * pitch
        cell = column if column < 4 else columns - 1 - column
        for role, kind in (("nsteer", "in"), ("psteer", "ip"), ("reset", "rb")):
            x, y = origin + stubs[role][0], gates[f"{kind}{cell}"]
            rect(core, "m2", x - 0.15, base + min(gates.values()) - 0.25, x + 0.15, base - 0.27)
            via23(core, x - 0.15, base + y - 0.25, x + 0.15, base + y + 0.25)
        stub(origin + stubs["reset"][1], 1.8, level["vrst"])
        stub(origin + stubs["nsteer"][1], 1.8, level["y1"])
        stub(origin + stubs["psteer"][1], 1.8, level["z1"])

    for name, y in gates.items():
        hline(y, 0.5, columns * pitch - 0.5, name, width=0.4)
    for y in shields:
        hline(y, row_left + 0.25, row_right - 0.25, width=0.4)
    for x0 in (row_left, row_right - 2.0):
        stack(core, x0, base + shields[-1] - 1.0, x0 + 2.0, base + shields[0] + 1.0, "m5")
        rect(core, "m5", x0, base + shields[-1] - 1.0, x0 + 2.0, bottom)

    hline(level["vrst"], stubs["reset"][1], (columns - 1) * pitch + stubs["reset"][1], "vrst")
    for name, role, first in (("yp", "nsteer", 0), ("yn", "nsteer", 4), ("zp", "psteer", 0), ("zn", "psteer", 4)):
        x = stubs[role][1] + first * pitch
        one, two = ("y1", "y2") if role == "nsteer" else ("z1", "z2")
        hline(level[one], x, x + pitch)
        hline(level[one], x + 2 * pitch, x + 3 * pitch)
        for middle in (x + pitch / 2, x + 2.5 * pitch):
            stub(middle, level[one] + 0.25, level[two])
            via23(core, middle - 0.15, base + level[one] - 0.25, middle + 0.15, base + level[one] + 0.25)
        hline(level[two], x + pitch / 2, x + 2.5 * pitch)
        label(core, "m3", name, x + 1.5 * pitch, base + level[two])

    library.add(core, *core.dependencies(True))
    library.write_gds(str(target))
    print(f"core.py: wrote {target}")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else BUILD / "core.gds")
