# ==============================================================================
# model_bench.py     model parameters from block runs, then model against transistors
# ==============================================================================
"""Runs as the command of the model bench, in the project's root, with signoff's SIGNOFF_* variables.

Prints err_pct (largest difference of the 16 sampled values of the 16-step ramp, model against
transistors) and sfdr_db (the model's spectrum for a coherent input near 12.5 MHz).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model, table  # noqa: E402
from measure.table import MeasureError  # noqa: E402

# the ramp's sampled windows start after the first window after reset
RAMP_START = 50e-9
RAMP_SAMPLES = 16

# coherent sine: 127 cycles in 1024 samples at 100 MS/s, 12.40234375 MHz
SINE_SAMPLES = 1024
SINE_CYCLES = 127
SINE_AMPLITUDE = 0.5
SINE_START = 50e-9
RATE = 100e6

# held-out sine: 5 cycles in 128 read-outs, 3.90625 MHz
HELDOUT_SAMPLES = 128
HELDOUT_CYCLES = 5

STEP = 10e-12


class BenchError(Exception):
    """A simulation failed or gave nothing to measure."""


# ------------------------------------------------------------------------------
# Decks through the corner's header and the configured netlist
# ------------------------------------------------------------------------------

def deck_lines(path, drop, top=True):
    """The deck with its .include files read in, less the title, .end and the subcircuits in drop."""
    lines = path.read_text().split("\n")
    if top:
        lines = lines[1:]
    text = "\n".join(lines).replace("\n+", " ")
    skipping = None
    for line in text.split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if skipping:
            if first == ".ends":
                skipping = None
            continue
        if first == ".subckt" and len(words) > 1 and words[1].lower() in drop:
            skipping = words[1]
            continue
        if first in (".include", ".inc"):
            yield from deck_lines((path.parent / words[1].strip("\"'")).resolve(), drop, top=False)
            continue
        if top and first == ".end":
            continue
        yield line


def write_deck(source, folder, drop):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    corner = [f".param vdd={os.environ['SIGNOFF_VDD']}"]
    corner += [f".param {name[8:].lower()}={value}" for name, value in os.environ.items()
               if name == "SIGNOFF_VDDL"]
    body = [f"* {source.stem} for the model bench", f'.include "{header}"', f'.include "{netlist}"',
            *deck_lines(source, drop), *corner,
            ".param " + " ".join(f"model_spare{n}=0" for n in range(100)), ".end", ""]
    deck = folder / f"{source.stem}.sp"
    deck.write_text("\n".join(body))
    return deck


ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                    r"failed!|= +failed", re.M)


def simulate(source, folder, drop):
    """Run one deck in its own folder; its printed figures as {name: value}."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = write_deck(source, folder, drop)
    log = folder / "run.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERRORS.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice on {source.name}: {reason}; see {log}")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) += +(\S+)\s*$", text):
        try:
            figures[name.lower()] = float(value)
        except ValueError:
            pass
    return figures


def figure(figures, name, bench):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{bench} printed no {name}")
    return figures[name]


# ------------------------------------------------------------------------------
# Model runs in Icarus
# ------------------------------------------------------------------------------

def crossing_events(data, names, kind, level):
    """(time, kind, bits) at every crossing of each named logic line, the bits holding every line's state after it."""
    time = data["time"]
    crossings = []
    for bit, name in enumerate(names):
        value = data[name]
        above = value > level
        for index in np.nonzero(above[1:] != above[:-1])[0]:
            share = (level - value[index]) / (value[index + 1] - value[index])
            crossings.append((float(time[index] + share * (time[index + 1] - time[index])), bit, bool(above[index + 1])))
    word = sum(int(data[name][0] > level) << bit for bit, name in enumerate(names))
    events = [(0.0, kind, word)]
    for when, bit, high in sorted(crossings):
        word = word | (1 << bit) if high else word & ~(1 << bit)
        events.append((when, kind, word))
    return events


def run_model(folder, params, events, name, extra=()):
    """Write the events, run the model, and return [(time, differential output, shown cell)]."""
    events_file, samples_file = folder / f"{name}.events", folder / f"{name}.samples"
    events = sorted(events, key=lambda event: (round(event[0] * 1e12), event[1]))
    events_file.write_text("".join(f"{1e9 * when:.4f} {kind} {number:.9g}\n" for when, kind, number in events))
    binary = folder / "model.vvp"
    if not binary.exists():
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/mooringhold.sv"),
                                   str(ROOT / "model/model_tb.sv")], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog: {compiled.stderr.strip()}")
    with open(folder / f"{name}.log", "w") as out:
        done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", f"+events={events_file}",
                               f"+samples={samples_file}", *extra], stdout=out, stderr=subprocess.STDOUT)
    log = (folder / f"{name}.log").read_text()
    if done.returncode != 0 or re.search(r"(?i)fatal|error", log):
        raise BenchError(f"the model run {name} failed; see {folder / name}.log")
    rows = [line.split() for line in samples_file.read_text().split("\n") if line.strip()]
    return [(1e-9 * float(when), float(value), int(shown)) for when, value, shown in rows]


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cell_list():
    """The blocks that signoff supplies in $SIGNOFF_NETLIST; the decks' own copies of them are dropped."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    names = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    if not names:
        raise BenchError("$SIGNOFF_NETLIST defines no subcircuit")
    return names


def parameters(run, drop):
    benches = ROOT / "benches"
    front = simulate(benches / "front_dc.sp", run / "front_dc", drop)
    params = model.transconductor(table.read(run / "front_dc/front_dc.dat", ["vd", "idiff"]))

    simulate(benches / "front_step.sp", run / "front_step", drop)
    step = model.front_step(table.read(run / "front_step/front_step.dat", ["vin", "idiff"]))
    params |= {name: step[name] for name in ("front_delay_ns", "front_fast_ns", "front_slow_ns", "front_slow_share")}

    reset = simulate(benches / "reset_tau.sp", run / "reset_tau", drop)
    params["reset_tau_ns"] = figure(reset, "reset_tau_ns", "reset_tau")

    simulate(benches / "droop.sp", run / "droop", drop)
    droop = table.read(run / "droop/droop.dat", ["vin", "vout", "outp", "outn", "chan0", "chan1"] + [f"{name}{k}" for name in
                       ("in", "sel", "cp", "cn", "slot", "rst_ph", "rb") for k in range(4)])

    def current(v):
        return params["gm_i0"] + params["gm_g1"] * v + params["gm_g2"] * v * v + params["gm_g3"] * v ** 3

    params |= model.cells(droop, current, RAMP_START)

    mux = simulate(benches / "mux.sp", run / "mux", drop)
    params |= model.mux_transfer(table.read(run / "mux/mux_dc.dat", ["x", "y"]))
    mux_bench_gain = params["mux_o1"]
    params["mux_o1"] = model.mux_gain_in_circuit(droop, RAMP_START, params)
    settle_ns = 8.0 - params["select_delay_ns"]
    params["mux_tau_ns"] = model.mux_tau_ns(figure(mux, "step_mv", "mux"), figure(mux, "settle_err_uv", "mux"), settle_ns)
    diagnostics = {"gm_d_us": figure(front, "gm_d_us", "front_dc"), "front_lag_ns": step["front_lag_ns"],
                   "front_lag_full_ns": step["front_lag_full_ns"], "mux_gain": figure(mux, "mux_gain", "mux"),
                   "mux_bench_o1": mux_bench_gain}
    return params, diagnostics


def write_params(path, params, source):
    lines = [f"# {source}", f"# corner {os.environ.get('SIGNOFF_CORNER', '')}"]
    lines += [f"{name:18s} {value:.9g}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def compare(run, drop, params_file, name, count):
    """A whole-circuit run of the named deck, and the model on its input, slot lines and reset phases.

    Returns the transistors' samples (cell, read-out time, window mean, output), the model's
    outputs at the same read-out times, and the run's table.
    """
    simulate(ROOT / f"benches/{name}.sp", run / name, drop)
    data = table.read(run / f"{name}/{name}.dat", ["vin", "vout", "chan0", "chan1"] + [f"{line}{k}" for line in
                      ("slot", "rst_ph", "in", "sel") for k in range(4)])
    samples = model.transistor_samples(data, RAMP_START, count)
    vddl = max(float(np.max(data[f"slot{k}"])) for k in range(4))
    grid = np.arange(0, data["time"][-1], STEP)
    events = [(float(when), 0, float(value)) for when, value in zip(grid, np.interp(grid, data["time"], data["vin"]))]
    events += crossing_events(data, [f"slot{k}" for k in range(4)], 1, vddl / 2)
    events += crossing_events(data, [f"rst_ph{k}" for k in range(4)], 2, vddl / 2)
    events += [(when, 3, 0) for _, when, _, _ in samples]
    out = run_model(run / "model", params_file, events, name)
    if len(out) != len(samples):
        raise BenchError(f"the model gave {len(out)} read-outs for {len(samples)}")
    rows = [f"{1e9 * when:9.3f} {cell} {mean_in:+.6f} {value:+.6f} {mine[1]:+.6f}"
            for (cell, when, mean_in, value), mine in zip(samples, out)]
    (run / f"model/{name}.compare").write_text("# read-out ns, cell, window mean V, transistors V, model V\n" + "\n".join(rows) + "\n")
    return samples, [value for _, value, _ in out], data


def agreement(samples, values):
    """err_pct of the model's values against the transistors' samples, referred to the input by the transistors' gain."""
    gain, _ = np.polyfit([one[2] for one in samples], [one[3] for one in samples], 1)
    return model.agreement_pct([one[3] for one in samples], values, gain), float(gain)


def sine(run, params_file, data, samples):
    """The model alone, for a coherent sine, with the slot and reset timing of the ramp's last cycle."""
    slots = crossing_events(data, [f"slot{k}" for k in range(4)], 1, 0.5 * max(float(np.max(data[f"slot{k}"])) for k in range(4)))
    phases = crossing_events(data, [f"rst_ph{k}" for k in range(4)], 2, 0.5 * max(float(np.max(data[f"slot{k}"])) for k in range(4)))
    period = 40e-9
    last = data["time"][-1] - 2e-9
    cycle = [event for event in slots + phases if last - period <= event[0] < last]
    if len(cycle) < 8:
        raise BenchError("the ramp's last cycle holds too few slot and reset edges")

    # read-out instants after the rise of the slot that shows each cell, as in the ramp
    rises = {}
    for when, _, word in slots:
        rises.setdefault(word, []).append(when)
    offsets = []
    for cell, when, _, _ in samples:
        before = [edge for edge in rises.get(1 << ((cell + 2) % 4), []) if edge < when]
        offsets.append(when - before[-1])
    readout = float(np.mean(offsets))

    # the last cycle repeated from the start of the run
    base = cycle[0][0]
    first = base - period * math.floor(base / period)
    stop = SINE_START + (SINE_SAMPLES + 8) / RATE + 20e-9
    events, shift = [], 0
    while first + shift * period < stop:
        for when, kind, word in cycle:
            moved = when - base + first + shift * period
            events.append((moved, kind, word))
            if kind == 1 and word in (1, 2, 4, 8):
                events.append((moved + readout, 3, 0))
        shift += 1
    frequency = SINE_CYCLES / SINE_SAMPLES * RATE
    extra = [f"+sine_hz={frequency:.9g}", f"+sine_v={SINE_AMPLITUDE}", f"+sine_ns={1e9 * SINE_START}"]
    out = run_model(run / "model", params_file, events, "sine", extra)
    values = [value for when, value, _ in out if when > SINE_START + 30e-9][:SINE_SAMPLES]
    if len(values) < SINE_SAMPLES:
        raise BenchError(f"the sine run gave {len(values)} samples for {SINE_SAMPLES}")
    return model.sfdr_db(values, SINE_CYCLES), frequency


def main(argv):
    run = Path(os.environ["SIGNOFF_DIR"])
    drop = cell_list()
    params, diagnostics = parameters(run, drop)
    params_file = run / "model.params"
    write_params(params_file, params, f"model bench at {os.environ.get('SIGNOFF_CORNER', '')}")
    (run / "model").mkdir(exist_ok=True)
    for name, value in diagnostics.items():
        print(f"{name} = {value:.6g}")

    # held-out check: a sine through the whole circuit, which no parameter was taken from
    if argv == ["heldout"]:
        samples, values, _ = compare(run, drop, params_file, "sine_heldout", HELDOUT_SAMPLES)
        error, gain = agreement(samples, values)
        print(f"path_gain = {gain:.6g}")
        print(f"heldout_err_pct = {error:.6g}")
        print(f"heldout_sfdr_transistors_db = {model.sfdr_db([one[3] for one in samples], HELDOUT_CYCLES):.6g}")
        print(f"heldout_sfdr_model_db = {model.sfdr_db(values, HELDOUT_CYCLES):.6g}")
        return
    if argv:
        raise BenchError(f"unknown arguments {argv}")

    samples, values, data = compare(run, drop, params_file, "ramp16", RAMP_SAMPLES)
    error, gain = agreement(samples, values)
    sfdr, frequency = sine(run, params_file, data, samples)
    print(f"path_gain = {gain:.6g}")
    print(f"err_pct = {error:.6g}")
    print(f"sfdr_mhz = {1e-6 * frequency:.9g}")
    print(f"sfdr_db = {sfdr:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
