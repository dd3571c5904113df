# Output mux: design notes

## 1 Follower shape

A first-stage follower of 400u/1.5u at 150 uA, its gate floating on 2 pF and its source loaded by the shared node, settled with a time constant of 0.69 ns at tt, above the 0.6 ns target. At the same gate area, 600u/1u gave 0.53 ns and 800u/0.75u 0.48 ns (one-follower sizing runs, schematic). The follower is 600u/1u, which works at gm/ID 18 and settles with 0.49 ns at tt and 0.56 ns at ss, 125 C (follower bench, schematic).

## 2 Source time constant from a select change

The follower bench first took the time constant from the tail after a select change between channels held 0.5 V apart, and read 0.99 ns at tt. During that step the output PMOS follower is cut off while its source slews up, so its gate capacitance is no longer bootstrapped and loads the shared node. The bench now takes the time constant from a 2 mV step of the sink gates, and keeps the select change for the disturbance of the held node. The full-scale step itself is covered by the mux bench, which reads an error of 8 uV at 8 ns at tt.

## 3 Channel offset at ss_hot

Symptom: the channel offset sigma through the mux, pooled over the four channels of each
sample, read 0.117% at ss_hot against the 0.1% held (make offset-pooled, 32 fixed-seed samples,
extracted core, bounds 0.102 to 0.136%). The channel 0 estimate of the offset_sigma row read
0.095% on its 16 samples, a low draw.

Cause: each channel has its own held-node followers and follower sinks, and their mismatch
alone gave 0.571 mV at the held nodes (mux_offset bench, 160 samples at ss_hot), which is 0.10%
of full scale through the held gain of 0.568 there (noise bench, schematic cell). With the
mismatch on one group at a time (64 samples), the followers gave 0.476 mV and the sinks 0.321
mV. ss_hot has the lowest held gain, so the same millivolts refer to the largest input offset
there.

Fix: the sinks were given four times the gate area at the same W/L, 60u/4u in place of 30u/2u,
which leaves them 0.160 mV (group run) and the mux 0.495 mV pooled (0.486 mV on channel 0).
Their gates add about 7 pF to nb (1,440 um2 at about 4.9 fF/um2, a hand estimate), and the
startup bench now carries the mux's sinks and output sources as loads: the bias settles in 1.2
us at ss_hot against the 5 us held. The mux draws 1.92 mA in place of 1.89 mA at tt (mux
bench).

The table below gives the three attempts, each at ss_hot by hand through `signoff sim` on the
extracted core. The pooled figure is the whole circuit's (make offset-pooled). The residue
before the change is that of the CI run of 5ca7c57, and attempt 1's agrees with the CI run of
d675327.

| Attempt                                            | Mux alone, pooled | Follower load | Whole circuit, pooled | reset_residue |
|----------------------------------------------------|-------------------|---------------|-----------------------|---------------|
| Before                                             | 0.571 mV          | 629 fF        | 0.117%                | 0.0066%       |
| 1: sinks 60u/4u (kept)                             | 0.495 mV          | 628 fF        | 0.112%                | 0.0064%       |
| 2: and followers 600u/1.25u                        | 0.448 mV          | 764 fF        | not run               | 0.0145%       |
| 3: and followers 600u/1.5u, reset switches 176 um  | 0.422 mV          | 898 fF        | stopped               | 0.0160%       |

The follower's offset is set by its threshold mismatch, so it falls as the square root of its
gate area (600u/2u and 1200u/1u both gave 0.33 to 0.34 mV), while its load on the held node
grows with the area at about 0.9 fF/um2. That load lowers the held gain, which raises every
other share referred to the input, and it slows the reset: attempts 2 and 3 missed
reset_residue at ss_hot, the third although its reset switches were widened by the held node's
growth. The pooled runs of the two were stopped once the residue had failed.

What is left beside the mux is about 0.06% at ss_hot, the pooled whole-circuit figure less the
mux's own 0.10% in root sum of squares. The device-group run at tt (design note on the reset,
section 4) puts 0.052% in the steering switches, whose share is the current split while both
switches of a handover conduct. Shortening that is the work of the steering clock, so the
offset at ss_hot stays in the pending list.
