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
