# ==============================================================================
# test_measure.py     known-answer tests of the measure package
# ==============================================================================

import math
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import benches, fit, table, timing  # noqa: E402
from measure.table import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

TICK = 50e-12
SLOT_TICKS = 200
SLOT = SLOT_TICKS * TICK
FIRST_EDGE = 200
GATE_HIGH = 1.8
SELECT_HIGH = 3.3
LOGIC_HIGH = 1.2
VRST = 1.75
CELL_GAIN = 0.8
MUX_GAIN = 0.9
PATH_GAIN = CELL_GAIN * MUX_GAIN
READOUT_TICKS = 4 + 160
BOXCAR_40MHZ_DB = 20 * math.log10(math.sin(0.4 * math.pi) / (0.4 * math.pi))

NEEDED = ["vin", "vout", "chan0", "chan1"] + [f"in{cell}" for cell in range(4)] + [f"sel{cell}" for cell in range(4)]
HEADER = (["time", "vin", "vout", "v(chan0)", "v(chan1)"]
          + [f"v(xdut.in{cell})" for cell in range(4)]
          + [f"v(xdut.sel{cell})" for cell in range(4)]
          + [f"v(xdut.c{side}{cell})" for side in "pn" for cell in range(4)])


@dataclass
class Window:
    index: int
    cell: int
    start: float
    end: float
    mean_in: float
    readout: float
    held: float
    out: float


def edge(slot):
    """Tick of the window edge that opens slot."""
    return FIRST_EDGE + slot * SLOT_TICKS


def seconds(ticks):
    return ticks * TICK


def linear(points, ticks):
    where, value = zip(*points)
    return np.interp(ticks, where, value)


def pwl(points):
    """vin(t) from (seconds, volts) corners."""
    where, value = zip(*points)
    return lambda time: np.interp(time, where, value)


def exact_mean(vin, start, end, count=4000):
    points = start + (np.arange(count) + 0.5) * (end - start) / count
    return float(np.mean(vin(points)))


def run(vin, slots, transfer=None, offsets=(0, 0, 0, 0), droop=(0, 0, 0, 0), common=(0, 0, 0, 0),
        extra=None, wrong_chan=(), missing_select=(), residue=(0, 0, 0, 0)):
    """A table shaped like a whole-circuit run: window s belongs to cell s % 4 and is shown in slot s + 1."""
    extra = extra or {}
    transfer = transfer or (lambda cell, x, index: CELL_GAIN * x)
    total = slots + 2
    ticks = np.arange(edge(total) + 1)
    time = seconds(ticks)
    windows = []

    # window means and read-outs
    for index in range(total):
        cell = index % 4
        start, end = edge(index), edge(index + 1)
        mean_in = exact_mean(vin, seconds(start), seconds(end))
        held_full = transfer(cell, mean_in, index)
        readout = end + READOUT_TICKS
        held = held_full - droop[cell] * seconds(readout - end)
        out = MUX_GAIN * held + offsets[cell] + extra.get(index, 0.0)
        windows.append(Window(index, cell, seconds(start), seconds(end), mean_in, seconds(readout), held_full, out))

    # N-steer gates, 0.4 ns overlap centred on each edge
    data = {"time": time, "vin": vin(time)}
    for cell in range(4):
        points = []
        for window in windows[cell::4]:
            rise, fall = edge(window.index) - 4, edge(window.index + 1) + 4
            points += [(rise - 1, 0.0), (rise + 1, GATE_HIGH), (fall - 1, GATE_HIGH), (fall + 1, 0.0)]
        data[f"in{cell}"] = linear(points, ticks)

    # selects, break before make
    for cell in range(4):
        points = [(0, 0.0)]
        for window in windows[cell::4]:
            if window.index in missing_select:
                continue
            rise, fall = edge(window.index + 1) + 4, edge(window.index + 2) - 2
            points += [(rise - 1, 0.0), (rise + 1, SELECT_HIGH), (fall - 1, SELECT_HIGH), (fall + 1, 0.0)]
        data[f"sel{cell}"] = linear(points, ticks)

    # channel index and output
    shown = [3] + [(window.index + 1) % 4 if window.index in wrong_chan else window.cell for window in windows[:-1]]
    for bit in range(2):
        points = [(0, LOGIC_HIGH * ((shown[0] >> bit) & 1))]
        for slot in range(1, total):
            middle = edge(slot) + 2
            points += [(middle - 1, points[-1][1]), (middle + 1, LOGIC_HIGH * ((shown[slot] >> bit) & 1))]
        data[f"chan{bit}"] = linear(points, ticks)
    points = [(0, 0.0)]
    for window in windows[:-1]:
        begin = edge(window.index + 1)
        base = window.out - extra.get(window.index, 0.0)
        points += [(begin + 6, points[-1][1]), (begin + 20, base)]
        readout = edge(window.index + 1) + READOUT_TICKS
        points += [(readout - 12, base), (readout - 10, window.out), (readout + 10, window.out), (readout + 12, base)]
    data["vout"] = linear(points, ticks)

    # held nodes: reset to a share of the last sample, integrate, hold
    for cell in range(4):
        points, last = [], 0.0
        for window in windows[cell::4]:
            index = window.index
            left = residue[cell] * last
            if index >= 1:
                points.append((edge(index - 1) + 10, left))
            points += [(edge(index), left), (edge(index + 1), window.held),
                       (edge(index + 3), window.held - droop[cell] * 2 * SLOT)]
            last = window.held
        difference = linear(points, ticks)
        data[f"cp{cell}"] = VRST + common[cell] + difference / 2
        data[f"cn{cell}"] = VRST + common[cell] - difference / 2
    return data, windows


def write_table(path, data):
    columns = [data["time"], data["vin"], data["vout"], data["chan0"], data["chan1"]]
    columns += [data[f"in{cell}"] for cell in range(4)] + [data[f"sel{cell}"] for cell in range(4)]
    columns += [data[f"c{side}{cell}"] for side in "pn" for cell in range(4)]
    np.savetxt(path, np.column_stack(columns), fmt="%.12e", header=" ".join(HEADER), comments="")
    return path


def bowed(cell, beta):
    """Cell gain with a quadratic bow of beta per volt on one cell."""
    return lambda which, x, index: CELL_GAIN * (x + (beta * x * x if which == cell else 0.0))


# ramp of 64 slots from -0.52 V to +0.52 V over windows 2 to 65
RAMP_START = seconds(edge(2))
RAMP_STEP = 1.04 / 64


def ramp_input(time):
    return np.clip(-0.52 + 1.04 * (time - RAMP_START) / (64 * SLOT), -0.52, 0.52)


def ramp_run(**options):
    return run(ramp_input, 66, **options)


def ramp_figures(data):
    return benches.ramp(data, RAMP_START, 64)


# ------------------------------------------------------------------------------
# table.read
# ------------------------------------------------------------------------------

def good_lines(rows=12):
    lines = ["time v(inp) v(xdut.cp0) vout"]
    lines += [f"{n * 1e-10:.3e} {0.1 * n:.3f} {1.75 + 0.01 * n:.3f} {-0.2 * n:.3f}" for n in range(rows)]
    return lines


def write_lines(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_good_table(tmp_path):
    data = table.read(write_lines(tmp_path / "good.dat", good_lines()), ["inp", "cp0", "vout"])
    assert sorted(data) == ["cp0", "inp", "time", "vout"]
    assert data["time"][3] == pytest.approx(3e-10, rel=1e-12)
    assert data["cp0"][5] == pytest.approx(1.80, rel=1e-12)
    assert data["vout"][11] == pytest.approx(-2.2, rel=1e-12)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        table.read(tmp_path / "absent.dat")


def test_read_headerless_with_bench_columns(tmp_path):
    path = write_lines(tmp_path / "bare.dat", good_lines()[1:])
    with pytest.raises(MeasureError):
        table.read(path, NEEDED)


def test_read_headerless(tmp_path):
    path = write_lines(tmp_path / "bare.dat", good_lines()[1:])
    with pytest.raises(MeasureError):
        table.read(path)


def test_read_ragged_row(tmp_path):
    lines = good_lines()
    lines[6] = lines[6].rsplit(" ", 1)[0]
    with pytest.raises(MeasureError, match=":7:"):
        table.read(write_lines(tmp_path / "ragged.dat", lines))


def test_read_not_a_number(tmp_path):
    lines = good_lines()
    lines[4] = lines[4].replace("1.780", "1.78O")
    with pytest.raises(MeasureError, match="not a number"):
        table.read(write_lines(tmp_path / "garbled.dat", lines))


def test_read_not_finite(tmp_path):
    lines = good_lines()
    lines[4] = lines[4].replace("1.780", "nan")
    with pytest.raises(MeasureError):
        table.read(write_lines(tmp_path / "nan.dat", lines))


def test_read_missing_column(tmp_path):
    with pytest.raises(MeasureError, match="cn0"):
        table.read(write_lines(tmp_path / "good.dat", good_lines()), ["cp0", "cn0"])


def test_read_short_table(tmp_path):
    with pytest.raises(MeasureError):
        table.read(write_lines(tmp_path / "short.dat", good_lines(rows=5)))


def test_read_time_not_rising(tmp_path):
    lines = good_lines()
    lines[3], lines[4] = lines[4], lines[3]
    with pytest.raises(MeasureError):
        table.read(write_lines(tmp_path / "order.dat", lines))


# ------------------------------------------------------------------------------
# timing
# ------------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    # rises in 2 ns and falls in 5 ns, so swapped edges give other times
    time = np.arange(20) * 1e-9
    value = np.interp(np.arange(20), [0, 2, 7, 10, 12, 17], [0, 1, 0, 0, 1, 0])
    rising = timing.crossings(time, value, 0.3, True)
    falling = timing.crossings(time, value, 0.3, False)
    np.testing.assert_allclose(rising, [0.6e-9, 10.6e-9], rtol=0, atol=1e-18)
    np.testing.assert_allclose(falling, [5.5e-9, 15.5e-9], rtol=0, atol=1e-18)


def test_windows_and_read_out():
    data, windows = ramp_run()
    found = timing.read_out(data, timing.windows(data))
    by_start = {round(sample.start / TICK): sample for sample in found}
    for window in windows[1:-2]:
        sample = by_start[round(window.start / TICK)]
        assert sample.cell == window.cell
        assert sample.start == pytest.approx(window.start, abs=1e-15)
        assert sample.end == pytest.approx(window.end, abs=1e-15)
        assert sample.readout_time == pytest.approx(window.readout, abs=1e-15)
        assert sample.mean_in == pytest.approx(window.mean_in, abs=1e-9)
        assert sample.out == pytest.approx(window.out, abs=1e-9)
        assert sample.chan_ok


def test_read_out_missing_select():
    data, windows = ramp_run(missing_select={21})
    found = timing.read_out(data, timing.windows(data))
    sample = next(sample for sample in found if abs(sample.start - windows[21].start) < 1e-12)
    assert not math.isfinite(sample.out)


# ------------------------------------------------------------------------------
# fit
# ------------------------------------------------------------------------------

SYMMETRIC = np.linspace(-0.5, 0.5, 17)
SYMMETRIC_MEAN_SQUARE = 0.09375


def test_line():
    gain, offset = fit.line([-0.4, 0.1, 0.3], [-0.4 * 0.72 + 0.01, 0.1 * 0.72 + 0.01, 0.3 * 0.72 + 0.01])
    assert gain == pytest.approx(0.72, rel=1e-12)
    assert offset == pytest.approx(0.01, rel=1e-12)
    with pytest.raises(MeasureError):
        fit.line([0.2, 0.2, 0.2], [0.1, 0.2, 0.3])


@pytest.mark.parametrize("cell", [0, 3])
@pytest.mark.parametrize("beta", [0.02, -0.02])
def test_inl_pct_quadratic_bow(cell, beta):
    channels = {}
    for which in range(4):
        bow = beta * SYMMETRIC ** 2 if which == cell else 0.0
        channels[which] = (SYMMETRIC, PATH_GAIN * (SYMMETRIC + bow) + 0.003 * which)
    expected = 100 * abs(beta) * (0.25 - SYMMETRIC_MEAN_SQUARE)
    assert fit.inl_pct(channels) == pytest.approx(expected, rel=0.01)
    assert expected == pytest.approx(0.3125)


def test_inl_pct_too_few_samples():
    channels = {cell: (SYMMETRIC, PATH_GAIN * SYMMETRIC) for cell in range(3)}
    channels[3] = ([0.1, 0.2], [0.072, 0.144])
    with pytest.raises(MeasureError):
        fit.inl_pct(channels)


def test_bad_samples():
    x = np.linspace(-0.5, 0.5, 64)
    error = np.zeros(64)
    error[[5, 20, 40, 50, 60]] = [0.02, -0.02, 0.012, -0.008, 0.005]
    y = PATH_GAIN * (x + error) + 0.01
    assert fit.bad_samples(x, y, 64) == 3
    assert fit.bad_samples(x, y, 70) == 9
    assert fit.bad_samples(x[:2], y[:2], 64) == 64


@pytest.mark.parametrize("values, scale, expected", [
    ([1.0, 0.0, 0.0, 0.0], 1.0, 100 * 0.75 * math.sqrt(4 / 3)),
    ([0.0, 0.0, 0.0, 1.0], 1.0, -100 * 0.25 * math.sqrt(4 / 3)),
    ([0.0, 0.0, 0.0, 1.0], 2.0, -50 * 0.25 * math.sqrt(4 / 3)),
    ([-3e-3, 1e-3, 1e-3, 1e-3], 1.0, -0.3 * math.sqrt(4 / 3)),
])
def test_deviation_of_first(values, scale, expected):
    assert fit.deviation_of_first(values, scale) == pytest.approx(expected, rel=1e-9)


def test_deviation_of_first_needs_four():
    with pytest.raises(MeasureError):
        fit.deviation_of_first([1.0, 0.0, 0.0], 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_channel_spread(order):
    # the worst offset is a negative one, the worst gain a positive one
    offsets = [-0.006, 0.001, 0.002, 0.001][::order]
    errors = [0.0, -0.001, 0.0, 0.005][::order]
    channels = {cell: (SYMMETRIC, PATH_GAIN * (1 + errors[cell]) * SYMMETRIC + offsets[cell]) for cell in range(4)}
    mean_gain = PATH_GAIN * (1 + 0.001)
    offset_pct, gain_pct = fit.channel_spread(channels)
    assert offset_pct == pytest.approx(100 * 0.0055 / mean_gain, rel=1e-6)
    assert gain_pct == pytest.approx(100 * 0.004 / 1.001, rel=1e-6)


@pytest.mark.parametrize("phase", [0.7, -2.0])
def test_sine(phase):
    times = 5e-9 + 10e-9 * np.arange(30)
    values = 0.3 * np.sin(2 * math.pi * 40e6 * times + phase) + 0.05
    amplitude, found_phase, offset = fit.sine(times, values, 40e6)
    assert amplitude == pytest.approx(0.3, rel=1e-9)
    assert found_phase == pytest.approx(phase, abs=1e-9)
    assert offset == pytest.approx(0.05, abs=1e-12)


def test_boxcar_db():
    assert fit.boxcar_db(40e6, 10e-9) == pytest.approx(-2.4196, abs=5e-4)
    assert fit.boxcar_db(40e6, 10e-9) == pytest.approx(BOXCAR_40MHZ_DB, abs=1e-12)
    assert fit.boxcar_db(0.0, 10e-9) == 0.0


# ------------------------------------------------------------------------------
# ramp
# ------------------------------------------------------------------------------

def ramp_inl(cell, beta):
    """Input-referred bow about the cell's own line; its 16 inputs are spaced 4 steps apart."""
    x = -0.52 + RAMP_STEP * (np.arange(64)[(np.arange(2, 66) % 4) == cell] + 0.5)
    spacing = 4 * RAMP_STEP
    return 100 * 35 * abs(beta) * spacing ** 2 / (1 + 2 * beta * float(np.mean(x)))


@pytest.mark.parametrize("cell, beta", [(0, 0.02), (3, -0.02), (2, 0.01)])
def test_ramp_inl(cell, beta):
    figures = ramp_figures(ramp_run(transfer=bowed(cell, beta))[0])
    assert figures["inl_pct"] == pytest.approx(ramp_inl(cell, beta), rel=0.01)
    assert figures["fn_samples"] == 64
    assert figures["fn_bad_samples"] == 0


def test_ramp_sample_off():
    push = {30: 0.02 * PATH_GAIN}
    assert ramp_figures(ramp_run(transfer=bowed(1, 0.02), extra=push)[0])["fn_bad_samples"] == 1


def test_ramp_wrong_channel():
    figures = ramp_figures(ramp_run(wrong_chan={40})[0])
    assert figures["fn_bad_samples"] == 1
    assert figures["fn_samples"] == 64


def test_ramp_channel_spread_and_common_mode():
    offsets = (0.0, 0.0, 0.0, 0.004)
    gains = (1.0, 1.0, 1.004, 1.0)
    figures = ramp_figures(ramp_run(transfer=lambda cell, x, index: CELL_GAIN * gains[cell] * x,
                                    offsets=offsets, common=(0.0, 0.03, 0.0, -0.01))[0])
    assert figures["ch_offset_max_pct"] == pytest.approx(100 * 0.003 / (PATH_GAIN * 1.001), rel=0.01)
    assert figures["ch_gain_max_pct"] == pytest.approx(100 * 0.003 / 1.001, rel=0.01)
    assert figures["cm_dev_mv"] == pytest.approx(30.0, rel=1e-6)
    assert figures["held_cm_v"] == pytest.approx(VRST + 0.005, abs=1e-9)
    assert figures["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["fn_bad_samples"] == 0


@pytest.mark.parametrize("spike_cycle", [0, 1])
def test_cycle_ripple_takes_the_worst_cycle(spike_cycle):
    time = np.arange(0, 80.05e-9, 0.1e-9)
    rail = 1.8 + 0.005 * np.sin(2 * math.pi * time / 10e-9)
    rail[np.argmin(np.abs(time - (15e-9 + 40e-9 * spike_cycle)))] += 0.03
    ripple = benches._cycle_ripple({"time": time, "vhn": rail}, "vhn", 0.0, 80e-9)
    assert ripple == pytest.approx(0.03 + 0.005, rel=1e-3)  # spike on a zero of the sine, over its trough


def test_cycle_ripple_needs_a_whole_cycle():
    time = np.arange(0, 30.05e-9, 0.1e-9)
    with pytest.raises(MeasureError):
        benches._cycle_ripple({"time": time, "vhn": np.full(time.size, 1.8)}, "vhn", 0.0, 30e-9)


@pytest.mark.parametrize("edges", [[20e-9, 50e-9], [50e-9, 20e-9]])
def test_handover_swing_takes_the_worst_edge(edges):
    time = np.arange(0, 80.05e-9, 0.05e-9)
    node = np.full(time.size, 0.7)
    node[np.abs(time - 20.2e-9) < 0.2e-9] -= 0.05
    node[np.abs(time - 50.3e-9) < 0.2e-9] -= 0.2
    assert benches._handover_swing({"time": time, "yp": node}, "yp", edges) == pytest.approx(0.2, rel=1e-9)


def test_handover_swing_needs_an_edge():
    time = np.arange(0, 80.05e-9, 0.05e-9)
    with pytest.raises(MeasureError):
        benches._handover_swing({"time": time, "yp": np.full(time.size, 0.7)}, "yp", [])


# ------------------------------------------------------------------------------
# sine40
# ------------------------------------------------------------------------------

def sine_input(time):
    middle = [seconds(edge(slot) + SLOT_TICKS // 2) for slot in (7, 14)]
    level = np.interp(time, [0, middle[0] - TICK, middle[0] + TICK, middle[1] - TICK, middle[1] + TICK],
                      [0.4, 0.4, -0.4, -0.4, 0.0])
    begin = seconds(edge(16))
    return np.where(time >= begin, 0.4 * np.sin(2 * math.pi * 40e6 * (time - begin)), level)


@pytest.mark.parametrize("scale", [1.0, 0.9])
def test_sine40(scale):
    gains = (1.0, 1.003, 0.996, 1.001)
    offsets = (0.01, -0.005, 0.0, 0.003)
    transfer = lambda cell, x, index: CELL_GAIN * gains[cell] * (scale if index >= 16 else 1.0) * x
    data, _ = run(sine_input, 46, transfer=transfer, offsets=offsets)
    figures = benches.sine40(data, seconds(edge(2)), 12, seconds(edge(16)), 30)
    assert figures["gain_err_db"] == pytest.approx(20 * math.log10(scale), abs=0.01)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(scale) + BOXCAR_40MHZ_DB, abs=0.01)
    assert figures["sine_samples"] == 30


# ------------------------------------------------------------------------------
# mismatch
# ------------------------------------------------------------------------------

def mismatch_input(time):
    middle = [seconds(edge(slot) + SLOT_TICKS // 2) for slot in (9, 17)]
    return np.interp(time, [0, middle[0] - TICK, middle[0] + TICK, middle[1] - TICK, middle[1] + TICK],
                     [0.0, 0.0, 0.4, 0.4, -0.4])


def two_level_input(time):
    middle = seconds(edge(9) + SLOT_TICKS // 2)
    return np.interp(time, [0, middle - TICK, middle + TICK], [0.4, 0.4, -0.4])


# the two-level run as the bench has it: one window of each cell at each level
@pytest.mark.parametrize("stimulus, first, slots", [(mismatch_input, 2, 24), (two_level_input, 5, 10)])
@pytest.mark.parametrize("odd, sign", [(0, 0.75), (2, -0.25)])
def test_mismatch(stimulus, first, slots, odd, sign):
    gains = [1.0] * 4
    offsets = [0.0] * 4
    gains[odd], offsets[odd] = 1.003, 1.6e-3
    transfer = lambda cell, x, index: CELL_GAIN * gains[cell] * x
    # the window after each step is still settling, and must be left out
    settling = {10: 0.01, 18: -0.01}
    data, _ = run(stimulus, first + slots, transfer=transfer, offsets=offsets, extra=settling)
    figures = benches.mismatch(data, seconds(edge(first)), slots)
    mean_gain = PATH_GAIN * 1.00075
    assert figures["offset_dev_pct"] == pytest.approx(100 * sign * 1.6e-3 / mean_gain * math.sqrt(4 / 3), rel=0.01)
    assert figures["gain_dev_pct"] == pytest.approx(100 * sign * 0.003 / 1.00075 * math.sqrt(4 / 3), rel=0.01)
    assert figures[f"offset_ch{odd}_pct"] == pytest.approx(100 * 1.6e-3 / mean_gain, rel=0.01)
    assert figures[f"gain_ch{odd}_pct"] == pytest.approx(100 * 0.75 * 0.003 / 1.00075, rel=0.01)
    assert figures[f"offset_ch{(odd + 1) % 4}_pct"] == pytest.approx(0.0, abs=1e-6)


# ------------------------------------------------------------------------------
# droop
# ------------------------------------------------------------------------------

DROOP_RATE = 0.4e-3 / 19e-9


@pytest.mark.parametrize("rates", [(DROOP_RATE, 0.0, 0.0, DROOP_RATE / 2), (DROOP_RATE / 2, 0.0, 0.0, DROOP_RATE)])
def test_droop(rates):
    data, _ = run(lambda time: np.full_like(time, 0.5), 14, droop=rates, common=(0.0, 0.02, 0.0, -0.035))
    figures = benches.droop(data, seconds(edge(2)), 12)
    gain = (CELL_GAIN * 0.5 - DROOP_RATE * 0.5e-9) / 0.5
    assert figures["droop_pct"] == pytest.approx(100 * DROOP_RATE * 19e-9 / gain, rel=0.01)
    assert figures["droop_pct"] == pytest.approx(0.05, rel=0.01)
    assert figures["droop_holds"] == 12
    assert figures["cm_dev_mv"] == pytest.approx(35.0, rel=1e-6)


def test_droop_small_input():
    data, _ = run(lambda time: np.full_like(time, 0.05), 14)
    with pytest.raises(MeasureError):
        benches.droop(data, seconds(edge(2)), 12)


# ------------------------------------------------------------------------------
# settle
# ------------------------------------------------------------------------------

def settle_input(time):
    # opposite signs in consecutive windows up to window 11, then +0.5 V
    corners = [(0.0, 0.5)]
    for slot in range(1, 13):
        level = 0.5 if slot % 2 == 0 else -0.5
        middle = seconds(edge(slot))
        corners += [(middle - TICK, corners[-1][1]), (middle + TICK, level)]
    return pwl(corners)(time)


@pytest.mark.parametrize("errors", [{6: 1e-3, 8: 0.5e-3}, {6: 0.5e-3, 8: 1e-3}])
def test_settle(errors):
    data, _ = run(settle_input, 26, offsets=(0.002,) * 4, extra=errors)
    figures = benches.settle(data, seconds(edge(2)), seconds(edge(16)), 10)
    assert figures["err_pct"] == pytest.approx(100 * 1e-3 / PATH_GAIN, rel=0.01)
    assert figures["settle_channels"] == 2


def test_settle_without_error():
    data, _ = run(settle_input, 26)
    assert benches.settle(data, seconds(edge(2)), seconds(edge(16)), 10)["err_pct"] == pytest.approx(0.0, abs=1e-6)


def test_settle_needs_held_nodes():
    data, _ = run(settle_input, 26)
    for cell in range(4):
        del data[f"cp{cell}"], data[f"cn{cell}"]
    with pytest.raises(MeasureError):
        benches.settle(data, seconds(edge(2)), seconds(edge(16)), 10)


def test_settle_no_steady_read_out():
    data, _ = run(settle_input, 26)
    with pytest.raises(MeasureError):
        benches.settle(data, seconds(edge(2)), seconds(edge(40)), 10)


# ------------------------------------------------------------------------------
# residue
# ------------------------------------------------------------------------------

def residue_input(time, steps=(13, 22)):
    """Full scale, changing sign in the middle of windows 13 and 22, which belong to cells 1 and 2."""
    middle = [seconds(edge(slot) + SLOT_TICKS // 2) for slot in steps]
    return np.interp(time, [0, middle[0] - TICK, middle[0] + TICK, middle[1] - TICK, middle[1] + TICK],
                     [0.5, 0.5, -0.5, -0.5, 0.5])


def residue_figures(**options):
    data, _ = run(residue_input, 34, offsets=(0.004, -0.002, 0.0, 0.001), **options)
    return benches.residue(data, seconds(edge(2)), 32)


@pytest.mark.parametrize("shares", [(4e-5, 1e-5, 0.0, 2e-5), (1e-5, 0.0, 2e-5, 4e-5)])
def test_residue(shares):
    figures = residue_figures(residue=shares)
    assert figures["residue_pct"] == pytest.approx(100 * 4e-5, rel=0.01)
    # each change of sign that falls in another cell's window counts once for every cell
    assert figures["residue_pairs"] == 6


def test_residue_without_residue():
    figures = residue_figures()
    assert figures["residue_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["tail_pct"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("errors", [(6e-3, 3e-3), (3e-3, 6e-3)])
def test_residue_step_error(errors):
    # windows 14 and 23 are the first after each step
    figures = residue_figures(extra={14: -errors[0] * PATH_GAIN, 23: errors[1] * PATH_GAIN})
    assert figures["step_error_pct"] == pytest.approx(100 * 6e-3, rel=0.01)
    assert figures["tail_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["residue_pct"] == pytest.approx(0.0, abs=1e-6)


def test_residue_tail():
    # window 19 is the second of cell 3 at -0.5 V
    figures = residue_figures(extra={19: 3e-4 * PATH_GAIN})
    assert figures["tail_pct"] == pytest.approx(100 * 3e-4, rel=0.01)
    assert figures["step_error_pct"] < 100 * 1e-4


def test_residue_needs_held_nodes():
    data, _ = run(residue_input, 34)
    del data["cp3"]
    with pytest.raises(MeasureError):
        benches.residue(data, seconds(edge(2)), 32)


def test_residue_needs_every_cell():
    # both steps in windows of cell 1, so cell 1 never sees a clean change of sign
    data, _ = run(lambda time: residue_input(time, (13, 21)), 34)
    with pytest.raises(MeasureError):
        benches.residue(data, seconds(edge(2)), 32)


# ------------------------------------------------------------------------------
# step_memory
# ------------------------------------------------------------------------------

def step_input(rising, slot=9):
    """Full scale, changing sign in the middle of window 9, which belongs to cell 1."""
    middle = seconds(edge(slot) + SLOT_TICKS // 2)
    low, high = (-0.5, 0.5) if rising else (0.5, -0.5)
    return lambda time: np.interp(time, [0, middle - TICK, middle + TICK], [low, low, high])


def step_run(rising, errors, slots=16):
    """errors: input-referred error of windows 10, 11 and 12, the first three after the step."""
    offsets = dict(zip((10, 11, 12), errors))
    data, _ = run(step_input(rising), slots, transfer=lambda cell, x, index: CELL_GAIN * (x + offsets.get(index, 0.0)))
    return data


@pytest.mark.parametrize("rising", [True, False])
def test_step_memory(rising):
    direction = 1 if rising else -1
    figures = benches.step_memory(step_run(rising, (direction * 4e-4, direction * 1.2e-3, -direction * 2e-4)))
    assert figures["step_first_pct"] == pytest.approx(0.04, abs=1e-4)
    assert figures["step_second_pct"] == pytest.approx(0.12, abs=1e-4)
    assert figures["step_third_pct"] == pytest.approx(-0.02, abs=1e-4)


def test_step_memory_settled():
    figures = benches.step_memory(step_run(True, (0.0, 0.0, 0.0)))
    assert all(value == pytest.approx(0.0, abs=1e-6) for value in figures.values())


def test_step_memory_needs_one_step():
    data, _ = run(residue_input, 34)
    with pytest.raises(MeasureError):
        benches.step_memory(data)


def test_step_memory_needs_the_cycle_after():
    with pytest.raises(MeasureError):
        benches.step_memory(step_run(True, (0.0, 0.0, 0.0), slots=13))


def test_step_memory_needs_held_nodes():
    data = step_run(True, (0.0, 0.0, 0.0))
    del data["cn2"]
    with pytest.raises(MeasureError):
        benches.step_memory(data)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def command(*words):
    return subprocess.run([sys.executable, "-m", "measure", *map(str, words)], cwd=ROOT, capture_output=True, text=True)


def figures_of(output):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in output.splitlines())}


def test_command_ramp(tmp_path):
    path = write_table(tmp_path / "ramp.dat", ramp_run(transfer=bowed(0, 0.02))[0])
    result = command("ramp", path, f"start={RAMP_START!r}", "slots=64")
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["inl_pct"] == pytest.approx(ramp_inl(0, 0.02), rel=0.01)
    assert figures["fn_bad_samples"] == 0


def test_command_garbled_table(tmp_path):
    lines = [" ".join(HEADER)] + [f"{n}e-10 " + "0.5 " * (len(HEADER) - 2) + "0.5x" for n in range(12)]
    result = command("ramp", write_lines(tmp_path / "garbled.dat", lines), "start=2e-8", "slots=64")
    assert result.returncode != 0
    assert result.stderr.startswith("error:")


def test_command_wrong_bench(tmp_path):
    path = write_table(tmp_path / "ramp.dat", ramp_run()[0])
    result = command("rampe", path, "start=2e-8", "slots=64")
    assert result.returncode != 0
    assert result.stderr.startswith("error:")


def test_command_bad_option(tmp_path):
    path = write_table(tmp_path / "droop.dat", run(lambda time: np.full_like(time, 0.5), 14)[0])
    for option in ("start=soon", "speed=1"):
        result = command("droop", path, option)
        assert result.returncode != 0
        assert result.stderr.startswith("error:")


# ------------------------------------------------------------------------------
# slot register stand-in
# ------------------------------------------------------------------------------

def slot_table(shifts, missing=None):
    """Square waves of the sequencer's outputs and the stand-in's on a 10 ps grid, shifted by shifts[name] ticks."""
    ticks = np.arange(19900)

    def square(start, width, period, shift=0):
        phase = np.mod(ticks - start - shift, period)
        return np.where((ticks >= start + shift) & (phase < width), 1.2, 0.0)

    table = {"time": ticks * 10e-12}
    for k in range(4):
        table[f"a{k}"] = square(4000 + 1000 * k, 1000, 4000)
        table[f"b{k}"] = square(4000 + 1000 * k, 1000, 4000, shifts.get(f"b{k}", 0))
        table[f"e{k}"] = square(4000 + 1000 * k, 1000, 4000, shifts.get(f"e{k}", 0))
        table[f"p{k}"] = square(4000 + 1000 * k, 500, 4000)
        table[f"q{k}"] = square(4000 + 1000 * k, 500, 4000, shifts.get(f"q{k}", 0))
    for k in range(2):
        table[f"c{k}"] = square(4000 + 1000 * k, 1000, 2000)
        table[f"d{k}"] = square(4000 + 1000 * k, 1000, 2000, shifts.get(f"d{k}", 0))
    if missing:
        table[missing] = np.zeros_like(table["time"])
    return table


def test_slots_shift_and_skew():
    shifts = {f"b{k}": 2 for k in range(4)}
    shifts["b2"] = 3
    shifts["q1"] = -5
    shifts["d0"] = 3
    shifts["e1"] = -4
    figures = benches.slots(slot_table(shifts))
    # 31 slot edges, the 8 of b2 late by 30 ps and the rest by 20 ps
    assert figures["slot_shift_ps"] == pytest.approx(700 / 31, abs=0.1)
    assert figures["slot_skew_ps"] == pytest.approx(30 - 700 / 31, abs=0.1)
    assert figures["phase_ps"] == pytest.approx(50, abs=0.2)
    assert figures["chan_ps"] == pytest.approx(30, abs=0.2)
    assert figures["source_slot_ps"] == pytest.approx(40, abs=0.2)


def test_slots_missing_edges():
    with pytest.raises(MeasureError):
        benches.slots(slot_table({}, missing="q3"))
