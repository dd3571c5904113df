# ==============================================================================
# timing.py          windows and read-out instants
# ==============================================================================
"""Finds each integration window from the N-steer gates and the read-out that shows it."""

from dataclasses import dataclass

import numpy as np

from .table import MeasureError

CELLS = 4
READOUT_DELAY = 8e-9
STEP_SLOPE = 1e9
STEP_GUARD = 0.5e-9


@dataclass
class Sample:
    cell: int
    start: float
    end: float
    mean_in: float = float("nan")
    readout_time: float = float("nan")
    out: float = float("nan")
    held_cm: float = float("nan")
    held_diff: float = float("nan")
    steep: float = 0.0
    chan_ok: bool = False

    @property
    def centre(self):
        return 0.5 * (self.start + self.end)


def crossings(time, value, level, rising):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1]] if rising else index[~above[index + 1]]
    share = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + share * (time[index + 1] - time[index])


def nearest(times, target, within):
    if len(times) == 0:
        return None
    best = times[np.argmin(np.abs(times - target))]
    return best if abs(best - target) <= within else None


def windows(table):
    """Each cell's windows. An edge is the midpoint of the handover between two cells' N-steer gates."""
    time = table["time"]
    gates = [table[f"in{cell}"] for cell in range(CELLS)]
    level = 0.5 * max(float(np.max(gate)) for gate in gates)
    if level < 0.2:
        raise MeasureError("the N-steer gates never switch")
    rises = [crossings(time, gate, level, True) for gate in gates]
    falls = [crossings(time, gate, level, False) for gate in gates]
    found = []
    for cell in range(CELLS):
        before, after = (cell - 1) % CELLS, (cell + 1) % CELLS
        for rise in rises[cell]:
            later = falls[cell][falls[cell] > rise]
            if len(later) == 0:
                continue
            fall = later[0]
            other_fall = nearest(falls[before], rise, 2e-9)
            other_rise = nearest(rises[after], fall, 2e-9)
            start = rise if other_fall is None else 0.5 * (rise + other_fall)
            end = fall if other_rise is None else 0.5 * (fall + other_rise)
            found.append(Sample(cell, start, end))
    return sorted(found, key=lambda sample: sample.start)


def value_at(table, name, when):
    return float(np.interp(when, table["time"], table[name]))


def window_mean(table, name, start, end):
    time, value = table["time"], table[name]
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points) / (end - start))


def read_out(table, samples, vddl=None):
    """Fills each sample's input mean, its read-out 8 ns after the select edge, and the held common mode."""
    time = table["time"]
    selects = [table[f"sel{cell}"] for cell in range(CELLS)]
    level = 0.5 * max(float(np.max(select)) for select in selects)
    select_rises = [crossings(time, select, level, True) for select in selects]
    logic = 0.5 * max(float(np.max(table["chan0"])), float(np.max(table["chan1"])), 0.5)
    slope = np.abs(np.diff(table["vin"]) / np.diff(time))
    for sample in samples:
        sample.mean_in = window_mean(table, "vin", sample.start, sample.end)
        near = (time[1:] > sample.start - STEP_GUARD) & (time[:-1] < sample.end + STEP_GUARD)
        sample.steep = float(np.max(slope[near])) if np.any(near) else 0.0
        rises = select_rises[sample.cell]
        edges = rises[(rises > sample.end - 2e-9) & (rises < sample.end + 2e-9)]
        if len(edges) == 0:
            continue
        sample.readout_time = float(edges[0]) + READOUT_DELAY
        if sample.readout_time > time[-1]:
            sample.readout_time = float("nan")
            continue
        sample.out = value_at(table, "vout", sample.readout_time)
        chan = int(value_at(table, "chan0", sample.readout_time) > logic) + 2 * int(value_at(table, "chan1", sample.readout_time) > logic)
        sample.chan_ok = chan == sample.cell
        if f"cp{sample.cell}" in table:
            positive = value_at(table, f"cp{sample.cell}", sample.readout_time)
            negative = value_at(table, f"cn{sample.cell}", sample.readout_time)
            sample.held_cm = 0.5 * (positive + negative)
            sample.held_diff = positive - negative
    return samples


def in_span(samples, start, stop):
    return [sample for sample in samples if start <= sample.centre <= stop]


def without_steps(samples, after=0):
    """Samples whose window holds no input step, less the `after` windows that follow each step.

    A window that holds a step has a mean that rests on where its edge lies, and the front end
    is still settling from the step in the window after it.
    """
    kept, skip = [], 0
    for sample in sorted(samples, key=lambda sample: sample.start):
        if sample.steep >= STEP_SLOPE:
            skip = after
        elif skip:
            skip -= 1
        else:
            kept.append(sample)
    return kept
