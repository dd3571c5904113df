# ==============================================================================
# model.py           model parameters from block runs, and model figures
# ==============================================================================
"""Each function takes a table or samples and returns parameters or figures of the real-number model."""

import math

import numpy as np

from . import fit, timing
from .table import MeasureError

SMALL_STEP = (20e-9, 40e-9)
FULL_STEP = (60e-9, 80e-9)
FIT_LIMIT = 0.1
HOLD_MARGIN = 0.5e-9
HOLD = 20e-9


def polynomial(x, y, order=3):
    """Least-squares coefficients c0..c_order of y against x, lowest first."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) < order + 2 or np.ptp(x) == 0:
        raise MeasureError(f"a polynomial of order {order} needs {order + 2} distinct points, got {len(x)}")
    return [float(c) for c in np.polyfit(x, y, order)[::-1]]


# ------------------------------------------------------------------------------
# Transconductor and mux
# ------------------------------------------------------------------------------

def transconductor(table):
    """gm_i0..gm_g3 of the differential current against the differential input, from the DC sweep."""
    if np.ptp(table["vd"]) < 0.5:
        raise MeasureError("the transconductor sweep spans less than 0.5 V")
    coefficients = polynomial(table["vd"], table["idiff"])
    if coefficients[1] <= 0:
        raise MeasureError("the transconductor's current does not rise with its input")
    return {f"gm_{name}": value for name, value in zip(("i0", "g1", "g2", "g3"), coefficients)}


def mux_transfer(table):
    """mux_o0..mux_o3 of the output pins against h = cn - cp.

    The mux bench drives its outp from cp, and the sampler wires that output to
    its outn pin, so the pins see -y(-h).
    """
    c0, c1, c2, c3 = polynomial(table["x"], table["y"])
    if c1 <= 0:
        raise MeasureError("the mux output does not follow its held node")
    return {"mux_o0": -c0, "mux_o1": c1, "mux_o2": -c2, "mux_o3": c3}


def mux_tau_ns(step_mv, error_uv, time_ns):
    """Time constant that leaves error_uv of a step_mv step after time_ns."""
    if step_mv == 0 or error_uv == 0 or abs(error_uv) >= 1e3 * abs(step_mv) or time_ns <= 0:
        raise MeasureError(f"no settling time constant from a {step_mv} mV step with {error_uv} uV left")
    return time_ns / math.log(1e3 * abs(step_mv) / abs(error_uv))


# ------------------------------------------------------------------------------
# Front-end step response
# ------------------------------------------------------------------------------

def _normalised(table, span):
    """Input and current of one step, each from 0 before it to 1 at the end of its span."""
    time = table["time"]
    start, stop = span
    before = (time > start - 4e-9) & (time < start - 0.1e-9)
    after = (time > stop - 2e-9) & (time < stop - 0.1e-9)
    if not np.any(before) or not np.any(after):
        raise MeasureError(f"the step table does not cover {start:g} s to {stop:g} s")
    inside = (time >= start - 0.1e-9) & (time < stop - 0.1e-9)
    result = []
    for name in ("vin", "idiff"):
        low, high = float(np.mean(table[name][before])), float(np.mean(table[name][after]))
        if abs(high - low) < 1e-12:
            raise MeasureError(f"{name} does not step at {start:g} s")
        result.append((table[name][inside] - low) / (high - low))
    return time[inside], result[0], result[1]


def lag_ns(table, span):
    """Delay of the current's step behind the input's, as the area between the two normalised steps."""
    time, vin, current = _normalised(table, span)
    return 1e9 * float(np.trapezoid(vin - current, time))


def front_step(table):
    """Delay, fast and slow time constants and the slow share of the small step's response.

    The response to the input's mid-swing crossing is fitted as a delay followed by
    two poles, with the delay set so that the fitted lag equals the measured one.
    """
    time, vin, current = _normalised(table, SMALL_STEP)
    crossing = timing.crossings(time, vin, 0.5, True)
    if len(crossing) != 1:
        raise MeasureError(f"the small step's input crosses mid-swing {len(crossing)} times")
    lag = lag_ns(table, SMALL_STEP)
    after = 1e9 * (time - crossing[0])
    fitted = (after > 0) & (after < 10)
    after, current = after[fitted], current[fitted]
    share = np.linspace(0, 1, 51)[:, None, None]
    fast = np.geomspace(0.01, 1.0, 30)[None, :, None]
    slow = np.geomspace(0.2, 10.0, 40)[None, None, :]
    delay = lag - (1 - share) * fast - share * slow
    best, found = math.inf, None
    for index in np.ndindex(delay.shape):
        if delay[index] < 0:
            continue
        a, tf, ts, td = share[index[0], 0, 0], fast[0, index[1], 0], slow[0, 0, index[2]], delay[index]
        since = np.maximum(after - td, 0)
        model = np.where(after > td, 1 - (1 - a) * np.exp(-since / tf) - a * np.exp(-since / ts), 0)
        error = float(np.sum((model - current) ** 2))
        if error < best:
            best, found = error, (float(td), float(tf), float(ts), float(a))
    if found is None:
        raise MeasureError(f"no delay and poles give the measured lag of {lag:.3g} ns")
    delay, fast, slow, share = found
    rms = math.sqrt(best / len(after))
    if rms > FIT_LIMIT:
        raise MeasureError(f"the step response is no delay and two poles: {rms:.3g} rms off the best fit")
    return {"front_delay_ns": delay, "front_fast_ns": fast, "front_slow_ns": slow, "front_slow_share": share,
            "front_lag_ns": lag, "front_lag_full_ns": lag_ns(table, FULL_STEP), "front_fit_rms": rms}


# ------------------------------------------------------------------------------
# Cells, reset, hold and edges, from the droop bench
# ------------------------------------------------------------------------------

def _edges(table, name, level, rising):
    return timing.crossings(table["time"], table[name], level, rising)


def _after(edges, when, within=3e-9):
    later = edges[(edges <= when) & (edges > when - within)]
    return float(later[-1]) if len(later) else None


def cells(table, current, start):
    """Effective held capacitance, pedestal, hold droop and edge delays from a full-scale DC run.

    current(v) is the transconductor's differential current in A. A cell's charge over
    its window is current(mean input) times the window, and its held difference h is
    cn - cp. The capacitance is that charge over the change of h across the window,
    the pedestal is h just before the window, and the droop is the relative change of
    h over the hold.
    """
    vddl = max(float(np.max(table[f"slot{k}"])) for k in range(timing.CELLS))
    vdd = max(float(np.max(table[f"rb{k}"])) for k in range(timing.CELLS))
    if vddl < 0.5 or vdd < 1.5:
        raise MeasureError("the slot lines or the reset gates never switch")
    slot_up = [_edges(table, f"slot{k}", vddl / 2, True) for k in range(timing.CELLS)]
    slot_down = [_edges(table, f"slot{k}", vddl / 2, False) for k in range(timing.CELLS)]
    phase_up = [_edges(table, f"rst_ph{k}", vddl / 2, True) for k in range(timing.CELLS)]
    phase_down = [_edges(table, f"rst_ph{k}", vddl / 2, False) for k in range(timing.CELLS)]
    gate_down = [_edges(table, f"rb{k}", vdd / 2, False) for k in range(timing.CELLS)]
    gate_up = [_edges(table, f"rb{k}", vdd / 2, True) for k in range(timing.CELLS)]
    select_level = 0.5 * max(float(np.max(table[f"sel{k}"])) for k in range(timing.CELLS))
    select_up = [_edges(table, f"sel{k}", select_level, True) for k in range(timing.CELLS)]

    def held(cell, when):
        return timing.value_at(table, f"cn{cell}", when) - timing.value_at(table, f"cp{cell}", when)

    caps, pedestals, droops = {k: [] for k in range(4)}, {k: [] for k in range(4)}, []
    opens, closes, selects, resets_on, resets_off = [], [], [], [], []
    for sample in [one for one in timing.windows(table) if one.start >= start]:
        k, nxt, shown = sample.cell, (sample.cell + 1) % 4, (sample.cell + 2) % 4
        if sample.end + HOLD > table["time"][-1]:
            continue
        mean_in = timing.window_mean(table, "vin", sample.start, sample.end)
        if abs(mean_in) < 0.1:
            raise MeasureError("the cell figures need a large input")
        before = held(k, sample.start - HOLD_MARGIN)
        first = held(k, sample.end + HOLD_MARGIN)
        last = held(k, sample.end + HOLD - HOLD_MARGIN)
        caps[k].append(current(mean_in) * (sample.end - sample.start) / (first - before))
        pedestals[k].append(before)
        droops.append((first - last) / first / (1e9 * (HOLD - 2 * HOLD_MARGIN)))
        rise = _after(slot_up[nxt], sample.start)
        fall = _after(slot_down[nxt], sample.end)
        if rise is None or fall is None:
            raise MeasureError(f"no slot edge ahead of cell {k}'s window at {sample.start:g} s")
        opens.append(sample.start - rise)
        closes.append(sample.end - fall)
        shown_up = _after(slot_up[shown], sample.end + 2e-9, 4e-9)
        select = select_up[k][(select_up[k] > sample.end - 2e-9) & (select_up[k] < sample.end + 3e-9)]
        if shown_up is not None and len(select):
            selects.append(float(select[0]) - shown_up)
    for k in range(4):
        for up, down in zip(phase_up[k], phase_down[k]):
            on = gate_down[k][(gate_down[k] > up) & (gate_down[k] < up + 5e-9)]
            off = gate_up[k][(gate_up[k] > down) & (gate_up[k] < down + 5e-9)]
            if len(on) and len(off) and up >= start:
                resets_on.append(float(on[0]) - up)
                resets_off.append(float(off[0]) - down)
    if any(len(caps[k]) == 0 for k in range(4)) or not selects or not resets_on:
        raise MeasureError("the run holds no whole window, hold, select and reset of every cell")
    figures = {}
    for k in range(4):
        figures[f"cap{k}_f"] = float(np.mean(caps[k]))
        figures[f"pedestal{k}_v"] = float(np.mean(pedestals[k]))
    figures |= {
        "droop_per_ns": float(np.mean(droops)),
        "window_open_ns": 1e9 * float(np.mean(opens)),
        "window_close_ns": 1e9 * float(np.mean(closes)),
        "select_delay_ns": 1e9 * float(np.mean(selects)),
        "reset_on_ns": 1e9 * float(np.mean(resets_on)),
        "reset_off_ns": 1e9 * float(np.mean(resets_off)),
    }
    inside = table["time"] > start
    figures["out_cm_v"] = float(np.mean(0.5 * (table["outp"][inside] + table["outn"][inside])))
    return figures


def mux_gain_in_circuit(table, start, shape):
    """mux_o1 that matches the read-outs of a whole-circuit run, with mux_o0, o2 and o3 from shape.

    Each read-out's h = cn - cp and output pin difference give one estimate.
    """
    found = timing.read_out(table, [one for one in timing.windows(table) if one.start >= start])
    pairs = [(-one.held_diff, one.out) for one in found if one.chan_ok and math.isfinite(one.out) and math.isfinite(one.held_diff)]
    if not pairs or min(abs(h) for h, _ in pairs) < 0.05:
        raise MeasureError("the in-circuit mux gain needs read-outs of large held values")
    estimates = [(out - shape["mux_o0"] - shape["mux_o2"] * h * h - shape["mux_o3"] * h ** 3) / h for h, out in pairs]
    return float(np.mean(estimates))


# ------------------------------------------------------------------------------
# Sampled values and figures
# ------------------------------------------------------------------------------

def transistor_samples(table, start, count):
    """The first count read-outs of windows that start after start: (cell, read-out time, mean input, output).

    The channel index is not asked for, since the model has none and its logic is judged elsewhere.
    """
    found = timing.read_out(table, [one for one in timing.windows(table) if one.start >= start])
    good = [one for one in found if math.isfinite(one.out)]
    if len(good) < count:
        raise MeasureError(f"{len(good)} read-outs where {count} are needed")
    return [(one.cell, one.readout_time, one.mean_in, one.out) for one in good[:count]]


def agreement_pct(transistor, model, gain):
    """Largest difference of paired sampled values, referred to the input through gain, in % of full scale."""
    transistor, model = np.asarray(transistor, float), np.asarray(model, float)
    if len(transistor) == 0 or len(transistor) != len(model):
        raise MeasureError(f"{len(model)} model values against {len(transistor)} transistor values")
    if not np.all(np.isfinite(model)) or abs(gain) < 0.05:
        raise MeasureError("the model gave no finite values, or the gain is not usable")
    return 100 * float(np.max(np.abs(model - transistor))) / abs(gain) / fit.FULL_SCALE


def sfdr_db(values, signal_bin):
    """Fundamental over the largest other bin up to half the rate, of a coherent record, in dB."""
    values = np.asarray(values, float)
    if len(values) < 64 or not 0 < signal_bin < len(values) // 2:
        raise MeasureError(f"a spectrum of {len(values)} values has no bin {signal_bin}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sampled value is not finite")
    spectrum = np.abs(np.fft.rfft(values - np.mean(values)))
    signal = spectrum[signal_bin]
    others = np.delete(spectrum[1:], signal_bin - 1)
    if signal <= 0 or signal < np.max(others):
        raise MeasureError(f"bin {signal_bin} is not the largest of the spectrum")
    return 20 * math.log10(signal / float(np.max(others)))
