# Switch drivers: design notes

## 1 N-steer turn-on at the slow corner

The first N-steer driver drove a 4u/24u output inverter straight from the shifter node qb. At ss, -40 C, vdd 3.6 V and vddl 1.08 V it turned on 1.23 ns and off 0.99 ns after its input, so the handover overlap was -0.23 ns (driver bench, schematic). The contested fall of qb was slowed by the 28 um of gate hung on it, and the output PMOS had only vhn - Vtp of drive at -40 C. qb now drives a 1u/4u inverter, and two more stages drive an 80 um output PMOS.

## 2 P-steer turn-on to vlp

The P-steer output NMOS pulls down to vlp with its bulk at vss, so it is left with about 0.5 V of drive at ss, -40 C. In the two-stage P-steer driver the output stage alone took 0.40 ns to turn on and 0.12 ns to turn off at ss, -40 C, 3.6 V, and the overlap fell to 0.04 ns (driver bench, schematic). The output NMOS is now 96 um behind a chain of three inverters.

## 3 Turn-off foot at vddl

A 2 um NMOS with its gate at vddl was placed in series with the first buffer's pull-down, to make the turn-off edge slow down together with the shifter's input pair at low vddl. It did, but it slowed even more at ss, 125 C, where the N-steer overlap grew to 0.72 ns against 0.33 ns at tt (driver bench, schematic). The foot was removed.

## 4 Overlap over the corners

The overlap is a difference of two delays through hv devices, so it scales with their speed. It grows by about 1.6 times from tt to ss, 125 C, while the allowed window of 0.3 to 0.5 ns spans 1.67 times. The sizes are set so that tt sits at the low end. The table lists the overlaps of the driver bench (schematic, vhn 1.8 V and vlp = vdd - 1.5 V unless stated). Four cases miss the window.

| case | N-steer overlap | P-steer overlap | midpoint difference |
|---|---|---|---|
| tt, 3.3 V, 27 C | 0.31 ns | 0.35 ns | -31 ps |
| ss, 3.0 V, -40 C | 0.31 ns | 0.32 ns | -48 ps |
| ss, 3.0 V, -40 C, vhn 1.6 V | 0.25 ns (miss) | 0.32 ns | -35 ps |
| ss, 3.0 V, 125 C | 0.51 ns (miss) | 0.53 ns (miss) | -50 ps |
| ss, 3.0 V, 125 C, vhn 2.0 V | 0.58 ns (miss) | 0.53 ns (miss) | -61 ps |
| ff, 3.6 V, 125 C | 0.33 ns | 0.39 ns | -17 ps |
| ss, 3.6 V, -40 C, vddl 1.08 V | 0.14 ns (miss) | 0.14 ns (miss) | -57 ps |
| sf, 3.3 V, 27 C | 0.28 ns (miss) | 0.31 ns | -27 ps |
| fs, 3.3 V, 27 C | 0.35 ns | 0.39 ns | -36 ps |

## 5 Supply current

The sixteen drivers draw 526 uA from vdd at tt, against 150 uA in the power budget. The reset drivers take 188 uA, mostly to charge the 0.5 pF of reset switch gates through 3.3 V, the P-steer drivers 166 uA, the N-steer drivers 103 uA and the select drivers 69 uA (driver bench, schematic, after the reset driver's pull-up became 4 um; it was 211 uA before). The extra 1.2 mW is not yet taken from elsewhere in the budget.

## 6 Steering from one clock edge, first cut

Symptom: the first cut of the plan for window edges from one shared clock edge (sequencer
`ahead` register and `run` output, a clock shifter, an edge-triggered last stage per
steering driver) kept the sampler working at tt (no bad sample, INL 0.124%, ramp by hand on
the schematic), but drew 12.77 mW at tt against 12 mW, kept both N-steer switches on for
225 to 337 ps and both P-steer switches for 717 to 923 ps against about 70 ps, overshot vhn
by 144 to 225 mV, and left window-length deviations of 8.7 to 16 ps against 5 ps (driver and
window benches by hand at tt, ss_cold and ss_hot; the driver bench found no operating point
at ff_hot). The ramp took about 30 CPU-minutes against 15.

Cause: the eight output stages swing their gates through the full 3.3 V at every clock, and
with the flops and the clock shifter toggling at 100 MHz the steering drivers draw 730 uA
against 269 uA. The 3.3 V edge couples onto the N-steer gate through the output devices'
overlap capacitance, and the P-steer turn-off replica only starts once its flop output is
about 1 V above vlp, which adds about 0.5 ns of lag.

Fix: not made yet, and main keeps the drivers of sections 1 to 5. The next cut clocks each
driver only in the cycle in which its data changes, drives the output gates from the switch
rails, and gives the P-steer replica a stage referred to vlp. The first cut's netlists were
not kept, so this section is its only record.

## 7 Steering from one clock edge, second cut

Symptom: the second cut kept the whole sampler working at tt (no bad sample, INL 0.090%,
ramp by hand, extracted core) and cut gain_mismatch_sigma to 0.087% at tt (8 of 16
mismatch samples, by hand, extracted core; the run stopped there), but it drew 11.48 mW at
tt against 11.2 mW, and its handovers, crossings and driver current missed, as the table
gives. It is not on main, which keeps the drivers of sections 1 to 5.

In that cut one pulse, `ckp`, made by a clock shifter from each rising edge of clk (0.41 ns
after clk and about 1.9 ns wide at tt), sets every window edge. Each N-steer driver shifts
`ahead[k+1]` into the vdd domain and passes it, with the next cell's shifted bit, to a latch
with one clocked device, so a driver switches in only two cycles of four. A predriver on the
switch rail drives the output stage, and the P-steer driver of the same cell takes the
N-steer driver's shifted bits. While `run` is low, cell 3's latches are held on and the
others off. The figures below come from the driver and window benches by hand on the
schematic.

| figure | tt | ss_cold | ss_hot | ff_hot | aim |
|---|---|---|---|---|---|
| N-steer, both switches above 10% | 224 ps | 205 ps | 305 ps | 262 ps | about 70 ps |
| P-steer, both switches above 10% | 839 ps | 946 ps | 1051 ps | 793 ps | about 70 ps |
| N-steer crossing below vhn | 26 mV | 24 mV | 31 mV | 31 mV | about 60 mV |
| P-steer crossing above vlp | 14 mV | 13 mV | 14 mV | 15 mV | about 60 mV |
| P-steer crossing after N-steer | 648 ps | 785 ps | 932 ps | 587 ps | within 20 ps |
| largest overshoot past a rail | 212 mV | 214 mV | 182 mV | 196 mV | 50 mV |
| vdd current, steering drivers and clock | 335 uA | 299 uA | 305 uA | 391 uA | 269 uA at tt |
| window length sigma, N-steer, 16 samples | 4.1 to 5.3 ps | not run | not run | not run | 5 ps |
| window length sigma, P-steer, 16 samples | 9.0 to 15.0 ps | not run | not run | not run | 5 ps |

Moving `ahead` by 1.5 ns either way moved no window edge by more than 0.33 ps at tt.

Cause: the latch turns a cell off by flipping, so the turn-off edge waits for the flip
(about 0.2 ns at tt) and then for the predriver's fight with the turn-on device of the same
node, and the lag is set by the latch, not by the replica. The P-steer replica and output
stage pull to vlp through an NMOS with about 0.3 V of drive. The predriver's fast edge
reaches the switch gate through the output devices' gate-drain overlap. The clock pulse with
its shifter draws 106 to 145 uA.

Fix: not made. Three sizings were run at tt (a 4 um replica with a 1 um latch, a 20 um
replica with a 2 um latch, then the levels decoupling on the rails with slower predriver
edges and a 40 um P-steer replica), giving both-on times of 1610, 536 and 224 ps (N-steer)
and 1873, 1295 and 839 ps (P-steer). The vdd current was 409 uA with two pulse lines and a
data shifter in every driver, 278 uA with one pulse line and one shifter per cell, and
335 uA in the last sizing. The next cut drives both latch
sides from the pulse, so that turn-off no longer waits for a flip, turns the P-steer gate on
with more drive than an NMOS to vlp, and limits the overlap kick. The slot flops on today's
window path are a large part of gain_mismatch_sigma (design note on integration), which is
why this cut's 0.087% at tt is worth the next one.

## 8 Steering from one clock edge, third cut

In the third cut every driver samples its own data on each clock pulse through pass
devices, so both edges of a handover start from the same pulse edge and each reaches the
switch gate through two per-driver stages (pass device and output stage). No latch has to
flip on the window path. The N-steer driver buffers its shifted `ahead` bit and turns it
into a data node `d` on vhn. At each pulse one NMOS pass device, gated by `ckp`, copies `d`
onto the gate node `g` of an output inverter on vhn. `g` only moves in the cycle in which
`d` has changed, and a weak keeper holds it between pulses. The turn-off current of `g` comes
through the PMOS of `d` on vhn, a copy of the output pull-up, so that the turn-off lag
follows the turn-on edge. The P-steer driver has two such nodes. `g` gates a PMOS pull-down
whose drain is on vlp, which keeps 1.8 to 3.3 V of gate drive where the earlier NMOS to vlp
had about 0.3 V, and `h` gates the PMOS pull-up. Falling edges pass through NMOS devices on
`ckp` and rising edges through PMOS devices on a second line, `ckn`, which clock_hv makes
one stage ahead of `ckp`, so an output device is released before the other one takes the
gate. Each N-steer output carries a 3.6 um by 3.6 um cap_cmim from the gate node of either
neighbouring driver. At a handover that node moves against the driver's own gate node, and
the capacitor cancels the kick that the own gate node gives the output through the output
devices' overlap. The clock pulse is narrowed to about 1.1 ns with a single delay stage.

Symptom: the cut keeps both N-steer switches above 10% of the current for 65 ps at tt and
keeps the P-steer gate within 6 mV of vdd, but it misses the crossing level, the
crossing skew, the N-steer handover at the slow corners and the steering current. The gates
cross 470 to 600 mV below vhn and 675 to 725 mV above vlp against about 60 mV, y dips by
100 to 125 mV at a handover, and the steering drivers with their clock draw 336 uA at tt
against 269 uA. The table gives the driver bench figures (sizing 4 below, runs by hand
through `signoff sim`, schematic, with the neutralizing capacitors).

| figure | tt | ss_cold | ss_hot | ff_hot | aim |
|---|---|---|---|---|---|
| N-steer, both switches above 10% | 65 ps | 86 ps | 143 ps | 71 ps | about 70 ps |
| P-steer, both switches above 10% | 5 ps | -23 ps | -9 ps | 26 ps | about 70 ps, gap at most 30 ps |
| N-steer crossing below vhn | 579 mV | 494 mV | 470 mV | 601 mV | about 60 mV |
| P-steer crossing above vlp | 709 mV | 714 mV | 723 mV | 675 mV | about 60 mV |
| P-steer crossing after N-steer | -96 ps | -108 ps | -137 ps | -91 ps | within 20 ps |
| N-steer gate past vhn, past vss | 110, 47 mV | 88, 58 mV | 90, 31 mV | 125, 37 mV | 50 mV |
| P-steer gate past vdd, past vlp | 4, 52 mV | 5, 47 mV | 5, 49 mV | 5, 66 mV | 50 mV |
| y rise, y dip at the handover | 29, 113 mV | 29, 100 mV | 21, 115 mV | 29, 125 mV | |
| vdd current, steering drivers and clock | 336 uA | 286 uA | 300 uA | 408 uA | 269 uA at tt |
| of which N-steer, P-steer, clock | 71, 105, 160 uA | 61, 88, 137 uA | 63, 95, 143 uA | 85, 130, 193 uA | |

The overshoot figures are the largest over the whole run against the mean rail from 80 to
120 ns. The worst of them fall in the first revolutions, while vhn still settles through its
2 kohm with a time constant of about 80 ns. In the revolution from 100 ns the N-steer gate
rose at most 45 mV above that rail and the P-steer gate fell at most 4 mV below vlp
(sizing 4 at tt, a copy of the bench deck run in ngspice with more nodes saved, not through
`signoff sim`). The bench's definition was left as it is.

Cause: the pass devices pull a gate node from rail to rail in about 150 ps, and the output
edges then take 100 to 200 ps into the switch gates, so a crossing 60 mV from the rail
would need both switches on for well over 70 ps. The sizes were therefore set for the
both-on time, and the crossing fell to the middle of the swing. The P-steer turn-on ends in
a slow approach to vlp, because the pull-down loses drive as its source nears its drain, so
its crossing sits higher than the N-steer one and comes earlier. The N-steer turn-off at
ss_hot follows the data node's PMOS on vhn, which is slowest there. The current goes to
the clock (the clk shifter and clock stage 48 uA, the delay line and pulse gates 34 uA, the
`ckp` and `ckn` lines with their pass devices 82 uA at tt, by separate supplies in a copy of
the bench deck with a sizing between 3 and 4), to the data shifters at each `ahead` edge (71 uA for four) and to the
P-steer gate nodes, which swing 3.3 V.

Fix: not made. The sizings below were run at tt (driver bench by hand through `signoff sim`,
schematic, unless stated).

| sizing | change | N both on | P both on | largest overshoot | vdd current |
|---|---|---|---|---|---|
| 1 | first cut of this scheme, 6 um N-steer pass device, 8 um data pull-up | 408 ps | -3 ps | 114 mV | 352 uA |
| 2 | 24 um data pull-up, P-steer pull-down 64 um, stronger pull-up path | 77 ps | 66 ps | 149 mV | 419 uA |
| 3 | buffered data, narrower pass devices, 48 um pull-down (copy of the deck only, overshoot from 105 to 146 ns) | 115 ps | 17 ps | 50 mV | 352 uA |
| 4 | neutralizing capacitors, 8 um pass device, 40 um pull-down, one delay stage | 65 ps | 5 ps | 110 mV | 336 uA |
| 5 | sizing 4 with every pass device and the `ckp` buffer narrower | 79 ps | 7 ps | 99 mV | 317 uA |

Sizing 5 drew 270 to 386 uA over the four corners and kept both N-steer switches on for 79
to 181 ps. Without the neutralizing capacitors the N-steer gate rose about 100 mV above vhn
in every revolution (sizing 2, copy of the deck). Main keeps the drivers of sections 1 to 5, and the cut at sizing 4, ported to the
sequencer stand-ins of today, is kept on the branch steering-third-cut of the repository.
The window bench, the ramp and the mismatch bench were not run on this cut. A cut that meets the
current needs a cheaper data shifter, since four of them draw a quarter of the budget, and
less pass-device width on the two clock lines, and one that meets the crossing needs output
edges of about 50 ps or a handover that does not rest on the crossing level.
