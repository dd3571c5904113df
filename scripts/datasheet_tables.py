#!/usr/bin/env python3
# ==============================================================================
# datasheet_tables.py   datasheet tables from a sign-off run
# ==============================================================================
"""datasheet_tables.py REPORT TARGET.rst: rewrites the marked tables of the datasheet.

With --name REPORT in place of the two arguments it prints how the tables name the run.

REPORT is a run folder of signoff run (build/signoff/mooringhold, with the ci_times.txt
that .ci/run writes) or of signoff sim (with the sim_facts.txt that make datasheet-sim
writes). spec/table.md and spec/values.csv give the rows, and the run folders under spec/
the netlist that each bench simulated and the figures that no row reads.
"""

import csv
import re
import sys
import textwrap
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import results_table  # noqa: E402

MARK = ".. {0} {1}: written by make datasheet from the sign-off report"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
NOT_MEASURED = "not measured"
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+)\s*$")
EXTRACTED = re.compile(r"^\* (\w+), extracted by ")

# benches that run no SPICE deck of the sampler
COMMAND_SOURCES = {"model": "model", "seqbench": "sequencer RTL", "seqflow": "sequencer flow"}

ROW_ORDER = ("function_tt", "function", "inl", "inl_typ_stretch", "channel_offset_spread",
             "offset_sigma", "channel_gain_spread", "gain_mismatch_sigma", "gain_40mhz",
             "droop", "reset_residue", "step_error", "step_tail", "window_late", "mux_settling",
             "held_cm", "held_cm_vcm", "input_cap", "input_cap_change", "input_noise",
             "power", "block_power", "loop_phase_margin", "bias_startup", "model_agreement",
             "sfdr_stretch", "sequencer_bench", "sequencer_reset", "sequencer_routing",
             "sequencer_setup", "sequencer_hold")


# ------------------------------------------------------------------------------
# Reading the run
# ------------------------------------------------------------------------------

def run_name(report):
    ci = report / "ci_times.txt"
    sim = report / "sim_facts.txt"
    if ci.is_file():
        facts = results_table.run_facts(report)
        return f"the CI run of commit {facts['commit']} on {facts['date']}"
    if sim.is_file():
        facts = dict(line.split("=", 1) for line in sim.read_text().split() if "=" in line)
        for name in ("date", "commit", "benches"):
            if name not in facts:
                raise SystemExit(f"datasheet_tables: {sim} gives no {name}")
        benches = facts["benches"].split(",")
        listed = benches[0] if len(benches) == 1 else ", ".join(benches[:-1]) + " and " + benches[-1]
        return f"signoff sim runs by hand of the {listed} benches at commit {facts['commit']} on {facts['date']}"

    raise SystemExit(f"datasheet_tables: {report} has neither ci_times.txt nor sim_facts.txt")


def values(report):
    path = report / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"datasheet_tables: no {path}")
    found = {}
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            for name in ("row", "where", "value"):
                if entry.get(name) is None:
                    raise SystemExit(f"datasheet_tables: {path} has no column {name}")
            found.setdefault(entry["row"], []).append((entry["where"], entry["value"]))
    return found


def statuses(report):
    """Each row's limit, worst figure, unit, place and status from spec/table.md, by row name."""
    known = results_table.rows()
    by_about = {row.get("about", name): name for name, row in known.items()}
    path = report / "spec" / "table.md"
    if not path.is_file():
        raise SystemExit(f"datasheet_tables: no {path}")
    found = {}
    for about, limit, worst, unit, where, _, _, status in results_table.markdown_rows(path):
        if about not in by_about:
            raise SystemExit(f"datasheet_tables: no row of the configuration reads '{about}'")
        found[by_about[about]] = {"limit": limit, "worst": worst, "unit": unit, "where": where, "status": status}
    return found


def bench_figures(report, bench, corner):
    """Every 'name = number' that one run of a bench printed, or None where the run is missing."""
    log = report / "spec" / bench / corner / "run.log"
    if not log.is_file():
        return None
    figures = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def simulated(paths):
    """The netlist that runs simulated, from the cells.spice that signoff wrote for each."""
    paths = list(paths)
    if not paths:
        return ""
    drawn = set()
    for path in paths:
        for line in Path(path).read_text(errors="replace").split("\n")[:50]:
            match = EXTRACTED.match(line)
            if match:
                drawn.add(match.group(1))
    if drawn:
        return f"{', '.join(sorted(drawn))} extracted, the rest schematic"
    return "schematic"


def netlist(report, bench):
    """Which netlist the bench's runs simulated: the drawn cells extracted, the rest schematic."""
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    folder = report / "spec" / bench
    return simulated(sorted(folder.glob("*/cells.spice")) if folder.is_dir() else [])


# ------------------------------------------------------------------------------
# Writing rst
# ------------------------------------------------------------------------------

def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'*' if index == 0 else ' '} -" + (f" {cell}" if cell != "" else ""))
    return lines


def paragraph(text):
    return textwrap.wrap(text, 96) + [""]


def measured_by(report, bench):
    """The bench and, where its runs are in the report, the netlist that they simulated."""
    source = netlist(report, bench)
    return f"the {bench} bench ({source})" if source else f"the {bench} bench, which this run did not run"


def number(value, digits=4):
    return NOT_MEASURED if value is None else f"{value:.{digits}g}"


def milliwatts(value):
    return NOT_MEASURED if value is None else f"{value:.2f}"


def status_word(status):
    if not status or status.startswith("not measured"):
        return NOT_MEASURED
    word = status.split()[0]
    return word + (" (stretch)" if "stretch" in status else "")


def electrical(report, name):
    known = results_table.rows()
    table = statuses(report)
    found = values(report)
    order = [row for row in ROW_ORDER if row in known] + sorted(set(known) - set(ROW_ORDER))
    rows = []
    for row_name in order:
        row = known[row_name]
        bench = row["figure"].split(".")[0]
        entry = table.get(row_name)
        limit = entry["limit"] if entry else limit_text(row)
        status = status_word(entry["status"] if entry else "")
        measured = status != NOT_MEASURED
        typical = results_table.typical(found, row) if measured else ""
        worst = entry["worst"] if measured else ""
        where = f"{bench}, {entry['where']}" if measured and entry["where"] else bench
        source = netlist(report, bench) if measured else COMMAND_SOURCES.get(bench, "")
        rows.append([f"``{row_name}``", limit, typical or "", worst, row.get("unit", ""), where, source, status])
    intro = paragraph(f"The table gives each row's limit, its figure at tt and its worst figure over the corners "
                      f"and samples that the row names, from {name}. A row that this run did not measure is "
                      f"marked so and has no figure.")
    return intro + list_table(["row", "limit", "typical", "worst", "unit", "bench, worst at", "netlist", "status"],
                              rows, [18, 14, 9, 9, 6, 16, 16, 12])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def corner_table(report, name, bench, figures, intro):
    runs = {corner: bench_figures(report, bench, corner) for corner in CORNERS}
    rows = []
    for figure, label, unit in figures:
        cells = [number(None if runs[corner] is None else runs[corner].get(figure)) for corner in CORNERS]
        rows.append([label, unit] + cells)
    text = paragraph(intro.format(run=name, bench=measured_by(report, bench)))
    return text + list_table(["figure", "unit"] + list(CORNERS), rows, [40, 8] + [13] * len(CORNERS))


def steps(report, name):
    known = results_table.rows()
    found = values(report)
    rows = []
    for row_name in ("step_error", "step_tail", "reset_residue"):
        by_corner = {where: value for where, value in found.get(row_name, [])}
        cells = [f"{float(by_corner[corner]):.4g}" if corner in by_corner else NOT_MEASURED for corner in CORNERS]
        rows.append([f"``{row_name}``", limit_text(known[row_name])] + cells)
    intro = paragraph(f"The table gives the step figures at each corner, in % of full scale referred to the "
                      f"input, from {measured_by(report, 'residue')}, of {name}.")
    return intro + list_table(["row", "limit"] + list(CORNERS), rows, [20, 14] + [13] * len(CORNERS))


def window(report, name):
    figures = [("held_gain", "held gain, held difference over input", ""),
               ("window_late_uv", "change of the held difference", "uV"),
               ("window_late_share_pct", "change, share of the held value", "%"),
               ("window_late_pct", "change, referred to the input", "% FS")]
    intro = ("The table gives cell 1's held value at +0.5 V differential input when its window ends 50 ps "
             "late, against the same run with the window on time, at each corner, from {bench}, of {run}. "
             "The bench moves the slot edge that ends the window, so the N-steer driver that closes this "
             "cell and the one that opens the next both switch 50 ps later.")
    return corner_table(report, name, "blocks", figures, intro)


def input_capacitance(report, name):
    figures = [(f"cin_{phase}_{side}_ff", f"{pin}, cell 0 {words}", "fF")
               for side, pin in (("p", "inp"), ("n", "inn"))
               for phase, words in (("reset", "in reset"), ("integrate", "integrating"), ("hold", "holding"))]
    intro = ("The table gives the capacitance seen at each input pin in each phase of cell 0, at "
             "+0.5 V differential input, at each corner. Each figure is the charge drawn through the pin's "
             "50 ohm source in the 2 ns after each edge of a 20 mV pulse (of opposite sign at the two pins), "
             "less the charge of the same interval in a run without the pulse, over the step. It comes from "
             "{bench}, of {run}.")
    return corner_table(report, name, "blocks", figures, intro)


def noise(report, name):
    figures = [("gm_d_us", "transconductance into the held nodes at 10 MHz", "uS"),
               ("held_c_ff", "held-node capacitance with follower and wiring", "fF"),
               ("held_gain", "held gain, Gm T / C", ""),
               ("density_10meg_nv", "front end, input-referred density at 10 MHz", "nV/rtHz"),
               ("noise_front_uv", "front end, rms of one sample", "uV"),
               ("noise_reset_uv", "reset noise left on a cell", "uV"),
               ("noise_mux_uv", "mux output, whole band", "uV"),
               ("noise_uv", "one sample, all three", "uV"),
               ("noise_pct", "one sample, all three", "% FS")]
    intro = ("The table gives the noise estimate at each corner, every figure but the first three "
             "referred to the input. ngspice has no periodic noise analysis and its devices are silent "
             "in a transient, so {bench} runs three .noise analyses at the operating "
             "point: the front end into one cell's conducting steering pair, weighted by the 10 ns window "
             "(sin(pi f T)/(pi f T) squared, 1 kHz to 10 GHz), the held difference of a cell in reset "
             "(its kT/C, 1 kHz to 100 GHz), and the mux output with a held channel shown (1 kHz to "
             "10 GHz). The three are referred to the input through the held gain and the mux gain that "
             "the bench measures, and added as powers. Figures are from {run}.")
    return corner_table(report, name, "noise", figures, intro)


def power(report, name):
    run = bench_figures(report, "blocks", "tt")
    found = values(report)
    total = [float(value) for where, value in found.get("power", []) if re.match(r"tt\b", where)]
    blocks = [("power_front_mw", "bias, transconductor, common-mode source, levels, with the drivers' rail loads", "vdd"),
              ("power_mux_mw", "mux, held-node followers and output pair", "vdd"),
              ("power_nsteer_mw", "N-steer drivers (four)", "vdd"),
              ("power_psteer_mw", "P-steer drivers (four)", "vdd"),
              ("power_reset_mw", "reset drivers (four)", "vdd"),
              ("power_select_mw", "select drivers (four)", "vdd"),
              ("power_shift_mw", "level shifter inputs (sixteen)", "vddl"),
              ("power_blocks_mw", "blocks together", "")]
    rows = [[label, supply, milliwatts(None if run is None else run.get(figure))] for figure, label, supply in blocks]
    sum_blocks = None if run is None else run.get("power_blocks_mw")
    whole = total[0] if total else None
    rest = None if whole is None or sum_blocks is None else whole - sum_blocks
    rows.append(["whole circuit, power row (ramp bench)", "vdd, vddl", milliwatts(whole)])
    rows.append(["rest: sequencer, clock cell and the difference between the benches", "vddl, vdd", milliwatts(rest)])
    intro = paragraph(f"The table gives each block's mean power over one 40 ns cycle at tt (3.3 V, 1.2 V, 27 C) "
                      f"and 100 MS/s, from {measured_by(report, 'blocks')}, which feeds each block from its own "
                      f"supply, and the whole circuit's from the power row of {measured_by(report, 'ramp')}, "
                      f"both of {name}.")
    return intro + list_table(["block", "supply", "power (mW)"], rows, [60, 15, 15])


def main(report, target):
    report, target = Path(report), Path(target)
    name = run_name(report)
    text = target.read_text()
    for section, make in (("electrical", electrical), ("window", window), ("input capacitance", input_capacitance),
                          ("steps", steps), ("noise", noise), ("power", power)):
        text = results_table.replace(text, section, make(report, name), mark=MARK, gap="\n")
    target.write_text(text)
    print(f"datasheet_tables: {target} from {report}")


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--name":
        print(run_name(Path(sys.argv[2])))
    elif len(sys.argv) == 3:
        main(*sys.argv[1:])
    else:
        sys.exit("usage: datasheet_tables.py REPORT TARGET.rst, or datasheet_tables.py --name REPORT")
