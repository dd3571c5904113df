# Integration notes

## Operating point of the whole sampler

Symptom: the first whole-circuit runs stopped at the operating point at tt with
"Transient op failed, timestep too small", and a NaN appeared on a driver's inner node.
The same deck converged at vcm = 1.55 V.

Cause: gmin and source stepping lost their way in the cross-coupled level shifters
and the sequencer's flops, which have more than one solution while the supplies step.

Fix: every bench runs with `rshunt=1e10`, a 10 Gohm resistor from each node to ground
that gives the Newton iteration a path on nodes that are only held by off devices.
1 Tohm was tried first and still failed on 10 of 64 mismatch samples at tt and ss_cold.
The shunt draws 175 pA from a held node, which moves it by 1.3 uV over the hold.

## Measures evaluated twice

Symptom: `power_mw` printed a value and then `failed` in the same ramp run.

Cause: `.meas` cards in the netlist ran once after `tran` and again on the plot that
`linearize` made, where the supply currents no longer existed.

Fix: the power is measured by `meas` commands in the control section, before
`linearize`.

## Windows that hold an input step

Symptom: the residue figure read 2.6% on a run whose reset settles in 0.3 ns.

Cause: a window that straddles a step of the stimulus has a mean that rests on where
its edge lies, and the edges are only estimated from the N-steer gates, so its sample
looked wrong by a few percent.

Fix: windows whose input moves faster than 1 V/ns within 0.5 ns of the window are left
out of every level-based figure, and the residue takes only consecutive windows of a
cell. The settle figure compares read-outs through the held value, not the input.

## First window after reset

Symptom: droop read 0.58% at tt (droop bench run by hand, schematic) once the benches
were shortened to start at 40 ns, where it had read 0.07%.

Cause: the first window after the reset phases end sees the shared transconductor nodes
still settling from the reset state, and its hold moved by 0.58%. Every later hold moved
by 0.05 to 0.07%.

Fix: every bench measures from 50 ns, after the first window, and the mismatch and sine
stimuli start their level changes 10 ns later so that each channel still has a clean
sample at each level.

## Memory through the transconductor output

Symptom: the residue bench reads 0.26% to 1.20% of full scale over the four corners
(CI run of 23 December 2026, schematic), against the 0.01% held, although the reset settles
with a time constant of 0.3 ns.

Cause: the sample that differs is a cell's first after a sign change, and its error
follows the previous window of another cell. At each handover y moves with the signal
current by the change of the N-steer switch's gate-source voltage, and the charge of
the capacitance on y (about 200 fF) is taken from the new cell. The error is about the
time constant of y (0.1 ns) over the 10 ns window. A ramp fits it out as gain.

Fix: not made yet. The y and z nodes need less capacitance or a switch stage whose
source does not move with the signal current.

Later runs do not bear this cause out. The residue bench now reads 0.046% in the first
window after a step at tt, and a block bench of the front end and core reads the largest
error in the second window after the step, which a handover through y can't give
(Real-number model: design notes, section 6).

## Copied device lines in the stability and front-end benches

Symptom: on reading the benches again, the steering switches that load yp, yn, zp and zn
in the stability and front_dc benches carried junction areas such as `as=6u`, a million
times the cell's `as=6p`, and the stability bench rebuilt both transconductor sides and the
common-mode replica from copied device lines that had to be kept in step by hand.

Cause: the booster output and the cascode gate it drives were one net inside gm and bias,
so the only way to open a loop for the probe was to copy the devices, and the switches were
copied along with them with a unit slip.

Fix: gm is made of two gm_side instances and bias of bias_ref and cmreplica, each with the
booster output (go) and the cascode gate (gc) as separate ports, joined in gm and bias.
The stability bench opens each loop between them and loads y and z with the real core, and
front_dc loads them with one real cell. front_dc's figures did not move; the smallest phase
margin went from 63.8 deg to 64.1 deg at ff_hot (stability bench, schematic, 23 December
2026).

## Operating point after the benches used the real blocks

Symptom: once gm, bias and the drivers were built from sub-cells (same devices, other node
names and so another matrix order), the CI run of 23 December 2026 lost the operating
point of two of 92 whole-circuit runs (droop at tt with vcm of 1.55 V, and mismatch sample
10 at tt): gmin stepping, source stepping and ngspice's transient fallback all failed.

Cause: the whole circuit has more than one solution while the supplies step (the design
note on the operating point above), and which one Newton's iteration finds depends on the
order in which it meets the nodes.

Fix: the fixture gives starting guesses (.nodeset) for the bias, level and transconductor
nets, taken from the tt operating point. With them, the operating point of all 92 runs of
that CI run's decks converged (run by hand, operating point only): 91 by gmin stepping,
one, mismatch sample 10 at ss_cold, by the transient fallback. In the next CI run
(23 December 2026) every run reached its operating point.

## Operating point after the sampler was split from its sequencer

Symptom: once the top level became the sampler plus its sequencer (same devices, other
hierarchy), the residue bench at tt and mismatch sample 2 at ss_cold stopped at the
operating point with "Transient op failed, timestep too small" (runs by hand through
`signoff sim`, schematic, 23 December 2026).

Cause: gmin and source stepping fail on the whole circuit in every run, and the
operating point always came from ngspice's transient fallback, which starts from the
solution guess with the supplies already at their values. Whether that transient gets
through depends on the matrix order, as the note above found.

Fix: every simulation finds its operating point by a 2 us transient whose supplies rise
in 1 ns (`optran 0 0 0 10n 2u 1n` in the configuration's init lines), which also skips the
stepping that always failed. The droop bench at tt and at vcm of 1.45 and 1.55 V failed all
three operating points with the transient alone and passed all three with the supply ramp,
with droop 0.069% at tt (runs by hand through `signoff sim`, schematic). The sixth field is
the ramp time in seconds: a value of 1 is refused as "Optran ramp time larger than final
time", and ngspice then falls back on its default.

In the CI run of af41761 (23 December 2026) one of 64 mismatch runs, sample 2 at ff_hot,
still lost its operating point with the supply ramp, so the two mismatch rows were not
measured there. Every other run of that CI converged.

That sample's transient stopped with NaN on every node, clk's source node included, with
the Sparse solver and with KLU alike. A first step of 1 ns or a ramp of 20 ns got it
through, and so did dynamic gmin stepping, in 48 s against 171 s. Every whole-circuit deck
now asks for gmin and source stepping first and keeps the supply-ramped transient as the
fallback (`optran 0 1 1 10n 2u 1n`). An operating-point run of the six whole-circuit benches
at the four corners with the 16 mismatch samples (92 runs, transients cut to 2 ns, by hand
through `signoff sim`, schematic, 23 December 2026) converged in every run: 86 by gmin
stepping and 6 by the transient. The operating point of ff_hot sample 1 took 30 s against
51 s with the transient alone.

## The drawn core in the whole circuit

The droop bench at tt on the extracted core (capacitance only) read 0.141%, 0.145% and
0.139% at vcm of 1.5, 1.45 and 1.55 V, against 0.069% on the schematic (runs by hand
through `signoff sim` with a copy of the configuration that gives the core its layout). The
cause was coupling between the hold tracks of neighbouring cells, and a vss shield between
every two hold tracks mended it (design note on the core layout). Every bench now
simulates the extracted core.

## Drift of samples at one level

Symptom: in the residue bench at tt, the read-out samples of one cell at one level drift by
up to 0.067% of full scale over 40 ns (tail_pct), both in the first level after start-up
and after each full-scale step.

Cause, as far as found: the rails are still settling from start-up at the end of the run.
Over 50 to 290 ns vlp rises by 64 mV, the P-steer sources' drain node z by 46 mV and vrst
falls by 11 mV, because the drivers' mean load moves each rail's follower by tens of mV and
the 38 pF decoupling gives time constants near 80 ns. The transconductor is not it: the
difference of its triode drains settles within 5 ns of a step. Five runs of a copy of the
residue bench with extra probes (tt, schematic, by hand through `signoff sim`) gave the
figures below, as the largest drift of a cell's samples within one level.

| Run                                          | first level | after the steps   | tail_pct |
|----------------------------------------------|-------------|-------------------|----------|
| as built                                     | 0.067%      | 0.021 to 0.056%   | 0.067%   |
| rail followers five times wider              | not split   | not split         | 0.066%   |
| vrst forced by an ideal source               | 0.006%      | 0.013 to 0.043%   | 0.043%   |
| vrst, vhn and vlp forced                     | not split   | not split         | 0.050%   |

The reset rail's settling sets the drift of the first level. The drift after a step stays
when every rail is forced, and its source is not found yet.

## Simulator tolerance

The mismatch bench (two levels, sequencer on transistors, schematic) was run by hand with
four fixed-seed samples at tt and at ss_cold for each setting, and each channel's offset and
gain deviation from the mean of the four was compared sample by sample with the run at
reltol 1e-4. A setting passes when no channel moves by more than 5% of its limit (0.005% of
full scale in offset, 0.0075% in gain).

| setting | CPU minutes a run | worst offset move | worst gain move | verdict |
|---|---|---|---|---|
| reltol 1e-4 (reference) | 2.4 | | | |
| reltol 3e-4 | 2.2 | 0.0049% | 0.0167% | fails on gain |
| reltol 1e-4, trtol 15 | about 2.4 | 0.0062% | 0.0125% | fails on both |
| reltol 1e-3 (one nominal run at tt, old mismatch deck) | about half | 0.0019% | 0.0321% | fails on gain |
| reltol 1e-4, largest step 100 ps | 16% fewer time points | 0.0058% | 0.0131% | fails on both |
| reltol 1e-4, largest step 200 ps | 23% fewer time points | 0.0028% | 0.0111% | fails on gain |
| reltol 1e-4, trapezoidal integration (one sample at tt) | 22% less | 0.0019% | 0.0120% | fails on gain |

These runs were made before the supply-ramped operating point above, and samples whose
operating point failed in either run of a pair were not compared (ss_cold sample 2 of the
reference, and four samples of the trtol run), so the table rests on seven and four
samples. The two rows on the largest step and the row on trapezoidal integration are later
runs at tt only (four samples and one, extracted core, 23 December 2026), against the default largest step of 50 ps that the
decks' 50 ps output step sets. The tolerance therefore stays at reltol 1e-4 and the largest
step at 50 ps, and CI time is taken from shorter transients and from sequencer stand-ins
(section below) instead.

## Sequencer stand-ins in the benches

Symptom: CI took 45 minutes and 317 CPU-minutes on 8 cores (review finding R23), and the
mismatch bench alone took 172 CPU-minutes.

Cause: the sequencer's 654 kit-cell transistors are 64% of the MOS devices of a
whole-circuit run, and the run time follows the device count. With ideal sources in place
of the whole sequencer, a mismatch run at tt took 88 CPU-seconds against 213 (two samples
each, run side by side by hand through `signoff sim`, extracted core), so the sequencer took
59% of the run.

The slot flops cannot be left out of the mismatch bench. Drawing the four slot flops afresh,
with every other device keeping its draw, moved a channel's gain deviation by up to 0.53% of
gain and its offset deviation by at most 0.013% (four samples at tt, mismatch bench by hand,
extracted core). Their clock-to-output mismatch is therefore a large part of
gain_mismatch_sigma today, which is what review finding R20 removes from the window edges.

Fix: the mismatch, sine40, droop and settle benches run the sampler with one of two
stand-ins for the sequencer (benches/slots.inc), while the ramp and the residue bench keep
the sequencer's transistor netlist at every corner. The mismatch bench keeps the four slot
flops as the mapped netlist has them, with their clock pins, their loads and their own
mismatch, and feeds their data and release from sources with the sequencer's timing
(slot_register). The nominal benches (sine40, droop, settle) take the four alike slot lines
from sources through kit buffers (slot_sources). In both, the reset phases come from the
slot lines through the sequencer's own inverter and AND-OR gate, with the late copies and
the release as sources, and the channel index comes from the sequencer's two channel flops,
whose data are sources. The slots block bench runs the sequencer and both stand-ins from
one clock at tt and compares every output edge, and `make test` holds the slot register's
edges within 5 ps of their common shift, the slot sources' within 10 ps and the reset phases
and channel index within 100 ps.

The table compares the nominal figures of the slot sources stand-in (runs by hand through
`signoff sim`, while its channel index still came from sources) with those of the
sequencer's netlist (CI run of 30d9422, 23 December 2026), both on the extracted core and
both with the reset driver's 40 um pull-up. A bench moves to a stand-in when no figure moves by more than 5%
of its limit.

| figure | corner | sequencer | slot sources | move | 5% of the limit |
|---|---|---|---|---|---|
| sine40 gain_err_db | ss_cold | -0.3214 dB | -0.3205 dB | 0.0008 dB | 0.025 dB |
| droop_pct | tt | 0.0608% | 0.0605% | 0.0003% | 0.005% |
| droop_pct | ss_cold | 0.0692% | 0.0667% | 0.0025% | 0.005% |
| droop_pct, vcm 1.55 V | ss_cold | 0.0725% | 0.0703% | 0.0023% | 0.005% |
| settle err_pct | tt | 0.0325% | 0.0326% | 0.0001% | 0.005% |
| settle err_pct | ss_cold | 0.0311% | 0.0312% | 0.0001% | 0.005% |
| residue_pct | tt | 0.0055% | 0.0055% | 0.0000% | 0.0005% |
| residue_pct | ss_cold | 0.0038% | 0.0043% | 0.0006% | 0.0005% |

The residue moves by more than 5% of its limit at ss_cold, so the residue bench keeps the
sequencer's netlist.

A first cut took the reset phases from sources too. At ss_cold its reset then began about
0.3 ns earlier against the window's end than with the sequencer, inside the droop bench's
last sample of the hold, and droop read 0.0598% against 0.0692% (by hand, extracted core).
The reset phases therefore come from the slot lines through the sequencer's gates, so that
their delay behind the slot edge follows the corner.

The same first cut also took the channel index from sources with the delays of tt. At ss_hot
the read-out 8 ns after select then fell on the edge of chan, which the sequencer's slower
flops place later at that corner, and 15 of 16 mismatch samples lost a channel's sample
(mismatch bench by hand, extracted core). The channel index therefore comes from the
sequencer's own flops.

## Release of the slot register stand-in

Symptom: with the slot register stand-in, offset_sigma read 0.132% at ss_cold (CI run of
aae681f, extracted core), against 0.073% with the sequencer's netlist in the CI run of
30d9422. All 16 samples read a negative offset deviation, with a mean of -0.30%, and sample
16 read -0.53%.

Cause: the stand-in released the slot flops 0.45 ns after the clock source edge. At ss_cold
the slot lines switch 0.88 to 0.97 ns after that edge, so the release fell within the flops'
recovery time, and slot 0, which the release had held set, took its data on the edge at
31 ns. No cell integrated from about 33 to 43 ns, and the first window after reset (cell 0,
not measured) held 2.2 to 2.4 times its due. The disturbance reached the next window, cell
1's only window at +0.4 V, so that channel 1's offset stood up to 1.57% of full scale above
the other three (sample 4, against 0.27% with the sequencer's netlist) and moved the mean of
the four away from channel 0. At ss_hot the first window held 1.6 to 1.7 times its due, and
the mismatch bench there was rerun only with the later release and the gate-line shields
(next section). The slots block bench shows the fault at ss_cold,
where the stand-in's slot 0 fell at 31.99 ns against 41.88 ns for the sequencer's
(slot_skew_ps 9364). That bench had only been run at tt.

Fix: the stand-in now releases its flops 2 ns after the clock edge (trelease), well after
the slot lines switch, and make test-slots also runs the slots bench at ss_cold, where it
holds the slot register's skew within 5 ps. The results below come from runs by hand through
`signoff sim` at ss_cold on the extracted core, with the same 16 seeds (24 December 2026).

| Mismatch bench at ss_cold                  | offset_sigma | mean offset deviation | worst sample |
|--------------------------------------------|--------------|-----------------------|--------------|
| slot register stand-in, release at 0.45 ns | 0.132%       | -0.296%               | -0.526%      |
| slot register stand-in, release at 2 ns    | 0.075%       | -0.036%               | -0.136%      |
| sequencer's netlist, copy of the bench     | 0.073%       | -0.031%               | -0.130%      |

With the later release, each sample's offset deviation lies within 0.043% of the sequencer's.
The slots bench then reads a slot skew of 1.8 ps at ss_cold, and at tt its figures are
unchanged (slot skew 1.95 ps). The design meets the row at ss_cold, and the stand-in set the
miss. gain_mismatch_sigma at ss_cold reads 0.461% with the new release and 0.360% with the
sequencer's netlist, because there the slot flops' own draws differ (section above).

## Coupling between the steering gate lines

Symptom: channel_gain_spread read 0.245% at ss_cold on the extracted core (ramp bench, CI run
of aae681f), against 0.040 to 0.074% at the other corners. Channel 0's gain was 0.22% above
the mean and channel 3's 0.25% below it.

Cause: the handover from cell 3 to cell 0 came early. The twelve gate lines of the core ran
side by side on Metal3 at a 1 um pitch, in the order in0 to in3, ip0 to ip3 and rb0 to rb3,
and each took 11 fF from its neighbour. At every other handover the gate that turns off lies
beside the gate that turns on, and each slows the other. The gates of cells 3 and 0 are not
neighbours, and in3 lies beside ip0, which falls with it. At ss_cold in3 fell 24 ps ahead of
the other N-steer gates, so cell 3's window was 11 ps short and cell 0's 11 ps long at the
N-steer gates (at tt in3 fell 3 ps early). The slot lines were not the cause, since their
edges agree within 2 ps at ss_cold in the slots block bench and in both ramps below. On the
schematic core the ramp reads 0.012% at ss_cold.

Fix: a vss shield lies between every two gate lines (design note on the core layout). Each
gate then couples only to static nets, and every N-steer window lies within 0.3 ps of the
mean of the four at ss_cold. The table gives the ramp's figures (runs by hand through
`signoff sim`, 24 December 2026).

| Ramp at ss_cold                     | channel_gain_spread | inl     | power   |
|-------------------------------------|---------------------|---------|---------|
| extracted core, CI run of aae681f   | 0.245%              | 0.095%  | 7.66 mW |
| schematic core                      | 0.012%              | 0.132%  | 7.71 mW |
| extracted core with gate shields    | 0.021%              | 0.104%  | 7.67 mW |

At tt the ramp with the shields reads a channel gain spread of 0.020% against 0.064%, inl
0.095% against 0.093% and 10.98 mW against 10.97 mW (CI run of aae681f). The residue reads
0.0060% at ss_cold and 0.0069% at tt, as before. In the mismatch bench (16 samples, with the
stand-in's later release) offset_sigma reads 0.076% at ss_cold and 0.074% at tt, and
gain_mismatch_sigma 0.406% and 0.163%, against 0.461% (same stand-in, without the shields)
and 0.155% (CI run of aae681f). The shields move the mean of channel 0's gain deviation by
-0.23% at ss_cold and -0.06% at tt, which is the window length that cell 0 no longer gains.
At ss_hot and ff_hot the ramp with the shields reads a channel gain spread of 0.028% and
0.023% against 0.074% and 0.040%, and inl, power and held common mode move by at most
0.003%, 0.01 mW and 0.06 mV from that CI run. The residue reads 0.0066% at ss_hot and 0.0083%
at ff_hot, as before. With the shields and the later release the mismatch bench reads an
offset_sigma of 0.095% at ss_hot and 0.070% at ff_hot, and a gain_mismatch_sigma of 0.242%
and 0.090% (16 samples each, by hand through `signoff sim`, 24 December 2026).
