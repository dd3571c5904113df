# Real-number model: design notes

## 1 Model

The model (module `mooringhold_model` in `model/mooringhold.sv`) describes the sampler as
its equations, in real numbers for Icarus. It takes the pin voltages inp and inn and the
sequencer's slot and reset lines, and drives outp and outn. Its parameters are read at time
zero from the file named by `+model_params`, one name and value a line, and a missing,
unknown or repeated name stops the run. Every parameter is written by the model bench from
block simulations of the same run at the same corner (section 3).

The continuous parts advance in steps of 10 ps. A window edge falls between steps, and the
charge is interpolated to the edge, so the step adds no edge error. The model's own
testbench (`model/model_tb.sv`) drives it from an event file (input, slot lines, reset
phases and read-out instants) or from a built-in sine, and writes the differential output
at each read-out.

## 2 Equations

The front end delays the differential input v = inp - inn by t_d and passes it through a
fast and a slow pole, and the transconductor turns the result into a current:

    u = (1 - a) L_f(v(t - t_d)) + a L_s(v(t - t_d))      L_x: first-order lowpass of time constant tau_x
    i = i_0 + g_1 u + g_2 u^2 + g_3 u^3

Cell k integrates i while slot[k+1] is high, from the slot's rise plus t_open to its fall
plus t_close, on its effective held capacitance C_k. Its held difference h_k = cn - cp
(which rises with the input) is

    h_k = p_k + (1 / C_k) x integral of i over the window

While rst_ph[k] is high, delayed by t_on at the start and t_off at the end, h_k decays
with the reset time constant tau_r, and the reset pedestal p_k is added at release. Over
the hold, dh_k/dt = -r h_k. The mux maps h to the differential output

    y(h) = o_0 + o_1 h + o_2 h^2 + o_3 h^3

and outp - outn settles toward y(h_k) of the shown cell with the time constant tau_m, from
the rise of slot[k+2] plus t_sel. The outputs are out_cm plus and minus half of it.

## 3 Parameters

The model bench (`scripts/model_bench.py`) runs the block benches below through the
corner's header and the configured netlist, with the extracted core, and writes the
parameters in the table. The values are those at tt, from `make model-params` at commit
31290b6 (24 December 2026), which keeps them in `tests/cases/model_tt.params`.

| Parameter | Symbol | Bench | Taken as | tt |
|---|---|---|---|---|
| gm_i0, gm_g1, gm_g2, gm_g3 | i_0, g_1, g_2, g_3 | front_dc | cubic least-squares fit of the differential current over the +-0.5 V sweep | -0.011 nA, 195.4 uS, 0.12 nA/V2, -3.11 uA/V3 |
| front_delay_ns, front_fast_ns, front_slow_ns, front_slow_share | t_d, tau_f, tau_s, a | front_step | fit of the current's response to a 62.5 mV input step, with the delay set so that the lag equals the measured one | 0.074 ns, 0.022 ns, 1.00 ns, 0.52 |
| reset_tau_ns | tau_r | reset_tau | printed | 0.275 ns |
| cap0_f to cap3_f | C_k | droop | charge i(0.5 V) times the measured window, over the change of h_k across the window | 2.782 to 2.787 pF |
| pedestal0_v to pedestal3_v | p_k | droop | h_k 0.5 ns before the window | 0.2 to 6.3 uV |
| droop_per_ns | r | droop | relative change of h_k over the hold, 0.5 ns after the window to 0.5 ns before its end | -5.7e-5 /ns |
| window_open_ns, window_close_ns | t_open, t_close | droop | handover midpoint of the N-steer gates less the slot line's crossing at vddl/2, mean of every window | 0.858, 0.925 ns |
| select_delay_ns | t_sel | droop | select gate at half swing less the slot line's crossing | 0.792 ns |
| reset_on_ns, reset_off_ns | t_on, t_off | droop | reset gate at vdd/2 less the reset phase's crossing | 0.395, 1.517 ns |
| out_cm_v | out_cm | droop | mean output common mode | 1.679 V |
| mux_o0, mux_o2, mux_o3 | o_0, o_2, o_3 | mux | cubic fit of the DC transfer of channel 0, referred to the sampler's pins | 0.04 uV, -0.15 uV/V2, -1.09 mV/V3 |
| mux_o1 | o_1 | droop | read-out over held difference, less the mux bench's other terms | 0.8171 |
| mux_tau_ns | tau_m | mux | the error left 8 ns after select, as a time constant from the select gate | 0.62 ns |

The third-order term is the transconductor's own, from its DC sweep, and it sets the
model's spurious-free range (section 5). The droop run gives the cells, edges and hold, and
also the mux's linear gain, from its read-outs, because the mux bench biases the mux from
its own reference and reads a gain 0.14% below the sampler's at tt (0.8160 against
0.8171). The mux's shape and settling stay with the mux bench. Each cell's capacitance is
taken with that cell's own window, measured between handover midpoints, so a long or short
window enters it only as far as the midpoint misses the edge that the charge sees. In the
planted fault's droop run at tt (section 7), cell 0's window read 5.1% long and its
capacitance 4.2% high.

## 4 Agreement with the transistors

The model bench compares the model with the whole sampler on a 16-step ramp (bench
ramp16): -0.5 V to +0.5 V in steps of 62.5 mV, one a slot, each 100 ps long and
6 ns after a clock edge, so that every sampled window holds one step. The sampler takes its
slot lines from the stand-in slot sources through kit buffers (design note on integration)
and simulates the extracted core. The model is driven by the same input, at 10 ps
intervals, and by the slot lines and reset phases of that run at their vddl/2 crossings, and
it is read at the transistors' own read-out instants, 8 ns after each select edge. The
figure err_pct is the largest difference of the 16 sampled values, referred to the input
through the transistors' gain, in % of full scale. The same bench runs the model alone on a
coherent sine of 12.40234375 MHz (127 cycles in 1,024 samples at 100 MS/s, 0.5 V
amplitude) with the last cycle's slot timing of the ramp, and prints its SFDR as sfdr_db.

The table gives the model bench's figures at each corner, at commit 31290b6 (tt by
`make model-params`, the other corners by hand through `signoff sim`, extracted core,
24 December 2026). CPU time is that of one single-threaded run while two other runs shared
the machine.

| Corner | err_pct | sfdr_db | Path gain | CPU minutes |
|---|---|---|---|---|
| tt | 0.112% | 61.5 dB | 0.5728 | 4.9 |
| ss_cold | 0.133% | 62.6 dB | 0.5700 | 4.6 |
| ss_hot | 0.073% | 56.6 dB | 0.4458 | 4.3 |
| ff_hot | 0.066% | 58.3 dB | 0.6508 | 4.8 |

In an earlier run at tt with the same decks, 64 s went to droop, 142 s to the ramp, 18 s
to the other block benches and 24 s to Icarus.

The largest differences sit at the ends of the ramp. At tt the model's held difference
lies 0.29% below the transistors' at +0.47 V and is 0.10% smaller in magnitude at -0.47 V,
while the mux adds less than 0.05%. A line through the transistors' held values gives a
gain 0.17% above the one that the droop run shows at the same DC level, and the droop run's
first window after start-up holds 0.2% more than its later ones. The likely cause, not
checked, is that the rails are still settling from start-up (design note on integration),
so that the droop run, which ends at 117 ns, and the ramp, whose last samples lie near
210 ns, see slightly different gains. The model has no start-up transient, so this drift
stays in the agreement figure.

## 5 Spurious-free range

The third harmonic sets the model's SFDR at every corner. At ss_hot it lies 56.6 dB below
the fundamental, with g_3/g_1 of -0.0285 /V2, and the interleaving spurs at the image of
the fundamental lie 68.8 dB below it. The interleaving spurs come from the cells'
capacitances and pedestals only, since the model has no mismatch.

## 6 Step response

The front_step bench drives the transconductor and one cell's steering pair with a 62.5 mV
step and then two full-scale steps, with the held nodes on sources. The current's lag
behind the input is 0.60 ns at tt, 0.83 ns at ss_cold, 0.52 ns at ss_hot and 0.38 ns at
ff_hot for the small step, and within 0.02 ns of it for the full-scale ones. About half of
the step arrives within 0.1 ns and the rest with a time constant of about 1 ns. The
current first dips against the step for about 0.1 ns, which two poles do not follow (fit
residue 2.5% rms of the step at tt), and its area is kept in the lag.

In the window that starts 5 ns after a full-scale step, the front end alone leaves 0.002%
of the step (front_step at tt) and the model's two poles 0.034%. A copy of the bench run by
hand to 60 ns after the last step left no more than 0.0006% from 10 ns on.

The step_memory bench holds the front end, the levels block and the extracted core with
its N-steer, P-steer and reset drivers, whose slot lines come from the stand-in slot
sources through kit buffers. The mux and the select drivers are left out. The input steps
from +0.5 V to -0.5 V in the middle of a window, and each of the three windows after the
step is compared with the same cell's window one cycle later through the held difference
just after the window. The table gives the errors at tt, referred to the input, where a
positive error lies beyond the settled value in the direction of the step. The bench
column comes from `signoff sim` on the tree of commit 7c21329 (extracted core,
87 CPU-seconds). The residue columns come from the residue bench at tt (whole circuit,
extracted core, same tree, about 7 CPU-minutes), each read-out against the mean of the
same cell's read-outs at that level 40 ns or more later, worked out by hand from the
run's read-outs.

| Window after the step | step_memory | Residue, falling step | Residue, rising step |
|---|---|---|---|
| first | 0.046% | 0.008% | 0.029% |
| second | 0.138% | 0.086% | 0.093% |
| third | 0.061% | 0.029% | 0.043% |

The next table gives the bench at the other corners, on the same tree, with the CPU time of
each run.

| Window after the step | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| first | -0.067% | 0.022% | 0.016% |
| second | 0.139% | 0.122% | 0.142% |
| third | 0.071% | 0.048% | 0.054% |
| CPU seconds | 82 | 82 | 94 |

The first window at ss_cold reads short of the settled value, likely because of the front
end's longer lag at that corner. The second window reads 0.12% to 0.14% beyond it at every
corner.

The error is largest in the second window, so it is not the handover through the
transconductor output (design note on integration), which would fall in the first window
alone. Four runs of variants of the bench by hand at tt, whose decks were not kept,
narrow it down. With vhn, vlp and vrst from
sources, the first and second windows read 0.049% and 0.139%, so the rails do not carry
it. With the input at -0.5 V for one window only, the three windows after the return to
+0.5 V read -0.013%, 0.138% and 0.061%, which is the single step's response less that of
the step two windows earlier (-0.012%, 0.138% and 0.058%). The memory is therefore linear
in the input and follows the time since the step, and not the history of the cell that
integrates. The regulated cascode's source and booster output settle by the second
window, and y within each window. Only the differential voltage of z (the P-steer
sources) follows the same course, 1.56 mV in the second window against 1.38 mV settled.
The path that holds this memory was not found, so the model carries no term for it.

The model was run on the residue bench's input, slot lines and reset phases with the
parameter set of `tests/cases/model_tt.params`, and read where the transistors are read
(`scripts/model_residue.py` on the residue run above, as `make model-residue` does with the
parameter set of `make model-params`).
The table compares the residue bench's figures.

| Figure | Transistors | Model |
|---|---|---|
| step_error_pct | 0.046% | 0.044% |
| tail_pct | 0.092% | 0.005% |

The two step errors agree in size only. The model's first window after a step reads
0.04% short of its settled value, from the slow pole, where the transistors' reads beyond
it, and the model's later windows lie within 0.005% of settled, where the transistors'
second window reads 0.09% beyond. Most of the transistors' tail_pct comes from the
windows before the first step, which read 0.05% to 0.12% below the same cells' read-outs
after the last step. This is the start-up drift of section 4, which the model does not
carry either. The design review records 0.16 to 0.25% in the first window after a
full-scale step (residue bench by hand, four corners, schematic), against the 0.046% that
the residue bench reads now at tt. The other corners were not rerun.

## 7 Planted fault

The planted fault `tests/faults/slot_line_load.patch` types the slot2 wire estimate as
300 fF. The windows of cells 0, 1 and 2 then last 10.51, 9.83 and 9.66 ns in the droop
bench at tt, and the model bench reads err_pct 3.87% at tt (by hand through `signoff sim`
on a patched copy at commit 8ae80ae), against 0.112% without the fault.

## 8 Held-out check

The model was compared with one transistor run that no parameter was taken from: a
full-scale sine of 3.90625 MHz (0.5 V amplitude, 5 cycles in 128 read-outs at 100 MS/s)
through the whole sampler at tt, with the extracted core, the other blocks' schematics and
the stand-in slot sources (bench `sine_heldout.sp`). `make model-heldout` runs it, with the
model's parameters from the block benches of the same run, and reads all 128 read-outs from
the first window after 50 ns, 8 ns after each select edge. The model is driven by that
run's input, slot lines and reset phases, and read at the same instants. The figures come
from `signoff sim signoff/mooringhold.toml model_heldout --corner tt`, the command of that
target, at commit 3798a63 (24 December 2026), which took 16.9 CPU-minutes.

The table gives the figures of that run. Each SFDR is that of the 128 read-outs, with no
window, over every other bin up to half the rate.

| Figure | Transistors | Model |
|---|---|---|
| Largest difference of the 128 sampled values | | 0.114% of full scale |
| SFDR | 59.6 dB | 59.9 dB |
| Path gain (line through the read-outs) | 0.5723 | |

The largest differences sit at the peaks of the sine, where the model reads 0.13% low in
gain, as on the ramp (section 4). The mean difference over the record is 0.001%.
