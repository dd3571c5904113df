# ==============================================================================
# benches.py         figures of each transient bench
# ==============================================================================
"""Each function takes a table and the bench's timing, and returns {figure: value}."""

import math

import numpy as np

from . import fit, timing
from .table import MeasureError

NOMINAL_HELD_CM = 1.75


def _samples(table, start, stop, steps=False, after=0):
    found = timing.read_out(table, timing.in_span(timing.windows(table), start, stop))
    kept = found if steps else timing.without_steps(found, after)
    good = [sample for sample in kept if sample.chan_ok and math.isfinite(sample.out)]
    return good, found


def _channels(samples):
    channels = {}
    for sample in samples:
        x, y = channels.setdefault(sample.cell, ([], []))
        x.append(sample.mean_in)
        y.append(sample.out)
    return channels


def _handover_swing(table, name, edges):
    """Largest move of a node within 1 ns of each window edge, from its level 1.5 ns before."""
    worst, counted = 0.0, 0
    for edge in edges:
        before = timing.value_at(table, name, edge - 1.5e-9)
        inside = (table["time"] > edge - 1e-9) & (table["time"] < edge + 1e-9)
        if np.any(inside):
            worst = max(worst, float(np.max(np.abs(table[name][inside] - before))))
            counted += 1
    if counted == 0:
        raise MeasureError(f"no window edge with points of {name} around it")
    return worst


def _cycle_ripple(table, name, start, stop, cycle=40e-9):
    worst, begin, counted = 0.0, start, 0
    while begin + cycle <= stop:
        inside = (table["time"] >= begin) & (table["time"] < begin + cycle)
        if np.any(inside):
            worst = max(worst, float(np.ptp(table[name][inside])))
            counted += 1
        begin += cycle
    if counted == 0:
        raise MeasureError(f"no whole cycle of {name} between {start:g} s and {stop:g} s")
    return worst


def ramp(table, start, slots, slot=10e-9):
    stop = start + slots * slot
    good, found = _samples(table, start, stop)
    x = [sample.mean_in for sample in good]
    y = [sample.out for sample in good]
    figures = {"fn_samples": len(found), "fn_bad_samples": fit.bad_samples(x, y, slots)}
    channels = _channels(good)
    if len(channels) < timing.CELLS:
        raise MeasureError(f"only channels {sorted(channels)} were read out")
    figures["inl_pct"] = fit.inl_pct(channels)
    figures["ch_offset_max_pct"], figures["ch_gain_max_pct"] = fit.channel_spread(channels)
    figures["gain"] = fit.line(x, y)[0]
    cms = [sample.held_cm for sample in good if math.isfinite(sample.held_cm)]
    if cms:
        figures["cm_dev_mv"] = 1e3 * max(abs(cm - NOMINAL_HELD_CM) for cm in cms)
        figures["held_cm_v"] = float(np.mean(cms))
    edges = [sample.start for sample in found]
    for name in ("yp", "yn", "zp", "zn"):
        if name in table:
            figures[f"{name}_handover_mv"] = 1e3 * _handover_swing(table, name, edges)
    if "yp" in table and "yn" in table:
        inside = (table["time"] > start) & (table["time"] < stop)
        figures["y_min_v"] = float(min(np.min(table["yp"][inside]), np.min(table["yn"][inside])))
    if all(name in table for name in ("zp", "zn", "vdd")):
        inside = (table["time"] > start) & (table["time"] < stop)
        figures["vdd_z_min_v"] = float(min(np.min(table["vdd"][inside] - table[name][inside]) for name in ("zp", "zn")))
    for name in ("vhn", "vlp", "vrst"):
        if name in table:
            figures[f"{name}_ripple_mv"] = 1e3 * _cycle_ripple(table, name, start, stop)
    return figures


def sine40(table, dc_start, dc_slots, sine_start, sine_slots, frequency=40e6, slot=10e-9):
    """DC gain of each channel from a +level, -level segment, then the sine amplitude through the same gains."""
    dc, _ = _samples(table, dc_start, dc_start + dc_slots * slot)
    gains = {}
    for cell, (x, y) in _channels(dc).items():
        gains[cell] = fit.line(x, y)
    if len(gains) < timing.CELLS:
        raise MeasureError(f"DC gains found for channels {sorted(gains)} only")
    wave, _ = _samples(table, sine_start, sine_start + sine_slots * slot)
    centres = [sample.centre for sample in wave]
    referred = [(sample.out - gains[sample.cell][1]) / gains[sample.cell][0] for sample in wave]
    amplitude, _, _ = fit.sine(centres, referred, frequency)
    inside = (table["time"] > sine_start) & (table["time"] < sine_start + sine_slots * slot)
    source, _, _ = fit.sine(table["time"][inside], table["vin"][inside], frequency)
    measured = 20 * math.log10(amplitude / source)
    return {"gain_db": measured, "gain_err_db": measured - fit.boxcar_db(frequency, slot), "sine_samples": len(wave)}


def mismatch(table, start, slots, slot=10e-9):
    """Each channel's offset (at zero input) and gain from one line through its samples at two or more levels.

    The window after each level change is left out with the step's own window.
    """
    good, _ = _samples(table, start, start + slots * slot, after=1)
    channels = _channels(good)
    offsets, gains = [], []
    for cell in range(timing.CELLS):
        x, y = channels.get(cell, ([], []))
        if len({round(value, 2) for value in x}) < 2:
            raise MeasureError(f"channel {cell} lacks two distinct input levels")
        gain, offset = fit.line(x, y)
        gains.append(gain)
        offsets.append(offset)
    mean_gain = float(np.mean(gains))
    figures = {"offset_dev_pct": fit.deviation_of_first(np.array(offsets) / mean_gain, fit.FULL_SCALE),
               "gain_dev_pct": fit.deviation_of_first(gains, mean_gain)}
    for cell in range(timing.CELLS):
        figures[f"offset_ch{cell}_pct"] = 100 * offsets[cell] / mean_gain / fit.FULL_SCALE
        figures[f"gain_ch{cell}_pct"] = 100 * (gains[cell] - mean_gain) / mean_gain
    return figures


def droop(table, start, slots, slot=10e-9, hold=20e-9, margin=0.5e-9):
    """Change of the held differential value from the window's end to the end of the hold."""
    found = timing.in_span(timing.windows(table), start, start + slots * slot)
    worst, counted, cm = 0.0, 0, 0.0
    for sample in found:
        first, last = sample.end + margin, sample.end + hold - margin
        if last > table["time"][-1]:
            continue
        mean_in = timing.window_mean(table, "vin", sample.start, sample.end)
        held = [timing.value_at(table, f"cp{sample.cell}", when) - timing.value_at(table, f"cn{sample.cell}", when) for when in (first, last)]
        if abs(mean_in) < 0.1:
            raise MeasureError("droop needs a large input")
        gain = held[0] / mean_in
        common = 0.5 * (timing.value_at(table, f"cp{sample.cell}", first) + timing.value_at(table, f"cn{sample.cell}", first))
        cm = max(cm, abs(common - NOMINAL_HELD_CM))
        worst = max(worst, abs(held[1] - held[0]) / abs(gain))
        counted += 1
    if counted < timing.CELLS:
        raise MeasureError(f"only {counted} holds measured")
    return {"droop_pct": 100 * worst / fit.FULL_SCALE, "droop_holds": counted, "cm_dev_mv": 1e3 * cm}


def settle(table, alternate_start, steady_start, slots, slot=10e-9):
    """Read-out error after a full-scale step between channels, against the same channel's read-out with no step.

    Both read-outs are compared through the held value, so the input windows' edges do not enter.
    """
    stepped, _ = _samples(table, alternate_start, alternate_start + slots * slot, steps=True)
    steady, _ = _samples(table, steady_start, steady_start + slots * slot)
    if not stepped or not steady:
        raise MeasureError("settle found no stepped or no steady read-out")
    if any(not math.isfinite(sample.held_diff) for sample in stepped + steady):
        raise MeasureError("settle needs the held nodes")
    mux_gain, _ = fit.line([sample.held_diff for sample in stepped], [sample.out for sample in stepped])
    total_gain, _ = fit.line([sample.mean_in for sample in steady + stepped], [sample.out for sample in steady + stepped])
    worst, counted = 0.0, 0
    for cell in range(timing.CELLS):
        after_step = [sample for sample in stepped if sample.cell == cell and sample.held_diff * steady[0].held_diff > 0]
        calm = [sample for sample in steady if sample.cell == cell]
        if not after_step or not calm:
            continue
        reference = calm[-1]
        for sample in after_step:
            expected = reference.out + mux_gain * (sample.held_diff - reference.held_diff)
            worst = max(worst, abs(sample.out - expected) / abs(total_gain))
        counted += 1
    if counted < 2:
        raise MeasureError(f"only {counted} channels saw both a step and a steady read-out")
    return {"err_pct": 100 * worst / fit.FULL_SCALE, "settle_channels": counted}


def _segments(samples):
    """Runs of consecutive clean samples between input steps, in time order."""
    runs, current = [], []
    for sample in sorted(samples, key=lambda sample: sample.start):
        if sample.steep >= timing.STEP_SLOPE:
            if current:
                runs.append(current)
            current = []
        else:
            current.append(sample)
    if current:
        runs.append(current)
    return runs


def residue(table, start, slots, slot=10e-9, before=0.5e-9):
    """Held-node residue of the previous sample, and the read-out error after a full-scale step.

    cp - cn just before a window that follows a sample of the other sign is compared with the
    same just before a window of that cell that follows a sample of the same sign, for every
    cell at every sign change, and referred to the input through the held gain.
    """
    stop = start + slots * slot
    found = timing.read_out(table, timing.in_span(timing.windows(table), start, stop))
    if any(f"c{side}{cell}" not in table for side in "pn" for cell in range(timing.CELLS)):
        raise MeasureError("residue needs the held nodes")
    clean = [sample for sample in found if sample.steep < timing.STEP_SLOPE and abs(sample.mean_in) > 0.05]
    held = [sample for sample in clean if math.isfinite(sample.held_diff)]
    held_gain, _ = fit.line([sample.mean_in for sample in held], [sample.held_diff for sample in held])

    # held difference before each window, by the signs around it
    after_other, after_same = [], {}
    for cell in range(timing.CELLS):
        mine = [sample for sample in found if sample.cell == cell]
        for previous, this in zip(mine, mine[1:]):
            if this.start - previous.start > 1.5 * timing.CELLS * slot or previous not in clean or this not in clean:
                continue
            when = this.start - before
            entry = (cell, this.start, math.copysign(1, this.mean_in),
                     timing.value_at(table, f"cp{cell}", when) - timing.value_at(table, f"cn{cell}", when))
            if previous.mean_in * this.mean_in < 0:
                after_other.append(entry)
            else:
                after_same.setdefault((cell, entry[2]), []).append(entry)
    cells = {entry[0] for entry in after_other}
    if len(cells) < timing.CELLS:
        raise MeasureError(f"only cells {sorted(cells)} saw a clean sign change")
    worst = 0.0
    for cell, when, sign, value in after_other:
        references = after_same.get((cell, sign))
        if not references:
            raise MeasureError(f"cell {cell} has no window after a sample of the same sign")
        nearest = min(references, key=lambda entry: abs(entry[1] - when))
        worst = max(worst, abs(value - nearest[3]) / abs(held_gain))

    # read-out error of the first window after each step, and the drift after it
    shown = [sample for sample in clean if sample.chan_ok and math.isfinite(sample.out)]
    runs = [[sample for sample in run if sample in shown] for run in _segments(found)]
    first = [run[0] for run in runs[1:] if run]
    settled = [runs[0]] + [run[1:] for run in runs[1:]]
    gain, _ = fit.line([sample.mean_in for part in settled for sample in part],
                       [sample.out for part in settled for sample in part])
    if not first:
        raise MeasureError("no read-out after a step")
    step = 0.0
    for sample in first:
        alike = [other.out for part in settled for other in part
                 if other.cell == sample.cell and other.mean_in * sample.mean_in > 0]
        if not alike:
            raise MeasureError(f"cell {sample.cell} has no settled read-out at the level after a step")
        step = max(step, abs(sample.out - float(np.mean(alike))) / abs(gain))
    drifts = [np.ptp([sample.out for sample in part if sample.cell == cell]) / abs(gain)
              for part in settled for cell in range(timing.CELLS)
              if sum(sample.cell == cell for sample in part) > 1]
    if not drifts:
        raise MeasureError("no channel read out twice at one level")
    return {"residue_pct": 100 * worst / fit.FULL_SCALE, "residue_pairs": len(after_other),
            "step_error_pct": 100 * step / fit.FULL_SCALE, "tail_pct": 100 * float(max(drifts)) / fit.FULL_SCALE}


def step_memory(table, windows=3, margin=0.5e-9):
    """Held-value error of the first windows after a full-scale step, each against its cell's next window.

    The input steps once, inside a window. Window n after it is compared with the same
    cell's window one cycle later, at the same level, through the held difference
    h = cn - cp just after each window. A positive error lies beyond the settled value
    in the direction of the step. Figures are referred to the input, in % of full scale.
    """
    time, vin = table["time"], table["vin"]
    if any(f"c{side}{cell}" not in table for side in "pn" for cell in range(timing.CELLS)):
        raise MeasureError("step_memory needs the held nodes")
    middle = 0.5 * (float(np.max(vin)) + float(np.min(vin)))
    steps = np.concatenate((timing.crossings(time, vin, middle, True), timing.crossings(time, vin, middle, False)))
    if len(steps) != 1 or np.ptp(vin) < 0.5 * fit.FULL_SCALE:
        raise MeasureError(f"the input crosses mid-swing {len(steps)} times, where one full-scale step is needed")
    step = float(steps[0])
    direction = math.copysign(1.0, float(vin[-1] - vin[0]))
    found = timing.windows(table)
    stepped = [index for index, sample in enumerate(found) if sample.start < step < sample.end]
    if not stepped:
        raise MeasureError("the step falls between windows")

    def held(sample):
        when = sample.end + margin
        return timing.value_at(table, f"cn{sample.cell}", when) - timing.value_at(table, f"cp{sample.cell}", when)

    figures = {}
    for number, name in enumerate(("first", "second", "third", "fourth")[:int(windows)], 1):
        index = stepped[0] + number
        if index + timing.CELLS >= len(found) or found[index + timing.CELLS].end + margin > time[-1]:
            raise MeasureError(f"the run ends before the {name} window after the step is seen again")
        sample, settled = found[index], found[index + timing.CELLS]
        if settled.cell != sample.cell:
            raise MeasureError(f"the windows after the step do not run through the cells in turn at {sample.start:g} s")
        level = timing.window_mean(table, "vin", settled.start, settled.end)
        if abs(level) < 0.1 * fit.FULL_SCALE:
            raise MeasureError("the level after the step is too small to give the held gain")
        gain = held(settled) / level
        figures[f"step_{name}_pct"] = 100 * direction * (held(sample) - held(settled)) / gain / fit.FULL_SCALE
    return figures


# ------------------------------------------------------------------------------
# Slot register stand-in against the sequencer
# ------------------------------------------------------------------------------

def slots(table, level=0.6):
    """Edge times of the stand-in's outputs against the sequencer's, in ps.

    Columns a0..a3 (slot), p0..p3 (rst_ph) and c0, c1 (chan) come from the
    sequencer, b, q and d from the slot register stand-in, and e0..e3 from the
    slot sources stand-in, which shares the register's phases. The slot figure
    that moves windows is the spread of the slot edge differences about their
    mean.
    """
    time = table["time"]

    def differences(ours, theirs):
        found = []
        for rising in (True, False):
            mine = timing.crossings(time, table[ours], level, rising)
            other = timing.crossings(time, table[theirs], level, rising)
            if len(mine) != len(other) or len(mine) == 0:
                raise MeasureError(f"{theirs} has {len(other)} {'rising' if rising else 'falling'} edges where {ours} has {len(mine)}")
            found.extend(other - mine)
        return np.array(found)

    slot = np.concatenate([differences(f"a{k}", f"b{k}") for k in range(4)])
    sources = np.concatenate([differences(f"a{k}", f"e{k}") for k in range(4)])
    phase = np.concatenate([differences(f"p{k}", f"q{k}") for k in range(4)])
    chan = np.concatenate([differences(f"c{k}", f"d{k}") for k in range(2)])
    shift = float(np.mean(slot))
    return {
        "slot_shift_ps": 1e12 * shift,
        "slot_skew_ps": 1e12 * float(np.max(np.abs(slot - shift))),
        "phase_ps": 1e12 * float(np.max(np.abs(phase))),
        "chan_ps": 1e12 * float(np.max(np.abs(chan))),
        "source_slot_ps": 1e12 * float(np.max(np.abs(sources))),
    }
