#!/usr/bin/env python3
# ==============================================================================
# delay_table.py     driver delay tables from ngspice sweeps
# ==============================================================================
"""Sweeps sg13_hv inverters and the thin-oxide input level shifter in ngspice
and writes their delays and output transitions as CSV.

Usage: delay_table.py inverter|shifter OUT.csv [--corner tt] [--temp 27]
                      [--vdd 3.3] [--vddl 1.2] [--vhn 1.8] [--swing-p 1.5]
Times are in ps, delays at 50% of each swing, transitions from 20% to 80%.
"""

import argparse
import itertools
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
LENGTH_UM = 0.45
FINGER_UM = 10.0

# inverter grid
INVERTER_WN_UM = (1, 2, 4, 8, 16, 32)
INVERTER_WP_UM = (1, 2, 4, 8, 16, 32, 64)
INVERTER_LOAD_FF = (20, 100, 300, 1000)
INVERTER_EDGE_PS = (100, 400)

# shifter grid
SHIFTER_WIN_UM = (1, 2, 4)
SHIFTER_WCAS_UM = (10, 20, 40)
SHIFTER_WPU_UM = (0.5, 1, 2, 4)
SHIFTER_LOAD_FF = (10, 50)
SHIFTER_EDGE_PS = 100

RISE_AT_NS = 1.0
FALL_AT_NS = 6.0
STOP_NS = 11.0


def junctions(width_um):
    """Fingers and junction estimates, 0.5 um of diffusion beside every gate edge."""
    fingers = max(1, math.ceil(width_um / FINGER_UM - 1e-9))
    finger = width_um / fingers
    drains = fingers // 2 if fingers % 2 == 0 else (fingers + 1) // 2
    sources = fingers + 1 - drains
    return (f"ng={fingers} as={finger * 0.5 * sources:.4g}p ad={finger * 0.5 * drains:.4g}p "
            f"ps={2 * (finger + 0.5) * sources:.4g}u pd={2 * (finger + 0.5) * drains:.4g}u")


def mos(name, kind, drain, gate, source, bulk, width_um, length_um=LENGTH_UM):
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_{kind} w={width_um:g}u l={length_um:g}u "
            f"{junctions(width_um)}")


def ramp(low, high, edge_ps):
    """PWL pulse whose 20-80% transition takes edge_ps."""
    full = edge_ps / 0.6 * 1e-3
    points = [(0, low), (RISE_AT_NS, low), (RISE_AT_NS + full, high), (FALL_AT_NS, high),
              (FALL_AT_NS + full, low), (STOP_NS, low)]
    return "pwl(" + " ".join(f"{time:.4g}n {value:.4g}" for time, value in points) + ")"


def header(title, options):
    return "\n".join([
        f"* {title}",
        f".lib {MODELS}/cornerMOShv.lib mos_{options.corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{options.corner}",
        f".temp {options.temp:g}",
        ".options method=gear reltol=1e-4",
    ])


def control(vectors, data_name):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        f"tran 2p {STOP_NS:g}n",
        f"wrdata {data_name} " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def simulate(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "PDK_ROOT": str(KIT.parent)})
    data = folder / f"{name}.dat"
    if done.returncode != 0 or not data.exists():
        sys.exit(f"delay_table: ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    lines = data.read_text().split("\n")
    names = lines[0].split()
    columns = {key: [] for key in names}
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            continue
        for key, word in zip(names, words):
            columns[key].append(float(word))
    data.unlink()
    if not columns[names[0]]:
        sys.exit(f"delay_table: no samples read from {path}")
    return columns


def crossing(time, wave, level, rising, after):
    """First time after `after` that wave crosses level in the given direction, or nan."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = wave[index - 1], wave[index]
        if (rising and before < level <= now) or (not rising and before > level >= now):
            share = (level - before) / (now - before)
            return time[index - 1] + share * (time[index] - time[index - 1])
    return float("nan")


def edge(time, wave, low, high, rising, after):
    """50% crossing and 20-80% transition, both in seconds."""
    swing = high - low
    middle = crossing(time, wave, low + 0.5 * swing, rising, after)
    first = crossing(time, wave, low + (0.2 if rising else 0.8) * swing, rising, after)
    last = crossing(time, wave, low + (0.8 if rising else 0.2) * swing, rising, after)
    return middle, last - first


def ps(value):
    return f"{value * 1e12:.1f}" if math.isfinite(value) else "nan"


# inverter sweep

def inverter_rails(options):
    vlp = options.vdd - options.swing_p
    return (("vss_vdd", 0.0, options.vdd), ("vss_vhn", 0.0, options.vhn), ("vlp_vdd", vlp, options.vdd))


def inverter_rows(options, folder):
    rows = []
    grid = list(itertools.product(INVERTER_WN_UM, INVERTER_WP_UM, INVERTER_LOAD_FF))
    for rail, vlo, vhi in inverter_rails(options):
        for edge_ps in INVERTER_EDGE_PS:
            lines = [header(f"hv inverter sweep {rail} {edge_ps} ps", options),
                     f"vhi hi 0 {vhi:g}", f"vlo lo 0 {vlo:g}", f"vin in 0 {ramp(0, options.vdd, edge_ps)}"]
            for index, (wn, wp, load) in enumerate(grid):
                lines.append(mos(f"N{index}", "hv_nmos", f"o{index}", "in", "lo", "0", wn))
                lines.append(mos(f"P{index}", "hv_pmos", f"o{index}", "in", "hi", "hi", wp))
                lines.append(f"C{index} o{index} 0 {load}f")
            vectors = ["v(in)"] + [f"v(o{index})" for index in range(len(grid))]
            name = f"inv_{rail}_{edge_ps}"
            waves = simulate("\n".join(lines) + "\n" + control(vectors, f"{name}.dat"), name, folder)
            time = waves["time"]
            start = crossing(time, waves["v(in)"], options.vdd / 2, True, 0)
            stop = crossing(time, waves["v(in)"], options.vdd / 2, False, start)
            for index, (wn, wp, load) in enumerate(grid):
                wave = waves[f"v(o{index})"]
                fall, fall_edge = edge(time, wave, vlo, vhi, False, start)
                rise, rise_edge = edge(time, wave, vlo, vhi, True, stop)
                rows.append((rail, f"{vlo:.3g}", f"{vhi:.3g}", f"{wn:g}", f"{wp:g}", f"{load:g}", f"{edge_ps:g}",
                             ps(fall - start), ps(rise - stop), ps(fall_edge), ps(rise_edge)))
    return ("rail,vlo,vhi,wn_um,wp_um,load_ff,edge_in_ps,tphl_ps,tplh_ps,fall_ps,rise_ps", rows)


# level shifter sweep

def shifter_rows(options, folder):
    grid = list(itertools.product(SHIFTER_WIN_UM, SHIFTER_WCAS_UM, SHIFTER_WPU_UM, SHIFTER_LOAD_FF))
    lines = [header("level shifter sweep", options),
             f"vdd vdd 0 {options.vdd:g}", f"vddl vddl 0 {options.vddl:g}",
             f"vin in 0 {ramp(0, options.vddl, SHIFTER_EDGE_PS)}"]
    for index, (win, wcas, wpu, load) in enumerate(grid):
        lines += [
            mos(f"IN{index}", "lv_nmos", f"inb{index}", "in", "0", "0", 1.0, 0.13),
            mos(f"IP{index}", "lv_pmos", f"inb{index}", "in", "vddl", "vddl", 2.0, 0.13),
            mos(f"NA{index}", "lv_nmos", f"a{index}", "in", "0", "0", win, 0.13),
            mos(f"NB{index}", "lv_nmos", f"b{index}", f"inb{index}", "0", "0", win, 0.13),
            mos(f"CA{index}", "hv_nmos", f"qb{index}", "vddl", f"a{index}", "0", wcas),
            mos(f"CB{index}", "hv_nmos", f"q{index}", "vddl", f"b{index}", "0", wcas),
            mos(f"PA{index}", "hv_pmos", f"qb{index}", f"q{index}", "vdd", "vdd", wpu),
            mos(f"PB{index}", "hv_pmos", f"q{index}", f"qb{index}", "vdd", "vdd", wpu),
            f"CQ{index} q{index} 0 {load}f",
            f"CQB{index} qb{index} 0 {load}f",
        ]
    vectors = ["v(in)"] + [f"v(q{index}) v(qb{index})" for index in range(len(grid))]
    waves = simulate("\n".join(lines) + "\n" + control(vectors, "shifter.dat"), "shifter", folder)
    time = waves["time"]
    start = crossing(time, waves["v(in)"], options.vddl / 2, True, 0)
    stop = crossing(time, waves["v(in)"], options.vddl / 2, False, start)
    rows = []
    for index, (win, wcas, wpu, load) in enumerate(grid):
        q, qb = waves[f"v(q{index})"], waves[f"v(qb{index})"]
        qb_fall, qb_fall_edge = edge(time, qb, 0, options.vdd, False, start)
        q_rise, q_rise_edge = edge(time, q, 0, options.vdd, True, start)
        q_fall, q_fall_edge = edge(time, q, 0, options.vdd, False, stop)
        qb_rise, qb_rise_edge = edge(time, qb, 0, options.vdd, True, stop)
        settled = [value for value in zip(time, q, qb) if value[0] < FALL_AT_NS * 1e-9]
        flips = int(settled[-1][1] > 0.9 * options.vdd and settled[-1][2] < 0.1 * options.vdd
                    and q[-1] < 0.1 * options.vdd and qb[-1] > 0.9 * options.vdd)
        rows.append((f"{win:g}", f"{wcas:g}", f"{wpu:g}", f"{load:g}", str(flips),
                     ps(qb_fall - start), ps(q_rise - start), ps(q_fall - stop), ps(qb_rise - stop),
                     ps(qb_fall_edge), ps(q_rise_edge), ps(q_fall_edge), ps(qb_rise_edge)))
    return ("win_um,wcas_um,wpu_um,load_ff,flips,in_rise_qb_fall_ps,in_rise_q_rise_ps,in_fall_q_fall_ps,"
            "in_fall_qb_rise_ps,qb_fall_ps,q_rise_ps,q_fall_ps,qb_rise_ps", rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=("inverter", "shifter"))
    parser.add_argument("out")
    parser.add_argument("--corner", default="tt", choices=("tt", "ss", "ff", "sf", "fs"))
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--vddl", type=float, default=1.2)
    parser.add_argument("--vhn", type=float, default=1.8)
    parser.add_argument("--swing-p", type=float, default=1.5, help="vdd - vlp")
    options = parser.parse_args()

    folder = Path(tempfile.mkdtemp(prefix="delay_"))
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    if options.kind == "inverter":
        columns, rows = inverter_rows(options, folder)
        device = f"sg13_hv inverters, l {LENGTH_UM:g} um, input 0 to {options.vdd:g} V"
    else:
        columns, rows = shifter_rows(options, folder)
        device = (f"level shifter, sg13_lv input pair l 0.13 um, sg13_hv cascode and pull-ups l {LENGTH_UM:g} um, "
                  f"vddl {options.vddl:g} V, input edge {SHIFTER_EDGE_PS} ps")
    shutil.rmtree(folder)

    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as stream:
        stream.write(f"# generated by scripts/delay_table.py: {device}, {options.corner}, {options.temp:g} C, "
                     f"vdd {options.vdd:g} V\n")
        stream.write(columns + "\n")
        for row in rows:
            stream.write(",".join(row) + "\n")


if __name__ == "__main__":
    main()
