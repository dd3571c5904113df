# Changes to the architecture plan

The first whole-circuit build changed the plan in the places below. Everything else stands
as planned.

## 1 levels takes vcm

The reset level vrst is derived from the input common-mode reference, vrst = vcm + 0.25 V,
in place of a level made from vdd, vds or a gate-source voltage. The port list of levels is
`vdd vss vcm nb vds pcm vhn vlp vrst`. vrst therefore moves by the +-50 mV tolerance of vcm,
and the common-mode budget counts that term. Every held common-mode figure is measured
against a fixed 1.75 V, not against vrst. vrst is driven open loop by a PMOS source follower
from a replica at vcm, with 38 pF of cap_cmim on the rail, so no feedback loop is added. The
vds port is not used inside levels,
whose vhn replica makes its own copy of the triode drain voltage, and levels makes its own
PMOS bias from nb.

## 2 Sequencer output register

The slot outputs come from a second four-flop register that is loaded with the ring's
next state and drives only the outputs and the reset-phase logic, so that every slot line
has the same cell and load (slot-to-slot skew 0.9 ps at tt in the seq_reset bench on the
mapped netlist, against 20 ps from the ring itself). Every flop resets asynchronously: the ring and the output register to 0001 and
chan to 2, and the synchronized reset, not the rst_n pin, releases them. All four
reset phases are held high while rst_n is asserted and until the first falling clock edge
after its release, so every held node sits at vrst during reset and cell 3's first window
after reset is half-length.

## 3 Four driver variants

The driver exists in four variants with the same ports, one for each use, because the
edge that must come first and the polarity differ. driver_n is non-inverting with its
rising edge first (N-steer on early, off late). driver_p is inverting with its falling edge
first (the PMOS P-steer gate goes low early and high late). driver_r is inverting (the PMOS
reset gate is low while rst_ph is high). driver_s is non-inverting with its falling edge first,
so the select switches break before they make.
The four drivers share one input stage, the level shifter from vddl, which is a leaf cell
of its own (shifter).

## 4 Benches and rows added

- residue: full-scale input changing sign every eight slots at 45% clock duty; each cell's
  first sample after a change against its next sample of the same sign, held to 0.01% of
  full scale.
- ramp also gives the largest channel offset and gain deviation from the mean of the four,
  held to 0.1% and 0.15%.
- droop is also run at vcm of 1.45 and 1.55 V, and its held common mode is held to 200 mV.
- Every bench that signoff runs has a 10 Gohm shunt from each node to ground, for the
  operating point; the block benches run without it.

## 5 Window edges from one clock edge

A window's length was set by four separate drivers, each with its own level shifter and
buffer chain, and its handover by an overlap of two slow edges. Both are replaced.

The sequencer gets a third register, `ahead[3:0]`, clocked on the falling edge of clk. It
loads the ring's next state, so during slot n it holds the state of slot n + 1 from the
middle of slot n on, exactly the value that `slot` will load at the next rising edge. It is
reset asynchronously by the synchronized reset to 0001, the reset value of `slot`, so the
steering shows slot 0 (cell 3 integrating) while reset is asserted, as today. After the
release the first falling edge loads 0010 before the first rising edge loads `slot`.
While reset is asserted and up to the first falling edge after its release, all four
reset phases stay high (section 2), so every held node, cell 3's too, sits at vrst and
cell 3's steering switches carry the transconductor's and I_P's currents to vrst. Nothing
integrates during reset however long it lasts, and y and z stay in regulation.

One clock shifter, `clock_hv`, turns clk into a vdd-domain clock `ckh`, and one reset
shifter turns the synchronized reset into `runh` in the vdd domain. Both feed the eight
steering drivers over wires of equal length. The logic supply must be up before vdd or with
it, so that `runh` is low while vdd rises.

Each N-steer and P-steer driver takes `ahead[k+1]` for cell k (today's `slot[k+1]`) through
its own level shifter into the data input of an edge-triggered last stage clocked by the
rising edge of `ckh`. The ahead register changes 4.5 to 5.5 ns after a rising edge, so the
data path (clock inversion, flop, data shifter) may be at most 1.5 ns slower or faster than
the path from clk to `ckh` at each last stage, at every corner and crossing, which leaves at
least 3 ns of setup and of hold. While `runh` is low, the last stage of cell 3's drivers is
set (switch on) and the others are cleared (switch off), so exactly one N-steer and one
P-steer switch conduct from power-up and during reset. The last stage and the output stage
behind it are the only per-driver parts on the path from the clock edge to the gate, and
they are sized for matching (the sigma of a window's length, taken as the charge that a
cell receives over its current, at most 5 ps). The clock-to-gate delay stays below about
1 ns, since the kit's length spread of 3 nm a device does not shrink with area.

The two gates of a handover cross about 60 mV below vhn for the N-steer pair and about
60 mV above vlp for the P-steer pair. The crossing is placed by a lag of the turn-off edge
behind the turn-on edge of about three time constants of the turn-on edge, and that lag is
made by a replica of the turn-on stage (same device, rail and load), so that it tracks the
turn-on edge over corners. A switch conducts while it carries more than 10% of the current.
Both switches conduct for at most about 70 ps, neither is off for more than about 30 ps,
and no gate overshoots its rail by more than 50 mV. The output PMOS of the N-steer driver
has its well at vhn. The P-steer crossing lies within 20 ps of the N-steer crossing.

The clock line and the new stages are paid for inside the drivers' budget: the eight
steering drivers with the clock and reset shifters draw no more from vdd than today's
eight steering drivers (269 uA at tt in the driver bench), so the power stays under 11.2 mW
at tt. The reset and select drivers stay on `rst_ph` and `slot`, since their edges are not
window edges. The first window after the release of reset is still not valid.

Once the window edges no longer follow the slot signals, benches other than the ramp may
feed `slot`, `ahead`, `rst_ph` and `chan` from kit cells driven with the sequencer's timing,
while the ramp keeps the sequencer's transistor netlist. A driver bench under mismatch (the
drivers with their clock, the steering switches, y with its current and the held-node
capacitance; 16 samples at the four corners) prints the sigma of each window's length, and
shows that moving the ahead signals by 1.5 ns either way moves no window by more than 0.5 ps.

A fresh reading of this section, given only the specification and the plan, found the
unbounded integration of cell 3 during reset (answered by the reset phases above), the
missing mechanism for the crossing, the undefined conduction threshold, the missing delay
budget, the supply order and the clock line's power. Each is answered in the text above
and has its row in the design review table (R27 to R32).
