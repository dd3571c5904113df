#!/usr/bin/env python3
# ==============================================================================
# crossings_table.py block figures at the crossings, as a table
# ==============================================================================
"""crossings_table.py CONFIG RUN_FOLDER TARGET.rst: the crossing table from make crossings.

RUN_FOLDER holds one signoff sim folder per corner (RUN_FOLDER/CORNER/spec/BENCH/CORNER/run.log)
and its log (RUN_FOLDER/CORNER.log). Exits 1 when a figure was not measured, after the table
is written.
"""

import math
import re
import subprocess
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Figures and their design targets
# ------------------------------------------------------------------------------

PLAN = "architecture plan"
ANYWHERE, TYPICAL, SHOWN = "every corner", "tt", "not judged"


class Figure:
    def __init__(self, bench, name, unit, low=None, high=None, judged=ANYWHERE, basis="", strict=False):
        self.bench, self.name, self.unit = bench, name, unit
        self.low, self.high, self.judged, self.basis, self.strict = low, high, judged, basis, strict
        if low is None and high is None:
            self.judged = SHOWN

    def target(self, unit=False):
        if self.judged == SHOWN:
            return "-"
        if self.low is not None and self.high is not None:
            if self.low == self.high:
                text = f"{self.low:g}"
            else:
                text = f"{self.low:g} to {self.high:g}"
        elif self.low is not None:
            text = f"above {self.low:g}" if self.strict else f"at least {self.low:g}"
        else:
            text = f"below {self.high:g}" if self.strict else f"at most {self.high:g}"
        if unit and self.unit:
            text += f" {self.unit}"
        return text + (" at tt" if self.judged == TYPICAL else "")

    def misses(self, corner, value):
        if self.judged == SHOWN or (self.judged == TYPICAL and corner != "tt"):
            return False
        if self.low is not None and (value <= self.low if self.strict else value < self.low):
            return True
        return self.high is not None and (value >= self.high if self.strict else value > self.high)


FIGURES = [
    # front end at DC
    Figure("front_dc", "icm_ua", "uA", basis=f"about 140 ({PLAN}, section 3, gm)"),
    Figure("front_dc", "ip_icm_ratio", "", 0.95, 1.05, basis=f"I_P against I_CM within 5% ({PLAN}, section 5.2, held common mode)"),
    Figure("front_dc", "vds_v", "V", basis=f"about 0.13 at -40 C to 0.32 at 125 C ({PLAN}, section 3, bias)"),
    Figure("front_dc", "vhn_v", "V", basis=f"about 1.6 to 2.0 ({PLAN}, section 3, levels)"),
    Figure("front_dc", "vlp_v", "V", basis="set by the replica, no figure of its own"),
    Figure("front_dc", "vrst_v", "V", 1.725, 1.775, basis=f"1.75 V within 25 mV ({PLAN}, section 3, levels)"),
    Figure("front_dc", "gm_d_us", "uS", 160, 200, basis=f"Gm_d = K x vds ({PLAN}, section 3, gm)"),
    Figure("front_dc", "gm_nl_pct", "%", high=0.2, basis=f"INL share of the triode pair and vds regulation ({PLAN}, section 5.2)"),
    Figure("front_dc", "y_margin_v", "V", low=0.1, basis=f"margin of y over its cascode's saturation ({PLAN}, section 5.1)"),
    Figure("front_dc", "z_margin_v", "V", low=0.1, basis=f"margin of vdd - z over the I_P source's saturation ({PLAN}, section 5.1)"),
    Figure("front_dc", "idd_ua", "uA", basis="bench supply, with the rail loads of the drivers"),

    # reset of one cell
    Figure("reset_tau", "reset_tau_ns", "ns", high=0.4, strict=True, basis=f"reset time constant ({PLAN}, section 5.2, reset residue)"),
    Figure("reset_tau", "reset_left_pct", "%", high=0.01, strict=True, basis=f"sample left 4.5 ns after the gate edge ({PLAN}, section 5.2, reset residue)"),

    # switch drivers
    Figure("driver", "nsteer_on_ns", "ns", basis="delay from slot to gate"),
    Figure("driver", "nsteer_off_ns", "ns", basis="delay from slot to gate"),
    Figure("driver", "psteer_on_ns", "ns", basis="delay from slot to gate"),
    Figure("driver", "psteer_off_ns", "ns", basis="delay from slot to gate"),
    Figure("driver", "reset_on_ns", "ns", basis="delay from rst_ph to gate"),
    Figure("driver", "reset_off_ns", "ns", basis="delay from rst_ph to gate"),
    Figure("driver", "select_on_ns", "ns", basis="delay from slot to gate"),
    Figure("driver", "select_off_ns", "ns", basis="delay from slot to gate"),
    Figure("driver", "nsteer_overlap_ns", "ns", 0.3, 0.5, basis=f"handover overlap at half swing ({PLAN}, section 4, integrate)"),
    Figure("driver", "psteer_overlap_ns", "ns", 0.3, 0.5, basis=f"handover overlap at half swing ({PLAN}, section 4, top steering)"),
    Figure("driver", "overlap_mid_diff_ps", "ps", -100, 100, basis=f"P-steer midpoint against N-steer midpoint ({PLAN}, section 4, top steering)"),
    Figure("driver", "select_gap_ns", "ns", low=0, strict=True, basis=f"break before make ({PLAN}, section 4, mux select)"),
    Figure("driver", "i_vdd_ua", "uA", high=150, judged=TYPICAL, basis=f"drivers' share of the power budget ({PLAN}, section 5.3)"),
    Figure("driver", "i_vddl_ua", "uA", basis="shifter inputs and kit buffers"),
    Figure("driver", "vhn_source_ua", "uA", basis="mean current from vhn, a quarter of the four N-steer drivers'"),
    Figure("driver", "vlp_sink_ua", "uA", basis="mean current into vlp, a quarter of the four P-steer drivers'"),

    # first-stage follower
    Figure("follower", "held_step_uv", "uV", basis="held-node step from a select change"),
    Figure("follower", "held_peak_mv", "mV", basis="held-node peak during a select change"),
    Figure("follower", "tau_ns", "ns", high=0.6, strict=True, basis=f"source time constant, gate floating ({PLAN}, section 3, mux)"),
    Figure("follower", "cin_ff", "fF", 600, 900, basis=f"follower gate load on a held node ({PLAN}, section 3, mux)"),

    # output mux
    Figure("mux", "mux_gain", "", basis="gain from held nodes to the output"),
    Figure("mux", "mux_nl_pct", "%", high=0.1, basis=f"INL share of the held-node junctions and followers ({PLAN}, section 5.2)"),
    Figure("mux", "step_mv", "mV", basis="output step between channels"),
    Figure("mux", "settle_err_uv", "uV", basis="output error 8 ns after select"),
    Figure("mux", "settle_err_pct", "%", high=0.1, basis="output error 8 ns after select, the limit of the mux settling row"),
    Figure("mux", "shared_err_uv", "uV", basis="shared-node error 8 ns after select"),
    Figure("mux", "mux_current_ua", "uA", high=1900, judged=TYPICAL, basis=f"mux first and output stages in the power budget ({PLAN}, section 5.3)"),
    Figure("mux", "outp_low_v", "V", basis=f"output range about 1.4 to 2.2 V over full scale ({PLAN}, section 2)"),
    Figure("mux", "outp_high_v", "V", basis=f"output range about 1.4 to 2.2 V over full scale ({PLAN}, section 2)"),

    # sequencer reset release
    Figure("seq_reset", "release_events", "", 7, 7, basis="releases 0 to 400 ps after a clock edge"),
    Figure("seq_reset", "seq_bad_cycles", "", high=0, basis=f"one-hot ring after every release ({PLAN}, section 3, sequencer)"),
    Figure("seq_reset", "seq_order_errors", "", high=0, basis=f"slot order, ring leaving slot 0 at the second or third edge ({PLAN}, section 3, sequencer)"),
    Figure("seq_reset", "chan_bad_cycles", "", high=0, basis=f"channel index two slots behind ({PLAN}, section 3, sequencer)"),
    Figure("seq_reset", "rst_ph_bad_cycles", "", high=0, basis=f"reset phases in the first half of each slot ({PLAN}, section 4)"),
    Figure("seq_reset", "meas_failures", "", high=0, basis="every sample of the bench taken"),
    Figure("seq_reset", "slot_skew_ps", "ps", basis="spread of clock-to-slot delay over the four slots"),
    Figure("seq_reset", "clk_to_slot_ps", "ps", basis="mean clock-to-slot delay"),
    Figure("seq_reset", "idd_ua", "uA", high=50, judged=TYPICAL, basis=f"sequencer share of the power budget ({PLAN}, section 5.3)"),
]

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

PRINTED = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"error|failed|too small|not found|no usable|aborted|singular|cannot|can't", re.IGNORECASE)


def printed(log):
    values = {}
    for line in log.read_text(errors="replace").split("\n"):
        match = PRINTED.match(line.strip())
        if match:
            values[match.group(1)] = match.group(2)
    return values


def trouble(log, bench):
    """The line of the run's log that best says why it stopped or skipped a figure."""
    lines = [line.strip() for line in log.read_text(errors="replace").split("\n")]
    own = [line for line in lines if line.startswith(f"{bench}:") and not line.endswith("pass")]
    errors = [line for line in lines if re.search(r"\berror\b", line, re.IGNORECASE)]
    others = [line for line in lines if TROUBLE.search(line)]
    for found in (own, errors, others):
        if found:
            return found[0]
    return ""


def corner_trouble(folder, corner):
    log = folder / f"{corner}.log"
    if not log.is_file():
        return f"no log of signoff sim at {corner}"
    lines = [line.strip() for line in log.read_text(errors="replace").split("\n")]
    for line in lines:
        if line.startswith("SIGNOFF"):
            return line
    for line in lines:
        if re.search(r"\berror\b", line, re.IGNORECASE):
            return line
    return "signoff sim left no run folder"


def short(text, limit=90):
    text = " ".join(text.split()).replace("`", "'").replace("*", "x").replace("|", "/")
    return text if len(text) <= limit else text[: limit - 3] + "..."


def measure(folder, corners):
    """Each figure's value or reason at each corner, and the runs' CPU minutes."""
    results, minutes = {}, 0.0
    for corner in corners:
        for bench in sorted({figure.bench for figure in FIGURES}):
            run = folder / corner / "spec" / bench / corner
            log = run / "run.log"
            if log.is_file():
                values, why = printed(log), trouble(log, bench)
                deck = run / "run.sp"
                if deck.is_file():
                    minutes += max(0.0, log.stat().st_mtime - deck.stat().st_mtime) / 60
            else:
                values, why = {}, f"the bench did not run: {corner_trouble(folder, corner)}"
            for figure in (figure for figure in FIGURES if figure.bench == bench):
                text = values.get(figure.name)
                value = None
                if text is not None:
                    try:
                        value = float(text)
                    except ValueError:
                        value = None
                if value is not None and math.isfinite(value):
                    results[figure.bench, figure.name, corner] = value
                elif text is not None:
                    results[figure.bench, figure.name, corner] = f"printed as '{text}'"
                else:
                    results[figure.bench, figure.name, corner] = short(why or "the bench did not print it")
    return results, minutes


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.3f}"
    if magnitude >= 0.01:
        return f"{value:.3g}"
    return f"{value:.2g}"


def corner_label(corner):
    parts = [corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", f"vddl {corner['params']['vddl']:g} V"]
    passives = {corner.get(kind, "typ") for kind in ("res", "cap")}
    parts.append("passives " + "/".join(sorted(passives)))
    return ", ".join(parts)


def run_facts(folder):
    stamps = [path.stat().st_mtime for path in folder.rglob("run.log")]
    date = datetime.fromtimestamp(max(stamps), timezone.utc).strftime("%Y-%m-%d") if stamps else "no date"
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits", "benches", "rtl"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return date, "an unknown commit"
    changed = sorted(line[3:] for line in changed if line.strip())
    if changed:
        return date, f"commit {commit} with local changes to {', '.join(changed)}"
    return date, f"commit {commit}"


def list_table(caption_rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in caption_rows:
        lines.append(f"   * - {row[0]}")
        lines.extend(f"     - {cell}" for cell in row[1:])
    return lines


def document(config_path, corners, results, minutes, facts):
    names = [corner["name"] for corner in corners]
    date, source = facts
    lines = [
        ".. " + "=" * 78,
        ".. crossings.rst      block figures at the crossing corners",
        ".. " + "=" * 78,
        ".. Generated by scripts/crossings_table.py from the runs of make crossings;",
        ".. rerun make crossings rather than editing this file.",
        "",
        "=" * 42,
        "mooringhold block figures at the crossings",
        "=" * 42,
        "",
        "The block benches were run at the crossing corners that CI does not run, with the",
        f"typical corner beside them for reference. Every figure is from the schematic, run by",
        f"make crossings on {date} from {source}, with the corners of {config_path}.",
        f"The {len(names)} corners took {minutes:.0f} CPU-minutes of ngspice.",
        "",
        "1 Corners",
        "=========",
        "",
        "The corners are listed in the table below. Passives are the resistor and MIM capacitor",
        "corners of the kit, and typ stands for their typical models.",
        "",
    ]
    lines += list_table([["corner", "process, supplies, temperature and passives"]]
                        + [[corner["name"], corner_label(corner)] for corner in corners], [20, 80])
    lines += [
        "",
        "2 Figures",
        "=========",
        "",
        "The table below gives each figure that a block bench prints at every corner. A figure",
        "outside its target is marked miss. A dash in the target column means that the figure is",
        "recorded and not judged, and a target at tt is a budget stated for the typical corner only.",
        "Note that the driver bench holds vhn at 1.8 V and vlp at vdd - 1.5 V, and the follower and",
        "mux benches take their sink bias from ideal 10 uA sources, so those figures do not follow",
        "the levels and bias blocks over the corners.",
        "",
    ]
    header = ["bench", "figure", "unit", "target"] + names
    rows = [header]
    for figure in FIGURES:
        row = [figure.bench, figure.name, figure.unit or "-", figure.target()]
        for corner in names:
            value = results[figure.bench, figure.name, corner]
            if isinstance(value, float):
                row.append(number(value) + (" miss" if figure.misses(corner, value) else ""))
            else:
                row.append(f"not measured: {value}")
        rows.append(row)
    lines += list_table(rows, [7, 12, 4, 9] + [8] * len(names))
    lines += [
        "",
        "3 Targets",
        "=========",
        "",
        "Each target and the figure's meaning are given in the table below.",
        "",
    ]
    lines += list_table([["figure", "target", "meaning and basis"]]
                        + [[f"{figure.bench} {figure.name}", figure.target(), figure.basis] for figure in FIGURES],
                        [25, 15, 60])
    misses, typical, missing = [], [], []
    for figure in FIGURES:
        for corner in names:
            value = results[figure.bench, figure.name, corner]
            unit = f" {figure.unit}" if figure.unit else ""
            if isinstance(value, float) and figure.misses(corner, value):
                line = f"- {figure.bench} {figure.name} at {corner}: {number(value)}{unit} against {figure.target(unit=True)}."
                (typical if corner == "tt" else misses).append(line)
            elif not isinstance(value, float):
                missing.append(f"- {figure.bench} {figure.name} at {corner}: {value}.")
    lines += ["", "4 Misses", "========", ""]
    if misses:
        lines += ["The figures below miss their targets at the crossings.", ""] + misses
    else:
        lines += ["No figure misses its target at the crossings."]
    if typical:
        lines += ["", "The figures below already miss their targets at tt.", ""] + typical
    if missing:
        lines += ["", "The figures below were not measured.", ""] + missing
    return "\n".join(lines) + "\n", misses + typical, missing


def main(config_path, folder, target):
    config = tomllib.loads((ROOT / config_path).read_text())
    corners = config.get("corner", [])
    if not corners:
        raise SystemExit(f"crossings_table: no corners in {config_path}")
    folder = ROOT / folder
    if not folder.is_dir():
        raise SystemExit(f"crossings_table: no run folder {folder}")
    results, minutes = measure(folder, [corner["name"] for corner in corners])
    text, misses, missing = document(config_path, corners, results, minutes, run_facts(folder))
    (ROOT / target).write_text(text)
    print(f"crossings_table: {target} written, {len(misses)} misses, {len(missing)} figures not measured")
    for line in misses + missing:
        print(line)
    return 1 if missing else 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: crossings_table.py CONFIG RUN_FOLDER TARGET.rst")
    sys.exit(main(*sys.argv[1:]))
