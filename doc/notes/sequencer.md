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
