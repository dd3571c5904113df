# Sequencer design notes

The sequencer is mapped by Yosys to kit cells and checked on the gate netlist by the seq_reset bench. The failures below were met while the first netlist was brought up. Figures are from the kit cell schematics at tt, 1.2 V, 27 C.

## 1 Slot 0 late by one inverter

The first mapped netlist drove slot[0] through an inverter while slot[1] to slot[3] came straight from flop outputs. The kit has no flop with an asynchronous set and a plain D input, so dfflibmap built the set stage from a reset flop with inverted data and output. This was seen in the mapped netlist and not simulated. A skew between slots moves the integration window edges, and an inverter delay of 20 to 40 ps (an estimate) would give two cells a window error of about 0.1 to 0.2%. The slot register is now mapped by a techmap in the Yosys script to sg13g2_sdfbbp_1 (set and reset, scan input held off), so every slot output leaves the same cell through the same pin.

## 2 Slot skew from unequal fan-out

With all four slot flops on one cell type, seq_reset still measured a 20 ps spread of clock-to-slot delay (rising edges 392 to 412 ps). Each ring flop also drove its own share of the NOR feedback, the channel logic and the next stage, and slot[0] carried the most load. This gave window errors of about 5 ps (0.05% of gain) in opposite directions on neighbouring cells. The fix is a separate slot register that loads the ring's next state and drives only the outputs and the identical reset-phase logic. Yosys would merge the two registers, so the script marks both with keep before synthesis. The spread is now 0.9 ps. The extra flops raise the supply current from 42.5 uA to 51.9 uA.

## 3 Relational operators in the seq_reset control loop

The first version of the bench flagged every cycle as bad. In ngspice control lines, `>` and `<` are output redirections, so `let b = s > vh` wrote to a file and left the comparison undone. The deck now uses `gt`, `lt`, `ge`, `le`, `eq` and `ne`.

## 4 seq_reset run time

One transient per release delay cost about 20 s each (1,900 time points for 136 ns, with most of the time spent in model evaluation), so a sweep of nine delays took several minutes. The bench now runs a single transient in which reset is asserted and released seven times, four clock cycles apart, followed by one full revolution for the skew and supply-current figures.

## 5 Slot register without clock-to-Q delay in Icarus

The first gate-level run of the reset test (the Yosys netlist with the kit's cell models and an SDF from OpenSTA) showed slot[3:0] changing at the clock edge itself, while the ring's flops switched 0.26 ns later. Icarus does not support `ifnone` on an edge-sensitive path and drops such paths with a compiler message. The scan flop of the slot register has its only clock-to-Q path for SCE low in that form, so its output had no delay at all. `scripts/seqbench.py` now writes a run-time copy of the kit's cell models under `build/seqbench/` in which each `ifnone` path is a plain path. With it the slot outputs change 0.47 ns (fall) and 0.56 ns (rise) after the clock edge at the slow corner, as the SDF gives.

OpenSTA's `write_sdf` gives the asynchronous reset and set arcs a delay of zero, although `report_dcalc` finds 0.53 ns for the same arc at the slow corner. In the reset test an assertion of rst_n therefore reaches the outputs too early. A release goes through the clock arcs, which carry their Liberty delays.

## 6 Recovery window in the reset test

Icarus runs none of the timing checks of the kit's cell models. It skips the SDF's TIMINGCHECK entries with a warning and makes the delayed signals of `$recrem` plain copies. A release of rst_n inside a flop's recovery or removal window therefore resolves by event order, and in the same way in every flop. Silicon resolves each flop on its own, which is how a plain ring ends up with no slot or two slots high (review finding R5). For each release inside the window, the reset test draws for each flop that rst_n releases whether it sees the release before or after the clock edge, and forces that flop's internal reset net accordingly. The window is taken from the SDF, and is -0.239 to -0.201 ns from the clock edge at the slow corner and -0.102 to -0.086 ns at the fast corner.

As a check of the test itself, a copy of the sequencer whose ring and slot register were released straight from rst_n (the synchronizer left out, run by hand and not kept) was swept through the window at the slow corner in 2 ps steps. Of 135 releases, the test counted 142 samples with more or fewer than one slot high and 77 skipped or repeated slots. In the sequencer as built, rst_n releases only the two synchronizer flops. A late release only delays the ring's start by one clock, and every release inside the window passes.

## 7 Unknown state from the kit's flop models

A simulator that runs the kit's timing checks toggles the flop's notifier on a recovery violation, and the kit's flop primitive then sets Q to x whatever D is. `make seqbench-notifier` runs the reset test in that way and counts the result. In the run of the commit that added it, 28 releases fell inside the window (20 at the slow corner and 8 at the fast corner), and they gave 12,380 unknown output bit samples and 308 failed sequence checks. Toggling either synchronizer flop alone makes every output unknown. This includes the second flop (sync[1]), whose D input and reset value are both 0, so the real flop has no other state to go to.

The unknown state spreads as follows. An x on `running` holds the asynchronous reset of every other flop at x for one clock. Every flop whose D input is 1 at that clock's edges then goes to x. These are the ring's first two stages (the first held inverted), slot[1], the low bit of chan, and the falling-edge copy of slot[0] and `settled`, which make every rst_ph unknown. The NOR of the ring's correction term gives x when its inputs hold an x and no 1, so the ring never clears. Within three more clocks every slot output is unknown, and all ten outputs stay unknown until rst_n is asserted again. This is the pessimism of the cell models and not of the circuit. The seqbench reset test counts only what Icarus computes with each flop resolved to 0 or 1, and finds no unknown output after reset.

## 8 Stock flow

`scripts/seqflow.py` takes the Yosys netlist through the kit's stock OpenROAD flow (slow and fast Liberty corners, 100 MHz, 5% derate, 100 um core). The flow inserts a `sg13g2_buf_1` on rst_n and on every output, a repair buffer on `running` and five delay cells (`sg13g2_dlygate4sd3_1`) for hold repair on the synchronizer and the ring. The routed block is therefore not the netlist that the transistor benches simulate, and its slot skew has not been measured. The worst setup path runs from the falling-edge copy of slot[3] to rst_ph[3] against the 2 ns output delay of the constraints. The worst hold path runs from the ring into the slot register at the fast corner, and the synchronizer's release of the ring is timed as a recovery check.
