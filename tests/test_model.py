# ==============================================================================
# test_model.py      known-answer tests of the model's measurements and model
# ==============================================================================

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))

import model_bench  # noqa: E402
import model_residue  # noqa: E402
from measure import model, table  # noqa: E402
from measure.table import MeasureError  # noqa: E402

TICK = 10e-12
VDDL = 1.2
VDD = 3.3

# ------------------------------------------------------------------------------
# Transconductor, mux and their fits
# ------------------------------------------------------------------------------


def sweep(function, low=-0.5, high=0.5, step=0.01):
    x = np.arange(low, high + step / 2, step)
    return x, function(x)


def test_transconductor_coefficients():
    x, y = sweep(lambda v: 2e-9 + 195e-6 * v + 1e-7 * v * v - 3.1e-6 * v ** 3)
    found = model.transconductor({"vd": x, "idiff": y})
    assert found["gm_i0"] == pytest.approx(2e-9, abs=1e-12)
    assert found["gm_g1"] == pytest.approx(195e-6, rel=1e-6)
    assert found["gm_g2"] == pytest.approx(1e-7, rel=1e-4)
    assert found["gm_g3"] == pytest.approx(-3.1e-6, rel=1e-4)


def test_transconductor_of_wrong_sign_fails():
    x, y = sweep(lambda v: -195e-6 * v)
    with pytest.raises(MeasureError):
        model.transconductor({"vd": x, "idiff": y})


def test_transconductor_short_sweep_fails():
    x, y = sweep(lambda v: 195e-6 * v, -0.1, 0.1)
    with pytest.raises(MeasureError):
        model.transconductor({"vd": x, "idiff": y})


def test_mux_transfer_refers_to_the_pins():
    # the mux bench's output rises with cp - cn, and the pins' with cn - cp
    x, y = sweep(lambda v: 0.01 + 0.8 * v + 0.02 * v * v - 0.001 * v ** 3, -0.8, 0.8, 0.02)
    found = model.mux_transfer({"x": x, "y": y})
    assert found["mux_o0"] == pytest.approx(-0.01, abs=1e-9)
    assert found["mux_o1"] == pytest.approx(0.8, rel=1e-9)
    assert found["mux_o2"] == pytest.approx(-0.02, rel=1e-6)
    assert found["mux_o3"] == pytest.approx(-0.001, rel=1e-5)


def test_mux_tau():
    tau = 0.6
    error_uv = 800e3 * math.exp(-8 / tau)
    assert model.mux_tau_ns(-800, error_uv, 8) == pytest.approx(tau, rel=1e-9)
    assert model.mux_tau_ns(800, error_uv, 4) == pytest.approx(tau / 2, rel=1e-9)
    with pytest.raises(MeasureError):
        model.mux_tau_ns(800, 0, 8)


# ------------------------------------------------------------------------------
# Front-end step response
# ------------------------------------------------------------------------------


def two_pole(after, delay, fast, slow, share):
    since = np.maximum(after - delay, 0)
    return np.where(after > delay, 1 - (1 - share) * np.exp(-since / fast) - share * np.exp(-since / slow), 0.0)


def step_table(delay=0.1, fast=0.05, slow=1.0, share=0.5, gm=2e-4):
    """Small step 0 -> 62.5 mV at 20 ns, then -0.5 V at 40 ns and +0.5 V at 60 ns, 1 ps edges."""
    time = np.arange(0, 80e-9, TICK)
    levels = [(0.0, 0.0), (20e-9, 0.0625), (40e-9, -0.5), (60e-9, 0.5)]
    vin = np.zeros_like(time)
    current = np.zeros_like(time)
    for (when, level), (_, previous) in zip(levels[1:], levels):
        jump = level - previous
        vin += jump * (time >= when)
        current += gm * jump * two_pole(1e9 * (time - when), delay, fast, slow, share)
    return {"time": time, "vin": vin, "idiff": current}


def test_front_step_known_answer():
    found = model.front_step(step_table())
    assert found["front_lag_ns"] == pytest.approx(0.1 + 0.5 * 0.05 + 0.5 * 1.0, abs=0.01)
    assert found["front_lag_full_ns"] == pytest.approx(found["front_lag_ns"], abs=0.01)
    assert found["front_slow_ns"] == pytest.approx(1.0, rel=0.1)
    assert found["front_slow_share"] == pytest.approx(0.5, abs=0.04)
    assert found["front_delay_ns"] == pytest.approx(0.1, abs=0.03)
    assert found["front_fit_rms"] < 0.01


def test_front_step_pure_delay():
    found = model.front_step(step_table(delay=0.3, fast=0.011, slow=0.21, share=0.0))
    # a step on the 10 ps grid reads as a 10 ps ramp, 5 ps later
    assert found["front_lag_ns"] == pytest.approx(0.316, abs=0.002)


def test_front_step_current_ahead_of_input_fails():
    with pytest.raises(MeasureError):
        model.front_step(step_table(delay=-0.5, share=0.0))


def test_front_step_without_step_fails():
    data = step_table()
    data["idiff"] = np.zeros_like(data["idiff"])
    with pytest.raises(MeasureError):
        model.front_step(data)


# ------------------------------------------------------------------------------
# Cells from a whole-circuit run at DC
# ------------------------------------------------------------------------------

FIRST = 2e-9
SLOT = 10e-9
CAPS = [2.8e-12, 2.81e-12, 2.82e-12, 2.83e-12]
PEDESTALS = [1e-3, -2e-3, 3e-3, 0.0]
GM = 2e-4
DROOP = 1e-4
MUX = 0.82


def pulses(time, edges, low, high, ramp=20e-12):
    """A line that goes from low to high at each (up, down) pair."""
    points = [(0.0, low)]
    for up, down in edges:
        points += [(up - ramp / 2, low), (up + ramp / 2, high), (down - ramp / 2, high), (down + ramp / 2, low)]
    where, value = zip(*points)
    return np.interp(time, where, value)


def dc_run(slots=14, vin=0.5):
    """Slot k+1 rises on each edge and slot k falls 0.1 ns later; N-steer 0.8 ns after rise, 0.9 ns after fall."""
    time = np.arange(0, FIRST + slots * SLOT + 1e-9, TICK)
    data = {"time": time, "vin": np.full_like(time, vin)}
    edge = [FIRST + n * SLOT for n in range(slots + 1)]
    slot_edges = {k: [(edge[n], edge[n + 1] + 0.1e-9) for n in range(slots) if n % 4 == k] for k in range(4)}
    for k in range(4):
        data[f"slot{k}"] = pulses(time, slot_edges[k], 0, VDDL)
        data[f"in{k}"] = pulses(time, [(up + 0.8e-9, down + 0.9e-9) for up, down in slot_edges[(k + 1) % 4]], 0, 2.0)
        data[f"sel{k}"] = pulses(time, [(up + 0.7e-9, down + 0.3e-9) for up, down in slot_edges[(k + 2) % 4]], 0, VDD)
        data[f"rst_ph{k}"] = pulses(time, [(up + 0.2e-9, up + 5.2e-9) for up, _ in slot_edges[k]], 0, VDDL)
        data[f"rb{k}"] = VDD - pulses(time, [(up + 0.6e-9, up + 6.9e-9) for up, _ in slot_edges[k]], 0, VDD)

    # held difference: reset, pedestal, integrate, droop
    held = {}
    for k in range(4):
        value = np.zeros_like(time)
        rise = GM * vin * SLOT / CAPS[k]
        for up, down in slot_edges[(k + 1) % 4]:
            start, end = up + 0.9e-9, down + 0.8e-9
            reset = up + 0.6e-9 + 3 * SLOT
            value = np.where((time >= up - 3e-9) & (time < start), PEDESTALS[k], value)
            inside = (time >= start) & (time < end)
            value = np.where(inside, PEDESTALS[k] + rise * (time - start) / (end - start), value)
            hold = (time >= end) & (time < reset)
            value = np.where(hold, (PEDESTALS[k] + rise) * (1 - DROOP * 1e9 * (time - end)), value)
        held[k] = value
        data[f"cp{k}"] = 1.75 - value / 2
        data[f"cn{k}"] = 1.75 + value / 2

    # mux output and channel index follow the select that is on
    shown = np.full(len(time), -1)
    for k in range(4):
        shown = np.where(data[f"sel{k}"] > VDD / 2, k, shown)
    for n in range(1, len(shown)):
        if shown[n] < 0:
            shown[n] = shown[n - 1]
    vout = np.zeros_like(time)
    for k in range(4):
        vout = np.where(shown == k, MUX * held[k], vout)
    data["vout"] = vout
    data["outp"] = 1.7 + vout / 2
    data["outn"] = 1.7 - vout / 2
    index = np.maximum(shown, 0)
    data["chan0"] = VDDL * (index & 1)
    data["chan1"] = VDDL * ((index >> 1) & 1)
    return data


def current(v):
    return GM * v


def test_cells_known_answer():
    found = model.cells(dc_run(), current, 5e-9)
    for k in range(4):
        assert found[f"cap{k}_f"] == pytest.approx(CAPS[k], rel=2e-3)
        assert found[f"pedestal{k}_v"] == pytest.approx(PEDESTALS[k], abs=1e-5)
    assert found["droop_per_ns"] == pytest.approx(DROOP, rel=0.02)
    assert found["window_open_ns"] == pytest.approx(0.9, abs=0.005)
    assert found["window_close_ns"] == pytest.approx(0.8, abs=0.005)
    assert found["select_delay_ns"] == pytest.approx(0.7, abs=0.005)
    assert found["reset_on_ns"] == pytest.approx(0.4, abs=0.005)
    assert found["reset_off_ns"] == pytest.approx(1.7, abs=0.005)
    assert found["out_cm_v"] == pytest.approx(1.7, abs=1e-9)


def test_cells_twice_the_current_halves_no_capacitance():
    found = model.cells(dc_run(), lambda v: 2 * GM * v, 5e-9)
    assert found["cap0_f"] == pytest.approx(2 * CAPS[0], rel=2e-3)


def test_cells_small_input_fails():
    with pytest.raises(MeasureError):
        model.cells(dc_run(vin=0.01), current, 5e-9)


def test_cells_missing_column_fails(tmp_path):
    data = dc_run()
    names = [name for name in data if name != "rb2"]
    path = tmp_path / "droop.dat"
    np.savetxt(path, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    with pytest.raises(MeasureError):
        table.read(path, ["rb2"])


def test_mux_gain_in_circuit():
    shape = {"mux_o0": 0.0, "mux_o1": 0.5, "mux_o2": 0.0, "mux_o3": 0.0}
    assert model.mux_gain_in_circuit(dc_run(), 5e-9, shape) == pytest.approx(MUX, rel=1e-3)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------


def test_agreement_known_answer():
    transistor = [0.1, 0.2, -0.3]
    model_values = [0.1, 0.2015, -0.3]
    assert model.agreement_pct(transistor, model_values, 0.5) == pytest.approx(0.3, rel=1e-9)
    assert model.agreement_pct(transistor, model_values, -0.5) == pytest.approx(0.3, rel=1e-9)


def test_agreement_worst_in_either_order():
    transistor = [0.1, 0.2, 0.3]
    assert model.agreement_pct(transistor, [0.102, 0.2, 0.3005], 1.0) == pytest.approx(0.2, rel=1e-9)
    assert model.agreement_pct(transistor, [0.1005, 0.2, 0.302], 1.0) == pytest.approx(0.2, rel=1e-9)


def test_agreement_lengths_and_values():
    with pytest.raises(MeasureError):
        model.agreement_pct([0.1, 0.2], [0.1], 0.5)
    with pytest.raises(MeasureError):
        model.agreement_pct([0.1, 0.2], [0.1, float("nan")], 0.5)
    with pytest.raises(MeasureError):
        model.agreement_pct([], [], 0.5)


def test_sfdr_known_answer():
    n = np.arange(1024)
    values = 0.5 * np.sin(2 * np.pi * 127 * n / 1024) + 0.5e-3 * np.sin(2 * np.pi * 381 * n / 1024)
    assert model.sfdr_db(values, 127) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_worst_spur_below_or_above():
    n = np.arange(1024)
    signal = 0.5 * np.sin(2 * np.pi * 127 * n / 1024)
    low = 0.5e-3 * np.sin(2 * np.pi * 40 * n / 1024)
    high = 0.5e-3 * np.sin(2 * np.pi * 381 * n / 1024)
    assert model.sfdr_db(signal + low + 0.1 * high, 127) == pytest.approx(60.0, abs=1e-6)
    assert model.sfdr_db(signal + 0.1 * low + high, 127) == pytest.approx(60.0, abs=1e-6)


def test_sfdr_wrong_bin_and_bad_record():
    n = np.arange(1024)
    values = 0.5 * np.sin(2 * np.pi * 127 * n / 1024)
    with pytest.raises(MeasureError):
        model.sfdr_db(values, 381)
    with pytest.raises(MeasureError):
        model.sfdr_db(values[:32], 4)
    values[10] = float("nan")
    with pytest.raises(MeasureError):
        model.sfdr_db(values, 127)


def test_crossing_events():
    time = np.arange(0, 10e-9, TICK)
    data = {"time": time, "a": pulses(time, [(2e-9, 6e-9)], 0, VDDL), "b": pulses(time, [(4e-9, 8e-9)], 0, VDDL)}
    events = model_bench.crossing_events(data, ["a", "b"], 1, VDDL / 2)
    assert [word for _, _, word in events] == [0, 1, 3, 2, 0]
    assert [round(1e9 * when, 4) for when, _, _ in events] == [0.0, 2.0, 4.0, 6.0, 8.0]


def test_deck_lines_drop_own_cells(tmp_path):
    (tmp_path / "blocks.sp").write_text(".subckt mux a b\nR1 a b 1\n.ends mux\n.subckt other a b\nR2 a b 1\n.ends other\n")
    (tmp_path / "deck.sp").write_text("* title\n.include blocks.sp\nX1 1 0 mux\n+ \nX2 1 0 other\n.end\n")
    lines = [line.strip() for line in model_bench.deck_lines(tmp_path / "deck.sp", {"mux"}) if line.strip()]
    assert lines == [".subckt other a b", "R2 a b 1", ".ends other", "X1 1 0 mux", "X2 1 0 other"]


# ------------------------------------------------------------------------------
# The model in Icarus
# ------------------------------------------------------------------------------

PARAMS = {
    "gm_i0": 0.0, "gm_g1": 2e-4, "gm_g2": 0.0, "gm_g3": 0.0,
    "front_delay_ns": 0.1, "front_fast_ns": 0.05, "front_slow_ns": 1.0, "front_slow_share": 0.5,
    "cap0_f": 2.5e-12, "cap1_f": 2.5e-12, "cap2_f": 2.5e-12, "cap3_f": 2.5e-12,
    "pedestal0_v": 0.0, "pedestal1_v": 0.0, "pedestal2_v": 0.0, "pedestal3_v": 0.0,
    "window_open_ns": 0.9, "window_close_ns": 0.8, "reset_tau_ns": 0.3, "reset_on_ns": 0.4, "reset_off_ns": 1.5,
    "droop_per_ns": 0.0, "mux_o0": 0.0, "mux_o1": 0.8, "mux_o2": 0.0, "mux_o3": 0.0, "mux_tau_ns": 0.6,
    "select_delay_ns": 0.7, "out_cm_v": 1.7,
}

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def run_icarus(tmp_path, params, vin):
    binary = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model/mooringhold.sv"),
                    str(ROOT / "model/model_tb.sv")], check=True)
    params_file = tmp_path / "model.params"
    params_file.write_text("# test set\n" + "".join(f"{name} {value}\n" for name, value in params.items()))
    events = [(0.0, 0, vin), (0.0, 2, 0)]
    for n in range(12):
        events.append((2 + 10 * n, 1, 1 << (n % 4)))
        events.append((2.2 + 10 * n, 2, 1 << (n % 4)))
        events.append((7.2 + 10 * n, 2, 0))
        events.append((2 + 10 * n + 9, 3, 0))
    events_file = tmp_path / "model.events"
    events_file.write_text("".join(f"{when:.4f} {kind} {number}\n" for when, kind, number in sorted(events)))
    samples = tmp_path / "model.samples"
    done = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params_file}", f"+events={events_file}",
                           f"+samples={samples}"], capture_output=True, text=True)
    return done, samples


@needs_icarus
def test_model_dc_gain_and_sign(tmp_path):
    done, samples = run_icarus(tmp_path, PARAMS, 0.3)
    assert done.returncode == 0, done.stdout
    rows = [line.split() for line in samples.read_text().split("\n") if line.strip()]
    # the window opens 0.9 ns after its slot's rise and closes 0.8 ns after its fall
    expected = 0.8 * 2e-4 * 0.3 * 9.9e-9 / 2.5e-12
    # slot n shows the cell that integrated in slot n - 1, from slot 4 on
    late = [float(value) for when, value, shown in rows if float(when) > 50]
    assert late and all(value == pytest.approx(expected, rel=1e-3) for value in late)


@needs_icarus
def test_model_missing_parameter_fails(tmp_path):
    params = {name: value for name, value in PARAMS.items() if name != "droop_per_ns"}
    done, _ = run_icarus(tmp_path, params, 0.3)
    assert done.returncode != 0 or "FATAL" in done.stdout.upper()


# ------------------------------------------------------------------------------
# Model on the residue bench's stimulus
# ------------------------------------------------------------------------------


def test_model_residue_missing_table_fails(tmp_path):
    params = tmp_path / "model.params"
    params.write_text("".join(f"{name} {value}\n" for name, value in PARAMS.items()))
    with pytest.raises(MeasureError):
        model_residue.main([str(tmp_path / "residue.dat"), str(params), str(tmp_path / "out")])


def test_model_residue_table_without_slot_lines_fails(tmp_path):
    names = ["time", "vin", "vout"]
    path = tmp_path / "residue.dat"
    np.savetxt(path, np.zeros((20, 3)) + np.arange(20)[:, None] * [1e-9, 0, 0], header=" ".join(names), comments="")
    with pytest.raises(MeasureError):
        model_residue.main([str(path), str(tmp_path / "model.params"), str(tmp_path / "out")])


def test_model_residue_usage():
    with pytest.raises(MeasureError):
        model_residue.main([])
