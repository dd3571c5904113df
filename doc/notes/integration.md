# Integration notes

## Operating point of the whole sampler

Symptom: the first whole-circuit runs stopped at the operating point at tt with
"Transient op failed, timestep too small", and a NaN appeared on a driver's inner node.
The same deck converged at vcm = 1.55 V.

Cause: gmin and source stepping lost their way in the cross-coupled level shifters
and the sequencer's flops, which have more than one solution while the supplies step.

Fix: every bench runs with `rshunt=1e12`, a 1 Tohm resistor from each node to ground
that gives the Newton iteration a path on nodes that are only held by off devices.
It draws 1.75 pA from a held node, against nanoamperes of switch leakage.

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
